# ---------------------------------------------------------------------------
# test_wake.py    Wake-up figures on known records
# ---------------------------------------------------------------------------

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, CASES)

from posting import columns, post                          # noqa: E402
import make_cases                                               # noqa: E402
from burvane.errors import MeasurementError                     # noqa: E402
from burvane.wake import check_second_cycle, falling_edges, wake_up  # noqa: E402

LOW = make_cases.WAKE_CASES["low"]
HIGH = make_cases.WAKE_CASES["high"]


# ---------------------------------------------------------------------------
# Known wake-ups
# ---------------------------------------------------------------------------

def test_known_records():
    code, figures, error = post("wake", os.path.join(CASES, "wake"))
    assert code == 0, error
    low = make_cases.expected_wake(*LOW) * 1e6
    high = make_cases.expected_wake(*HIGH) * 1e6
    assert figures["settle_low_us"] == pytest.approx(low, rel=1e-3)
    assert figures["settle_high_us"] == pytest.approx(high, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(high, rel=1e-3)
    assert figures["settle_second_us"] == pytest.approx(low, rel=1e-3)
    assert figures["settle_ramp_us"] == pytest.approx(low, rel=1e-3)
    assert figures["second_gap_us"] == pytest.approx(make_cases.WAKE_GAP * 1e6, rel=1e-3)


def test_extremes_and_peak():
    _, figures, _ = post("wake", os.path.join(CASES, "wake"))
    assert figures["out_max_v"] == pytest.approx(LOW[0] + make_cases.WAKE_BUMP, abs=1e-6)
    assert figures["out_min_v"] == pytest.approx(LOW[1], abs=1e-5)
    assert figures["out_min_high_v"] == pytest.approx(HIGH[0] - make_cases.WAKE_BUMP, abs=1e-6)
    assert figures["excursion_low_mv"] == pytest.approx(make_cases.WAKE_BUMP * 1e3, abs=1e-3)
    assert figures["excursion_high_mv"] == pytest.approx(make_cases.WAKE_BUMP * 1e3, abs=1e-3)
    assert figures["isupply_peak_ma"] == pytest.approx(make_cases.WAKE_PEAK * 1e3, rel=1e-6)


def test_edge_is_the_falling_mid_point():
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    result = wake_up(time, pd, out, current, LOW[1])
    assert result["edge"] == pytest.approx(make_cases.WAKE_FALL + 0.5 * make_cases.WAKE_EDGE,
                                           abs=1e-13)
    assert falling_edges(time, pd) == [pytest.approx(result["edge"])]


def test_second_edge_is_measured_from_its_own_fall():
    time, pd, out, current = columns(make_cases.cycle_record(*LOW))
    first = wake_up(time, pd, out, current, LOW[1], number=1)
    second = wake_up(time, pd, out, current, LOW[1], number=2)
    assert second["edge"] > first["edge"] + make_cases.WAKE_GAP
    assert second["settle"] == pytest.approx(first["settle"], rel=1e-3)


# ---------------------------------------------------------------------------
# Worst case in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_low_and_high(tmp_path, swap):
    for name in os.listdir(os.path.join(CASES, "wake")):
        shutil.copy(os.path.join(CASES, "wake", name), tmp_path)
    if swap:
        os.replace(tmp_path / "wake.txt", tmp_path / "spare.txt")
        os.replace(tmp_path / "wake_high.txt", tmp_path / "wake.txt")
        os.replace(tmp_path / "spare.txt", tmp_path / "wake_high.txt")
        make_cases.write_levels(str(tmp_path / "wake_dc.txt"),
                                [("low", HIGH[1], 0.0), ("high", LOW[1], 0.0),
                                 ("second", LOW[1], 0.0), ("ramp", LOW[1], 0.0)])
    code, figures, error = post("wake", tmp_path)
    assert code == 0, error
    slow = make_cases.expected_wake(*HIGH) * 1e6
    assert figures["settle_us"] == pytest.approx(slow, rel=1e-3)
    slower = "settle_low_us" if swap else "settle_high_us"
    assert figures[slower] == pytest.approx(slow, rel=1e-3)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_pd_that_never_falls():
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    with pytest.raises(MeasurementError, match="swings only"):
        wake_up(time, [make_cases.WAKE_VDD] * len(time), out, current, LOW[1])


def test_rising_pd_is_no_wake_up():
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    inverted = [make_cases.WAKE_VDD - value for value in pd]
    with pytest.raises(MeasurementError, match="falling edges"):
        wake_up(time, inverted, out, current, LOW[1])


def test_missing_second_edge():
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    with pytest.raises(MeasurementError, match="edge 2 needed"):
        wake_up(time, pd, out, current, LOW[1], number=2)


def test_second_power_down_too_late():
    time, pd, out, current = columns(make_cases.cycle_record(*LOW, gap=1.5e-6))
    first = wake_up(time, pd, out, current, LOW[1], number=1)
    with pytest.raises(MeasurementError, match="not within"):
        check_second_cycle(time, pd, first["settle"])


def test_output_still_moving():
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    keep = next(index for index, value in enumerate(time)
                if value > make_cases.WAKE_FALL + make_cases.WAKE_DELAY + 100e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        wake_up(time[:keep], pd[:keep], out[:keep], current[:keep], LOW[1])


@pytest.mark.parametrize("short", ["out", "isupply"])
def test_short_vector_fails(short):
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    if short == "out":
        out = out[:-100]
    else:
        current = current[:-100]
    with pytest.raises(MeasurementError, match="times against"):
        wake_up(time, pd, out, current, LOW[1])


# ---------------------------------------------------------------------------
# DC levels
# ---------------------------------------------------------------------------

def test_wake_up_off_its_dc_level_fails():
    time, pd, out, current = columns(make_cases.wake_record(*LOW))
    with pytest.raises(MeasurementError, match="from its DC level"):
        wake_up(time, pd, out, current, LOW[1] + 0.6e-3)


@pytest.mark.parametrize("case", ["low", "high", "second", "ramp"])
def test_missing_wake_level_fails(tmp_path, case):
    for name in os.listdir(os.path.join(CASES, "wake")):
        shutil.copy(os.path.join(CASES, "wake", name), tmp_path)
    levels = [(name, level, 0.0) for name, level in
              (("low", LOW[1]), ("high", HIGH[1]), ("second", LOW[1]), ("ramp", LOW[1]))
              if name != case]
    make_cases.write_levels(str(tmp_path / "wake_dc.txt"), levels)
    code, figures, error = post("wake", tmp_path)
    assert code != 0 and figures == {}
    assert f"0 DC levels named '{case}'" in error
