#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# window.py    Output-drive window of the right branch
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import budget                                    # noqa: E402

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

TABLES      = os.path.join(ROOT, "build", "gmid")
TABLE_WIDTH = 10.0        # um, width of the swept device
TABLE_FIELDS = ["vgs", "vds", "L", "id", "gm", "gmbs", "gds", "cgg", "vdsat", "cgs",
                "cgd", "capbd", "capbs"]
SCALED = ["id", "gm", "gmbs", "gds", "cgg", "cgs", "cgd", "capbd", "capbs"]
LOGARITHMIC = {"id", "gds"}

# name: (table corner, VDD, Ut in V)
CORNERS = {
    "ss_cold": ("ss_cold", 1.62, 0.02009),
    "tt":      ("tt",      1.80, 0.02586),
    "ff_hot":  ("ff_hot",  1.98, 0.03216),
    "fs_hot":  ("fs_hot",  1.98, 0.03216),
}

# Currents of the committed buffer at an output of VDD/2, read from the device
# listing (headroom.log) of `signoff sim signoff/burvane.toml headroom` at each
# corner. fs_hot is the fs crossing at 1.98 V and 100 C, run through a scratch
# configuration that adds that corner.
#            I_Q     stack_p  stack_n  I_AB     VSD(XMPR)  VDS(XMNR)
CURRENTS = {
    "ss_cold": (182e-6, 14.9e-6, 13.5e-6,  90.8e-6, 0.252, 0.148),
    "tt":      (292e-6, 21.3e-6, 19.7e-6, 156e-6,   0.254, 0.154),
    "ff_hot":  (446e-6, 29.5e-6, 28.0e-6, 237e-6,   0.259, 0.169),
    "fs_hot":  (412e-6, 26.4e-6, 24.4e-6, 211e-6,   0.218, 0.183),
}
# ss, 1.62 V, -40 C with resistors and capacitors low: the bias currents of
# ss_cold scaled by the resistor corners, the devices at ss_cold's tables.
RC_LOW = "ss_cold_rc_low"
RC_LOW_BIAS = budget.R_HIGH / budget.R_LOW
CORNERS_SKEWED = {RC_LOW: CORNERS["ss_cold"]}
CURRENTS[RC_LOW] = tuple(value * RC_LOW_BIAS if index in (1, 2, 3) else value
                         for index, value in enumerate(CURRENTS["ss_cold"]))
I_T_TT       = 60e-6      # A, main pair tail at tt
STACK_P_TT   = 21.3e-6    # A, class-AB stack current at tt, scales I_T with the corner

# Share of I_T that the pairs fold into sink_r and source_r at each output level
PAIR_SHARE = {
    #          sink_r  source_r
    "low":    (0.0,    1.0),
    "mid":    (0.43,   0.43),
    "high":   (0.70,   0.20),
}
PAIR_N = ("nfet_01v8_lvt", 1.5, 80.0)     # NMOS pairs A and B on sink_r
PAIR_P = ("pfet_01v8_lvt", 0.35, 572.0)   # PMOS pairs A and B on source_r
PAIR_VDS = 0.8            # V, pair drain-source voltage at mid-scale

LOAD_R     = 10e3         # ohm, to VDD/2
LOAD_C     = 5e-12        # F
EDGE       = 0.2          # V, output rows at 0.2 V and VDD - 0.2 V
MARGIN     = 0.05         # V, over saturation for a device that must stay saturated
REPLICA    = 0.04         # V, what a replica bias leaves each fold device
HEADROOM   = 0.03         # V, least margin of XMPR and XCPR at ff_hot
VDSAT_OUT  = 0.18         # V, output PMOS saturated at VDD - 0.2 V
DIBL_SWING = 0.8          # V, XOP's drain swing from mid-scale to a row edge
SLOPE_N    = 1.3          # subthreshold slope factor of the output PMOS
GAIN_ROW   = 70.0         # dB
GAIN_SPARE = 6.0          # dB
OUTPUT_POLE = 2.2         # minimum, in UGF
FOLD_POLE   = 8.0         # minimum, in UGF
WIRE_FOLD   = 20e-15      # F, estimated wire on each fold node
JUNCTION    = 0.5         # drain and source area of a multi-finger device against the table's
WIDTHS      = (20.0, 6000.0, 240)   # um, output PMOS width scan, log steps

# Output PMOS candidates: (device, L)
CANDIDATES = [
    ("pfet_01v8",     0.15),
    ("pfet_01v8",     0.18),
    ("pfet_01v8",     0.25),
    ("pfet_01v8",     0.5),
    ("pfet_01v8_lvt", 0.35),
    ("pfet_01v8_lvt", 0.5),
    ("pfet_01v8_lvt", 1.0),
]


# ---------------------------------------------------------------------------
# Right-branch sizes: (device, W, L) of each role
# ---------------------------------------------------------------------------

COMMITTED = {
    "XOP":  ("pfet_01v8_lvt", 280,  0.5),
    "XSP1": ("pfet_01v8_lvt", 19,   0.5),
    "XABP": ("pfet_01v8_lvt", 60,   0.5),
    "XSP2": ("pfet_01v8_lvt", 20,   0.5),
    "XSPB": ("nfet_01v8",     10,   1.0),
    "XON":  ("nfet_01v8_lvt", 160,  0.5),
    "XSN1": ("nfet_01v8_lvt", 10.6, 0.5),
    "XABN": ("nfet_01v8_lvt", 20,   0.5),
    "XSN2": ("nfet_01v8_lvt", 6.6,  0.5),
    "XMPR": ("pfet_01v8_lvt", 240,  0.8),
    "XCPR": ("pfet_01v8",     240,  0.5),
    "XMNR": ("nfet_01v8_lvt", 200,  1.0),
    "XCNR": ("nfet_01v8",     60,   0.5),
}
REBUILT_AB = {
    "XABP": ("pfet_01v8_lvt", 240, 0.35),
    "XSP2": ("pfet_01v8_lvt", 80,  0.35),
}
ATTEMPT_3 = dict(COMMITTED, **REBUILT_AB, **{
    "XOP":  ("pfet_01v8",     1120, 0.18),
    "XSP1": ("pfet_01v8",     60,   0.18),
    "XON":  ("nfet_01v8_lvt", 320,  0.5),
    "XSN1": ("nfet_01v8_lvt", 21.2, 0.5),
})
LOW_DENSITY_TOP = {
    "XMPR": ("pfet_01v8_lvt", 960, 0.8),
    "XCPR": ("pfet_01v8",     960, 0.5),
}
LONG_SUPPLY = {
    "XMPR": ("pfet_01v8_lvt", 600, 2.0),
    "XMNR": ("nfet_01v8_lvt", 400, 2.0),
}

# name: (label, sizes, class-AB copy held at VDD/2, fold bias by replica)
ROUTES = {
    "committed": ("committed sizes", COMMITTED, False, False),
    "attempt3":  ("pfet_01v8 L=0.18, rebuilt class-AB, diode copy", ATTEMPT_3, False, False),
    "a":         ("pfet_01v8 L=0.18, rebuilt class-AB, copy servo", ATTEMPT_3, True, False),
    "b":         ("LVT L=0.5 output, top mirror and cascode at 1/4 density, replica bias",
                  dict(COMMITTED, **LOW_DENSITY_TOP), False, True),
    "c":         ("a with mirror supply devices at L=2 and equal density, replica bias",
                  dict(ATTEMPT_3, **LONG_SUPPLY), True, True),
}

# Loop bench at the committed sizes and at attempt 3, dB at 0.2 V, mid, VDD - 0.2 V
# (failure note Right-branch PMOS cascode in triode at ff_hot)
MEASURED = {
    ("committed", "tt"):     (76.6, 80.9, 73.8),
    ("committed", "ff_hot"): (44.8, 48.5, 40.1),
    ("attempt3", "ff_hot"):  (62.4, 70.9, 68.4),
}
LEVELS = ["low", "mid", "high"]
SPREAD_CORNERS = ["ss_cold", "tt", "ff_hot"]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

class TableError(Exception):
    pass


def corner_of(name):
    """(table corner, VDD, Ut) of a locked corner or of the skewed ss corner."""
    return CORNERS[name] if name in CORNERS else CORNERS_SKEWED[name]


def load_table(folder, device, corner):
    """{(L, vds): [row sorted by vgs]} of one device at one table corner."""
    path = os.path.join(folder, f"{device}_{corner}.csv")
    if not os.path.isfile(path):
        raise TableError(f"gm/ID table missing: {path} (make tables writes it)")
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [field for field in TABLE_FIELDS if field not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: columns missing: {', '.join(missing)}")
        for number, record in enumerate(reader, start=2):
            try:
                row = {field: float(record[field]) for field in TABLE_FIELDS}
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: unparsed row")
            if not all(math.isfinite(value) for value in row.values()):
                raise TableError(f"{path}:{number}: non-finite value")
            curves.setdefault((row["L"], row["vds"]), []).append(row)
    if not curves:
        raise TableError(f"{path}: no rows")
    for rows in curves.values():
        rows.sort(key=lambda row: row["vgs"])
    return curves


class Kit:
    """Tables of every device, loaded on first use."""

    def __init__(self, folder=TABLES):
        self.folder = folder
        self.loaded = {}

    def curves(self, device, corner):
        key = (device, corner)
        if key not in self.loaded:
            self.loaded[key] = load_table(self.folder, device, corner)
        return self.loaded[key]

    def drains(self, device, corner, length):
        found = sorted(vds for L, vds in self.curves(device, corner) if L == length)
        if not found:
            raise TableError(f"{device} at {corner}: no L = {length} um in the table")
        return found


def _bracket(grid, value):
    """(low, high, fraction) of value on a sorted grid."""
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise TableError(f"{value:.4g} V lies outside the swept {grid[0]:g} to {grid[-1]:g} V")
    for low, high in zip(grid, grid[1:]):
        if value <= high:
            return low, high, (value - low) / (high - low)
    return grid[-2], grid[-1], 1.0


def _at_drain(kit, device, corner, length, vds, function, logarithmic=False):
    """function(rows) interpolated in vds between swept drain voltages,
    on a log scale for a current or conductance."""
    drains = kit.drains(device, corner, length)
    low, high, fraction = _bracket(drains, vds)
    curves = kit.curves(device, corner)
    below, above = function(curves[(length, low)]), function(curves[(length, high)])
    if logarithmic and below > 0 and above > 0:
        return math.exp(math.log(below) + fraction * (math.log(above) - math.log(below)))
    return below + fraction * (above - below)


def _gate_for(rows, density, clamp=False):
    """|VGS| at which |ID|/W reaches density, by log interpolation."""
    if clamp and density <= rows[0]["id"] / TABLE_WIDTH:
        return rows[0]["vgs"]
    for lower, upper in zip(rows, rows[1:]):
        a, b = lower["id"] / TABLE_WIDTH, upper["id"] / TABLE_WIDTH
        if a <= density <= b and b > a > 0:
            fraction = math.log(density / a) / math.log(b / a)
            return lower["vgs"] + fraction * (upper["vgs"] - lower["vgs"])
    raise TableError(f"{density * 1e6:.4g} uA/um lies outside the swept current")


def _value_at(rows, vgs, field):
    for lower, upper in zip(rows, rows[1:]):
        if lower["vgs"] <= vgs <= upper["vgs"]:
            fraction = (vgs - lower["vgs"]) / (upper["vgs"] - lower["vgs"])
            if field == "id":
                return math.exp(math.log(lower["id"]) + fraction
                                * (math.log(upper["id"]) - math.log(lower["id"])))
            return lower[field] + fraction * (upper[field] - lower[field])
    raise TableError(f"|VGS| = {vgs:.4g} V lies outside the sweep")


def gate_voltage(kit, size, corner, current, vds, clamp=False):
    """|VGS| of a device (device, W, L) carrying current at |VDS|; with clamp,
    a current below the sweep gives the sweep's first gate voltage."""
    device, width, length = size
    return _at_drain(kit, device, corner, length, vds,
                     lambda rows: _gate_for(rows, current / width, clamp))


def diode_voltage(kit, size, corner, current):
    """|VGS| of a diode-connected device, where |VDS| = |VGS|.

    A hot LVT diode can sit below the lowest swept drain voltage, and is then
    read there, which overstates its |VGS| by a few millivolts."""
    lowest = kit.drains(size[0], corner, size[2])[0]
    vgs = 0.5
    for _ in range(50):
        vgs = gate_voltage(kit, size, corner, current, max(vgs, lowest))
    return vgs


def point(kit, size, corner, vgs, vds):
    """Currents, conductances and capacitances of a device at (|VGS|, |VDS|)."""
    device, width, length = size
    scale = width / TABLE_WIDTH
    found = {field: _at_drain(kit, device, corner, length, vds,
                              lambda rows, field=field: _value_at(rows, vgs, field),
                              field in LOGARITHMIC)
             for field in SCALED + ["vdsat"]}
    for field in SCALED:
        found[field] *= scale
    return found


def biased(kit, size, corner, current, vds):
    """point() of a device carrying current at |VDS|."""
    return point(kit, size, corner, gate_voltage(kit, size, corner, current, vds), vds)


# ---------------------------------------------------------------------------
# Device figures
# ---------------------------------------------------------------------------

def eta(kit, size, corner, current):
    """Drain-induced barrier lowering from |VSG| at 0.2 V and 0.9 V of |VSD|."""
    return ((gate_voltage(kit, size, corner, current, 0.2)
             - gate_voltage(kit, size, corner, current, 0.9)) / 0.7)


def dibl_shift(eta_value):
    """Gate-voltage shift over the output's swing from mid-scale to a row edge."""
    return eta_value * DIBL_SWING


def dibl_limit(corner):
    return SLOPE_N * corner_of(corner)[2]


def saturation(kit, size, corner, current, vds):
    return biased(kit, size, corner, current, vds)["vdsat"]


# ---------------------------------------------------------------------------
# Bounds on XOP's source-gate voltage
# ---------------------------------------------------------------------------

def upper_bounds(kit, sizes, corner="ss_cold"):
    """(class-AB sink bound, output stack bound) on |VSG(XOP)|, in V."""
    _, vdd, _ = corner_of(corner)
    table = corner_of(corner)[0]
    quiescent, stack_p, _, class_ab, _, _ = CURRENTS[corner]
    half = class_ab / 2
    sink = saturation(kit, sizes["XSPB"], table, stack_p, 0.3)
    class_ab_p = gate_voltage(kit, sizes["XABP"], table, half, 0.3)
    by_sink = vdd - class_ab_p - sink - MARGIN
    control = max(saturation(kit, sizes["XABP"], table, half, 0.3),
                  saturation(kit, sizes["XABN"], table, half, 0.3))
    output_n = gate_voltage(kit, sizes["XON"], table, quiescent, vdd / 2)
    by_stack = vdd - output_n - control - MARGIN
    return by_sink, by_stack


def upper_bound(kit, sizes, corner="ss_cold"):
    """(bound, name) of the binding upper bound."""
    by_sink, by_stack = upper_bounds(kit, sizes, corner)
    return (by_sink, "class-AB sink") if by_sink <= by_stack else (by_stack, "output stack")


def top_voltages(kit, sizes, corner, replica, level="low"):
    """(|VSD(XMPR)|, XMPR's current) of the top fold device."""
    table = corner_of(corner)[0]
    current = top_current(corner, level)
    if replica:
        vsd = saturation(kit, sizes["XMPR"], table, current, 0.3) + REPLICA
    else:
        vsd = CURRENTS[corner][4]
    return vsd, current


def top_current(corner, level):
    class_ab = CURRENTS[corner][3]
    return class_ab + PAIR_SHARE[level][0] * tail_current(corner)


def tail_current(corner):
    return I_T_TT * CURRENTS[corner][1] / STACK_P_TT


def lower_bound(kit, sizes, corner, replica):
    """Least |VSG(XOP)| that leaves the fold stack its margin, in V."""
    table = corner_of(corner)[0]
    vsd_top, _ = top_voltages(kit, sizes, corner, replica)
    cascode = saturation(kit, sizes["XCPR"], table, CURRENTS[corner][3], 0.3)
    return vsd_top + cascode + (REPLICA if replica else MARGIN)


# ---------------------------------------------------------------------------
# Class-AB operating point
# ---------------------------------------------------------------------------

def loop_voltages(kit, sizes, corner, servo):
    """(|VSG(XOP)| + |VSG(XABP)|, VGS(XON) + VGS(XABN)) set by the bias stacks."""
    table, vdd, _ = corner_of(corner)
    _, stack_p, stack_n, _, _, _ = CURRENTS[corner]
    if servo:
        copy_p = gate_voltage(kit, sizes["XSP1"], table, stack_p, vdd / 2)
    else:
        copy_p = diode_voltage(kit, sizes["XSP1"], table, stack_p)
    sum_p = copy_p + diode_voltage(kit, sizes["XSP2"], table, stack_p)
    sum_n = (diode_voltage(kit, sizes["XSN1"], table, stack_n)
             + diode_voltage(kit, sizes["XSN2"], table, stack_n))
    return sum_p, sum_n


def output_level(corner, level):
    vdd = corner_of(corner)[1]
    return {"low": EDGE, "mid": vdd / 2, "high": vdd - EDGE}[level]


def class_ab_point(kit, sizes, corner, level, servo):
    """Output pair at one output level: |VSG|, VGS and currents of XOP and XON."""
    table, vdd, _ = corner_of(corner)
    out = output_level(corner, level)
    load = (out - vdd / 2) / LOAD_R
    sum_p, sum_n = loop_voltages(kit, sizes, corner, servo)
    class_ab = CURRENTS[corner][3]

    def excess(vsg_p):
        current_p = point(kit, sizes["XOP"], table, vsg_p, vdd - out)["id"]
        current_n = max(current_p - load, 1e-9)
        vgs_n = gate_voltage(kit, sizes["XON"], table, current_n, out, clamp=True)
        across = vdd - vsg_p - vgs_n
        if across < 0.05:
            return -class_ab, (current_p, current_n, vgs_n)
        shared = (point(kit, sizes["XABP"], table, sum_p - vsg_p, across)["id"]
                  if sum_p - vsg_p > 0 else 0.0)
        shared += (point(kit, sizes["XABN"], table, sum_n - vgs_n, across)["id"]
                   if sum_n - vgs_n > 0 else 0.0)
        return shared - class_ab, (current_p, current_n, vgs_n)

    low, high = 0.02, min(sum_p, vdd) - 0.01
    for _ in range(60):
        middle = 0.5 * (low + high)
        try:
            value, _ = excess(middle)
        except TableError:
            value = -class_ab
        low, high = (middle, high) if value > 0 else (low, middle)
    _, (current_p, current_n, vgs_n) = excess(low)
    return {"out": out, "vsg_p": low, "vgs_n": vgs_n, "i_p": current_p, "i_n": current_n,
            "gate_p": vdd - low, "gate_n": vgs_n}


# ---------------------------------------------------------------------------
# Gains and poles
# ---------------------------------------------------------------------------

def cascode_resistance(cascode, source, boost=1.0):
    """Output resistance of a cascode over a source resistance, body effect
    included because each cascode's bulk sits on its rail. boost is 1 + A of
    a gain booster on the cascode's gate, which multiplies gm and not gmbs."""
    return (1 / cascode["gds"]
            + (1 + (boost * cascode["gm"] + cascode["gmbs"]) / cascode["gds"]) * source)


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def db(ratio):
    return 20 * math.log10(ratio)


def second_stage(output_p, output_n):
    """Output pair gain into its own resistance and the load."""
    return ((output_p["gm"] + output_n["gm"])
            / (output_p["gds"] + output_n["gds"] + 1 / LOAD_R))


def fold_capacitance(mirror, cascode, pair_n):
    """sink_r: XMPR's drain, XCPR's source, the NMOS pairs' drains and wire."""
    return (JUNCTION * (mirror["capbd"] + cascode["capbs"] + pair_n["capbd"])
            + mirror["cgd"] + cascode["cgs"] + pair_n["cgd"] + WIRE_FOLD)


def pair_drain(kit, pair, table, current):
    """Drain of the pairs on a fold node; an idle pair adds capacitance only."""
    device, length, width = pair
    if current > 0:
        try:
            return biased(kit, (device, width, length), table, current, PAIR_VDS)
        except TableError:
            pass

    # The hot LVT pairs pass more than their share at zero gate drive, so the
    # zero-drive point stands in, with gds scaled to the current.
    idle = point(kit, (device, width, length), table, 0.0, PAIR_VDS)
    return dict(idle, gm=0.0, gds=max(idle["gds"] * current / idle["id"], 1e-15))


def branch(kit, sizes, corner, level, servo, replica, boost=1.0):
    """Right-branch figures at one corner and output level, with both
    right-branch cascodes boosted by 1 + A = boost."""
    table, vdd, _ = corner_of(corner)
    output = class_ab_point(kit, sizes, corner, level, servo)
    class_ab = CURRENTS[corner][3]
    share_n, share_p = PAIR_SHARE[level]
    tail = tail_current(corner)

    # top fold stack
    vsd_top, top = top_voltages(kit, sizes, corner, replica, level)
    mirror = biased(kit, sizes["XMPR"], table, top, vsd_top)
    vsd_cascode = vdd - vsd_top - output["gate_p"]
    figures = {"output": output, "vsd_top": vsd_top, "vsd_cascode": vsd_cascode,
               "margin_top": vsd_top - mirror["vdsat"]}
    pair_n = pair_drain(kit, PAIR_N, table, share_n * tail)
    if vsd_cascode < 0.05:
        figures.update(margin_cascode=vsd_cascode, up=None, fold_pole=None)
    else:
        cascode = biased(kit, sizes["XCPR"], table, class_ab, vsd_cascode)
        figures["margin_cascode"] = vsd_cascode - cascode["vdsat"]
        figures["up"] = cascode_resistance(cascode, parallel(1 / mirror["gds"],
                                                             1 / pair_n["gds"]), boost)
        figures["fold_pole"] = (cascode["gm"]
                                / (2 * math.pi * fold_capacitance(mirror, cascode, pair_n)))

    # bottom fold stack
    bottom_vds = CURRENTS[corner][5]
    bottom = biased(kit, sizes["XMNR"], table, class_ab + share_p * tail, bottom_vds)
    pair_p = pair_drain(kit, PAIR_P, table, share_p * tail)
    vds_cascode_n = output["gate_n"] - bottom_vds
    cascode_n = biased(kit, sizes["XCNR"], table, class_ab, max(vds_cascode_n, 0.05))
    figures["down"] = cascode_resistance(cascode_n, parallel(1 / bottom["gds"],
                                                             1 / pair_p["gds"]), boost)

    # stages
    gm_total = transconductance(corner)
    if figures["up"] is None:
        figures["first_db"] = None
    else:
        figures["first_db"] = db(gm_total * parallel(figures["up"], figures["down"]))
    output_p = point(kit, sizes["XOP"], table, output["vsg_p"], vdd - output["out"])
    output_n = point(kit, sizes["XON"], table, output["vgs_n"], output["out"])
    figures["second_db"] = db(second_stage(output_p, output_n))
    figures["vdsat_p"] = output_p["vdsat"]
    return figures


def transconductance(corner):
    """GM of the input stage, from the settling budget's scaling."""
    name = corner if corner in budget.CORNERS else "ff_hot"
    return budget.corner_budget(name)["gm"]


def ugf(corner, capacitor):
    """Loop UGF with the Miller capacitors scaled by capacitor."""
    name = corner if corner in budget.CORNERS else "ff_hot"
    return (budget.corner_budget(name)["gm"]
            / (2 * math.pi * (budget.CC_P + budget.CC_N) * capacitor))


def output_pole(output_p, output_n, capacitor):
    """gm_out / (2 pi [C_L (1 + C1/Cc) + C1]), C1 the output gates."""
    miller = (budget.CC_P + budget.CC_N) * capacitor
    gate = output_p["cgg"] + output_n["cgg"]
    return ((output_p["gm"] + output_n["gm"])
            / (2 * math.pi * (LOAD_C * (1 + gate / miller) + gate)))


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

POLE_CASES = [
    # corner, capacitor factor
    ("ff_hot",  budget.MIM_LOW),
    ("ss_cold", budget.MIM_LOW),
]


def pole_ratio(kit, size, corner, capacitor, output_n_size=COMMITTED["XON"]):
    """Output pole over UGF with today's I_Q at mid-scale."""
    table, vdd, _ = corner_of(corner)
    quiescent = CURRENTS[corner][0]
    output_p = biased(kit, size, table, quiescent, vdd / 2)
    output_n = biased(kit, output_n_size, table, quiescent, vdd / 2)
    return output_pole(output_p, output_n, capacitor) / ugf(corner, capacitor)


def candidate(kit, device, length, upper, lower):
    """Best width of one candidate inside the pole budget, with its figures.

    upper is the bound at ss_cold, lower {corner: bound}. Among the widths that
    meet the pole budget and the saturation voltage, the one that leaves the
    larger of the two slacks is taken."""
    start, stop, steps = WIDTHS
    best = None
    for step in range(steps + 1):
        width = start * (stop / start) ** (step / steps)
        size = (device, width, length)
        try:
            figures = candidate_figures(kit, size, upper, lower)
        except TableError:
            continue
        key = (figures["pole_ok"], figures["vdsat"] <= VDSAT_OUT, figures["slack"])
        if best is None or key > best[0]:
            best = (key, figures)
    if best is None:
        raise TableError(f"{device} L={length}: no width in the tables' range")
    return best[1]


def candidate_figures(kit, size, upper, lower):
    width = size[1]
    figures = {"width": width, "vsg": {}}
    for corner in CORNERS:
        table, vdd, _ = corner_of(corner)
        quiescent = CURRENTS[corner][0]
        edge = vdd - EDGE if corner in lower else vdd / 2
        figures["vsg"][corner] = gate_voltage(kit, size, table, quiescent, edge)
    figures["density"] = CURRENTS["tt"][0] / width
    figures["vdsat"] = saturation(kit, size, "ff_hot", CURRENTS["ff_hot"][0], EDGE)
    figures["eta"] = eta(kit, size, "ff_hot", CURRENTS["ff_hot"][0])
    figures["poles"] = [pole_ratio(kit, size, corner, capacitor)
                        for corner, capacitor in POLE_CASES]
    figures["pole_ok"] = min(figures["poles"]) >= OUTPUT_POLE
    figures["upper_slack"] = upper - figures["vsg"]["ss_cold"]
    figures["lower_slack"] = min(figures["vsg"][corner] - bound
                                 for corner, bound in lower.items())
    figures["slack"] = min(figures["upper_slack"], figures["lower_slack"])
    return figures


# ---------------------------------------------------------------------------
# Output device with boosted cascodes
# ---------------------------------------------------------------------------

SUPPLY_TT       = 0.988e-3  # A, supply bench at tt, make results on da0ce58
SUPPLY_LIMIT    = 1.5e-3    # A
SERVO_CURRENT   = 45e-6     # A, attempt 1's copy servo: sink, divider and tail
BOOSTER_CURRENT = 80e-6     # A, both boosters, tail and folded branches each
POLE_FLOOR      = 2.0       # output pole in UGF at every corner and level
PM_ROW          = 55.0      # deg
BOOST_CORNERS   = ["ss_cold", RC_LOW, "tt", "ff_hot"]
LVT_CASCODE     = {"XCPR": ("pfet_01v8_lvt", 480, 0.5)}

# name: (label, sizes, copy servo, replica fold bias, 1 + A of each booster)
BOOSTED = {
    "a+20":   ("pfet_01v8 L=0.18 output of attempt 1, boosters of 20 dB",
               ATTEMPT_3, True, False, 11.0),
    "lvt+40": ("LVT L=0.5 output, LVT XCPR on a replica-biased top mirror, boosters of 40 dB",
               dict(COMMITTED, **LVT_CASCODE), False, True, 101.0),
}


def loop_ugf(corner):
    """UGF of the settling budget; the skewed ss corner scales ss_cold's by
    its bias current and Miller capacitors."""
    if corner == RC_LOW:
        return (budget.corner_budget("ss_cold")["ugf"] * RC_LOW_BIAS
                * budget.MIM_HIGH / budget.MIM_LOW)
    return budget.corner_budget(corner)["ugf"]


def capacitor_factor(corner):
    return budget.MIM_LOW if corner == RC_LOW else budget.CORNERS[corner][2]


def pole_margin(ratio):
    """Phase margin of a two-pole loop whose second pole sits ratio UGF out."""
    return 90 - math.degrees(math.atan(1 / ratio))


def settling_estimate(ratio, corner="ss_cold"):
    """(settling time, phase margin) of the budget with the output pole alone."""
    plan = budget.corner_budget(corner)
    margin = pole_margin(ratio)
    linear = (math.log(budget.LINEAR_RANGE / budget.TOLERANCE)
              * budget.settling_factor(margin) / (2 * math.pi * plan["ugf"]))
    return budget.EDGE_DELAY + plan["slewing"] + linear, margin


def boosted_figures(kit, name):
    label, sizes, servo, replica, boost = BOOSTED[name]
    figures = {"label": label, "poles": {}, "stages": {}}
    for corner in BOOST_CORNERS:
        table, vdd, _ = corner_of(corner)
        for level in LEVELS:
            operating = class_ab_point(kit, sizes, corner, level, servo)
            output_p = point(kit, sizes["XOP"], table, operating["vsg_p"],
                             vdd - operating["out"])
            output_n = point(kit, sizes["XON"], table, operating["vgs_n"], operating["out"])
            figures["poles"][(corner, level)] = (
                output_pole(output_p, output_n, capacitor_factor(corner)) / loop_ugf(corner))
    for level in LEVELS:
        figures["stages"][level] = branch(kit, sizes, "ff_hot", level, servo, replica, boost)

    committed = class_ab_point(kit, COMMITTED, "tt", "mid", False)["i_p"]
    figures["quiescent"] = class_ab_point(kit, sizes, "tt", "mid", servo)["i_p"]
    figures["supply"] = (SUPPLY_TT - committed + figures["quiescent"] + BOOSTER_CURRENT
                         + (SERVO_CURRENT if servo else 0.0))
    figures["settle"], figures["margin"] = settling_estimate(
        min(figures["poles"][("ss_cold", level)] for level in LEVELS))
    figures["vsg_ss"] = class_ab_point(kit, sizes, "ss_cold", "mid", servo)["vsg_p"]
    figures["upper"] = upper_bound(kit, sizes)[0]
    return figures


def boosted_open(figures):
    """Rows that a candidate leaves open, one string each. A phase-margin row
    is read from the output pole alone (pole_margin)."""
    missed = []
    for level in LEVELS:
        stage = figures["stages"][level]
        if stage["first_db"] is None:
            missed.append(f"gain_cm_{level} (XCPR cut off)")
        elif stage["first_db"] + stage["second_db"] < GAIN_ROW:
            missed.append(f"gain_cm_{level} {stage['first_db'] + stage['second_db']:.1f} dB")
    headroom = min(min(stage["margin_top"], stage["margin_cascode"])
                   for stage in figures["stages"].values())
    if headroom < 0:
        missed.append(f"headroom {headroom * 1e3:.0f} mV")
    for (corner, level), ratio in sorted(figures["poles"].items()):
        if pole_margin(ratio) < PM_ROW:
            missed.append(f"pm_cm_{level} {pole_margin(ratio):.1f} deg at {corner}")
    if figures["supply"] > SUPPLY_LIMIT:
        missed.append(f"quiescent_current {figures['supply'] * 1e3:.2f} mA")
    if figures["settle"] > budget.SETTLE_LIMIT:
        missed.append(f"settling {figures['settle'] * 1e9:.1f} ns at ss_cold")
    return missed


def pole_short(figures):
    """(ratio, corner, level) of the least output pole when it sits under
    the rule's floor, else None."""
    ratio, (corner, level) = min((value, key) for key, value in figures["poles"].items())
    return (ratio, corner, level) if ratio < POLE_FLOOR else None


def boosted_choice(opened):
    """Name of the candidate that leaves the fewest items open, from
    {name: [open items]}; a tie keeps the first named."""
    return min(opened, key=lambda name: (len(opened[name]), list(opened).index(name)))


def boosted_section(kit):
    lines = ["4 Output device with boosted cascodes",
             "Output pole over UGF from the class-AB operating point at each output level, "
             "the UGF from the settling budget with the corner's resistors and capacitors. "
             "Gains and margins at ff_hot with both cascodes boosted. Settling at ss_cold "
             "from the budget, with the phase margin of the output pole alone.", ""]
    opened = {}
    for name in BOOSTED:
        figures = boosted_figures(kit, name)
        lines += [f"Candidate {name}: {figures['label']}",
                  f"{'output pole / UGF':<18}" + "".join(f"{level:>8}" for level in LEVELS)]
        for corner in BOOST_CORNERS:
            lines.append(f"{corner:<18}" + "".join(f"{figures['poles'][(corner, level)]:8.2f}"
                                                   for level in LEVELS))
        lines.append(f"{'ff_hot':<8}{'level':<6}{'A1 dB':>7}{'A2 dB':>7}{'sum dB':>8}"
                     f"{'XMPR mV':>9}{'XCPR mV':>9}")
        for level in LEVELS:
            stage = figures["stages"][level]
            first = stage["first_db"]
            lines.append(f"{'':<8}{level:<6}"
                         + (f"{first:7.1f}" if first is not None else f"{'off':>7}")
                         + f"{stage['second_db']:7.1f}"
                         + (f"{first + stage['second_db']:8.1f}" if first is not None
                            else f"{'-':>8}")
                         + f"{stage['margin_top'] * 1e3:9.0f}"
                         + f"{stage['margin_cascode'] * 1e3:9.0f}")
        lines.append(f"I_Q {figures['quiescent'] * 1e6:.0f} uA and supply "
                     f"{figures['supply'] * 1e3:.2f} mA at tt; |VSG(XOP)| "
                     f"{figures['vsg_ss']:.3f} V at ss_cold against the upper bound "
                     f"{figures['upper']:.3f} V; settling {figures['settle'] * 1e9:.1f} ns at "
                     f"ss_cold ({figures['margin']:.1f} deg)")
        opened[name] = boosted_open(figures)
        lines.append("Rows open: " + (", ".join(opened[name]) if opened[name] else "none"))
        short = pole_short(figures)
        if short:
            lines.append(f"Rule: output pole {short[0]:.2f} UGF at {short[1]} {short[2]}, "
                         f"under {POLE_FLOOR}")
        lines.append("")
    choice = boosted_choice(opened)
    lines.append(f"Choice: {choice}, " + (f"{len(opened[choice])} row(s) open"
                                          if opened[choice] else "every row closed"))
    return lines


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def bounds_section(kit):
    lines = ["1 Bounds on |VSG(XOP)|", ""]
    lines.append(f"{'class-AB devices':<34}{'sink (V)':>10}{'stack (V)':>11}   binds")
    for label, sizes in (("committed", COMMITTED), ("rebuilt, XON W=320", ATTEMPT_3)):
        by_sink, by_stack = upper_bounds(kit, sizes)
        value, name = upper_bound(kit, sizes)
        lines.append(f"{'upper, ss_cold, ' + label:<34}{by_sink:10.3f}{by_stack:11.3f}"
                     f"   {name}, {value:.3f} V")
    lines.append("")
    lines.append(f"{'fold stack above gate_p':<34}{'ff_hot (V)':>11}{'fs_hot (V)':>11}")
    for label, sizes, replica in (("lower, committed, vbpc", COMMITTED, False),
                                  ("lower, committed, replica", COMMITTED, True),
                                  ("lower, 1/4 density, replica",
                                   dict(COMMITTED, **LOW_DENSITY_TOP), True)):
        lines.append(f"{label:<34}"
                     + "".join(f"{lower_bound(kit, sizes, corner, replica):11.3f}"
                               for corner in ("ff_hot", "fs_hot")))
    lines += ["", f"Upper: VDD - VSG(XABP) - Vdsat(XSPB) - {MARGIN * 1e3:.0f} mV against "
                  f"VDD - VGS(XON) - Vdsat(class-AB) - {MARGIN * 1e3:.0f} mV, at I_Q.",
              f"Lower: VSD(XMPR) + Vdsat(XCPR) + margin, {MARGIN * 1e3:.0f} mV under vbpc "
              f"and {REPLICA * 1e3:.0f} mV with replicas."]
    return lines


def candidates_section(kit):
    upper_committed, _ = upper_bound(kit, COMMITTED)
    upper_rebuilt, _ = upper_bound(kit, ATTEMPT_3)
    lower_committed = {corner: lower_bound(kit, COMMITTED, corner, False)
                       for corner in ("ff_hot", "fs_hot")}
    lower_replica = {corner: lower_bound(kit, dict(COMMITTED, **LOW_DENSITY_TOP), corner, True)
                     for corner in ("ff_hot", "fs_hot")}
    lines = ["2 Output PMOS candidates at today's I_Q (182/292/446/412 uA)", "",
             "|VSG| at ss_cold and tt at mid-scale, at ff_hot and fs_hot with the output at "
             "0.2 V. Vdsat at ff_hot with the output at VDD - 0.2 V.",
             f"Width chosen inside the output-pole budget ({OUTPUT_POLE} UGF at ff_hot and "
             f"ss_cold, capacitors low) to centre |VSG| in the window of the bounds.",
             f"DIBL shift is eta * {DIBL_SWING} V against n Ut = "
             f"{dibl_limit('ff_hot') * 1e3:.0f} mV at 100 C.", ""]
    header = (f"{'device':<15}{'L':>5}{'W':>7}{'uA/um':>7}{'ss':>7}{'tt':>7}{'ff':>7}"
              f"{'fs':>7}{'Vdsat':>7}{'eta':>7}{'shift':>7}{'pole/UGF':>10}  verdict")
    for title, upper, lower in (("Bounds with the committed class-AB devices and fold stack",
                                 upper_committed, lower_committed),
                                ("Bounds with the rebuilt class-AB devices and the 1/4-density "
                                 "replica-biased fold stack", upper_rebuilt, lower_replica)):
        lines += [f"{title}: upper {upper:.3f} V, lower {lower['ff_hot']:.3f} V (ff_hot) "
                  f"and {lower['fs_hot']:.3f} V (fs_hot)", header]
        for device, length in CANDIDATES:
            figures = candidate(kit, device, length, upper, lower)
            shift = dibl_shift(figures["eta"])
            lines.append(
                f"{device:<15}{length:5.2f}{figures['width']:7.0f}{figures['density'] * 1e6:7.2f}"
                + "".join(f"{figures['vsg'][corner]:7.3f}" for corner in CORNERS)
                + f"{figures['vdsat']:7.3f}{figures['eta']:7.3f}{shift * 1e3:6.0f}m"
                + f"{min(figures['poles']):10.2f}  {candidate_verdict(figures, shift)}")
        lines.append("")
    return lines


def candidate_verdict(figures, shift):
    misses = []
    if figures["upper_slack"] < 0:
        misses.append(f"upper by {-figures['upper_slack'] * 1e3:.0f} mV")
    if figures["lower_slack"] < 0:
        misses.append(f"lower by {-figures['lower_slack'] * 1e3:.0f} mV")
    if figures["vdsat"] > VDSAT_OUT:
        misses.append("Vdsat")
    if shift > dibl_limit("ff_hot"):
        misses.append("DIBL")
    if not figures["pole_ok"]:
        misses.append("pole")
    return "inside" if not misses else "misses " + ", ".join(misses)


def route_section(kit, name):
    label, sizes, servo, replica = ROUTES[name]
    lines = [f"Route {name}: {label}",
             f"{'corner':<8}{'level':<6}{'I_P uA':>8}{'gate_p':>8}{'XMPR mV':>9}"
             f"{'XCPR mV':>9}{'A1 dB':>7}{'A2 dB':>7}{'sum dB':>8}{'run dB':>8}"
             f"{'fold/UGF':>10}"]
    results = {}
    for corner in ("tt", "ff_hot", "fs_hot"):
        measured = MEASURED.get((name, corner))
        for index, level in enumerate(LEVELS):
            figures = branch(kit, sizes, corner, level, servo, replica)
            results[(corner, level)] = figures
            first = figures["first_db"]
            total = None if first is None else first + figures["second_db"]
            fold = (figures["fold_pole"] / ugf(corner, 1.0)
                    if figures["fold_pole"] else None)
            lines.append(
                f"{corner:<8}{level:<6}{figures['output']['i_p'] * 1e6:8.0f}"
                f"{figures['output']['gate_p']:8.3f}{figures['margin_top'] * 1e3:9.0f}"
                f"{figures['margin_cascode'] * 1e3:9.0f}"
                + (f"{first:7.1f}" if first is not None else f"{'off':>7}")
                + f"{figures['second_db']:7.1f}"
                + (f"{total:8.1f}" if total is not None else f"{'-':>8}")
                + (f"{measured[index]:8.1f}" if measured else f"{'':>8}")
                + (f"{fold:10.1f}" if fold is not None else f"{'-':>10}"))

    # costs
    quiescent = {corner: class_ab_point(kit, sizes, corner, "mid", servo)["i_p"]
                 for corner in CORNERS}
    spread = quiescent_spread(quiescent)
    typical = class_ab_point(kit, sizes, "tt", "mid", servo)
    vdd = CORNERS["tt"][1]
    capacitance_p = point(kit, sizes["XOP"], "tt", typical["vsg_p"], vdd / 2)["cgg"]
    capacitance_n = point(kit, sizes["XON"], "tt", typical["vgs_n"], vdd / 2)["cgg"]
    poles = []
    for corner, capacitor in POLE_CASES:
        table, vdd, _ = corner_of(corner)
        mid = class_ab_point(kit, sizes, corner, "mid", servo)
        output_p = point(kit, sizes["XOP"], table, mid["vsg_p"], vdd / 2)
        output_n = point(kit, sizes["XON"], table, mid["vgs_n"], vdd / 2)
        poles.append(output_pole(output_p, output_n, capacitor) / ugf(corner, capacitor))
    lines.append(f"I_Q {'/'.join(f'{value * 1e6:.0f}' for value in quiescent.values())} uA "
                 f"(ss_cold/tt/ff_hot/fs_hot), spread {spread:.2f} to 1 over the first "
                 f"three; gate_p "
                 f"{capacitance_p * 1e12:.2f} pF, gate_n {capacitance_n * 1e12:.2f} pF; "
                 f"output pole {poles[0]:.2f} UGF at ff_hot and {poles[1]:.2f} UGF at "
                 f"ss_cold, capacitors low")
    reference = quiescent_spread({corner: class_ab_point(kit, COMMITTED, corner, "mid",
                                                         False)["i_p"]
                                  for corner in SPREAD_CORNERS})
    lines.append("Verdict: " + route_verdict(results, spread, min(poles), reference))
    return lines + [""]


def quiescent_spread(quiescent):
    """Largest over least I_Q at the three locked corners."""
    values = [quiescent[corner] for corner in SPREAD_CORNERS]
    return max(values) / min(values)


def route_verdict(results, spread, pole, reference):
    """One line: rows closed at ff_hot and fs_hot, and what they cost."""
    closed, met, short = [], [], []
    for corner in ("ff_hot", "fs_hot"):
        for level in LEVELS:
            figures = results[(corner, level)]
            first = figures["first_db"]
            total = None if first is None else first + figures["second_db"]
            headroom = min(figures["margin_top"], figures["margin_cascode"])
            name = f"{corner} {level}"
            if total is None:
                short.append(f"{name} cut off")
            elif headroom < HEADROOM:
                short.append(f"{name} {headroom * 1e3:.1f} mV")
            elif total >= GAIN_ROW + GAIN_SPARE:
                closed.append(name)
            elif total >= GAIN_ROW:
                met.append(name)
            else:
                short.append(f"{name} {total:.1f} dB")
    folds = [figures["fold_pole"] / ugf(corner, 1.0)
             for (corner, _), figures in results.items()
             if corner != "tt" and figures["fold_pole"]]
    parts = [f"{len(closed)} of 6 with the spare", f"{len(met)} at {GAIN_ROW:.0f} dB only"]
    if short:
        parts.append("short at " + ", ".join(short))
    costs = [f"I_Q spread {spread:.2f} to 1"
             + (f" (over the committed {reference:.2f})" if spread > reference * 1.02 else ""),
             f"output pole {pole:.2f} UGF" + (" (under 2.2)" if pole < OUTPUT_POLE else "")]
    if folds:
        costs.append(f"fold pole {min(folds):.1f} UGF"
                     + (f" (under {FOLD_POLE:.0f})" if min(folds) < FOLD_POLE else ""))
    return "closes " + "; ".join(parts) + ". Cost: " + ", ".join(costs)


def report(kit):
    lines = bounds_section(kit) + [""] + candidates_section(kit)
    lines += ["3 Routes: gains with the right branch's own resistances and 10 kohm to VDD/2",
              f"A1 = GM (R_up || R_down), A2 = (gm_P + gm_N) / (gds_P + gds_N + 1/R_L). "
              f"Rows need {GAIN_ROW:.0f} dB, budgeted with {GAIN_SPARE:.0f} dB spare, and "
              f"XMPR and XCPR {HEADROOM * 1e3:.0f} mV at ff_hot.",
              "Margins are VSD - Vdsat; run dB is the loop bench's figure where one was "
              "recorded.", ""]
    for name in ROUTES:
        lines += route_section(kit, name)
    lines += boosted_section(kit)
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Output-drive window of the right branch")
    parser.add_argument("--tables", default=TABLES)
    options = parser.parse_args(arguments)
    try:
        print(report(Kit(options.tables)))
    except TableError as error:
        print(f"window.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
