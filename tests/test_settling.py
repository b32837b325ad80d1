# ---------------------------------------------------------------------------
# test_settling.py    Settling detector on known steps
# ---------------------------------------------------------------------------

import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, CASES)

from posting import columns, post                          # noqa: E402
import make_cases                                          # noqa: E402
from burvane.errors import MeasurementError                # noqa: E402
from burvane.settling import find_steps, settling_time     # noqa: E402


# ---------------------------------------------------------------------------
# Known first-order response
# ---------------------------------------------------------------------------

def test_first_order_rise_and_fall():
    code, figures, _ = post("settle", os.path.join(CASES, "first_order"))
    expected = (make_cases.TAU * math.log(1.0 / 1e-3) - 0.01 * make_cases.EDGE) * 1e9
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(expected, rel=1e-4)
    assert figures["fall_ns"] == pytest.approx(expected, rel=1e-4)


def test_first_order_step_start():
    time, src, _ = columns(make_cases.single_step(
        0.2, 1.2, lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU)))
    steps = find_steps(time, src)
    assert len(steps) == 1
    assert steps[0].t0 == pytest.approx(make_cases.STEP_AT + 0.01 * make_cases.EDGE, abs=1e-15)
    assert steps[0].size == pytest.approx(1.0)


def test_tolerance_is_a_parameter():
    time, src, out = columns(make_cases.single_step(
        0.2, 1.2, lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU)))
    step = find_steps(time, src)[0]
    wide = settling_time(time, out, step, 1.2, tolerance=10e-3)
    expected = make_cases.TAU * math.log(100.0) - 0.01 * make_cases.EDGE
    assert wide == pytest.approx(expected, rel=1e-4)


# ---------------------------------------------------------------------------
# Mirrored and swapped steps
# ---------------------------------------------------------------------------

def test_mirrored_ringing_step():
    code, figures, _ = post("settle", os.path.join(CASES, "mirrored"))
    truth = make_cases.true_settling(make_cases.second_order, 0.2, 1.2,
                                     horizon=400e-9) * 1e9
    assert code == 0
    assert truth == pytest.approx(50.533, abs=1e-3)
    assert figures["rise_ns"] == pytest.approx(truth, abs=2e-3)
    assert figures["fall_ns"] == pytest.approx(truth, abs=2e-3)


def test_swapped_edges_fail(tmp_path):
    source = os.path.join(CASES, "mirrored")
    shutil.copy(os.path.join(source, "settle_fall.txt"), tmp_path / "settle_rise.txt")
    shutil.copy(os.path.join(source, "settle_rise.txt"), tmp_path / "settle_fall.txt")
    shutil.copy(os.path.join(source, "settle_dc.txt"), tmp_path)
    code, figures, error = post("settle", tmp_path)
    assert code != 0
    assert figures == {}
    assert "not rising" in error


def test_two_steps_in_a_settle_file_fail(tmp_path):
    rows = make_cases.function_record()
    make_cases.write_table(str(tmp_path / "settle_rise.txt"), ["time", "src", "out"], rows)
    shutil.copy(os.path.join(CASES, "first_order", "settle_fall.txt"), tmp_path)
    shutil.copy(os.path.join(CASES, "first_order", "settle_dc.txt"), tmp_path)
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and figures == {}
    assert "expected exactly one" in error


# ---------------------------------------------------------------------------
# Function record
# ---------------------------------------------------------------------------

def test_function_steps():
    code, figures, _ = post("function", os.path.join(CASES, "function"))
    expected = make_cases.expected_function()
    assert code == 0
    for number, value in enumerate(expected, start=1):
        assert figures[f"step{number}_ns"] == pytest.approx(value, rel=1e-4)
    assert figures["settle_ns"] == pytest.approx(max(expected), rel=1e-4)
    assert f"step{len(expected) + 1}_ns" not in figures


@pytest.mark.parametrize("steps", [
    [(0.2, 8e-9), (1.2, 2e-9)],
    [(0.2, 2e-9), (1.2, 8e-9)],
])
def test_function_worst_in_both_orders(tmp_path, steps):
    make_cases.write_table(str(tmp_path / "function.txt"), ["time", "src", "out"],
                           make_cases.function_record(steps))
    make_cases.write_levels(str(tmp_path / "function_dc.txt"),
                            [("level", level, 0.0) for level, _ in steps])
    code, figures, _ = post("function", tmp_path)
    expected = make_cases.expected_function(steps)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(max(expected), rel=1e-4)
    assert figures["settle_ns"] > 1.5 * min(expected)


# ---------------------------------------------------------------------------
# Steps off a rail
# ---------------------------------------------------------------------------

def test_rail_steps():
    code, figures, _ = post("rail", os.path.join(CASES, "rail"))
    rise = make_cases.expected_rail(*make_cases.RAIL_RISE)
    fall = make_cases.expected_rail(*make_cases.RAIL_FALL)
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(rise, rel=1e-4)
    assert figures["fall_ns"] == pytest.approx(fall, rel=1e-4)
    assert figures["settle_ns"] == pytest.approx(max(rise, fall), rel=1e-4)


@pytest.mark.parametrize("taus", [(8e-9, 2e-9), (2e-9, 8e-9)])
def test_rail_worst_in_both_orders(tmp_path, taus):
    rise = make_cases.RAIL_RISE[:2] + (taus[0],)
    fall = make_cases.RAIL_FALL[:2] + (taus[1],)
    make_cases.write_rail(str(tmp_path), rise, fall)
    code, figures, _ = post("rail", tmp_path)
    expected = [make_cases.expected_rail(*rise), make_cases.expected_rail(*fall)]
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(max(expected), rel=1e-4)
    assert figures["settle_ns"] > 1.5 * min(expected)


def test_rail_swapped_records_fail(tmp_path):
    make_cases.write_rail(str(tmp_path))
    os.rename(tmp_path / "rail_low.txt", tmp_path / "swap.txt")
    os.rename(tmp_path / "rail_high.txt", tmp_path / "rail_low.txt")
    os.rename(tmp_path / "swap.txt", tmp_path / "rail_high.txt")
    code, _, error = post("rail", tmp_path)
    assert code != 0
    assert "is not rising" in error


def test_small_change_is_not_a_step():
    time = [k * 1e-9 for k in range(400)]
    src = [0.5 if t < 100e-9 else 0.53 for t in time]
    assert find_steps(time, src) == []


def test_unsettled_output_fails():
    time, src, out = columns(make_cases.single_step(
        0.2, 1.2, lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU)))
    stop = time[-1]
    ripple = [value + 2e-3 * math.sin(2 * math.pi * t / 20e-9) if t > stop - 50e-9 else value
              for t, value in zip(time, out)]
    step = find_steps(time, src)[0]
    with pytest.raises(MeasurementError, match="not settled"):
        settling_time(time, ripple, step, 1.2)


def test_short_hold_fails():
    time, src, out = columns(make_cases.single_step(
        0.2, 1.2, lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU)))
    keep = [k for k, t in enumerate(time) if t <= make_cases.STEP_AT + 90e-9]
    time, src, out = ([values[k] for k in keep] for values in (time, src, out))
    step = find_steps(time, src)[0]
    with pytest.raises(MeasurementError, match="100 ns needed"):
        settling_time(time, out, step, 1.2)


# ---------------------------------------------------------------------------
# Responses that look settled and are not
# ---------------------------------------------------------------------------

FIRST_ORDER = (lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU))

# Each response with the DC level that its netlist would show: the level it
# tends to, or for the clipped and reversed outputs the level they hold.
UNSETTLED = [
    pytest.param(make_cases.slow_tail, 1.2, "not settled", id="slow_tail"),
    pytest.param(make_cases.creep, 1.2, "not settled", id="creep"),
    pytest.param(make_cases.clipped, make_cases.CLIP, "from the input's end level",
                 id="clipped"),
    pytest.param(make_cases.against, -0.8, "from the input's end level", id="against"),
    pytest.param(make_cases.long_tail, 1.2, "from its DC level", id="long_tail"),
]


def write_pair(folder, rise, fall, rise_level=1.2, fall_level=0.4):
    wave = ["time", "src", "out"]
    make_cases.write_table(str(folder / "settle_rise.txt"), wave, rise)
    make_cases.write_table(str(folder / "settle_fall.txt"), wave, fall)
    make_cases.write_levels(str(folder / "settle_dc.txt"),
                            make_cases.settle_levels(rise_level, fall_level))


@pytest.mark.parametrize("response, level, message", UNSETTLED)
def test_unsettled_rise_fails(tmp_path, response, level, message):
    good = make_cases.single_step(0.2, 1.2, FIRST_ORDER)
    write_pair(tmp_path, make_cases.single_step(0.2, 1.2, response), make_cases.mirror(good),
               rise_level=level)
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and figures == {}
    assert message in error


@pytest.mark.parametrize("response, level, message", UNSETTLED)
def test_unsettled_fall_fails(tmp_path, response, level, message):
    good = make_cases.single_step(0.2, 1.2, FIRST_ORDER)
    bad = make_cases.mirror(make_cases.single_step(0.2, 1.2, response))
    write_pair(tmp_path, good, bad, fall_level=1.6 - level)
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and figures == {}
    assert message in error


def test_slow_tail_settles_late():
    time, src, out = columns(make_cases.single_step(0.2, 1.2, make_cases.slow_tail))
    inside = make_cases.TAIL_TAU * math.log(make_cases.TAIL_SIZE / 1e-3)
    assert inside > time[-1] - make_cases.STEP_AT
    with pytest.raises(MeasurementError, match=r"not settled: out sits -1\.1\d\d mV"):
        settling_time(time, out, find_steps(time, src)[0], 1.2)


def test_decaying_tail_is_carried_over_its_own_constant():
    # A tail of 75 ns that ends 0.2 mV short would move 0.8 mV if its last
    # slope were carried over another 300 ns, yet only 0.2 mV are left.
    constant = 75e-9
    size = 0.2e-3 * math.exp(make_cases.HOLD / constant)

    def tail(t, s, a, b):
        if t <= s:
            return a
        return (make_cases.first_order(t, s, a, b, make_cases.TAU)
                - size * math.exp(-(t - s) / constant))

    time, src, out = columns(make_cases.single_step(0.2, 1.2, tail))
    settled = settling_time(time, out, find_steps(time, src)[0], 1.2)
    assert 100e-9 < settled < 250e-9


def test_creep_fails_on_its_slope():
    # The DC level is put where the record ends, so only the slope shows.
    time, src, out = columns(make_cases.single_step(0.2, 1.2, make_cases.creep))
    with pytest.raises(MeasurementError, match=r"\+15 uV/ns"):
        settling_time(time, out, find_steps(time, src)[0], out[-1])


def test_clipped_output_fails():
    time, src, out = columns(make_cases.single_step(0.2, 1.2, make_cases.clipped))
    with pytest.raises(MeasurementError, match="-100.0 mV from the input's end level"):
        settling_time(time, out, find_steps(time, src)[0], make_cases.CLIP)


def test_output_against_the_input_fails():
    time, src, out = columns(make_cases.single_step(0.2, 1.2, make_cases.against))
    with pytest.raises(MeasurementError, match="from the input's end level"):
        settling_time(time, out, find_steps(time, src)[0], -0.8)


def test_output_falling_onto_a_rising_input_fails():
    def onto(t, s, a, b):
        return make_cases.first_order(t, s, b + 0.3, b, make_cases.TAU)

    time, src, out = columns(make_cases.single_step(0.2, 1.2, onto))
    with pytest.raises(MeasurementError, match="against or short of a \\+1000 mV step"):
        settling_time(time, out, find_steps(time, src)[0], 1.2)


@pytest.mark.parametrize("error", [12.6e-3, -12.6e-3])
def test_static_follower_error_is_accepted(error):
    def offset(t, s, a, b):
        return make_cases.first_order(t, s, a + error, b + error, make_cases.TAU)

    time, src, out = columns(make_cases.single_step(0.2, 1.2, offset))
    expected = make_cases.TAU * math.log(1.0 / 1e-3) - 0.01 * make_cases.EDGE
    step = find_steps(time, src)[0]
    assert settling_time(time, out, step, 1.2 + error) == pytest.approx(expected, rel=1e-4)


def test_short_output_fails():
    time, src, out = columns(make_cases.single_step(
        0.2, 1.2, lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU)))
    with pytest.raises(MeasurementError, match="output samples against"):
        settling_time(time, out[:-10], find_steps(time, src)[0], 1.2)


def test_short_input_fails():
    time, src, _ = columns(make_cases.single_step(
        0.2, 1.2, lambda t, s, a, b: make_cases.first_order(t, s, a, b, make_cases.TAU)))
    with pytest.raises(MeasurementError, match="input samples against"):
        find_steps(time, src[:500])


# ---------------------------------------------------------------------------
# Tails and rings that outlast the record (review item R48)
# ---------------------------------------------------------------------------

RING = [pytest.param(number, id=f"phase{number}")
        for number in range(make_cases.RING_PHASES)]


def test_microsecond_tail_is_refused():
    code, figures, error = post("settle", os.path.join(CASES, "long_tail"))
    assert code != 0 and figures == {}
    assert "from its DC level" in error


def test_slow_ring_is_refused():
    code, figures, error = post("settle", os.path.join(CASES, "slow_ring"))
    assert code != 0 and figures == {}
    assert "not settled" in error


def refused_or_true(response, hold):
    """Settling time of a rise in s, or None where the detector refuses it,
    beside the response's own settling time."""
    time, src, out = columns(make_cases.single_step(0.2, 1.2, response, hold))
    truth = make_cases.true_settling(response, 0.2, 1.2)
    try:
        return settling_time(time, out, find_steps(time, src)[0], 1.2), truth
    except MeasurementError as error:
        assert "not settled" in str(error)
        return None, truth


@pytest.mark.parametrize("number", RING)
def test_slow_ring_in_a_short_record_is_refused_or_true(number):
    settled, truth = refused_or_true(make_cases.slow_ring(make_cases.ring_phase(number)),
                                     make_cases.HOLD)
    assert settled is None or settled == pytest.approx(truth, abs=10e-12)


@pytest.mark.parametrize("number", RING)
def test_slow_ring_in_a_long_record_is_timed(number):
    settled, truth = refused_or_true(make_cases.slow_ring(make_cases.ring_phase(number)),
                                     make_cases.LONG_HOLD)
    assert settled == pytest.approx(truth, abs=10e-12)


def test_microsecond_tail_in_a_long_record_is_timed():
    settled, truth = refused_or_true(make_cases.long_tail, make_cases.LONG_HOLD)
    assert truth == pytest.approx(make_cases.LONG_TAIL_TAU * math.log(1.5), rel=1e-4)
    assert settled == pytest.approx(truth, abs=10e-12)


# ---------------------------------------------------------------------------
# DC levels
# ---------------------------------------------------------------------------

def test_final_value_is_the_dc_level():
    # A record that ends 0.4 mV above its DC level leaves the band below it
    # when 1.4 mV short of its own end.
    def high(t, s, a, b):
        return make_cases.first_order(t, s, a, b + 0.4e-3, make_cases.TAU)

    time, src, out = columns(make_cases.single_step(0.2, 1.2, high))
    expected = make_cases.TAU * math.log(1.0004 / 1.4e-3) - 0.01 * make_cases.EDGE
    step = find_steps(time, src)[0]
    assert settling_time(time, out, step, 1.2) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("offset", [0.6e-3, -0.6e-3])
def test_record_off_its_dc_level_is_refused(offset):
    time, src, out = columns(make_cases.single_step(0.2, 1.2, FIRST_ORDER))
    with pytest.raises(MeasurementError, match="from its DC level"):
        settling_time(time, out, find_steps(time, src)[0], 1.2 + offset)


@pytest.mark.parametrize("level", [float("nan"), float("inf")])
def test_dc_level_that_is_not_a_number_fails(level):
    time, src, out = columns(make_cases.single_step(0.2, 1.2, FIRST_ORDER))
    with pytest.raises(MeasurementError, match="not a number"):
        settling_time(time, out, find_steps(time, src)[0], level)


def copy_first_order(folder):
    for name in ("settle_rise.txt", "settle_fall.txt", "settle_dc.txt"):
        shutil.copy(os.path.join(CASES, "first_order", name), folder)


def test_missing_dc_levels_fail(tmp_path):
    copy_first_order(tmp_path)
    os.remove(tmp_path / "settle_dc.txt")
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and figures == {}
    assert "DC levels" in error


@pytest.mark.parametrize("text, message", [
    ("", "no DC level"),
    ("rise 1.2\n", "unparsed"),
    ("rise 1.2 abc\nfall 0.4 0\n", "unparsed"),
    ("rise 1.2 0 7\nfall 0.4 0\n", "unparsed"),
    ("1.2 0\nfall 0.4 0\n", "unparsed"),
    ("rise 1.2 nan\nfall 0.4 0\n", "not finite"),
    ("rise 1.3 0\nfall 0.4 0\n", "0 DC levels for an input of 1.2 V"),
    ("rise 1.2 0\nrise 1.2 300\nfall 0.4 0\n", "2 DC levels for an input of 1.2 V"),
])
def test_garbled_dc_levels_fail(tmp_path, text, message):
    copy_first_order(tmp_path)
    (tmp_path / "settle_dc.txt").write_text(text)
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and figures == {}
    assert message in error


def test_dc_offset_is_read_in_microvolts(tmp_path):
    copy_first_order(tmp_path)
    (tmp_path / "settle_dc.txt").write_text("rise 1.2 400\nfall 0.4 -400\n")
    code, figures, _ = post("settle", tmp_path)
    expected = (make_cases.TAU * math.log(1.0 / 0.6e-3) - 0.01 * make_cases.EDGE) * 1e9
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(expected, rel=1e-4)
    assert figures["fall_ns"] == pytest.approx(expected, rel=1e-4)
