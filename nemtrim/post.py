"""Figures from the bench decks' tables

Run after a deck by the sign-off tool as `python3 -m nemtrim.post BENCH`; reads the tables that the
deck wrote in $SIGNOFF_DIR and prints each figure as `name = value`.
"""
import os
import sys
from pathlib import Path

import numpy as np

from nemtrim import compression, noise, sparams, spice

FREQUENCY = 2.44e9
BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)
PORT_COLUMNS = ["frequency", "v(rfin)", "v(rfout)", "i1", "i2"]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def two_port(folder, sweep, rangebit, codebit):
    excitations = []
    for port in (1, 2):
        data = spice.read_wrdata(folder / f"{sweep}_r{rangebit}_c{codebit}_p{port}.txt", PORT_COLUMNS)
        excitations.append((np.array([data["v(rfin)"], data["v(rfout)"]]),
                            np.array([data["i1"], data["i2"]])))
    return sparams.network_from_ports(data["frequency"].real, excitations)


def sparam(folder):
    worst_s11 = -np.inf
    worst_mu = np.inf
    for rangebit, range_name in ((1, "high"), (0, "low")):
        for codebit in (0, 1):
            band = two_port(folder, "band", rangebit, codebit)
            wide = two_port(folder, "wide", rangebit, codebit)
            index = sparams.in_band(band, *BAND)
            s11 = sparams.db(band.s[index, 0, 0]).max()
            centre = np.argmin(np.abs(band.f - FREQUENCY))
            label = f"{range_name}_c{31 * codebit}"
            figure(f"s11_{label}_db", s11)
            figure(f"s21_{label}_db", sparams.db(band.s[centre, 1, 0]))
            figure(f"s22_{label}_db", sparams.db(band.s[centre, 1, 1]))
            mu = sparams.mu(wide)[sparams.in_band(wide, *STABILITY_BAND)].min()
            figure(f"mu_{label}", mu)
            worst_s11 = max(worst_s11, s11)
            worst_mu = min(worst_mu, mu)
    figure("s11_max_db", worst_s11)
    figure("mu_min", worst_mu)


def noise_figure(folder):
    worst = -np.inf
    for codebit in (0, 1):
        data = spice.read_wrdata(folder / f"noise_c{codebit}.txt", ["frequency", "inoise_spectrum"])
        centre = np.argmin(np.abs(data["frequency"] - FREQUENCY))
        if abs(data["frequency"][centre] - FREQUENCY) > 1e6:
            raise spice.SpiceOutputError("noise table has no point at 2.44 GHz")
        value = float(noise.noise_figure_db(data["inoise_spectrum"][centre]))
        figure(f"nf_c{31 * codebit}_db", value)
        worst = max(worst, value)
    figure("nf_db", worst)


def s21_at_centre(path):
    data = spice.read_wrdata(path, ["frequency", "v(s1)", "v(rfout)"])
    if abs(data["frequency"][0].real - FREQUENCY) > 1e6:
        raise spice.SpiceOutputError(f"{path.name}: no point at 2.44 GHz")
    return float(sparams.db(2 * data["v(rfout)"][0] / data["v(s1)"][0]))


def dac(folder):
    gains = np.array([s21_at_centre(folder / f"dac_code{code}.txt") for code in range(32)])
    steps = np.diff(gains)
    for code, gain in enumerate(gains):
        figure(f"s21_code{code}_db", gain)
    figure("max_step_db", np.abs(steps).max())
    figure("min_step_db", steps.min())
    figure("gain_midscale_db", gains[16])
    figure("span_db", gains[31] - gains[0])


def tone_gain_db(path, start, stop):
    """Transducer gain of the tone from the available power of the source, in dB."""
    data = spice.read_wrdata(path, ["time", "v(s1)", "v(rfout)"])
    source = compression.fundamental(data["time"], data["v(s1)"], FREQUENCY, start, stop)
    output = compression.fundamental(data["time"], data["v(rfout)"], FREQUENCY, start, stop)
    return float(20 * np.log10(2 * output / source)), source


def trimlevel(folder):
    worst = 0.0
    for codebit in (0, 1):
        small = s21_at_centre(folder / f"small_c{codebit}.txt")
        large, _ = tone_gain_db(folder / f"large_c{codebit}.txt", 20e-9, 40e-9)
        change = abs(large - small)
        figure(f"gain_change_c{31 * codebit}_db", change)
        worst = max(worst, change)
    figure("gain_change_db", worst)


def compression_point(folder):
    worst = np.inf
    for codebit in (0, 1):
        path = folder / f"steps_c{codebit}.txt"
        levels, gains = [], []
        for step in range(8):
            start = step * 20e-9 + 8e-9
            gain, source = tone_gain_db(path, start, start + 12e-9)
            levels.append(10 * np.log10((source / 2) ** 2 / (2 * 50) / 1e-3))
            gains.append(gain)
        point, reached = compression.p1db(levels, gains)
        if not reached:
            print(f"note: code {31 * codebit} not compressed by 1 dB at {levels[-1]:.1f} dBm, "
                  "so its point lies above the highest step")
        figure(f"p1db_c{31 * codebit}_dbm", point)
        worst = min(worst, point)
    figure("p1db_dbm", worst)


BENCHES = {
    "sparam": sparam,
    "noise": noise_figure,
    "dac": dac,
    "trimlevel": trimlevel,
    "compression": compression_point,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m nemtrim.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (spice.SpiceOutputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
