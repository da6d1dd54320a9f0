"""Sampling error of a sigma"""
import math

from scipy import stats

CONFIDENCE = 0.9


def sigma_bounds(samples, confidence=CONFIDENCE):
    """Factors on a sample sigma that bound the true sigma, from the chi-square distribution."""
    if samples < 2:
        raise ValueError(f"a sigma needs 2 samples or more, not {samples}")
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (math.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            math.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def ratio_bounds(samples, other_samples, confidence=CONFIDENCE):
    """Band of the ratio of two sample sigmas drawn from one spread, from the F distribution."""
    if min(samples, other_samples) < 2:
        raise ValueError(f"a sigma needs 2 samples or more, not {min(samples, other_samples)}")
    tail = (1 - confidence) / 2
    return tuple(math.sqrt(stats.f.ppf(share, samples - 1, other_samples - 1)) for share in (tail, 1 - tail))


def agree(sigma, samples, other_sigma, other_samples, confidence=CONFIDENCE):
    """Whether two sample sigmas can come from one spread."""
    if sigma <= 0 or other_sigma <= 0:
        raise ValueError("a sigma of zero or less cannot be compared")
    low, high = ratio_bounds(samples, other_samples, confidence)
    return low <= sigma / other_sigma <= high
