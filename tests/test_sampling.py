import sys

import numpy as np
import pytest

from nemtrim.trim import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import sampling  # noqa: E402


def test_sigma_bounds_of_8_and_20_samples():
    print("90 % bounds on the true sigma: 0.705 to 1.797 for 8 samples, 0.794 to 1.370 for 20")
    assert sampling.sigma_bounds(8) == pytest.approx((0.7054, 1.7972), abs=1e-3)
    assert sampling.sigma_bounds(20) == pytest.approx((0.7939, 1.3704), abs=1e-3)


def test_sigma_bounds_cover_the_true_sigma():
    print("over 20000 draws of 8 samples, the bounds hold the true sigma 90 % of the time")
    sigmas = np.random.default_rng(5).normal(0, 2.0, (20000, 8)).std(axis=1, ddof=1)
    low, high = sampling.sigma_bounds(8)
    covered = np.mean((low * sigmas <= 2.0) & (2.0 <= high * sigmas))
    assert covered == pytest.approx(0.90, abs=0.01)


def test_ratio_bounds():
    print("90 % band of a sigma ratio: 0.514 to 1.946 for 8 and 8, 0.538 to 1.595 for 8 and 20")
    assert sampling.ratio_bounds(8, 8) == pytest.approx((0.5139, 1.9460), abs=1e-3)
    assert sampling.ratio_bounds(8, 20) == pytest.approx((0.5380, 1.5948), abs=1e-3)


def test_agreement():
    print("0.40 dB from 8 samples disagrees with 0.18 dB from 20; 0.25 dB agrees")
    assert not sampling.agree(0.40, 8, 0.18, 20)
    assert sampling.agree(0.25, 8, 0.18, 20)
    assert not sampling.agree(0.18, 20, 0.40, 8)


def test_too_few_samples_and_zero_sigma_fail():
    print("one sample, or a sigma of zero, is an error")
    with pytest.raises(ValueError):
        sampling.sigma_bounds(1)
    with pytest.raises(ValueError):
        sampling.ratio_bounds(8, 1)
    with pytest.raises(ValueError):
        sampling.agree(0.0, 8, 0.2, 20)
