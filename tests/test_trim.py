import math

import pytest

from pa60 import trim


def line(offset, step):
    calls = []

    def measure(code):
        calls.append(code)
        return offset + step * code

    return measure, calls


def test_nearest_code_above_target():
    measure, calls = line(25.5, 0.544)
    result = trim.search(measure, 34.0)
    assert result.code == 16
    assert result.value == pytest.approx(34.204)
    assert not result.pinned
    assert result.evaluations == len(set(calls)) <= 7


def test_nearest_code_below_target():
    measure, _ = line(25.5, 0.544)
    result = trim.search(measure, 33.75)
    assert result.code == 15
    assert result.value == pytest.approx(33.66)


def test_codes_pinned_at_either_end():
    measure, _ = line(36.0, 0.5)
    low = trim.search(measure, 34.0)
    assert (low.code, low.pinned) == (0, True)
    measure, _ = line(20.0, 0.3)
    high = trim.search(measure, 34.0)
    assert (high.code, high.pinned) == (31, True)


def test_falling_current_fails():
    measure, _ = line(45.0, -0.5)
    with pytest.raises(trim.TrimError):
        trim.search(measure, 34.0)


def test_missing_current_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: math.nan, 34.0)
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 1.0, 34.0, low=5, high=5)
