# ---------------------------------------------------------------------------
# test_worst.py    Worst-case pickers in both orders
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

from burvane.errors import MeasurementError      # noqa: E402
from burvane.worst import worst_max, worst_min   # noqa: E402

RISE_FALL = [("rise_ns", 41.5), ("fall_ns", 47.25)]
MARGINS = [("low", 63.0), ("mid", 57.5), ("high", 61.0)]


@pytest.mark.parametrize("items", [RISE_FALL, RISE_FALL[::-1], dict(RISE_FALL),
                                   dict(RISE_FALL[::-1])])
def test_worst_max_both_orders(items):
    assert worst_max(items) == (47.25, "fall_ns")


@pytest.mark.parametrize("items", [RISE_FALL, RISE_FALL[::-1]])
def test_worst_min_both_orders(items):
    assert worst_min(items) == (41.5, "rise_ns")


@pytest.mark.parametrize("items", [MARGINS, MARGINS[::-1], MARGINS[1:] + MARGINS[:1]])
def test_least_phase_margin(items):
    assert worst_min(items) == (57.5, "mid")


@pytest.mark.parametrize("items", [MARGINS, MARGINS[::-1]])
def test_largest_phase_margin(items):
    assert worst_max(items) == (63.0, "low")


def test_negative_values():
    assert worst_max([("a", -3.0), ("b", -1.0)]) == (-1.0, "b")
    assert worst_min([("b", -1.0), ("a", -3.0)]) == (-3.0, "a")


def test_empty_fails():
    with pytest.raises(MeasurementError):
        worst_max([])
    with pytest.raises(MeasurementError):
        worst_min({})


# ---------------------------------------------------------------------------
# Values that are not numbers
# ---------------------------------------------------------------------------

NOT_FINITE = [("rise_ns", 41.5), ("fall_ns", math.nan)]


@pytest.mark.parametrize("picker", [worst_max, worst_min])
@pytest.mark.parametrize("items", [NOT_FINITE, NOT_FINITE[::-1], dict(NOT_FINITE),
                                   dict(NOT_FINITE[::-1])])
def test_nan_fails_in_both_orders(picker, items):
    with pytest.raises(MeasurementError, match="fall_ns: nan is not a finite number"):
        picker(items)


@pytest.mark.parametrize("picker", [worst_max, worst_min])
@pytest.mark.parametrize("value", [math.inf, -math.inf, None, "47.25"])
def test_other_non_numbers_fail(picker, value):
    with pytest.raises(MeasurementError, match="not a finite number"):
        picker([("rise_ns", 41.5), ("fall_ns", value)])
    with pytest.raises(MeasurementError, match="not a finite number"):
        picker([("fall_ns", value), ("rise_ns", 41.5)])
