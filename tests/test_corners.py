import pytest

from nemtrim.corners import worst


def test_least_value_is_worst_against_a_lower_limit():
    print("worst case against a lower limit, both orders")
    assert worst({"tt": -15.0, "ss_cold": -19.0}, minimum=-20) == ("ss_cold", -19.0)
    assert worst({"ss_cold": -19.0, "tt": -15.0}, minimum=-20) == ("ss_cold", -19.0)


def test_greatest_value_is_worst_against_an_upper_limit():
    print("worst case against an upper limit, both orders")
    assert worst({"tt": 2.8, "ss_hot": 4.1}, maximum=5.0) == ("ss_hot", 4.1)
    assert worst({"ss_hot": 4.1, "tt": 2.8}, maximum=5.0) == ("ss_hot", 4.1)


def test_window_picks_the_value_nearest_either_edge():
    print("worst case inside a window, both orders")
    assert worst({"tt": 15.2, "ff_cold": 15.9, "ss_hot": 14.3}, 14, 16) == ("ff_cold", 15.9)
    assert worst({"ss_hot": 14.3, "ff_cold": 15.9, "tt": 15.2}, 14, 16) == ("ff_cold", 15.9)
    assert worst({"a": 13.5, "b": 16.2}, 14, 16) == ("a", 13.5)
    assert worst({"b": 16.2, "a": 13.5}, 14, 16) == ("a", 13.5)


def test_no_results_or_no_limit_is_an_error():
    with pytest.raises(ValueError):
        worst({}, minimum=0)
    with pytest.raises(ValueError):
        worst({"tt": 1.0})
