# ---------------------------------------------------------------------------
# test_headroom.py    Netlist walk and margins of the headroom bench
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__))), "py"))

from burvane.errors import MeasurementError                   # noqa: E402
from burvane.headroom import (drain_current, gate_net,        # noqa: E402
                              largest_currents, least_margin, least_of,
                              loop_split, node_difference, output_devices,
                              read_nodes, read_points, read_subcircuits,
                              read_tails, split, transistors)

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


STAGE = """\
.subckt stage vdd vss gate_p gate_n out
XOP out gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.18
XOP2 out gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.18
XON out gate_n vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5
XRZ comp gate_p out vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
XMR sink top vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.8
.ends stage
"""


def stage_devices():
    return transistors(read_subcircuits(STAGE), "stage", "xs",
                       ["vdd", "0", "xs.gp", "xs.gn", "out"])


def test_output_devices_by_polarity_and_rails():
    pair = output_devices(stage_devices(), "out", "vdd", "0")
    assert pair["p"] == ["xs.xop.msky130_fd_pr__pfet_01v8",
                         "xs.xop2.msky130_fd_pr__pfet_01v8"]
    assert pair["n"] == ["xs.xon.msky130_fd_pr__nfet_01v8_lvt"]


def test_missing_output_device_is_an_error():
    with pytest.raises(MeasurementError, match="n-type"):
        output_devices(stage_devices()[:2], "out", "vdd", "0")


def test_gate_net_of_the_output_and_mirror():
    found = stage_devices()
    pair = output_devices(found, "out", "vdd", "0")
    assert gate_net(found, pair["p"]) == "xs.gp"
    assert gate_net(found, ["xs.xmr.msky130_fd_pr__pfet_01v8_lvt"]) == "xs.top"
    with pytest.raises(MeasurementError, match="2 gate nets"):
        gate_net(found, pair["p"] + pair["n"])


NODES = [
    "node mid xs.gp 1.286",
    "node mid xs.top 1.199",
    "node mid xs.gn 0.600",
    "node mid xs.bot 0.581",
]


def test_node_differences_keep_their_sign():
    voltages = read_nodes(NODES)["mid"]
    assert node_difference(voltages, "xs.gp", "xs.top") == pytest.approx(0.087)
    assert node_difference(voltages, "xs.top", "xs.gp") == pytest.approx(-0.087)
    assert node_difference(voltages, "xs.bot", "xs.gn") == pytest.approx(-0.019)


def test_missing_node_is_an_error():
    with pytest.raises(MeasurementError, match="no voltage of xs.x"):
        node_difference(read_nodes(NODES)["mid"], "xs.gp", "xs.x")


def test_unparsed_node_line_is_an_error():
    with pytest.raises(MeasurementError):
        read_nodes(["node mid xs.gp"])
    with pytest.raises(MeasurementError):
        read_nodes(["node mid xs.gp one"])


def test_drain_current_sums_magnitudes():
    point = {"a": (-120e-6, 0.9, 0.1), "b": (-60e-6, 0.9, 0.1), "c": (1e-6, 0.1, 0.1)}
    assert drain_current(point, ["a", "b"]) == pytest.approx(180e-6)
    with pytest.raises(MeasurementError, match="no operating point for d"):
        drain_current(point, ["a", "d"])


# ---------------------------------------------------------------------------
# Floating source and output devices
# ---------------------------------------------------------------------------

def test_tail_replica_read_per_point():
    tails = read_tails(["tail low replica 5.7e-05", "tail mid replica 5.8e-05",
                        "node mid xs.gp 1.2"])
    assert tails == {"low": pytest.approx(57e-6), "mid": pytest.approx(58e-6)}


@pytest.mark.parametrize("line", ["tail mid replica", "tail mid replica nan",
                                  "tail mid replica 0", "tail mid replica -1e-6"])
def test_bad_tail_line_fails(line):
    with pytest.raises(MeasurementError):
        read_tails([line])


def test_least_of_a_group():
    point = {"a": (-120e-6, -0.9, -0.1), "b": (60e-6, 0.20, 0.15)}
    assert least_of(point, ["a", "b"]) == pytest.approx(0.05)
    with pytest.raises(MeasurementError, match="no operating point for c"):
        least_of(point, ["c"])
    with pytest.raises(MeasurementError, match="empty group"):
        least_of(point, [])


def test_split_of_the_floating_source():
    assert split(90e-6, 60e-6) == pytest.approx(0.2)
    assert split(60e-6, 90e-6) == pytest.approx(-0.2)
    with pytest.raises(MeasurementError, match="no current"):
        split(0.0, 0.0)


def test_loop_split_at_two_tails():
    # XFN (I_F + I_T) = XFP I_F with XFN + XFP = I_F, in units of I_T
    ratio = 2.1
    lower = ratio * ratio / (2 * ratio + 1)
    upper = ratio - lower
    assert loop_split(ratio) == pytest.approx(split(upper, lower))
    assert loop_split(ratio) == pytest.approx(0.1923, abs=1e-4)
    with pytest.raises(MeasurementError):
        loop_split(0.0)


# ---------------------------------------------------------------------------
# Values that are not numbers
# ---------------------------------------------------------------------------

NAN_POINTS = ["point mid m1 30e-6 nan 0.10", "point mid m2 60e-6 0.50 0.12"]


@pytest.mark.parametrize("lines", [NAN_POINTS, NAN_POINTS[::-1]])
def test_nan_point_fails_in_both_orders(lines):
    with pytest.raises(MeasurementError, match="not finite"):
        read_points(lines)


@pytest.mark.parametrize("value", ["inf", "-inf", "NaN"])
def test_non_finite_node_fails(value):
    with pytest.raises(MeasurementError, match="not finite"):
        read_nodes([f"node mid tail {value}"])
