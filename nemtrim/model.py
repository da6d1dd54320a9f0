"""nemtrim gain and noise model"""
import math
from dataclasses import dataclass

import numpy as np
from scipy import constants
from skrf import mathFunctions
from skrf.constants import T0

BASE_SLICES = 32
CODE_BITS = 5
CODES = 1 << CODE_BITS
MIDSCALE = 1 << (CODE_BITS - 1)
TARGET_DB = 15.0
LOW_RANGE_SHARE = 0.25


class ModelInputError(ValueError):
    """Raised when a block result is missing, not a number or out of its physical range."""


def finite(name, value):
    """The value as a float, or ModelInputError when it is missing or not finite."""
    if value is None:
        raise ModelInputError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelInputError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelInputError(f"{name} is {number}")
    return number


# Two-port figures

def available_gain(open_voltage, output_impedance, source_voltage=1.0, source_resistance=50.0):
    """Available gain of a stage from its Thevenin equivalent at the output.

    The available power is |V|^2 / (8 Re Z) for peak amplitudes, at the source and at the output.
    """
    resistance = np.real(output_impedance)
    if resistance <= 0:
        raise ModelInputError(f"output resistance {resistance:.4g} ohm is not positive")
    output = abs(open_voltage) ** 2 / (8 * resistance)
    source = abs(source_voltage) ** 2 / (8 * source_resistance)
    return output / source


def transducer_gain(load_voltage, source_impedance, source_voltage=1.0, load_resistance=50.0):
    """Power into the load over the power available from the source."""
    resistance = np.real(source_impedance)
    if resistance <= 0:
        raise ModelInputError(f"source resistance {resistance:.4g} ohm is not positive")
    delivered = abs(load_voltage) ** 2 / (2 * load_resistance)
    available = abs(source_voltage) ** 2 / (8 * resistance)
    return delivered / available


def noise_factor(input_noise, source_resistance):
    """Noise factor from ngspice's inoise (V/sqrt(Hz)) with a noiseless source resistor at 290 K."""
    input_noise = finite("input noise", input_noise)
    if input_noise < 0 or source_resistance <= 0:
        raise ModelInputError("input noise and source resistance must be positive")
    return 1 + input_noise ** 2 / (4 * constants.k * T0 * source_resistance)


def db10(ratio):
    return float(mathFunctions.mag_2_db10(ratio))


def from_db10(value_db):
    return float(mathFunctions.db10_2_mag(value_db))


# Friis cascade

@dataclass
class Stage:
    """A stage's noise figure and gain in dB.

    The gain of every stage but the last must be its available gain, which Friis needs. The
    last stage's gain is its transducer gain into the load, which sets the amplifier's gain.
    """
    nf_db: float
    gain_db: float

    def __post_init__(self):
        self.nf_db = finite("stage noise figure", self.nf_db)
        self.gain_db = finite("stage gain", self.gain_db)
        if self.nf_db < 0:
            raise ModelInputError(f"stage noise figure {self.nf_db} dB is negative")


def friis_nf_db(stages):
    """F = F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2) + ..., with available gains."""
    if not stages:
        raise ModelInputError("no stages to cascade")
    factor = 0.0
    gain_ahead = 1.0
    for number, stage in enumerate(stages):
        stage_factor = from_db10(stage.nf_db)
        factor += stage_factor if number == 0 else (stage_factor - 1) / gain_ahead
        gain_ahead *= from_db10(stage.gain_db)
    return db10(factor)


# Gain against code and range

def slices(code):
    """Unit slices of stage 2 that conduct at a code."""
    if not 0 <= code < CODES:
        raise ModelInputError(f"code {code} is outside 0 to {CODES - 1}")
    return BASE_SLICES + code


@dataclass
class Amplifier:
    """Stage 1's available gain and stage 2's transducer gain from stage 1's output impedance into
    50 ohm, at a reference code in the high range.

    Stage 2's transconductance goes with the number of slices steered to the output, and every
    slice runs at the same current density, so its gain scales as the slice count squared in
    power. In the low range the dump cascodes take three quarters of each slice's current.
    """
    stage1: Stage
    stage2: Stage
    reference_code: int = MIDSCALE

    def gain_db(self, code, high_range=True):
        share = 1.0 if high_range else LOW_RANGE_SHARE
        current = share * slices(code) / slices(self.reference_code)
        return self.stage1.gain_db + self.stage2.gain_db + 20 * math.log10(current)

    def gain_table(self, high_range=True):
        return np.array([self.gain_db(code, high_range) for code in range(CODES)])

    def nf_db(self):
        return friis_nf_db([self.stage1, self.stage2])


# Successive approximation

def successive_approximation(gains_db, threshold_db, target_db=TARGET_DB):
    """The code that the controller reaches on a table of high-range gains.

    Bits are tried MSB first from midscale. The comparator sees the output tone as the larger when
    the gain exceeds the target by more than the decision path's threshold, and the trial bit is
    then cleared.
    """
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.shape != (CODES,) or not np.all(np.isfinite(gains_db)):
        raise ModelInputError(f"the gain table needs {CODES} finite gains")
    threshold_db = finite("decision threshold", threshold_db)
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        output_larger = gains_db[trial] - target_db > threshold_db
        code = trial & ~(1 << bit) if output_larger else trial
    return code


def post_trim(amplifier, threshold_db):
    """Code reached and the modelled high-range gain there."""
    code = successive_approximation(amplifier.gain_table(), threshold_db)
    return code, amplifier.gain_db(code)
