# ---------------------------------------------------------------------------
# test_gm.py    Transconductance spread on a known curve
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
from burvane.gm import gm_figures                # noqa: E402

SPREAD = (1.06 / 0.95 - 1) * 100


def post_gm(folder):
    return subprocess.run([sys.executable, "py/post.py", "gm"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8"),
                          capture_output=True, text=True)


def test_post_known_curve():
    result = post_gm(os.path.join(CASES, "gm"))
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value
               in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["spread_pct"] == pytest.approx(SPREAD, rel=1e-5)
    assert figures["gm_min_us"] == pytest.approx(950.0, rel=1e-6)
    assert figures["gm_max_us"] == pytest.approx(1060.0, rel=1e-6)
    assert figures["vcm_at_min"] == pytest.approx(0.75)
    assert figures["vcm_at_max"] == pytest.approx(1.25)
    assert figures["dv_max_mv"] == pytest.approx(11.8, rel=1e-6)
    assert figures["vcm_at_dv_max"] == pytest.approx(0.0)


def test_mirrored_curve():
    vcm, gm, dv = zip(*make_cases.gm_rows(mirrored=True))
    figures = gm_figures(list(vcm), list(gm), 1.8, list(dv))
    assert figures["spread_pct"] == pytest.approx(SPREAD, rel=1e-5)
    assert figures["vcm_at_min"] == pytest.approx(1.05)
    assert figures["vcm_at_max"] == pytest.approx(0.55)
    assert figures["dv_max_mv"] == pytest.approx(11.8, rel=1e-6)
    assert figures["vcm_at_dv_max"] == pytest.approx(1.8)


@pytest.mark.parametrize("first, last, expected, at", [
    (-3e-3, 5e-3, 5.0, 1.8),
    (5e-3, -3e-3, 5.0, 0.0),
    (-5e-3, 3e-3, 5.0, 0.0),
])
def test_largest_input_either_sign_and_end(first, last, expected, at):
    vcm = [0.2 * k for k in range(10)]
    dv = [first] + [0.1e-3] * 8 + [last]
    figures = gm_figures(vcm, [1e-3] * 10, 1.8, dv)
    assert figures["dv_max_mv"] == pytest.approx(expected)
    assert figures["vcm_at_dv_max"] == pytest.approx(at)


def test_few_points_fail():
    vcm = [0.2 * k for k in range(10)]
    with pytest.raises(MeasurementError, match="at least 10"):
        gm_figures(vcm[:9], [1e-3] * 9, 1.6, [0.0] * 9)
    assert gm_figures(vcm, [1e-3] * 10, 1.8, [0.0] * 10)["spread_pct"] == 0.0


def test_unequal_columns_fail():
    vcm = [0.2 * k for k in range(10)]
    with pytest.raises(MeasurementError, match="differential inputs"):
        gm_figures(vcm, [1e-3] * 10, 1.8, [0.0] * 9)


def test_short_sweep_fails():
    vcm, gm, dv = zip(*make_cases.gm_rows())
    with pytest.raises(MeasurementError, match="does not cover"):
        gm_figures(list(vcm[:-2]), list(gm[:-2]), 1.8, list(dv[:-2]))
    with pytest.raises(MeasurementError, match="does not cover"):
        gm_figures(list(vcm[2:]), list(gm[2:]), 1.8, list(dv[2:]))


@pytest.mark.parametrize("value", [0.0, -1e-4])
def test_non_positive_gm_fails(value):
    vcm, gm, dv = map(list, zip(*make_cases.gm_rows()))
    gm[30] = value
    with pytest.raises(MeasurementError, match="must be positive"):
        gm_figures(vcm, gm, 1.8, dv)


def test_missing_differential_column_fails(tmp_path):
    rows = [(vcm, gm) for vcm, gm, _ in make_cases.gm_rows()]
    make_cases.write_table(str(tmp_path / "gm.txt"), ["vcm", "gm"], rows)
    result = post_gm(tmp_path)
    assert result.returncode == 1
    assert "no column 'dv'" in result.stderr
    assert result.stdout == ""


def test_sweep_scale_column_first(tmp_path):
    rows = [(vcm, vcm, gm, dv) for vcm, gm, dv in make_cases.gm_rows()]
    make_cases.write_table(str(tmp_path / "gm.txt"), ["v-sweep", "vcm", "gm", "dv"], rows)
    result = post_gm(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"spread_pct = {SPREAD:.6g}" in result.stdout


# ---------------------------------------------------------------------------
# Sweeps that must not give a figure
# ---------------------------------------------------------------------------

def dip(vcm):
    return 1e-3 * (1 - 0.5 * math.exp(-((vcm - 0.75) / 0.05) ** 2))


def test_points_beyond_vdd_fail():
    vcm = [0.025 * k for k in range(145)]
    gm = [1e-3 if level <= 1.8 else 0.2e-3 for level in vcm]
    assert vcm[-1] == pytest.approx(3.6)
    with pytest.raises(MeasurementError, match="runs beyond 0 V to VDD"):
        gm_figures(vcm, gm, 1.8, [0.0] * len(vcm))


def test_points_below_zero_fail():
    vcm = [0.025 * k - 0.2 for k in range(81)]
    with pytest.raises(MeasurementError, match="runs beyond 0 V to VDD"):
        gm_figures(vcm, [1e-3] * len(vcm), 1.8, [0.0] * len(vcm))


def test_sweep_beyond_vdd_through_post(tmp_path):
    rows = [(0.025 * k, 1e-3 if k <= 72 else 0.2e-3, 0.0) for k in range(145)]
    make_cases.write_table(str(tmp_path / "gm.txt"), ["vcm", "gm", "dv"], rows)
    result = post_gm(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "runs beyond" in result.stderr


def test_even_sweep_sees_the_dip():
    vcm = [0.025 * k for k in range(73)]
    figures = gm_figures(vcm, [dip(level) for level in vcm], 1.8, [0.0] * len(vcm))
    assert figures["spread_pct"] == pytest.approx(100.0, rel=1e-6)


def test_gap_over_the_dip_fails():
    vcm = [0.025 * k for k in range(73) if not 0.6 < 0.025 * k < 0.9]
    with pytest.raises(MeasurementError, match="uneven sweep"):
        gm_figures(vcm, [dip(level) for level in vcm], 1.8, [0.0] * len(vcm))


def test_short_last_step_to_vdd_passes():
    vcm = [0.005 * k for k in range(325)] + [1.6237]
    figures = gm_figures(vcm, [1e-3] * len(vcm), 1.6237, [0.0] * len(vcm))
    assert figures["spread_pct"] == pytest.approx(0.0)


def test_falling_common_mode_fails():
    vcm = [0.2 * k for k in range(10)]
    vcm[4], vcm[5] = vcm[5], vcm[4]
    with pytest.raises(MeasurementError, match="does not rise"):
        gm_figures(vcm, [1e-3] * 10, 1.8, [0.0] * 10)


@pytest.mark.parametrize("short", ["gm", "vcm"])
def test_short_vector_fails(short):
    vcm, gm, dv = map(list, zip(*make_cases.gm_rows()))
    if short == "gm":
        gm = gm[:-5]
    else:
        vcm = vcm[:-5]
    with pytest.raises(MeasurementError, match="common-mode points"):
        gm_figures(vcm, gm, 1.8, dv)


def test_padded_column_fails(tmp_path):
    # wrdata pads a later vector that is shorter than the scale with zeros
    # and stale memory, as below.
    rows = [list(row) for row in make_cases.gm_rows()]
    rows[-2][2], rows[-1][2] = 0.0, 1.63041663e-322
    make_cases.write_table(str(tmp_path / "gm.txt"), ["vcm", "gm", "dv"], rows)
    result = post_gm(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "smallest normal number" in result.stderr


@pytest.mark.parametrize("column", [0, 1, 2])
def test_not_a_number_fails(column):
    columns = [list(values) for values in zip(*make_cases.gm_rows())]
    columns[column][30] = math.nan
    with pytest.raises(MeasurementError, match="not a finite number"):
        gm_figures(columns[0], columns[1], 1.8, columns[2])
