"""Input 1 dB compression from transient power steps"""
import numpy as np


def dbm_to_peak(dbm, resistance=50.0):
    """Peak voltage of a sine of this power into the resistance."""
    return np.sqrt(2 * resistance * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def fundamental(time, value, frequency, start, stop, samples_per_period=64):
    """Peak amplitude of the component at frequency, over whole periods from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise ValueError("waveform is empty or its columns differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("waveform time is not monotonic")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise ValueError("window holds no whole period")
    if start < time[0] - 1e-15 or start + periods / frequency > time[-1] + 1e-15:
        raise ValueError("window lies outside the waveform")

    # Resample uniformly and take one DFT bin
    count = periods * samples_per_period
    grid = start + np.arange(count) / (samples_per_period * frequency)
    sampled = np.interp(grid, time, value)
    phase = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * np.abs(np.sum(sampled * phase)) / count


def p1db(input_dbm, gain_db):
    """Input power where gain falls 1 dB below its value at the lowest step.

    Returns (p1db_dbm, reached). Where the gain never falls by 1 dB, the highest step is
    returned with reached False: the true point then lies above it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 3 or input_dbm.size != gain_db.size:
        raise ValueError("need at least three steps of input power and gain")
    if np.any(np.diff(input_dbm) <= 0):
        raise ValueError("input power steps must rise")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("gain is not finite")
    target = gain_db[0] - 1.0
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        return float(input_dbm[-1]), False
    k = below[0]
    share = (gain_db[k - 1] - target) / (gain_db[k - 1] - gain_db[k])
    return float(input_dbm[k - 1] + share * (input_dbm[k] - input_dbm[k - 1])), True
