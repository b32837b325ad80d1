# ---------------------------------------------------------------------------
# test_headroom.py    Netlist walk and margins of the headroom bench
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "py"))

from burvane.errors import MeasurementError                   # noqa: E402
from burvane.headroom import (largest_currents, least_margin,  # noqa: E402
                              read_points, read_subcircuits, transistors)

NETLIST = """\
.subckt pair vdd vss inp out
XM1 out inp tail vss sky130_fd_pr__nfet_01v8 W=1 L=1
+ nf=2
XR1 tail vss sky130_fd_pr__res_high_po_0p35 L=1
.ends pair
.subckt top vdd vss a b
xp vdd vss a b pair
XM2 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
.ends top
"""


def test_walk_names_nets_from_the_top():
    found = transistors(read_subcircuits(NETLIST), "top", "xt",
                        ["vdd", "0", "in", "out"])
    assert [path for path, _, _ in found] == [
        "xt.xp.xm1.msky130_fd_pr__nfet_01v8",
        "xt.xm2.msky130_fd_pr__pfet_01v8_lvt"]
    assert found[0][2] == ["out", "in", "xt.xp.tail", "0"]


def test_unknown_cell_is_an_error():
    text = NETLIST.replace("xp vdd vss a b pair", "xp vdd vss a b nokit_cell")
    with pytest.raises(MeasurementError):
        transistors(read_subcircuits(text), "top", "xt",
                    ["vdd", "0", "in", "out"])


def test_port_count_mismatch_is_an_error():
    with pytest.raises(MeasurementError):
        transistors(read_subcircuits(NETLIST), "top", "xt", ["vdd", "0"])


POINTS = [
    "point mid m1 30e-6 0.30 0.10",
    "point mid m2 60e-6 0.50 0.12",
    "point mid m3 1e-6 0.01 0.10",
    "point high m1 20e-6 0.05 0.10",
    "point high m2 60e-6 0.20 0.12",
    "point high m3 0 0 0.10",
]


def test_least_margin_names_the_device():
    points = read_points(POINTS)
    largest = largest_currents(points)
    margin, device = least_margin(points["mid"], ["m1", "m2", "m3"], largest)
    assert device == "m3"
    assert margin == pytest.approx(-0.09)


def test_handover_device_below_ninety_percent_is_not_judged():
    points = read_points(POINTS)
    largest = largest_currents(points)
    margin, device = least_margin(points["high"], ["m1", "m2", "m3"], largest,
                                  handover={"m1"})
    assert device == "m2"
    assert margin == pytest.approx(0.08)


def test_unparsed_point_line_is_an_error():
    with pytest.raises(MeasurementError):
        read_points(["point mid m1 30e-6 0.30"])


def test_missing_device_is_an_error():
    points = read_points(POINTS)
    with pytest.raises(MeasurementError):
        least_margin(points["mid"], ["m1", "m9"], largest_currents(points))
