# ---------------------------------------------------------------------------
# input_stage.py    Layout of the constant-gm input stage
# ---------------------------------------------------------------------------

import os
import sys

import gdstk

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------

# Total width and length in um, and fingers, as in the stage's schematic.
SIZES = {
    "nmos_main":    (46.0,   1.3,   4),     # XMNA1 XMNA2 XMNB1 XMNB2, each
    "pmos_main":    (286.0,  0.35,  20),    # XMPA1 XMPA2 XMPB1 XMPB2, each
    "nmos_control": (64.5,   1.3,   6),     # XMNC1 XMNC2, each
    "pmos_control": (572.0,  0.35,  40),    # XMPC1 XMPC2, each
    "XMTNA":        (30.0,   1.0,   6),
    "XMTNB":        (30.0,   1.0,   6),
    "XMTNC":        (31.5,   1.0,   6),
    "XMTPA":        (120.0,  1.0,   12),
    "XMTPB":        (120.0,  1.0,   12),
    "XMTPC":        (120.0,  1.0,   12),
}

# ---------------------------------------------------------------------------
# Kit layers and rules (nm)
# ---------------------------------------------------------------------------

LAYERS = {
    "dnwell": (64, 18),  "nwell": (64, 20),  "diff":  (65, 20),  "tap":   (65, 44),
    "poly":   (66, 20),  "licon": (66, 44),  "npc":   (95, 20),  "li":    (67, 20),
    "mcon":   (67, 44),  "met1":  (68, 20),  "via1":  (68, 44),  "met2":  (69, 20),
    "via2":   (69, 44),  "met3":  (70, 20),  "nsdm":  (93, 44),  "psdm":  (94, 20),
    "lvtn":   (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID       = 5
CUT        = 170     # licon and mcon
LICON_GAP  = 170
MCON_GAP   = 190
VIA1       = 150
VIA2       = 200
GATE_GAP   = 55      # diffusion contact to gate
DIFF_END   = 60      # diffusion beyond its outer contact
INNER      = GATE_GAP + CUT + GATE_GAP
OUTER      = DIFF_END + CUT + GATE_GAP
DIFF_GAP   = 270
IMPLANT    = 130
LVT_OVER   = 180
WELL_OVER  = 300
HEAD_GAP   = 350     # gate contact to diffusion, 0.235 um to p-diffusion
HEAD       = 600     # gate head and its bus beyond the diffusion
ENDCAP     = 130
TAP        = 410
STRAP      = 260
BUS        = 400
PAD        = 400
TRUNK      = 600
TRUNK_PITCH = 1200
ROW_GAP    = 500     # tap strip to the nearest gate head
WELL_GAP   = 1500
FIELD_GAP  = 600     # n-well edge to a substrate tap
WELL_RING  = 2000    # n-well ring of the deep n-well
POLY_GAP   = 300     # gate heads of two facing rows
BAND_GAP   = 300     # diffusion edge to its first drain bus
BAND_PITCH = 700
DNW_INSIDE = 1500    # ring width inside the deep n-well edge, 1.03 um at least

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

library = gdstk.Library(unit=1e-6, precision=1e-9)
cell = library.new_cell("input_stage")
finger_table = []


def snap(value):
    return int(round(value / GRID)) * GRID


def box(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                             (max(x0, x1) / 1000, max(y0, y1) / 1000),
                             layer=number, datatype=datatype))


def label(layer, text, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))


def cuts(start, stop, size, gap, margin):
    count = max(1, (stop - start - 2 * margin + gap) // (size + gap))
    first = start + (stop - start - count * size - (count - 1) * gap) // 2 // GRID * GRID
    return [first + index * (size + gap) for index in range(count)]


def finger_width(name):
    width, length, fingers = SIZES[name]
    return snap(width * 1000 / fingers), snap(length * 1000), fingers


# ---------------------------------------------------------------------------
# Contacts and straps
# ---------------------------------------------------------------------------

def diffusion_contacts(x, y0, y1, metal=True):
    for y in cuts(y0, y1, CUT, LICON_GAP, DIFF_END):
        box("licon", x - CUT // 2, y, x + CUT // 2, y + CUT)
    box("li", x - CUT // 2, y0 + DIFF_END - 80, x + CUT // 2, y1 - DIFF_END + 80)
    if metal:
        for y in cuts(y0, y1, CUT, MCON_GAP, DIFF_END):
            box("mcon", x - CUT // 2, y, x + CUT // 2, y + CUT)
        box("met1", x - STRAP // 2, y0, x + STRAP // 2, y1)


def gate_head(x, edge, side, metal=True):
    low = edge + HEAD_GAP if side > 0 else edge - HEAD_GAP - CUT
    box("licon", x - CUT // 2, low, x + CUT // 2, low + CUT)
    box("li", x - 165, low - 10, x + 165, low + CUT + 10)
    if metal:
        box("mcon", x - CUT // 2, low, x + CUT // 2, low + CUT)
    return low


def head_bus(x0, x1, edge, side):
    low = edge + HEAD_GAP - 80 if side > 0 else edge - HEAD
    box("met1", x0, low, x1, low + 330)
    return low + 165


def npc_band(x0, x1, edge, side):
    low = edge + HEAD_GAP - 100 if side > 0 else edge - HEAD_GAP - CUT - 100
    box("npc", x0, low, x1, low + CUT + 200)


# vias from li or met1 up to met3
def stack(x, y, bottom):
    if bottom == "li":
        box("mcon", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        box("met1", x - 175, y - 175, x + 175, y + 175)
    box("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    box("met2", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def via1(x, y):
    box("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)


def via2(x, y):
    box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def tap_strip(x0, y0, x1, y1, kind, metal=True):
    box("tap", x0, y0, x1, y1)
    box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    along = x1 - x0 >= y1 - y0
    start, stop = (x0, x1) if along else (y0, y1)
    middle = (y0 + y1) // 2 if along else (x0 + x1) // 2
    licons = cuts(start, stop, CUT, LICON_GAP, 120)
    mcons = cuts(start, stop, CUT, MCON_GAP, 120)
    for position in licons:
        place(along, "licon", position, middle, CUT)
    box("li", x0, y0, x1, y1)
    if metal:
        for position in mcons:
            place(along, "mcon", position, middle, CUT)
        box("met1", x0, y0, x1, y1)
    return middle


def place(along, layer, position, middle, size):
    if along:
        box(layer, position, middle - size // 2, position + size, middle + size // 2)
    else:
        box(layer, middle - size // 2, position, middle + size // 2, position + size)


# ---------------------------------------------------------------------------
# Finger rows
# ---------------------------------------------------------------------------

# fingers on one diffusion, gate i between regions i and i + 1
def strip(x0, y0, width, length, gates, regions, heads, metal=True, ties=()):
    y1 = y0 + width
    centres, gate_centres = [], []
    x = x0
    for index, net in enumerate(regions):
        span = OUTER if index in (0, len(regions) - 1) else INNER
        centre = x + DIFF_END + CUT // 2 if index == 0 else x + GATE_GAP + CUT // 2
        centres.append(centre)
        diffusion_contacts(centre, y0, y1, metal)
        x += span
        if index < len(gates):
            gate_centres.append(x + length // 2)
            x += length
    box("diff", x0, y0, x, y1)
    for index, (centre, side) in enumerate(zip(gate_centres, heads)):
        bottom = y0 - HEAD if side < 0 else y0 - ENDCAP
        top = y1 + HEAD if side > 0 else y1 + ENDCAP
        box("poly", centre - length // 2, bottom, centre + length // 2, top)
        if side:
            gate_head(centre, y1 if side > 0 else y0, side, metal and index not in ties)
    return {"x0": x0, "x1": x, "y0": y0, "y1": y1, "centres": centres,
            "regions": regions, "gates": gate_centres}


def strip_width(length, count):
    return 2 * OUTER + (count - 1) * INNER + count * length


# drawn sa and sb of every gate of a strip, in um
def record(row, names, nets, model, width, length):
    for centre, name, (drain, gate, source, bulk) in zip(row["gates"], names, nets):
        number = sum(1 for finger in finger_table if finger[0] == name) + 1
        sa = (centre - length // 2 - row["x0"]) / 1000
        sb = (row["x1"] - centre - length // 2) / 1000
        finger_table.append((name, number, drain, gate, source, bulk, model,
                             width / 1000, length / 1000, sa, sb))


# met2 bus for each net, a via on each strap of that net
def buses(rows, nets, y0, y1, x0, x1):
    pitch = (y1 - y0) // len(nets)
    assert pitch >= BUS + 200, "fingers too narrow for their buses"
    levels = {}
    for index, net in enumerate(nets):
        y = snap(y0 + pitch * index + pitch / 2)
        box("met2", x0, y - BUS // 2, x1, y + BUS // 2)
        levels[net] = y
    for row in rows:
        for centre, net in zip(row["centres"], row["regions"]):
            if net in levels:
                via1(centre, levels[net])
    return levels


def walk(devices, order, start):
    regions, gates = [start], []
    for name in order:
        drain, gate, source = devices[name]
        regions.append(source if regions[-1] == drain else drain)
        assert regions[-2] in (drain, source)
        gates.append(gate)
    return regions, gates


def pair_row(top, size, devices, order, kind, dummy, outputs, prefix, bulk):
    width, length, _ = finger_width(size)
    model = MODELS[kind]
    regions, gates = walk(devices, order, devices[order[0]][2])
    assert regions[-1] == devices[order[-1]][2], "a pair row must end on a tail"
    heads = [1 if gate == "inn" else -1 for gate in gates]
    names = [prefix + name for name in order]
    nets = [devices[name] + (bulk,) for name in order]
    ties = ()
    if dummy:
        ends = [regions[0], regions[-1]]
        regions = [dummy] + regions + [dummy]
        gates = [dummy] + gates + [dummy]
        heads = [1] + heads + [1]
        names = [prefix + "D1"] + names + [prefix + "D2"]
        nets = [(ends[0], dummy, dummy, bulk)] + nets + [(ends[1], dummy, dummy, bulk)]
        ties = (0, len(gates) - 1)
    total = strip_width(length, len(gates))
    x0 = -snap(total / 2)
    y0 = top - HEAD - width
    row = strip(x0, y0, width, length, gates, regions, heads, ties=ties)
    record(row, names, nets, model, width, length)
    levels = buses([row], outputs, y0, y0 + width, row["centres"][0] - STRAP // 2,
                   row["centres"][-1] + STRAP // 2)
    x1 = x0 + total
    npc_band(x0, x1, y0 + width, 1)
    npc_band(x0, x1, y0, -1)
    box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
    box("lvtn", x0 - LVT_OVER, y0 - LVT_OVER, x1 + LVT_OVER, y0 + width + LVT_OVER)
    outer = [row["centres"][0], row["centres"][-1]] if dummy else []
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y0 + width, "top": top, "bottom": y0 - HEAD,
            "levels": levels, "main": row, "ties": [row["gates"][index] for index in ties],
            "outer": outer}


# each dummy gate and the diffusion beyond it tied in li to the tap strip
# above the row, one li shape each, since the two sit under li spacing
def dummy_ties(row, strip_top):
    for gate, outer in zip(row["ties"], row["outer"]):
        left, right = (outer - CUT // 2, gate + 165) if outer < gate else (gate - 165, outer + CUT // 2)
        box("li", left, row["y1"] + HEAD_GAP - 10, right, strip_top - TAP // 2)
        box("li", outer - CUT // 2, row["y1"] - CUT, outer + CUT // 2, row["y1"] + HEAD_GAP)


# met2 buses beside a row, each drain strapped out to its own bus
def band_buses(rows, nets, edge, side, x0, x1):
    levels = {}
    for index, net in enumerate(nets):
        levels[net] = edge + side * (BAND_GAP + index * BAND_PITCH + BUS // 2)
        box("met2", x0, levels[net] - BUS // 2, x1, levels[net] + BUS // 2)
    for row in rows:
        for centre, net in zip(row["centres"], row["regions"]):
            if net in levels:
                start = row["y1"] if side > 0 else row["y0"]
                box("met1", centre - STRAP // 2, start, centre + STRAP // 2, levels[net] + side * PAD // 2)
                via1(centre, levels[net])
    return levels


def band_height(nets):
    return BAND_GAP + (len(nets) - 1) * BAND_PITCH + BUS + BAND_GAP


# islands of two unit fingers sharing a drain, their heads on the anchor line
def island_row(anchor, length, plan, kind, supply, gate, heads, model):
    total = len(plan) * (strip_width(length, 2) + DIFF_GAP) - DIFF_GAP
    x = -snap(total / 2)
    rows = []
    for key in plan:
        drain = "tail_" + kind + key.lower()
        names = [f"XMT{kind.upper()}{key}"] * 2
        width = finger_width(names[0])[0]
        y0 = anchor if heads < 0 else anchor - width
        row = strip(x, y0, width, length, [gate, gate], [supply, drain, supply], [heads, heads])
        record(row, names, [(drain, gate, supply, supply)] * 2, model, width, length)
        rows.append(row)
        x += strip_width(length, 2) + DIFF_GAP
    return rows


# two rows of tail islands facing one gate bus, drain buses on their far sides
def tail_block(top, names, supply, gate, kind):
    width = max(finger_width(name)[0] for name in names)
    length = finger_width(names[0])[1]
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    drains = ["tail_" + name[-2:].lower() for name in names]
    for name in names:
        count = units(TAIL_PLANS[kind][0], name[-1]) + units(TAIL_PLANS[kind][1], name[-1])
        assert count == SIZES[name][2], f"{name}: {count} units drawn"
    band = band_height(drains)
    upper_y0 = top - band - width
    lower_y1 = upper_y0 - 2 * HEAD - POLY_GAP
    lower_y0 = lower_y1 - width
    upper = island_row(upper_y0, length, TAIL_PLANS[kind][0], kind, supply, gate, -1, model)
    lower = island_row(lower_y1, length, TAIL_PLANS[kind][1], kind, supply, gate, 1, model)
    x0 = min(upper[0]["x0"], lower[0]["x0"])
    x1 = max(upper[-1]["x1"], lower[-1]["x1"])
    reach = (min(upper[0]["centres"][0], lower[0]["centres"][0]) - STRAP // 2,
             max(upper[-1]["centres"][-1], lower[-1]["centres"][-1]) + STRAP // 2)
    upper_levels = band_buses(upper, drains, upper_y0 + width, 1, *reach)
    lower_levels = band_buses(lower, drains, lower_y0, -1, *reach)

    # one gate bus between the rows, over both rows of heads
    bus_low, bus_high = lower_y1 + HEAD_GAP - 80, upper_y0 - HEAD_GAP + 80
    gates = [centre for row in upper + lower for centre in row["gates"]]
    box("met1", min(gates) - 300, bus_low, max(gates) + 300, bus_high)
    box("npc", x0, lower_y1 + HEAD_GAP - 100, x1, upper_y0 - HEAD_GAP + 100)
    label("met1", gate, 0, (bus_low + bus_high) // 2)

    bottom = lower_y0 - band
    box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, lower_y0 - IMPLANT, x1 + IMPLANT, upper_y0 + width + IMPLANT)
    return {"upper": {"rows": upper, "levels": upper_levels, "edge": upper_y0 + width},
            "lower": {"rows": lower, "levels": lower_levels, "edge": lower_y0},
            "x0": x0, "x1": x1, "top": top, "bottom": bottom}


def strapped_tails(y, names, rail, gate, kind):
    """Tail block below y with both island rows strapped to the rail."""
    tails = tail_block(y, names, rail, gate, kind)
    supply_straps(tails["upper"]["rows"], rail, tails["upper"]["edge"], y + TAP // 2)
    supply_straps(tails["lower"]["rows"], rail, tails["lower"]["edge"],
                  tails["bottom"] - TAP // 2)
    return tails


# tail sources strapped out to a tap strip
def supply_straps(rows, supply, edge, reach):
    for row in rows:
        start = row["y1"] if reach > edge else row["y0"]
        for centre, net in zip(row["centres"], row["regions"]):
            if net == supply:
                box("met1", centre - STRAP // 2, min(start, reach), centre + STRAP // 2, max(start, reach))


# inn above the row, inp below it, mirrored
def input_buses(row, reach):
    high = head_bus(-reach - PAD // 2, row["main"]["x1"], row["y1"], 1)
    low = head_bus(row["main"]["x0"], reach + PAD // 2, row["y0"], -1)
    return {"inn": high, "inp": low}


# ---------------------------------------------------------------------------
# Device plans
# ---------------------------------------------------------------------------

MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}

NMOS_MAIN = {"A1": ("sink_l", "inn", "tail_na"), "A2": ("sink_r", "inp", "tail_na"),
             "B1": ("sink_l", "inn", "tail_nb"), "B2": ("sink_r", "inp", "tail_nb")}
PMOS_MAIN = {"A1": ("source_l", "inn", "tail_pa"), "A2": ("source_r", "inp", "tail_pa"),
             "B1": ("source_l", "inn", "tail_pb"), "B2": ("source_r", "inp", "tail_pb")}
NMOS_CONTROL = {"C1": ("tail_pb", "inn", "tail_nc"), "C2": ("tail_pb", "inp", "tail_nc")}
PMOS_CONTROL = {"C1": ("tail_nb", "inn", "tail_pc"), "C2": ("tail_nb", "inp", "tail_pc")}

# Each group is symmetric about its own centre, so every device of a row
# shares the row's centroid. The main group's second half is its first half
# mirrored with sides 1 and 2 swapped, so the two halves of each pair see the
# same diffusion lengths. It starts and ends on pair A's tail.
MAIN_GROUP = ["A1", "B1", "B2", "A2", "A2", "B2", "B1", "A1",
              "A2", "B2", "B1", "A1", "A1", "B1", "B2", "A2"]
CONTROL_GROUP = ["C1", "C2", "C2", "C1"]
PAIRS = [("XMNA1", "XMNA2"), ("XMNB1", "XMNB2"), ("XMPA1", "XMPA2"), ("XMPB1", "XMPB2")]

# Tail islands of two fingers each, upper and lower row, with every tail's
# centroid on the centre line or within half an island of it. The PMOS
# fingers are 10 um, because a 20 um finger puts its far end more than 15 um
# from the n-tap. The NMOS control tail's fingers are 1.05 times wider than
# the others (see the stage's schematic).
TAIL_PLANS = {
    "n": (["A", "B", "C", "B", "A"], ["C", "A", "B", "C"]),
    "p": (["A", "B", "C"] * 3, ["C", "B", "A"] * 3),
}


def pair_width(size, group, dummies):
    _, length, _ = finger_width(size)
    return strip_width(length, len(order(group, size)) + (2 if dummies else 0))


def tail_width(names, kind):
    _, length, _ = finger_width(names[0])
    return max(map(len, TAIL_PLANS[kind])) * (strip_width(length, 2) + DIFF_GAP) - DIFF_GAP


def units(plan, key):
    return 2 * plan.count(key)


def order(group, size):
    fingers = SIZES[size][2]
    per_group = group.count(group[0])
    assert fingers % per_group == 0, f"{size}: fingers must be a multiple of {per_group}"
    return group * (fingers // per_group)


# ---------------------------------------------------------------------------
# Floor plan, top to bottom
# ---------------------------------------------------------------------------

def build():
    taps = {}            # net: list of (x0, x1, y) of tap strips with met1
    points = {}          # net: list of (y, kind) to reach from its trunks

    def connect(net, y, kind):
        points.setdefault(net, []).append((y, kind))

    def strip_at(net, x0, x1, top, kind, metal=True):
        middle = tap_strip(x0, top - TAP, x1, top, kind, metal)
        if metal:
            taps.setdefault(net, []).append((x0, x1, middle))
        return top - TAP

    spans = {"pc": pair_width("pmos_control", CONTROL_GROUP, False),
             "pm": pair_width("pmos_main", MAIN_GROUP, True),
             "pt": tail_width(["XMTPA", "XMTPB", "XMTPC"], "p"),
             "nt": tail_width(["XMTNA", "XMTNB", "XMTNC"], "n"),
             "nm": pair_width("nmos_main", MAIN_GROUP, True),
             "nc": pair_width("nmos_control", CONTROL_GROUP, False)}
    spans = {key: snap(value / 2) for key, value in spans.items()}
    reach = snap(max(spans.values()) + 1500)
    rows = {}
    y = 0

    # PMOS control pair in its own n-well
    well_top = y
    y -= WELL_OVER
    span = spans["pc"]
    y = strip_at("tail_pc", -span, span, y, "n") - ROW_GAP
    rows["pc"] = pair_row(y, "pmos_control", PMOS_CONTROL, order(CONTROL_GROUP, "pmos_control"),
                          "p", None, ["tail_nb", "tail_pc"], "XMP", "tail_pc")
    y = rows["pc"]["bottom"] - ROW_GAP
    y = strip_at("tail_pc", -span, span, y, "n")
    box("nwell", -span - WELL_OVER, y - WELL_OVER, span + WELL_OVER, well_top)
    y -= WELL_OVER + WELL_GAP

    # PMOS main pairs and tails in the vdd n-well
    well_top = y
    y -= WELL_OVER
    span = max(spans["pm"], spans["pt"])
    strip_top = y
    y = strip_at("vdd", -span, span, y, "n") - ROW_GAP
    rows["pm"] = pair_row(y, "pmos_main", PMOS_MAIN, order(MAIN_GROUP, "pmos_main"),
                          "p", "vdd", ["source_l", "source_r", "tail_pa", "tail_pb"], "XMP", "vdd")
    dummy_ties(rows["pm"], strip_top)
    y = rows["pm"]["bottom"] - ROW_GAP
    y = strip_at("vdd", -span, span, y, "n")
    tails = strapped_tails(y, ["XMTPA", "XMTPB", "XMTPC"], "vdd", "vbp", "p")
    y = tails["bottom"]
    rows["pt_upper"], rows["pt_lower"] = tails["upper"], tails["lower"]
    y = strip_at("vdd", -span, span, y, "n")
    box("nwell", -span - WELL_OVER, y - WELL_OVER, span + WELL_OVER, well_top)
    y -= WELL_OVER + FIELD_GAP

    # NMOS tails and main pairs on the substrate
    ring = reach + 1000
    y = strip_at("vss", -ring, ring, y, "p")
    tails = strapped_tails(y, ["XMTNA", "XMTNB", "XMTNC"], "vss", "vbn", "n")
    y = tails["bottom"]
    rows["nt_upper"], rows["nt_lower"] = tails["upper"], tails["lower"]
    strip_top = y
    y = strip_at("vss", -ring, ring, y, "p") - ROW_GAP
    rows["nm"] = pair_row(y, "nmos_main", NMOS_MAIN, order(MAIN_GROUP, "nmos_main"),
                          "n", "vss", ["sink_l", "sink_r", "tail_na", "tail_nb"], "XMN", "vss")
    dummy_ties(rows["nm"], strip_top)
    y = rows["nm"]["bottom"] - ROW_GAP
    y = strip_at("vss", -ring, ring, y, "p") - FIELD_GAP

    # NMOS control pair in deep n-well, p-well tied to tail_nc
    span = spans["nc"]
    hole_x = span + 1000
    outer_top = y
    hole_top = outer_top - WELL_RING
    y = hole_top - 300
    y = strip_at("tail_nc", -span, span, y, "p") - ROW_GAP
    rows["nc"] = pair_row(y, "nmos_control", NMOS_CONTROL, order(CONTROL_GROUP, "nmos_control"),
                          "n", None, ["tail_pb", "tail_nc"], "XMN", "tail_nc")
    y = rows["nc"]["bottom"] - ROW_GAP
    y = strip_at("tail_nc", -span, span, y, "p")
    hole_bottom = y - 300
    outer_bottom = hole_bottom - WELL_RING
    outer_x = hole_x + WELL_RING
    edge = WELL_RING - DNW_INSIDE
    box("dnwell", -outer_x + edge, outer_bottom + edge, outer_x - edge, outer_top - edge)
    for x0, y0, x1, y1 in ((-outer_x, hole_top, outer_x, outer_top),
                           (-outer_x, outer_bottom, outer_x, hole_bottom),
                           (-outer_x, hole_bottom, -hole_x, hole_top),
                           (hole_x, hole_bottom, outer_x, hole_top)):
        box("nwell", x0, y0, x1, y1)
    # Only li runs round the ring, so the input buses can leave the well in met1.
    near, far = (WELL_RING - TAP) // 2, (WELL_RING + TAP) // 2
    tap_strip(-outer_x + near, outer_top - far, outer_x - near, outer_top - near, "n", metal=False)
    tap_strip(-outer_x + near, outer_bottom + near, outer_x - near, outer_bottom + far, "n", metal=False)
    tap_strip(-outer_x + near, outer_bottom + far, -outer_x + far, outer_top - far, "n", metal=False)
    tap_strip(outer_x - far, outer_bottom + far, outer_x - near, outer_top - far, "n", metal=False)
    connect("vdd", outer_top - WELL_RING // 2, "li")
    y = outer_bottom - FIELD_GAP

    # substrate ring at vss
    top = FIELD_GAP
    tap_strip(-ring - TAP, y - TAP, ring + TAP, y, "p")
    tap_strip(-ring - TAP, top, ring + TAP, top + TAP, "p")
    tap_strip(-ring - TAP, y, -ring, top, "p")
    tap_strip(ring, y, ring + TAP, top, "p")
    label("met1", "vss", -ring - TAP // 2, (y + top) // 2)

    # input buses and trunks
    inputs = {"inn": [], "inp": []}
    for key in ("pc", "pm", "nm", "nc"):
        for net, level in input_buses(rows[key], reach).items():
            inputs[net].append(level)
    low = min(inputs["inn"] + inputs["inp"])
    high = max(inputs["inn"] + inputs["inp"])
    for net, x in (("inn", -reach), ("inp", reach)):
        box("met3", x - TRUNK // 2, low - PAD, x + TRUNK // 2, high + PAD)
        for level in inputs[net]:
            stack(x, level, "met1")
        label("met3", net, x, (low + high) // 2)

    # tail and supply trunks, mirrored pairs about the centre line
    for key, row in rows.items():
        for net, level in row["levels"].items():
            connect(net, level, "met2")
    for net, strips in taps.items():
        for _, _, level in strips:
            connect(net, level, "met1")
    nets = ["tail_na", "tail_pa", "tail_nb", "tail_pb", "tail_nc", "tail_pc", "vdd"]
    for index, net in enumerate(nets):
        levels = sorted(points[net])
        for x in (-700 - TRUNK_PITCH * index, 700 + TRUNK_PITCH * index):
            box("met3", x - TRUNK // 2, levels[0][0] - PAD, x + TRUNK // 2, levels[-1][0] + PAD)
            for level, kind in levels:
                if kind == "met2":
                    via2(x, level)
                else:
                    stack(x, level, kind)
        label("met3", net, -700 - TRUNK_PITCH * index, (levels[0][0] + levels[-1][0]) // 2)

    # output ports on their buses
    for net in ("sink_l", "sink_r"):
        label("met2", net, rows["nm"]["main"]["centres"][0] + 2000 * (net == "sink_r"),
              rows["nm"]["levels"][net])
    for net in ("source_l", "source_r"):
        label("met2", net, rows["pm"]["main"]["centres"][0] + 2000 * (net == "source_r"),
              rows["pm"]["levels"][net])
    return rows


def lengths(name):
    return sorted(tuple(sorted(finger[9:11])) for finger in finger_table if finger[0] == name)


def write_fingers(path):
    lines = ["# Fingers of the pair and tail rows, written by layout/input_stage.py with the GDS",
             "# instance finger drain gate source bulk model w_um l_um sa_um sb_um"]
    for name, number, drain, gate, source, bulk, model, width, length, sa, sb in finger_table:
        lines.append(f"{name:8} {number:3} {drain:9} {gate:4} {source:9} {bulk:8} {model:28} "
                     f"{width:7.3f} {length:5.3f} {sa:7.3f} {sb:7.3f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(arguments):
    path = arguments[0] if arguments else os.path.join("build", "gds", "input_stage.gds")
    table = os.path.splitext(path)[0] + "_fingers.txt"
    build()
    for first, second in PAIRS:
        assert lengths(first) == lengths(second), f"{first} and {second} see unequal sa and sb"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    write_fingers(table)
    print(f"input_stage.py: wrote {path} and {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
