"""Noise figure from ngspice .noise"""
import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_noise, source_resistance=50.0):
    """Noise figure referred to 290 K.

    input_noise is ngspice's inoise_spectrum (V/sqrt(Hz)) referred to a source whose own
    resistor was noiseless, so the source's 4kT0R is added here.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0) or not np.all(np.isfinite(input_noise)):
        raise ValueError("input noise must be finite and not negative")
    source = 4 * BOLTZMANN * T0 * source_resistance
    return 10 * np.log10(1 + input_noise ** 2 / source)
