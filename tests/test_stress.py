# ---------------------------------------------------------------------------
# test_stress.py    Finger table, per-finger netlist and stress offsets
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

from burvane.errors import MeasurementError                      # noqa: E402
from burvane.stress import (finger_netlist, offsets, read_fingers,  # noqa: E402
                            rename_cells, worst_offset)
from burvane.wrdata import read_values                             # noqa: E402

SCHEMATIC = """\
.subckt stage vdd vss inp inn out_l out_r
XMA1 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1.5 nf=2
+ ad=5.8 as=5.8 pd=41.16 ps=41.16     $ pair half
XMA2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1.5 nf=2
+ ad=5.8 as=5.8 pd=41.16 ps=41.16
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends stage
"""

TABLE = """\
# instance finger drain gate source bulk model w_um l_um sa_um sb_um
XMA1 1 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 0.285 9.185
XMA2 1 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 2.065 7.405
XMA2 2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 7.405 2.065
XMA1 2 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 9.185 0.285
"""


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


# ---------------------------------------------------------------------------
# Finger table
# ---------------------------------------------------------------------------

def test_table_reads_every_finger():
    fingers = read_fingers(TABLE)
    assert len(fingers) == 4
    assert fingers[1]["instance"] == "XMA2" and fingers[1]["finger"] == 1
    assert (fingers[1]["sa"], fingers[1]["sb"]) == (2.065, 7.405)


@pytest.mark.parametrize("line", [
    "XMA1 3 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 0.285",
    "XMA1 3 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 0.285 x",
    "XMA1 3 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 -0.285 9.185",
    "XMA1 3 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 nan 9.185",
    "XMA1 2 out_l inn tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 9.185 0.285",
])
def test_garbled_table_line_fails(line):
    with pytest.raises(MeasurementError):
        read_fingers(TABLE + line + "\n")


def test_empty_table_fails():
    with pytest.raises(MeasurementError):
        read_fingers("# instance finger drain gate source bulk model w l sa sb\n")


# ---------------------------------------------------------------------------
# Per-finger netlist
# ---------------------------------------------------------------------------

def test_fingers_carry_their_drawn_sa_and_sb():
    text = finger_netlist(SCHEMATIC, read_fingers(TABLE), "stage_drawn", {"XMA1", "XMA2"})
    assert text.splitlines()[0].startswith(".subckt stage_drawn vdd vss")
    assert text.splitlines()[-1] == ".ends stage_drawn"
    first = lines_of(text, "XMA2_1")[0].split()
    assert first[1:6] == ["out_r", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert "W=10" in first and "nf=1" in first
    assert "ad=2.9" in first and "pd=20.58" in first
    assert "sa=2.065" in first and "sb=7.405" in first
    assert len(lines_of(text, "XMA")) == 4
    assert lines_of(text, "XMT ")[0].split()[:6] == [
        "XMT", "tail", "vbn", "vss", "vss", "sky130_fd_pr__nfet_01v8"]


def test_unstressed_fingers_have_no_sa():
    text = finger_netlist(SCHEMATIC, read_fingers(TABLE), "stage_fingers", {"XMA2"})
    assert all("sa=" not in line for line in lines_of(text, "XMA1"))
    assert all("sa=" in line for line in lines_of(text, "XMA2"))


def test_shorted_dummy_outside_the_schematic_is_kept():
    dummy = "XMD 1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt 10 1.5 0.285 0.285\n"
    text = finger_netlist(SCHEMATIC, read_fingers(TABLE + dummy), "stage_drawn", {"XMD"})
    assert lines_of(text, "XMD_1")[0].split()[1:5] == ["vss"] * 4


@pytest.mark.parametrize("old, new", [
    ("XMA2 2 out_r inp tail", "XMA2 2 out_l inp tail"),
    ("XMA2 2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt 10",
     "XMA2 2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt 12"),
    ("XMA2 2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.5",
     "XMA2 2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt 10 1.0"),
    ("XMA2 2 out_r inp tail vss sky130_fd_pr__nfet_01v8_lvt", "XMA2 2 out_r inp tail vss nokit_fet"),
])
def test_table_against_schematic_mismatch_fails(old, new):
    with pytest.raises(MeasurementError):
        finger_netlist(SCHEMATIC, read_fingers(TABLE.replace(old, new)), "stage", set())


def test_missing_pair_device_fails():
    table = "\n".join(line for line in TABLE.splitlines() if not line.startswith("XMA2"))
    with pytest.raises(MeasurementError):
        finger_netlist(SCHEMATIC, read_fingers(table), "stage", set())


def test_finger_count_against_nf_fails():
    table = "\n".join(TABLE.splitlines()[:-1])
    with pytest.raises(MeasurementError):
        finger_netlist(SCHEMATIC, read_fingers(table), "stage", set())


def test_cells_renamed_in_definitions_and_instances():
    text = rename_cells(".subckt amp vdd vss\nxin vdd vss stage\n"
                        "XM1 a b c d stage W=1\n.ends amp\n",
                        {"amp": "amp_drawn", "stage": "stage_drawn"})
    assert text.splitlines() == [".subckt amp_drawn vdd vss", "xin vdd vss stage_drawn",
                                 "XM1 a b c d stage_drawn W=1", ".ends amp_drawn"]


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

OUTPUT = """\
value vos_schematic_low = 1.9e-4
value vos_drawn_low = 1.4e-3
value vos_schematic_mid = 1.5e-4
value vos_drawn_mid = -2.25e-3
"""


def test_offset_is_drawn_less_schematic_in_mv():
    result = offsets(read_values(OUTPUT), "drawn", "schematic", ["low", "mid"])
    assert result["low"] == pytest.approx(1.21, abs=1e-9)
    assert result["mid"] == pytest.approx(-2.4, abs=1e-9)


@pytest.mark.parametrize("by_point", [{"low": 1.21, "mid": -2.4, "high": 0.5},
                                      {"high": 0.5, "mid": -2.4, "low": 1.21}])
def test_worst_offset_is_largest_magnitude_in_both_orders(by_point):
    assert worst_offset(by_point) == (2.4, "mid")


@pytest.mark.parametrize("by_point", [{"low": 0.3, "mid": -0.1}, {"mid": -0.1, "low": 0.3}])
def test_worst_offset_positive_in_both_orders(by_point):
    assert worst_offset(by_point) == (0.3, "low")


def test_missing_value_fails():
    with pytest.raises(MeasurementError):
        offsets(read_values(OUTPUT), "drawn", "schematic", ["low", "mid", "high"])


@pytest.mark.parametrize("line", ["value vos_drawn_high = nan",
                                  "value vos_drawn_high = 1.2e-3 V",
                                  "value vos_drawn_high = abc"])
def test_garbled_value_fails(line):
    with pytest.raises(MeasurementError):
        read_values(OUTPUT + line + "\n")


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "py", "stress.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not set" in result.stderr
    assert "offset_mv" not in result.stdout
