# ---------------------------------------------------------------------------
# test_loop.py    Loop figures of known two-pole return ratios
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, CASES)

import make_cases                                # noqa: E402
from burvane.errors import MeasurementError      # noqa: E402
from burvane.loop import CROSSING_STEP, loop_figures, unwrap    # noqa: E402


def analytic(gain, pole_1, pole_2):
    """UGF in Hz and phase margin in degrees of A0 / ((1 + s/p1)(1 + s/p2))."""
    a = 1.0 / (pole_1 * pole_1 * pole_2 * pole_2)
    b = 1.0 / pole_1 ** 2 + 1.0 / pole_2 ** 2
    c = 1.0 - gain * gain
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180.0 - math.degrees(math.atan(ugf / pole_1) + math.atan(ugf / pole_2))
    return ugf, margin


def split(rows):
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_post_two_pole_cases():
    result = subprocess.run([sys.executable, "py/post.py", "loop"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "loop")),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for region, parameters in make_cases.LOOP_CASES.items():
        ugf, margin = analytic(*parameters)
        assert float(figures[f"gain_{region}_db"]) == pytest.approx(
            20 * math.log10(parameters[0]), abs=1e-3)
        assert float(figures[f"ugf_{region}_mhz"]) == pytest.approx(ugf * 1e-6, rel=2e-3)
        assert float(figures[f"pm_{region}_deg"]) == pytest.approx(margin, abs=0.1)


def test_single_pole_has_ninety_degrees():
    frequency = [10 ** (k / 20) for k in range(201)]
    ratio = [1e3 / (1 + 1j * f / 1e5) for f in frequency]
    gain_db, ugf, margin = loop_figures(frequency, ratio)
    assert gain_db == pytest.approx(60.0, abs=1e-6)
    assert ugf == pytest.approx(1e5 * math.sqrt(1e6 - 1), rel=1e-3)
    assert margin == pytest.approx(90.0 + math.degrees(math.atan(1e5 / 1e8)), abs=0.05)


def test_phase_past_minus_180_unwraps():
    frequency = [10 ** (k / 40) for k in range(401)]
    ratio = [1e4 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e6) ** 2 for f in frequency]
    _, ugf, margin = loop_figures(frequency, ratio)
    expected = 180 - math.degrees(math.atan(ugf / 1e3) + 2 * math.atan(ugf / 1e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin < 0


def test_unwrap():
    assert unwrap([3.0, -3.0]) == pytest.approx([3.0, 2 * math.pi - 3.0])


# ---------------------------------------------------------------------------
# Rejected return ratios
# ---------------------------------------------------------------------------

def test_swapped_sign_fails():
    frequency, ratio = split(make_cases.loop_rows(*make_cases.LOOP_CASES["mid"], sign=-1.0))
    with pytest.raises(MeasurementError, match="positive real"):
        loop_figures(frequency, ratio)


def test_no_crossing_fails():
    frequency, ratio = split(make_cases.loop_rows(1e4, 8e3, 200e6))
    keep = [k for k, f in enumerate(frequency) if f < 1e6]
    with pytest.raises(MeasurementError, match="never falls"):
        loop_figures([frequency[k] for k in keep], [ratio[k] for k in keep])


def test_low_gain_at_start_fails():
    frequency, ratio = split(make_cases.loop_rows(0.5, 8e3, 200e6))
    with pytest.raises(MeasurementError, match="not above"):
        loop_figures(frequency, ratio)


def test_second_crossing_fails():
    frequency = [10 ** (k / 20) for k in range(201)]
    ratio = [1e3 / (1 + 1j * f / 1e3) * (1 + 1j * f / 1e7) ** 2 for f in frequency]
    with pytest.raises(MeasurementError, match="ambiguous"):
        loop_figures(frequency, ratio)


# ---------------------------------------------------------------------------
# Grids that must not give a margin
# ---------------------------------------------------------------------------

def zero_and_double_pole(frequency):
    return 1e4 * (1 + 1j * frequency / 3e6) / ((1 + 1j * frequency / 1e3)
                                               * (1 + 1j * frequency / 3e7) ** 2)


def test_one_point_a_decade_fails():
    frequency = [10.0 ** k for k in range(11)]
    with pytest.raises(MeasurementError, match="too coarse at the crossing"):
        loop_figures(frequency, [zero_and_double_pole(f) for f in frequency])


@pytest.mark.parametrize("per_decade", [10, 20])
def test_fine_grid_reads_the_margin(per_decade):
    dense = [10 ** (k / 2000) for k in range(20001)]
    _, _, reference = loop_figures(dense, [zero_and_double_pole(f) for f in dense])
    frequency = [10 ** (k / per_decade) for k in range(10 * per_decade + 1)]
    _, _, margin = loop_figures(frequency, [zero_and_double_pole(f) for f in frequency])
    assert reference == pytest.approx(62.6, abs=0.05)
    assert margin == pytest.approx(reference, abs=0.35)


def test_coarse_grid_through_post(tmp_path):
    for region, parameters in make_cases.LOOP_CASES.items():
        rows = make_cases.loop_rows(*parameters)[::20]
        make_cases.write_table(str(tmp_path / f"loop_{region}.txt"), ["frequency", "t", "t"], rows)
    result = subprocess.run([sys.executable, "py/post.py", "loop"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert "too coarse" in result.stderr


@pytest.mark.parametrize("path", ["benches/loop.sp", "py/model.py"])
def test_committed_loop_grids_are_fine_enough(path):
    with open(os.path.join(ROOT, path)) as handle:
        counts = [int(count) for count in re.findall(r"\bac dec (\d+)", handle.read())]
    assert counts
    assert all(1.0 / count <= CROSSING_STEP for count in counts)


@pytest.mark.parametrize("cut", ["frequency", "ratio"])
def test_short_vector_fails(cut):
    frequency, ratio = split(make_cases.loop_rows(*make_cases.LOOP_CASES["mid"]))
    if cut == "frequency":
        frequency = frequency[:150]
    else:
        ratio = ratio[:150]
    with pytest.raises(MeasurementError, match="values of T"):
        loop_figures(frequency, ratio)


def test_not_a_number_fails():
    frequency, ratio = split(make_cases.loop_rows(*make_cases.LOOP_CASES["mid"]))
    ratio[100] = complex(math.nan, 0.0)
    with pytest.raises(MeasurementError, match="not a finite number"):
        loop_figures(frequency, ratio)
