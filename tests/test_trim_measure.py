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
