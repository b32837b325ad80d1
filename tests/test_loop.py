# ---------------------------------------------------------------------------
# test_loop.py    Loop figures of known two-pole return ratios
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, CASES)

import make_cases                                # noqa: E402
from burvane.errors import MeasurementError      # noqa: E402
from burvane.loop import loop_figures, unwrap    # noqa: E402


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
