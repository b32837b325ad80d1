# ---------------------------------------------------------------------------
# test_datasheet.py    Offset samples and missing benches of the curves
# ---------------------------------------------------------------------------

import math
import os
import statistics
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet                                 # noqa: E402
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


def test_step_without_a_step_fails(tmp_path):
    path = tmp_path / "settle_rise.txt"
    path.write_text(" time src out\n 0 0.2 0.2\n 1e-9 0.2 0.2\n 2e-9 0.2 0.2\n")
    with pytest.raises(MeasurementError, match="never steps"):
        datasheet.step_error(path)


@pytest.mark.parametrize("start, end, sign", [(0.2, 1.2, -1), (1.4, 0.4, 1)])
def test_step_error_known(tmp_path, start, end, sign):
    lines = [" time src out"]
    for k in range(2001):
        time = k * 0.05e-9
        after = time - 10e-9
        source = start if after <= 0 else end
        output = start if after <= 0 else end + (start - end) * math.exp(-after / 5e-9)
        lines.append(f" {time:.6e} {source:.6e} {output:.9e}")
    path = tmp_path / "settle.txt"
    path.write_text("\n".join(lines) + "\n")
    time, error = datasheet.step_error(path)
    index = min(range(len(time)), key=lambda i: abs(time[i] - 5.0))
    assert time[0] == pytest.approx(0.0, abs=0.06)
    assert time[index] == pytest.approx(5.0, abs=1e-6)
    assert error[index] == pytest.approx(sign * 1000 * math.exp(-5.0 / 5.0), rel=0.02)
