# ---------------------------------------------------------------------------
# test_characteristics.py    Datasheet table lines, pickers and run reading
# ---------------------------------------------------------------------------

import itertools
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from burvane import characteristics              # noqa: E402
from burvane.errors import MeasurementError      # noqa: E402

import results                                   # noqa: E402

SPREAD = {"name": "gm_spread", "figure": "gm.spread_pct", "max": 15, "unit": "%",
          "about": "input gm, max/min - 1, common mode 0 to VDD"}
GAIN = {"name": "gain_cm_mid", "figure": "loop.gain_mid_db", "min": 70, "unit": "dB"}
COLD = {"name": "bias_startup_ff_cold", "figure": "bias.startup_us", "max": 5,
        "unit": "us", "corners": ["ff_hot"], "at": {"temp": [-40]}}
STRETCH = {"name": "ugf_cm_mid_stretch", "figure": "loop.ugf_mid_mhz", "min": 60,
           "unit": "MHz", "stretch": True}
SOURCE = "extracted input stage"


def records(name, values, verdicts=None, where=None):
    verdicts = verdicts or {}
    return {corner: [(name, (where or "{}").format(corner), value,
                      verdicts.get(corner, "met"), SOURCE)]
            for corner, value in values.items()}


def line(spec, found, pending=()):
    return characteristics.characteristic(
        spec, characteristics.figures(spec, found), list(pending))


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_known_line():
    found = records("gm_spread", {"tt": 8.54663, "ss_cold": 13.2018, "ff_hot": 21.4864},
                    {"ff_hot": "missed"})
    assert line(SPREAD, found, ["burvane:spec:gm_spread"]) == [
        "gm_spread", "input gm, max/min - 1, common mode 0 to VDD",
        "tt, ss_cold, ff_hot", "at most 15", "8.55", "8.55", "21.5",
        "%", SOURCE, "unmet"]


def test_met_row_not_pending():
    found = records("gain_cm_mid", {"tt": 79.3, "ss_cold": 85.7, "ff_hot": 71.2})
    assert line(GAIN, found, ["burvane:spec:gain_cm_low"])[-1] == "met"


def test_pending_pattern_marks_unmet():
    found = records("gain_cm_mid", {"tt": 79.3, "ss_cold": 85.7, "ff_hot": 71.2})
    assert line(GAIN, found, ["burvane:spec:gain_*"])[-1] == "unmet"


def test_missed_row_is_unmet_without_pending():
    found = records("gain_cm_mid", {"tt": 79.3, "ss_cold": 85.7, "ff_hot": 48.5},
                    {"ff_hot": "missed"})
    assert line(GAIN, found)[-1] == "unmet"


def test_stretch_status_from_the_runs():
    found = records("ugf_cm_mid_stretch", {"tt": 65.0, "ss_cold": 48.5, "ff_hot": 72.2},
                    {"ss_cold": "missed"})
    assert line(STRETCH, found)[-1] == "unmet (stretch)"
    found = records("ugf_cm_mid_stretch", {"tt": 65.0, "ss_cold": 61.0, "ff_hot": 72.2})
    assert line(STRETCH, found)[-1] == "met (stretch)"


def test_row_bound_to_one_corner_with_a_temperature():
    found = records("bias_startup_ff_cold", {"tt": 0.35, "ss_cold": 0.52, "ff_hot": 0.269},
                    where="{} temp=-40")
    assert line(COLD, found) == ["bias_startup_ff_cold", "", "ff_hot at -40 C", "at most 5",
                                 "0.269", "", "0.269", "us", SOURCE, "met"]


def test_samples_condition():
    spec = {"name": "offset_sigma", "figure": "offset.vos_mv", "max": 3, "unit": "mV",
            "corners": ["tt"], "samples": 50}
    found = records("offset_sigma", {"tt": 2.583}, where="{}, sigma of 50 samples")
    assert line(spec, found)[2:7] == ["tt, sigma of 50 samples", "at most 3",
                                      "2.58", "2.58", "2.58"]


# ---------------------------------------------------------------------------
# Least and greatest in every order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations(["tt", "ss_cold", "ff_hot"])))
@pytest.mark.parametrize("values", [(40.5, 55.25, 70.125), (70.125, 55.25, 40.5),
                                    (55.25, 70.125, 40.5)])
def test_least_and_greatest_both_orders(order, values):
    assigned = dict(zip(["tt", "ss_cold", "ff_hot"], values))
    found = {corner: records("gain_cm_mid", {corner: assigned[corner]})[corner]
             for corner in order}
    cells = line(GAIN, found)
    assert cells[4] == "40.5"
    assert cells[6] == "70.1"
    assert cells[5] == characteristics.number(assigned["tt"])


def test_least_and_greatest_among_other_rows():
    found = records("gain_cm_mid", {"tt": 79.3, "ss_cold": 85.7, "ff_hot": 48.5})
    for corner, value in (("tt", 12.0), ("ss_cold", 99.0), ("ff_hot", 1.0)):
        found[corner].insert(0, ("gain_cm_low", corner, value, "met", SOURCE))
    assert line(GAIN, found)[4:7] == ["48.5", "79.3", "85.7"]


# ---------------------------------------------------------------------------
# Missing and garbled runs
# ---------------------------------------------------------------------------

VALUES = ("row,where,value,unit,netlist\n"
          "settle_rise,tt,35.8336,ns,schematic\n"
          "settle_fall,tt,34.8858,ns,schematic\n")
TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
         "|---|---|---|---|---|---|---|---|\n"
         "| rise \\| step | at most 60 | 35.834 | ns | tt | 35.834 | 35.834 | met on the schematic |\n"
         "| fall step | at most 60 | 34.886 | ns | tt | 34.886 | 34.886 | missed on the schematic |\n")


def run_folder(tmp_path, values=VALUES, table=TABLE, netlists=("input_stage.spice",)):
    spec = tmp_path / "spec"
    spec.mkdir(parents=True)
    if values is not None:
        (spec / "values.csv").write_text(values)
    if table is not None:
        (spec / "table.md").write_text(table)
    (tmp_path / "netlists").mkdir()
    for name in netlists:
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    return tmp_path


def test_reads_a_run(tmp_path):
    assert characteristics.read_values(run_folder(tmp_path)) == [
        ("settle_rise", "tt", 35.8336, "met"), ("settle_fall", "tt", 34.8858, "missed")]


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file missing"):
        characteristics.read_values(tmp_path / "absent")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="table.md: file missing"):
        characteristics.read_values(run_folder(tmp_path, table=None))


@pytest.mark.parametrize("values", [
    VALUES.replace("35.8336", "abc"),
    VALUES.replace("35.8336", "nan"),
    VALUES.replace("34.8858,ns,schematic", "34.8858"),
    "row,where,value,unit,netlist\n",
    "",
    "name,value\nsettle_rise,35.8\n",
])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(MeasurementError):
        characteristics.read_values(run_folder(tmp_path, values=values))


@pytest.mark.parametrize("table", [
    TABLE.rsplit("\n", 2)[0] + "\n",
    TABLE.replace("| ns | tt |", "| ns | ss_cold |", 1),
    TABLE.replace("met on the schematic", "on the schematic"),
])
def test_garbled_table_fails(tmp_path, table):
    with pytest.raises(MeasurementError):
        characteristics.read_values(run_folder(tmp_path, table=table))


def test_row_missing_at_a_bound_corner_fails():
    found = records("gm_spread", {"tt": 8.5, "ff_hot": 21.5})
    with pytest.raises(MeasurementError, match="0 figures at ss_cold"):
        characteristics.figures(SPREAD, found)


def test_row_twice_at_a_corner_fails():
    found = records("gm_spread", {"tt": 8.5, "ss_cold": 13.2, "ff_hot": 21.5})
    found["tt"].append(found["tt"][0])
    with pytest.raises(MeasurementError, match="2 figures at tt"):
        characteristics.figures(SPREAD, found)


# ---------------------------------------------------------------------------
# Netlist source and benches
# ---------------------------------------------------------------------------

def test_netlist_sources(tmp_path):
    extracted = run_folder(tmp_path / "a", netlists=("bias.schematic.spice", "input_stage.spice"))
    schematic = run_folder(tmp_path / "b", netlists=("bias.schematic.spice",))
    assert characteristics.netlist_source(extracted, "loop") == "extracted input stage"
    assert characteristics.netlist_source(schematic, "bias") == "schematic"
    assert characteristics.netlist_source(tmp_path / "c", "model") == "model"
    with pytest.raises(MeasurementError, match="folder missing"):
        characteristics.netlist_source(tmp_path / "c", "loop")
    empty = run_folder(tmp_path / "d", netlists=())
    with pytest.raises(MeasurementError):
        characteristics.netlist_source(empty, "loop")


def test_bench_not_in_configuration_fails():
    rows = [{"name": "gm_spread", "figure": "gm.spread_pct"},
            {"name": "absent_row", "figure": "absent.value"}]
    with pytest.raises(MeasurementError, match="no bench absent"):
        results.benches(rows)


def test_benches_in_order():
    rows = [{"name": "headroom", "figure": "headroom.min_mv"},
            {"name": "gm_spread", "figure": "gm.spread_pct"},
            {"name": "gm_spread_stretch", "figure": "gm.spread_pct"}]
    assert results.benches(rows) == ["gm", "headroom"]


def test_list_table():
    text = characteristics.list_table([["a", "b", "", "d", "e", "f", "g", "h", "i", "j"]])
    assert text.splitlines()[:4] == [".. list-table:: Electrical characteristics",
                                     "   :header-rows: 1", "", "   * - Parameter"]
    assert text.splitlines()[-10:] == ["   * - a", "     - b", "     -", "     - d",
                                       "     - e", "     - f", "     - g", "     - h",
                                       "     - i", "     - j"]


def test_cells_escaped_for_rst():
    assert characteristics.escape("largest |out - in|") == "largest \\|out - in\\|"
    assert characteristics.escape("gm_spread") == "gm_spread"
    assert characteristics.escape("name_ and *x*") == "name\\_ and \\*x\\*"
