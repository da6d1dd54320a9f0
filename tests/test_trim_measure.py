import numpy as np
import pytest

from nemtrim import trim

VDD = 1.8
STEP = 1e-9


def logic(time, edges):
    """Logic waveform that toggles at each edge time, with 1 ns edges."""
    level = np.zeros_like(time)
    for number, moment in enumerate(edges):
        ramp = np.clip((time - moment) / 1e-9, 0, 1)
        level = level + (ramp if number % 2 == 0 else -ramp)
    return VDD * level


def two_trims(code_first, code_second):
    """A transient with two trims: trim_start pulses, done rising 975 ns after each start."""
    time = np.arange(0, 3000e-9, STEP)
    starts = [102e-9, 1502e-9]
    data = {"time": time,
            "v(trim_start)": logic(time, [starts[0], starts[0] + 200e-9, starts[1], starts[1] + 200e-9]),
            "v(done)": logic(time, [starts[0] + 975e-9, starts[1] - 20e-9, starts[1] + 975e-9]),
            "i(vsup)": np.full_like(time, -10e-3)}
    for bit in range(5):
        first = code_first >> bit & 1
        second = code_second >> bit & 1
        edges = [starts[1] + 975e-9] if first != second else []
        data[f"v(code{bit})"] = logic(time, edges) if not first else VDD - logic(time, edges)
    return data


def test_each_trim_is_measured():
    print("two trims in one transient give two results, in order")
    results = trim.measure_trim(two_trims(0b00000, 0b01110), None, VDD)
    assert [result["code"] for result in results] == [0b00000, 0b01110]
    assert results[0]["done_ns"] == pytest.approx(975, abs=2)
    assert results[1]["done_ns"] == pytest.approx(975, abs=2)


def test_idle_power():
    print("idle power from 10 mA at 1.8 V")
    results = trim.measure_trim(two_trims(0b11111, 0b00100), None, VDD)
    assert results[-1]["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert results[-1]["code"] == 0b00100


def test_missing_done_fails():
    print("a trim whose done never rises is an error")
    data = two_trims(0, 1)
    data["v(done)"] = np.zeros_like(data["time"])
    with pytest.raises(trim.spice.SpiceOutputError, match="done never rose"):
        trim.measure_trim(data, None, VDD)


# Tones and detectors after done
FREQUENCY = trim.FREQUENCY


def uneven_time(stop, seed=3):
    """A transient grid with steps between 2 and 15 ps, as ngspice takes them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 15e-12, int(stop / 8e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def settled_trim(output_peak, reference_peak, difference):
    """A transient after done with known tones at rfout and refin and a known vdo - vdr."""
    time = uneven_time(400e-9)
    phase = 2 * np.pi * FREQUENCY * time
    ripple = 2e-3 * np.sin(2 * phase)
    return {"time": time,
            "v(rfout)": output_peak * np.sin(phase + 0.7) + 0.3 * output_peak * np.sin(2 * phase) + 0.02,
            "v(refin)": reference_peak * np.cos(phase - 0.2) + 0.1 * reference_peak * np.sin(3 * phase),
            "v(xdut.vdo)": 0.61 + difference + ripple,
            "v(xdut.vdr)": np.full_like(time, 0.61) + 0.5 * ripple,
            "v(xdut.strobe)": np.zeros_like(time)}


def test_fundamental_on_uneven_grid():
    print("a 56 mV tone with harmonics and an offset reads 56 mV on an uneven grid")
    data = settled_trim(56e-3, 28e-3, 0.0)
    amplitude = trim.fundamental(data["time"], data["v(rfout)"], 120e-9, trim.RF_PERIODS)
    assert amplitude == pytest.approx(56e-3, rel=1e-3)


def test_tone_ratio_and_detector_difference():
    print("rfout twice refin gives +6.02 dB; vdo 1.5 mV above vdr gives +1.5 mV")
    data = settled_trim(56e-3, 28e-3, 1.5e-3)
    result = trim.decision_error(data, trim.Plan("plain"), 100e-9, VDD)
    assert result["out_ref_db"] == pytest.approx(6.021, abs=0.01)
    assert result["rfout_mv"] == pytest.approx(56.0, rel=1e-3)
    assert result["refin_mv"] == pytest.approx(28.0, rel=1e-3)
    assert result["detector_difference_mv"] == pytest.approx(1.5, abs=0.01)


def test_ratio_below_zero_db():
    print("rfout 0.9 of refin gives -0.92 dB, and vdo below vdr a negative difference")
    data = settled_trim(50.4e-3, 56e-3, -0.4e-3)
    result = trim.decision_error(data, trim.Plan("plain"), 100e-9, VDD)
    assert result["out_ref_db"] == pytest.approx(-0.915, abs=0.005)
    assert result["detector_difference_mv"] == pytest.approx(-0.4, abs=0.01)


def test_window_past_the_transient_fails():
    print("a tone window past the end of the transient is an error")
    data = settled_trim(56e-3, 56e-3, 0.0)
    with pytest.raises(trim.spice.SpiceOutputError, match="does not cover"):
        trim.fundamental(data["time"], data["v(rfout)"], 380e-9, trim.RF_PERIODS)
    with pytest.raises(trim.spice.SpiceOutputError, match="does not cover"):
        trim.decision_error(data, trim.Plan("plain"), 320e-9, VDD)


def test_window_before_the_transient_fails():
    print("a window that starts before the first point is an error")
    data = settled_trim(56e-3, 56e-3, 0.0)
    with pytest.raises(trim.spice.SpiceOutputError, match="does not cover"):
        trim.window_mean(data["time"], data["v(xdut.vdo)"], -1e-9, 50e-9)


def test_coarse_grid_fails():
    print("a window sampled every 50 ps, an eighth of a period, is too coarse")
    time = np.arange(0, 400e-9, 50e-12)
    with pytest.raises(trim.spice.SpiceOutputError, match="too few points"):
        trim.fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), 100e-9, trim.RF_PERIODS)


def test_strobe_in_window_fails():
    print("a strobe inside the window after done is an error")
    data = settled_trim(56e-3, 56e-3, 0.0)
    data["v(xdut.strobe)"] = logic(data["time"], [180e-9, 205e-9])
    with pytest.raises(trim.spice.SpiceOutputError, match="strobe"):
        trim.decision_error(data, trim.Plan("plain"), 100e-9, VDD)


def test_en_low_in_window_fails():
    print("en falling inside the window after done is an error")
    data = settled_trim(56e-3, 56e-3, 0.0)
    plan = trim.Plan("en_toggle")
    with pytest.raises(trim.spice.SpiceOutputError, match="en or a tone changes"):
        trim.decision_error(data, plan, plan.en_low[0] - 70e-9, VDD)


def test_strobe_held_high_fails():
    print("a strobe high through the whole window is an error")
    data = settled_trim(56e-3, 56e-3, 0.0)
    data["v(xdut.strobe)"] = np.full_like(data["time"], VDD)
    with pytest.raises(trim.spice.SpiceOutputError, match="strobe"):
        trim.decision_error(data, trim.Plan("plain"), 100e-9, VDD)


def test_missing_reference_tone_fails():
    print("no tone at refin is an error, not a ratio")
    data = settled_trim(56e-3, 56e-3, 0.0)
    data["v(refin)"] = 1e-5 * np.sin(2 * np.pi * FREQUENCY * data["time"])
    with pytest.raises(trim.spice.SpiceOutputError, match="no tone"):
        trim.decision_error(data, trim.Plan("plain"), 100e-9, VDD)


@pytest.mark.parametrize("name", ["trim_tran_garbled.txt", "trim_tran_truncated.txt",
                                  "trim_tran_without_tones.txt"])
def test_bad_transient_file_fails(cases, name):
    print(f"{name} is refused")
    with pytest.raises(trim.spice.SpiceOutputError):
        trim.read_transient(cases / name)


def test_missing_transient_file_fails(tmp_path):
    print("a transient that wrote no file is an error")
    with pytest.raises(trim.spice.SpiceOutputError, match="not written"):
        trim.read_transient(tmp_path / "trim_tran.txt")


@pytest.mark.parametrize("case", trim.CASES)
def test_every_case_leaves_the_window_quiet(case):
    print(f"{case}: the window after a done 975 ns into the last trim is quiet and inside the transient")
    plan = trim.Plan(case)
    done_at = plan.trims[-1] + 2e-9 + 975e-9
    time = np.array([0.0, plan.stop])
    start, stop = trim.quiet_window({"time": time, "v(xdut.strobe)": np.zeros(2)}, plan, done_at, VDD)
    assert stop - start == pytest.approx(50e-9, rel=1e-9)
    assert stop < plan.stop


@pytest.mark.parametrize("name", ["trim_tran_garbled.txt", "trim_tran_truncated.txt"])
def test_bad_transient_file_reads_once_mended(cases, tmp_path, name):
    print(f"{name} reads once its bad row is mended or dropped, so only that row fails it")
    lines = (cases / name).read_text().splitlines()
    mended = [line.replace("O", "0") for line in lines[1:] if len(line.split()) == len(lines[0].split())]
    (tmp_path / "trim_tran.txt").write_text("\n".join([lines[0]] + mended) + "\n")
    data = trim.read_transient(tmp_path / "trim_tran.txt")
    assert data["v(rfout)"][0] == pytest.approx(12e-3)
    assert data["v(refin)"][0] == pytest.approx(-34e-3)
