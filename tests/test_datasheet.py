# ---------------------------------------------------------------------------
# test_datasheet.py    Curve helpers, runs and commits of the datasheet
# ---------------------------------------------------------------------------

import bisect
import math
import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = Path(ROOT) / "tests" / "cases"
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, str(CASES))

import datasheet                                 # noqa: E402
import make_cases                                # noqa: E402
from burvane import config                       # noqa: E402
from burvane.errors import MeasurementError      # noqa: E402

OFFSETS = [-2.8155, 1.49362, -0.349514, 1.09111]


def offset_run(tmp_path, monkeypatch, offsets=OFFSETS, sigma=None, extra=None):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    run = datasheet.Run("offset", "tt", len(OFFSETS))
    for index, value in enumerate(offsets, start=1):
        folder = tmp_path / run.folder / "spec" / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        text = f"No. of Data Rows : 1\nvos_mv = {value}\niref_ua = 9.97\n"
        (folder / "run.log").write_text(text + (extra or ""))
    sigma = statistics.stdev(float(value) for value in offsets) if sigma is None else sigma
    (tmp_path / run.folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'offset_sigma,"tt, sigma of {len(offsets)} samples",{sigma!r},mV,schematic\n')
    return run


# ---------------------------------------------------------------------------
# Offset samples
# ---------------------------------------------------------------------------

def test_offset_values_known(tmp_path, monkeypatch):
    values, sigma = datasheet.offset_values(offset_run(tmp_path, monkeypatch))
    assert sorted(values) == sorted(OFFSETS)
    assert sigma == pytest.approx(1.948199, rel=1e-6)


def test_offset_sample_missing_fails(tmp_path, monkeypatch):
    run = offset_run(tmp_path, monkeypatch, offsets=OFFSETS[:3])
    with pytest.raises(MeasurementError, match="3 sample logs, expected 4"):
        datasheet.offset_values(run)


@pytest.mark.parametrize("offsets", [OFFSETS[:3] + ["abc"], OFFSETS[:3] + ["nan"]])
def test_offset_sample_garbled_fails(tmp_path, monkeypatch, offsets):
    run = offset_run(tmp_path, monkeypatch, offsets=offsets, sigma=1.0)
    with pytest.raises(MeasurementError):
        datasheet.offset_values(run)


def test_offset_sample_twice_fails(tmp_path, monkeypatch):
    run = offset_run(tmp_path, monkeypatch, extra="vos_mv = 0.5\n")
    with pytest.raises(MeasurementError, match="2 vos_mv lines"):
        datasheet.offset_values(run)


def test_offset_sigma_disagreeing_fails(tmp_path, monkeypatch):
    run = offset_run(tmp_path, monkeypatch, sigma=1.687189945)
    with pytest.raises(MeasurementError, match="differs from the reported"):
        datasheet.offset_values(run)


# ---------------------------------------------------------------------------
# Benches and runs
# ---------------------------------------------------------------------------

def test_bench_not_in_configuration_fails():
    with pytest.raises(datasheet.DatasheetError, match="has no bench wake"):
        datasheet.draw("wake", True, ["gm", "loop"], "abc1234")


def test_reuse_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="holds no run"):
        datasheet.draw("gm", True, ["gm"], "abc1234")


def test_dirty_run_is_not_reused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    run = datasheet.Run("gm", "tt")
    run.stamp().parent.mkdir(parents=True)
    run.stamp().write_text("f3efbf8-dirty\n")
    with pytest.raises(datasheet.DatasheetError, match="not on a clean tree"):
        run.commit()


# ---------------------------------------------------------------------------
# Commit of the tree
# ---------------------------------------------------------------------------

def described(monkeypatch, stdout, returncode=0):
    def fake(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout, "fatal: no repo")
    monkeypatch.setattr(config.subprocess, "run", fake)


def test_clean_commit_named(monkeypatch):
    described(monkeypatch, "f3efbf8\n")
    assert config.clean_commit(ROOT) == "f3efbf8"


def test_dirty_commit_refused(monkeypatch):
    described(monkeypatch, "f3efbf8-dirty\n")
    assert config.commit_name(ROOT) == "f3efbf8-dirty"
    with pytest.raises(MeasurementError, match="uncommitted changes"):
        config.clean_commit(ROOT)


def test_commit_without_git_fails(monkeypatch):
    described(monkeypatch, "", returncode=128)
    with pytest.raises(MeasurementError, match="git describe failed"):
        config.commit_name(ROOT)


def test_dirty_tree_makes_no_run(monkeypatch, capsys):
    described(monkeypatch, "f3efbf8-dirty\n")
    made = []
    monkeypatch.setattr(datasheet.Run, "make", lambda run, commit: made.append(run))
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--only", "gm,settle"])
    assert datasheet.main() == 1
    assert made == []
    assert "no run made and no curve drawn" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Limits and printed figures
# ---------------------------------------------------------------------------

def test_row_limit_read():
    assert datasheet.row_limit("gm_spread", "max") == (15, "spread_pct")
    assert datasheet.row_limit("pm_cm_mid", "min") == (55, "pm_mid_deg")


def test_row_limit_missing_fails():
    with pytest.raises(datasheet.DatasheetError, match="no row gm_spread with a min"):
        datasheet.row_limit("gm_spread", "min")


def printed_run(tmp_path, monkeypatch, text):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    run = datasheet.Run("gm", "tt")
    run.file("post.log").parent.mkdir(parents=True)
    run.file("post.log").write_text(text)
    return run


def test_printed_figure_agrees(tmp_path, monkeypatch):
    run = printed_run(tmp_path, monkeypatch, "gm_min_us = 950\nspread_pct = 11.5789\n")
    assert datasheet.printed(run, "spread_pct", 11.578947) == 11.578947


@pytest.mark.parametrize("text, message", [
    ("spread_pct = 11.6\n", "computed for the curve"),
    ("gm_min_us = 950\n", "0 spread_pct lines"),
    ("spread_pct = 11.5789\nspread_pct = 11.5789\n", "2 spread_pct lines"),
    ("spread_pct = abc\n", "not a number"),
])
def test_printed_figure_refused(tmp_path, monkeypatch, text, message):
    run = printed_run(tmp_path, monkeypatch, text)
    with pytest.raises(MeasurementError, match=message):
        datasheet.printed(run, "spread_pct", 11.578947)


# ---------------------------------------------------------------------------
# Curve helpers
# ---------------------------------------------------------------------------

def test_gm_over_least_known():
    table = datasheet.read_table(CASES / "gm" / "gm.txt", "vcm")
    vcm, relative = table.real("vcm"), datasheet.gm_over_least(table.real("gm"))
    dip, peak = (vcm.index(centre) for centre, _ in (make_cases.GM_DIP, make_cases.GM_PEAK))
    spread = ((1 + make_cases.GM_PEAK[1]) / (1 + make_cases.GM_DIP[1]) - 1) * 100
    assert relative[dip] == 0
    assert min(relative) == 0
    assert relative[peak] == pytest.approx(spread, rel=1e-6)
    assert max(relative) == pytest.approx(spread, rel=1e-6)
    assert relative[0] == pytest.approx((1 / (1 + make_cases.GM_DIP[1]) - 1) * 100, rel=1e-6)


def test_gm_over_least_not_positive_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        datasheet.gm_over_least([1e-3, 0.0, 1.1e-3])


def interpolated(axis, values, point):
    index = bisect.bisect(axis, point)
    fraction = ((math.log(point) - math.log(axis[index - 1]))
                / (math.log(axis[index]) - math.log(axis[index - 1])))
    return values[index - 1] + fraction * (values[index] - values[index - 1])


@pytest.mark.parametrize("region", ["low", "mid", "high"])
def test_loop_marks_on_the_curve(region):
    gain, first, _ = make_cases.LOOP_CASES[region]
    frequency, gain_db, phase, ugf, margin = datasheet.loop_curve(
        CASES / "loop" / f"loop_{region}.txt")
    assert gain_db[0] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert phase[0] == pytest.approx(-math.degrees(frequency[0] / first), abs=0.01)
    assert interpolated(frequency, gain_db, ugf) == pytest.approx(0, abs=0.05)
    assert interpolated(frequency, phase, ugf) == pytest.approx(margin - 180, abs=0.5)


@pytest.mark.parametrize("edge, rising, sign", [("rise", True, -1), ("fall", False, 1)])
def test_settling_error_of_first_order_step(edge, rising, sign):
    time, error, settle = datasheet.step_error(
        CASES / "first_order" / f"settle_{edge}.txt", rising)
    lag = 0.01 * make_cases.EDGE * 1e9
    tau = make_cases.TAU * 1e9
    assert time[0] == pytest.approx(0, abs=1.0)
    assert time[-1] >= 200
    for point in (5.0, 20.0, 40.0):
        index = min(range(len(time)), key=lambda i: abs(time[i] - point))
        assert error[index] == pytest.approx(sign * 1000 * math.exp(-(time[index] + lag) / tau),
                                             rel=1e-3, abs=1e-6)
    assert abs(error[-1]) < 1e-6
    assert settle == pytest.approx(tau * math.log(1e3) - lag, rel=1e-4)


def test_settling_error_against_the_dc_level(tmp_path):
    lines = [" time src out"]
    for k in range(6401):
        time = k * 0.05e-9
        source = 0.2 if time < 20e-9 else 1.2
        output = 0.2 if time < 20e-9 else 1.2003 - math.exp(-(time - 20e-9) / 5e-9)
        lines.append(f" {time:.6e} {source:.6e} {output:.9e}")
    path = tmp_path / "settle_rise.txt"
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "settle_dc.txt").write_text("rise 1.2 300\n")
    time, error, _ = datasheet.step_error(path, True)
    assert error[-1] == pytest.approx(0, abs=1e-6)
    assert error[len(error) // 2] == pytest.approx(0, abs=1e-6)


def test_step_without_a_step_fails(tmp_path):
    path = tmp_path / "settle_rise.txt"
    path.write_text(" time src out\n 0 0.2 0.2\n 1e-9 0.2 0.2\n 2e-9 0.2 0.2\n")
    with pytest.raises(MeasurementError, match="0 steps found"):
        datasheet.step_error(path, True)


def test_step_without_its_dc_level_fails(tmp_path):
    record = (CASES / "first_order" / "settle_rise.txt").read_text()
    path = tmp_path / "settle_rise.txt"
    path.write_text(record)
    with pytest.raises(MeasurementError, match="settle_dc.txt: file missing"):
        datasheet.step_error(path, True)
    (tmp_path / "settle_dc.txt").write_text("fall 0.4 0\n")
    with pytest.raises(MeasurementError, match="0 DC levels for an input of 1.2 V"):
        datasheet.step_error(path, True)


def test_step_the_wrong_way_fails():
    with pytest.raises(MeasurementError, match="is not rising"):
        datasheet.step_error(CASES / "first_order" / "settle_fall.txt", True)
