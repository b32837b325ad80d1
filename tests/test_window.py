# ---------------------------------------------------------------------------
# test_window.py    Output-drive window on tables of a known device law
# ---------------------------------------------------------------------------

import csv
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import window                                    # noqa: E402

# Weak-inversion law of the made-up device:
# ID/W = I0 exp((VGS - VT + ETA VDS) / (N UT))
I0     = 1e-7      # A/um
VT     = 0.5       # V
ETA    = 0.06
N      = 1.4
UT     = 0.0259    # V
CGG    = 2e-15     # F/um
VDSAT  = 0.07      # V
DRAINS = [0.05, 0.1, 0.2, 0.3, 0.5, 0.9, 1.3, 1.8]
LENGTH = 0.5
DEVICE = "pfet_01v8_lvt"


def density(vgs, vds):
    return I0 * math.exp((vgs - VT + ETA * vds) / (N * UT))


def write_table(folder, device=DEVICE, corner="tt", rows=None):
    path = folder / f"{device}_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(window.TABLE_FIELDS)
        for row in rows if rows is not None else law_rows():
            writer.writerow(row)
    return path


def law_rows():
    width = window.TABLE_WIDTH
    rows = []
    for vds in DRAINS:
        for step in range(181):
            vgs = step * 0.005
            current = density(vgs, vds) * width
            gm = current / (N * UT)
            rows.append([vgs, vds, LENGTH, current, gm, 0.2 * gm, ETA * gm, CGG * width,
                         VDSAT, 0.6 * CGG * width, 0.1 * CGG * width, 1e-15, 1e-15])
    return rows


@pytest.fixture
def kit(tmp_path):
    write_table(tmp_path)
    return window.Kit(str(tmp_path))


def expected_gate(current, width, vds):
    return VT - ETA * vds + N * UT * math.log(current / (width * I0))


# ---------------------------------------------------------------------------
# Table reads
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, current, vds", [
    (10, 1e-6, 0.9), (20, 1e-6, 0.9), (10, 1e-6, 0.25), (40, 3e-6, 1.55)])
def test_gate_voltage_known_answer(kit, width, current, vds):
    size = (DEVICE, width, LENGTH)
    assert window.gate_voltage(kit, size, "tt", current, vds) == pytest.approx(
        expected_gate(current, width, vds), abs=2e-4)


def test_eta_known_answer_and_sign(kit):
    size = (DEVICE, 10, LENGTH)
    assert window.eta(kit, size, "tt", 1e-6) == pytest.approx(ETA, rel=1e-3)


def test_diode_voltage_fixed_point(kit):
    size = (DEVICE, 10, LENGTH)
    expected = (VT + N * UT * math.log(1e-6 / (10 * I0))) / (1 + ETA)
    assert window.diode_voltage(kit, size, "tt", 1e-6) == pytest.approx(expected, abs=2e-4)


def test_point_scales_with_width(kit):
    narrow = window.point(kit, (DEVICE, 10, LENGTH), "tt", 0.5, 0.9)
    wide = window.point(kit, (DEVICE, 20, LENGTH), "tt", 0.5, 0.9)
    assert wide["gm"] == pytest.approx(2 * narrow["gm"], rel=1e-9)
    assert wide["cgg"] == pytest.approx(20 * CGG, rel=1e-9)
    assert narrow["id"] == pytest.approx(density(0.5, 0.9) * 10, rel=1e-6)
    assert narrow["vdsat"] == pytest.approx(VDSAT)


def test_drain_outside_sweep_fails(kit):
    with pytest.raises(window.TableError, match="outside the swept"):
        window.gate_voltage(kit, (DEVICE, 10, LENGTH), "tt", 1e-6, 1.9)


def test_length_not_swept_fails(kit):
    with pytest.raises(window.TableError, match="no L = 0.18"):
        window.gate_voltage(kit, (DEVICE, 10, 0.18), "tt", 1e-6, 0.9)


def test_missing_table_fails_with_its_name(tmp_path, capsys):
    assert window.main(["--tables", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "gm/ID table missing" in error
    assert "make tables" in error


def test_garbled_row_fails(tmp_path):
    rows = law_rows()
    rows[7][3] = "1.0e-9x"
    path = write_table(tmp_path, rows=rows)
    with pytest.raises(window.TableError, match=f"{path}:9: unparsed row"):
        window.load_table(str(tmp_path), DEVICE, "tt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / f"{DEVICE}_tt.csv"
    path.write_text("vgs,vds,L,id\n0,0.9,0.5,1e-9\n")
    with pytest.raises(window.TableError, match="columns missing: gm"):
        window.load_table(str(tmp_path), DEVICE, "tt")


def test_empty_table_fails(tmp_path):
    write_table(tmp_path, rows=[])
    with pytest.raises(window.TableError, match="no rows"):
        window.load_table(str(tmp_path), DEVICE, "tt")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_second_stage_known_answer():
    output_p = {"gm": 6e-3, "gds": 50e-6}
    output_n = {"gm": 4e-3, "gds": 25e-6}
    expected = 10e-3 / (75e-6 + 1 / window.LOAD_R)
    assert window.second_stage(output_p, output_n) == pytest.approx(expected)
    assert window.db(expected) == pytest.approx(20 * math.log10(expected))


def test_cascode_resistance_known_answer():
    cascode = {"gm": 1e-3, "gmbs": 0.2e-3, "gds": 10e-6}
    # ro + (1 + (gm + gmb) ro) Rs = 100k + 121 * 50k
    assert window.cascode_resistance(cascode, 50e3) == pytest.approx(6.15e6)


def test_output_pole_known_answer():
    output_p = {"gm": 5e-3, "cgg": 0.5e-12}
    output_n = {"gm": 3e-3, "cgg": 0.3e-12}
    miller = window.budget.CC_P + window.budget.CC_N
    load = window.LOAD_C * (1 + 0.8e-12 / miller) + 0.8e-12
    assert window.output_pole(output_p, output_n, 1.0) == pytest.approx(
        8e-3 / (2 * math.pi * load))


def test_dibl_limit_is_n_ut_at_100_c():
    assert window.dibl_limit("ff_hot") == pytest.approx(0.0418, abs=5e-4)
    assert window.dibl_shift(0.05) == pytest.approx(0.04)


@pytest.mark.parametrize("bounds, expected", [
    ((0.70, 0.80), (0.70, "class-AB sink")),
    ((0.80, 0.70), (0.70, "output stack")),
])
def test_upper_bound_takes_the_lower(monkeypatch, bounds, expected):
    monkeypatch.setattr(window, "upper_bounds", lambda kit, sizes, corner: bounds)
    assert window.upper_bound(None, {}) == expected


@pytest.mark.parametrize("values", [(100e-6, 250e-6, 400e-6), (400e-6, 250e-6, 100e-6)])
def test_spread_over_locked_corners_only(values):
    quiescent = dict(zip(window.SPREAD_CORNERS, values), fs_hot=5e-3)
    assert window.quiescent_spread(quiescent) == pytest.approx(4.0)


def result(total, headroom, fold=1e9):
    return {"first_db": total - 20.0, "second_db": 20.0, "margin_top": headroom,
            "margin_cascode": 0.2, "fold_pole": fold}


def test_route_verdict_sorts_rows():
    results = {}
    for corner in ("ff_hot", "fs_hot"):
        for level in window.LEVELS:
            results[(corner, level)] = result(80.0, 0.05)
    results[("ff_hot", "low")] = result(72.0, 0.05)
    results[("ff_hot", "high")] = result(80.0, 0.02)
    results[("fs_hot", "mid")] = result(65.0, 0.05)
    text = window.route_verdict(results, 2.0, 2.5, 2.6)
    assert text.startswith("closes 3 of 6 with the spare; 1 at 70 dB only")
    assert "ff_hot high 20.0 mV" in text
    assert "fs_hot mid 65.0 dB" in text
    assert "over the committed" not in text


def test_route_verdict_flags_costs():
    results = {(corner, level): result(80.0, 0.05, fold=1e8)
               for corner in ("ff_hot", "fs_hot") for level in window.LEVELS}
    text = window.route_verdict(results, 5.0, 1.5, 2.6)
    assert "closes 6 of 6" in text
    assert "I_Q spread 5.00 to 1 (over the committed 2.60)" in text
    assert "output pole 1.50 UGF (under 2.2)" in text
    assert "(under 8)" in text


# ---------------------------------------------------------------------------
# Output device with boosted cascodes
# ---------------------------------------------------------------------------

def test_boosted_cascode_multiplies_gm_only():
    cascode = {"gm": 1e-3, "gmbs": 0.2e-3, "gds": 10e-6}
    # ro + (1 + (11 gm + gmb) ro) Rs = 100k + 1121 * 50k
    assert window.cascode_resistance(cascode, 50e3, 11.0) == pytest.approx(56.15e6)


def test_pole_margin_known_answers():
    assert window.pole_margin(1.0) == pytest.approx(45.0)
    assert window.pole_margin(2.0) == pytest.approx(63.435, abs=1e-3)


def test_skewed_corner_ugf_scales_ss_cold():
    ratio = window.loop_ugf(window.RC_LOW) / window.loop_ugf("ss_cold")
    expected = (window.budget.R_HIGH / window.budget.R_LOW
                * window.budget.MIM_HIGH / window.budget.MIM_LOW)
    assert ratio == pytest.approx(expected)
    assert window.corner_of(window.RC_LOW) == window.CORNERS["ss_cold"]


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_choice_takes_fewest_open_items_in_either_order(order):
    items = {"first": ["headroom -20 mV", "output pole 1.78 UGF"], "second": ["headroom"]}
    opened = {name: items[name] for name in order}
    assert window.boosted_choice(opened) == "second"


def test_open_items_name_each_miss():
    stage = {"first_db": 50.0, "second_db": 25.0, "margin_top": 0.03, "margin_cascode": 0.02}
    short = dict(stage, first_db=40.0, margin_cascode=-0.011)
    figures = {"stages": {"low": short, "mid": stage, "high": stage},
               "poles": {("tt", "mid"): 3.0, ("ss_cold_rc_low", "high"): 1.2,
                         ("ss_cold_rc_low", "low"): 1.5},
               "supply": 1.6e-3, "settle": 61e-9}
    assert window.boosted_open(figures) == [
        "gain_cm_low 65.0 dB", "headroom -11 mV", "pm_cm_high 50.2 deg at ss_cold_rc_low",
        "quiescent_current 1.60 mA", "settling 61.0 ns at ss_cold"]
    assert window.pole_short(figures) == (1.2, "ss_cold_rc_low", "high")
    closed = dict(figures, stages={level: stage for level in window.LEVELS},
                  poles={("tt", "mid"): 2.5}, supply=1.0e-3, settle=50e-9)
    assert window.boosted_open(closed) == []
    assert window.pole_short(closed) is None
