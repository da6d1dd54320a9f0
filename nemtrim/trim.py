"""Whole-circuit trim bench

Run by the sign-off tool once a corner and sample: a transient of the whole circuit through reset,
enable and a trim with both tones, then, in the same netlist and so on the same mismatch sample,
AC of the amplifier at the code that the trim reached.
NEMTRIM_TRIM_CASE picks one of the whole-circuit cases; the default is the plain trim.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

from nemtrim import spice

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.44e9
PERIOD = 50e-9
# Start the trim at the datasheet's t_ready, as a user does. The detectors' gate bias charges
# both 5.4 pF coupling caps from idet through rtop, a tail of about 120 ns that a start 1 us
# after en still showed as 0.5 mV of drift at tt.
T_READY = 1700e-9
EN_RISE = 60e-9
RFIN_PEAK = 20e-3
REFIN_PEAK = 112e-3
COSIM_IMAGE = ROOT / "build" / "rtl" / "sar_cosim.vvp"
FORCED_LINES = ("dac0", "dac1", "dac2", "dac3", "dac4", "rng")
AVERAGE_WINDOW = 50e-9
RF_PERIODS = 122
TONE_FLOOR = 1e-3
TRANSIENT_COLUMNS = ("time", "v(done)", "v(trim_start)", "i(vsup)", "v(xdut.vdo)", "v(xdut.vdr)",
                     "v(xdut.strobe)", "v(rfout)", "v(refin)")
CASES = ("plain", "low_range_start", "retrim_from_00000", "retrim_from_11111", "en_toggle")


class Plan:
    """Times of the bench's events for one case."""

    def __init__(self, case):
        self.case = case
        self.trims = [self.first_edge_after(EN_RISE + T_READY)]
        self.en_low = None
        if case.startswith("retrim"):
            # The absent tone returns after the first trim's done, 200 ns ahead of the re-trim
            self.trims.append(self.first_edge_after(self.trims[0] + 1300e-9))
        if case == "en_toggle":
            self.en_low = (self.trims[0] + 1100e-9, self.trims[0] + 1300e-9)
        if self.en_low:
            self.stop = self.en_low[1] + T_READY + 100e-9
        else:
            self.stop = self.trims[-1] + 1150e-9
        self.cut = self.trims[1] - 200e-9 if len(self.trims) > 1 else None

    @staticmethod
    def first_edge_after(moment):
        return np.ceil(moment / PERIOD) * PERIOD

    def tone_envelopes(self):
        """PWL envelopes (0 or 1) of the rfin and refin tones."""
        rfin = [(0, 1)]
        refin = [(0, 1)]
        if self.cut is not None:
            absent = refin if self.case == "retrim_from_00000" else rfin
            absent[:] = [(0, 0), (self.cut, 0), (self.cut + 1e-9, 1)]
        return rfin, refin

    def events(self):
        """Times at which en or a tone changes after the first trim starts."""
        moments = list(self.en_low or ())
        if self.cut is not None:
            moments.append(self.cut)
        return moments


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_pwl(edges, vdd, start_high=False, rise=1e-9):
    """PWL of a logic signal that toggles at each time in edges."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for moment in edges:
        points.append((moment, level))
        level = vdd - level
        points.append((moment + rise, level))
    return pwl(points)


def netlist_text(path):
    """Read a netlist with its relative .include lines inlined and $ROOT filled in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(netlist_text(Path(path).parent / words[1].strip('"')))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def transient_deck(plan, vdd, header, cells):
    rfin_envelope, refin_envelope = plan.tone_envelopes()
    trim_starts = []
    for moment in plan.trims:
        trim_starts += [moment + 2e-9, moment + 2e-9 + 4 * PERIOD]
    en_edges = [EN_RISE] + (list(plan.en_low) if plan.en_low else [])
    range_high = plan.case != "low_range_start"
    return f"""nemtrim whole-circuit trim, case {plan.case}
.include {header}
.include {cells}
{netlist_text(ROOT / "circuit" / "nemtrim.sp")}

vsup vdd 0 {vdd}
vbench bench 0 {vdd}

* tones through 50 ohm, refin terminated on the board
venvin envin 0 {pwl(rfin_envelope)}
brfin stone 0 v = {RFIN_PEAK} * v(envin) * sin(2 * pi * {FREQUENCY} * time)
vac srfin stone dc 0 ac 0
rsrfin srfin rfin 50
venvref envref 0 {pwl(refin_envelope)}
brefin srefin 0 v = {REFIN_PEAK} * v(envref) * sin(2 * pi * {FREQUENCY} * time)
rsrefin srefin refin 50
rterm refin 0 50
rload rfout 0 50

* reference current from the bench supply
iref bench iref dc 20u
rref bench iref 10meg

* clock and control pins through 50 ohm, 1 ns edges
vclk sclk 0 pulse(0 {vdd} 0 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
rclk sclk clk 50
vrst srst 0 {logic_pwl([30e-9], vdd)}
rrst srst rst_n 50
ven sen 0 {logic_pwl(en_edges, vdd)}
ren sen en 50
vstart sstart 0 {logic_pwl(trim_starts, vdd)}
rstart sstart trim_start 50
vrange srange 0 {vdd if range_high else 0}
rrange srange range 50

xdut vdd 0 rfin rfout refin iref clk rst_n en range trim_start
+ code0 code1 code2 code3 code4 done nemtrim

* code, range and en lines, held by the controller and the bench pins until the AC
* The AC's operating point restarts the logic in reset, so after the transient these
* lines are forced to the levels that the trim left. They add no device, so the
* mismatch sample is the one that was trimmed.
{force_lines(vdd)}

.control
set wr_singlescale
set wr_vecnames
save v(done) v(trim_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) i(vsup)
save v(xdut.vdo) v(xdut.vdr) v(xdut.strobe) {" ".join(f"v(xdut.{name})" for name in FORCED_LINES)}
save v(rfout) v(refin)
tran 15p {plan.stop:.6g} 0 15p
wrdata trim_tran.txt v(done) v(trim_start) v(code0) v(code1) v(code2) v(code3) v(code4) v(en) i(vsup)
+ v(xdut.vdo) v(xdut.vdr) v(xdut.strobe) v(rfout) v(refin)

* hold the code lines at the levels that the transient ended with, and the range line high
let high = {vdd}
{hold_lines(plan.stop)}

* high range, then low range, at the reached code
save v(srfin) v(rfout)
alter vac ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata trim_ac_high.txt v(srfin) v(rfout)
alter vforce_rng dc = 0
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata trim_ac_low.txt v(srfin) v(rfout)
.endc
.end
"""


def force_lines(vdd):
    lines = []
    for name in FORCED_LINES:
        lines += [f"rforce_{name} xdut.{name} force_{name} 1e12", f"vforce_{name} force_{name} 0 0"]
    lines += ["rforce_en en force_en 1e12", f"vforce_en force_en 0 {vdd}"]
    return "\n".join(lines)


def hold_lines(stop):
    """Control lines that hold each code line at its level at the end of the transient.

    The range line is held high for the high-range AC: after a trim started with the range
    pin low, the controller returns the line to the pin's level when done rises.
    """
    lines = []
    for name in FORCED_LINES:
        if name == "rng":
            lines.append("let level_rng = high")
        else:
            lines += [f"meas tran end_{name} find v(xdut.{name}) at={stop - 1e-9:.6g}",
                      f"let level_{name} = (end_{name} gt high/2) * high"]
        lines += [f"alter vforce_{name} dc = $&level_{name}",
                  f"echo \"forced_{name} = $&level_{name}\"",
                  f"alter rforce_{name} = 0.1"]
    lines.append("alter rforce_en = 0.1")
    return "\n".join(lines)


def crossings(time_axis, value, threshold, rising=True):
    """Times where value crosses threshold in one direction, linearly interpolated."""
    above = value > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time_axis[index] + share * (time_axis[index + 1] - time_axis[index])


def read_code(data, moment, vdd):
    code = 0
    index = np.searchsorted(data["time"], moment)
    for k in range(5):
        level = data[f"v(code{k})"][index]
        if vdd * 0.2 < level < vdd * 0.8:
            raise spice.SpiceOutputError(f"code{k} at {level:.3f} V is no logic level")
        code |= int(level > vdd / 2) << k
    return code


def measure_trim(data, plan, vdd):
    """Done time, code and idle power of each trim in the transient."""
    start = crossings(data["time"], data["v(trim_start)"], vdd / 2)
    done = crossings(data["time"], data["v(done)"], vdd / 2)
    results = []
    for launched in start:
        later = done[done > launched]
        if later.size == 0:
            raise spice.SpiceOutputError(f"done never rose after the trim started at {launched * 1e9:.1f} ns")
        done_at = later[0]
        code = read_code(data, done_at + 20e-9, vdd)

        # Average the supply current over two whole periods, a period after done
        window = (data["time"] >= done_at + PERIOD) & (data["time"] <= done_at + 3 * PERIOD)
        if data["time"][-1] < done_at + 3 * PERIOD:
            raise spice.SpiceOutputError("transient ends before the power window")
        span = data["time"][window][-1] - data["time"][window][0]
        current = -np.trapezoid(data["i(vsup)"][window], data["time"][window]) / span
        results.append({"done_ns": (done_at - launched) * 1e9, "code": code,
                        "power_mw": current * vdd * 1e3, "done_at": done_at})
    return results


def strobe_levels(data, trim_start, done_at, vdd):
    """Average vdo and vdr over the 50 ns before each strobe of one trim, bit 4 first."""
    strobes = crossings(data["time"], data["v(xdut.strobe)"], vdd / 2)
    strobes = strobes[(strobes > trim_start) & (strobes < done_at)]
    if strobes.size != 5:
        raise spice.SpiceOutputError(f"{strobes.size} strobes in the trim, not 5")
    levels = []
    for moment in strobes:
        window = (data["time"] >= moment - AVERAGE_WINDOW) & (data["time"] <= moment)
        span = data["time"][window][-1] - data["time"][window][0]
        if span < 0.9 * AVERAGE_WINDOW:
            raise spice.SpiceOutputError("too few points before a strobe")
        levels.append(tuple(np.trapezoid(data[name][window], data["time"][window]) / span
                            for name in ("v(xdut.vdo)", "v(xdut.vdr)")))
    return levels


def window(time, values, start, stop, frequency=FREQUENCY):
    """Samples of values from start to stop, both ends interpolated.

    The window must lie inside the transient and no time step in it may exceed a tenth of a
    period at frequency, so that a fundamental or a mean over RF ripple is read correctly.
    """
    if start < time[0] or stop > time[-1]:
        raise spice.SpiceOutputError(f"the transient, {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                                     f"does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    if np.diff(moments).max() > 0.1 / frequency:
        raise spice.SpiceOutputError(f"too few points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: "
                                     f"a step of {np.diff(moments).max() * 1e12:.0f} ps")
    return moments, levels


def fundamental(time, values, start, periods, frequency=FREQUENCY):
    """Peak amplitude of the component at frequency, over whole periods from start."""
    stop = start + periods / frequency
    moments, levels = window(time, values, start, stop, frequency)
    phase = 2 * np.pi * frequency * moments
    inphase = np.trapezoid(levels * np.cos(phase), moments)
    quadrature = np.trapezoid(levels * np.sin(phase), moments)
    return 2 * np.hypot(inphase, quadrature) / (stop - start)


def window_mean(time, values, start, stop, frequency=FREQUENCY):
    moments, levels = window(time, values, start, stop, frequency)
    return np.trapezoid(levels, moments) / (stop - start)


def quiet_window(data, plan, done_at, vdd):
    """Start and stop of the whole RF periods after done in which the tones are compared.

    The window starts a clock period after done, because done comes with the code's last step
    and the detectors take 15 to 20 ns to settle from it. No strobe, en edge or tone change may
    fall inside it.
    """
    start = done_at + PERIOD
    stop = start + RF_PERIODS / FREQUENCY
    for moment in plan.events():
        if start <= moment <= stop:
            raise spice.SpiceOutputError(f"en or a tone changes at {moment * 1e9:.1f} ns, "
                                         f"in the tone window after done")
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if np.any(data["v(xdut.strobe)"][inside] > vdd / 2):
        raise spice.SpiceOutputError("a strobe falls in the tone window after done")
    return start, stop


def decision_error(data, plan, done_at, vdd):
    """Tone ratio at rfout over refin and the detector difference in one window after done."""
    start, stop = quiet_window(data, plan, done_at, vdd)
    output = fundamental(data["time"], data["v(rfout)"], start, RF_PERIODS)
    reference = fundamental(data["time"], data["v(refin)"], start, RF_PERIODS)
    if min(output, reference) < TONE_FLOOR:
        raise spice.SpiceOutputError(f"no tone after done: {output * 1e3:.3f} mV at rfout, "
                                     f"{reference * 1e3:.3f} mV at refin")
    difference = window_mean(data["time"], data["v(xdut.vdo)"] - data["v(xdut.vdr)"], start, stop)
    return {"rfout_mv": output * 1e3, "refin_mv": reference * 1e3,
            "out_ref_db": 20 * np.log10(output / reference), "detector_difference_mv": difference * 1e3}


def read_transient(path):
    data = spice.read_wrdata(path, TRANSIENT_COLUMNS)
    return {name: np.real(values) for name, values in data.items()}


def forced_code(text, vdd):
    """The code and range that the AC forces, from the levels that the deck echoed."""
    levels = spice.read_figures(text, [f"forced_{name}" for name in FORCED_LINES])
    bits = {}
    for name in FORCED_LINES:
        level = levels[f"forced_{name}"]
        if level not in (0.0, vdd):
            raise spice.SpiceOutputError(f"{name} forced to {level} V, no logic level")
        bits[name] = int(level == vdd)
    return sum(bits[f"dac{k}"] << k for k in range(5)), bits["rng"]


def s21_db(path):
    data = spice.read_wrdata(path, ["frequency", "v(srfin)", "v(rfout)"])
    if abs(data["frequency"][0].real - FREQUENCY) > 1e6:
        raise spice.SpiceOutputError(f"{path.name}: no point at 2.44 GHz")
    return float(20 * np.log10(np.abs(2 * data["v(rfout)"][0] / data["v(srfin)"][0])))


def check_image():
    """Stop before the transient when the controller's co-simulation image is missing."""
    if not COSIM_IMAGE.is_file() or COSIM_IMAGE.stat().st_size == 0:
        raise spice.SpiceOutputError(f"the controller image {COSIM_IMAGE} is missing; build it with 'make rtl'")


def main():
    began = time.monotonic()
    case = os.environ.get("NEMTRIM_TRIM_CASE", "plain")
    if case not in CASES:
        print(f"error: unknown case {case}; cases are {', '.join(CASES)}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through the sign-off tool", file=sys.stderr)
        return 2
    plan = Plan(case)

    try:
        check_image()

        # Trim the whole circuit, then take its gain at the reached code
        print(f"case {case}: transient to {plan.stop * 1e9:.0f} ns, then AC", flush=True)
        (folder / "trim_tran.sp").write_text(transient_deck(plan, vdd, header, cells))
        text = spice.run(folder / "trim_tran.sp", folder)
        data = read_transient(folder / "trim_tran.txt")
        trims = measure_trim(data, plan, vdd)
        for number, trim in enumerate(trims[:-1], start=1):
            print(f"trim {number}: code {trim['code']:05b}, done after {trim['done_ns']:.1f} ns")
        final = trims[-1]
        code = final["code"]
        if plan.en_low:
            code = read_code(data, data["time"][-1], vdd)
            print(f"code after en low and high again: {code:05b} (before: {final['code']:05b})")
            print(f"code_unchanged = {int(code == final['code'])}")

        # Check that the AC ran at the reached code, in the high range
        ac_code, ac_range = forced_code(text, vdd)
        if ac_code != code or not ac_range:
            raise spice.SpiceOutputError(f"AC ran at code {ac_code:05b}, range {ac_range}, "
                                         f"not at the reached code {code:05b} in the high range")
        high = s21_db(folder / "trim_ac_high.txt")
        low = s21_db(folder / "trim_ac_low.txt")

        # Read the detectors before each strobe of the last trim
        launched = crossings(data["time"], data["v(trim_start)"], vdd / 2)[-1]
        levels = strobe_levels(data, launched, final["done_at"], vdd)

        # Compare the tones and the detectors after done
        decision = decision_error(data, plan, final["done_at"], vdd)
    except (spice.SpiceOutputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for bit, (output, reference) in zip(range(4, -1, -1), levels):
        print(f"strobe bit {bit}: vdo {output * 1e3:.2f} mV, vdr {reference * 1e3:.2f} mV, "
              f"difference {(output - reference) * 1e3:+.2f} mV")
    print(f"vdo_move_mv = {(levels[-1][0] - levels[0][0]) * 1e3:.4f}")
    print(f"vdr_move_mv = {(levels[-1][1] - levels[0][1]) * 1e3:.4f}")
    print(f"drift_mv = {abs(levels[-1][1] - levels[0][1]) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"s21_high_db = {high:.4f}")
    print(f"s21_low_db = {low:.4f}")
    print(f"gain_step_db = {high - low:.4f}")
    print(f"done_ns = {final['done_ns']:.2f}")
    print(f"power_mw = {final['power_mw']:.4f}")
    print(f"rfout_mv = {decision['rfout_mv']:.4f}")
    print(f"refin_mv = {decision['refin_mv']:.4f}")
    print(f"out_ref_db = {decision['out_ref_db']:.4f}")
    print(f"detector_difference_mv = {decision['detector_difference_mv']:.4f}")
    print(f"run_time_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
