import numpy as np
import pytest
from scipy import integrate, optimize

from nemtrim import compression

FREQUENCY = 2.44e9


def tanh_fundamental(amplitude):
    """Fundamental of tanh(A sin x) by quadrature, independent of the code under test."""
    value, _ = integrate.quad(lambda x: np.tanh(amplitude * np.sin(x)) * np.sin(x), 0, 2 * np.pi,
                              limit=200)
    return value / np.pi


def test_fundamental_of_a_known_sine():
    print("fundamental of a sine with a harmonic and an offset")
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.3 * np.sin(2 * np.pi * FREQUENCY * time + 0.4) + 0.05 * np.sin(
        4 * np.pi * FREQUENCY * time) + 0.9
    assert compression.fundamental(time, wave, FREQUENCY, 2e-9, 18e-9) == pytest.approx(0.3, rel=1e-3)


def test_tanh_one_db_point():
    print("1 dB point of a tanh stage from eight 20 ns steps")
    exact = optimize.brentq(lambda a: tanh_fundamental(a) / a - 10 ** (-1 / 20), 0.1, 3.0)
    exact_dbm = 10 * np.log10(exact ** 2 / (2 * 50) / 1e-3)

    # Eight steps, 3 dB apart, straddling the 1 dB point
    levels = exact_dbm + np.arange(-19.5, 4.5, 3.0)
    time = np.linspace(0, 8 * 20e-9, 8 * 20 * 200 + 1)
    step = np.minimum((time // 20e-9).astype(int), 7)
    drive = compression.dbm_to_peak(levels)[step] * np.sin(2 * np.pi * FREQUENCY * time)
    output = np.tanh(drive)
    gains = []
    for k, level in enumerate(levels):
        start = k * 20e-9 + 5e-9
        amplitude = compression.fundamental(time, output, FREQUENCY, start, start + 14e-9)
        gains.append(20 * np.log10(amplitude / compression.dbm_to_peak(level)))
    found, reached = compression.p1db(levels, gains)
    assert reached
    assert found == pytest.approx(exact_dbm, abs=0.3)


def test_no_compression_reports_the_highest_step():
    found, reached = compression.p1db([-30, -25, -20], [10.0, 10.0, 9.8])
    assert (found, reached) == (-20.0, False)


def test_falling_power_steps_are_refused():
    with pytest.raises(ValueError):
        compression.p1db([-20, -25, -30], [10, 9, 8])


def test_window_outside_the_waveform_is_refused():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(ValueError):
        compression.fundamental(time, np.sin(time), FREQUENCY, 1e-9, 9e-9)
