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
    "nmos_main":    (40.0,   1.5,   4),     # XMNA1 XMNA2 XMNB1 XMNB2, each
    "pmos_main":    (286.0,  0.35,  20),    # XMPA1 XMPA2 XMPB1 XMPB2, each
    "nmos_control": (56.0,   1.5,   6),     # XMNC1 XMNC2, each
    "pmos_control": (572.0,  0.35,  40),    # XMPC1 XMPC2, each
    "XMTNA":        (30.0,   1.0,   6),
    "XMTNB":        (30.0,   1.0,   6),
    "XMTNC":        (31.5,   1.0,   6),
    "XMTPA":        (120.0,  1.0,   6),
    "XMTPB":        (120.0,  1.0,   6),
    "XMTPC":        (126.0,  1.0,   6),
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
END_GAP    = 630     # tap strip to a diffusion edge without heads
WELL_GAP   = 1500
FIELD_GAP  = 600     # n-well edge to a substrate tap
WELL_RING  = 2000    # n-well ring of the deep n-well
DNW_INSIDE = 1500    # ring width inside the deep n-well edge, 1.03 um at least

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

library = gdstk.Library(unit=1e-6, precision=1e-9)
cell = library.new_cell("input_stage")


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
def strip(x0, y0, width, length, gates, regions, heads, metal=True):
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
    for centre, side in zip(gate_centres, heads):
        bottom = y0 - HEAD if side < 0 else y0 - ENDCAP
        top = y1 + HEAD if side > 0 else y1 + ENDCAP
        box("poly", centre - length // 2, bottom, centre + length // 2, top)
        if side:
            gate_head(centre, y1 if side > 0 else y0, side, metal)
    return {"x0": x0, "x1": x, "y0": y0, "y1": y1, "centres": centres,
            "regions": regions, "gates": gate_centres}


def strip_width(length, fingers):
    return 2 * OUTER + (fingers - 1) * INNER + fingers * length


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


def pair_row(top, size, devices, order, start, kind, dummy, outputs):
    width, length, fingers = finger_width(size)
    regions, gates = walk(devices, order, start)
    heads = [1 if gate == "inn" else -1 for gate in gates]
    main = strip_width(length, len(order))
    island = strip_width(length, 1)
    total = main + (2 * (island + DIFF_GAP) if dummy else 0)
    x0 = -snap(total / 2)
    y0 = top - HEAD - width
    rows = []
    if dummy:
        for left in (x0, x0 + total - island):
            row = strip(left, y0, width, length, [dummy], [dummy, dummy], [1], metal=False)
            tie = row["centres"][0]
            box("li", tie - CUT // 2, y0 + width - 300, tie + CUT // 2, y0 + width + HEAD_GAP + CUT + 10)
            box("li", min(tie, row["gates"][0]) - 165, y0 + width + HEAD_GAP - 10,
                max(tie, row["gates"][0]) + 165, y0 + width + HEAD_GAP + CUT + 10)
            rows.append(row)
        x_main = x0 + island + DIFF_GAP
    else:
        x_main = x0
    row = strip(x_main, y0, width, length, gates, regions, heads)
    levels = buses([row], outputs, y0, y0 + width, row["centres"][0] - STRAP // 2,
                   row["centres"][-1] + STRAP // 2)
    x1 = x0 + total
    npc_band(x0, x1, y0 + width, 1)
    npc_band(x0, x1, y0, -1)
    box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
    box("lvtn", x0 - LVT_OVER, y0 - LVT_OVER, x1 + LVT_OVER, y0 + width + LVT_OVER)
    return {"x0": x0, "x1": x1, "y0": y0, "y1": y0 + width, "top": top, "bottom": y0 - HEAD,
            "levels": levels, "dummies": rows, "main": row}


# two-finger islands aligned at their bottom edge
def tail_row(top, names, order, supply, gate, kind):
    shapes = {name: finger_width(name) for name in names}
    tallest = max(width for width, _, _ in shapes.values())
    shortest = min(width for width, _, _ in shapes.values())
    y0 = top - HEAD - tallest
    widths = [strip_width(shapes[name][1], 2) for name in order]
    total = sum(widths) + DIFF_GAP * (len(order) - 1)
    x = -snap(total / 2)
    x0 = x
    rows = []
    for name, span in zip(order, widths):
        width, length, _ = shapes[name]
        drain = "tail_" + name[-2:].lower()
        row = strip(x, y0, width, length, [gate, gate], [supply, drain, supply], [0, 0])
        for centre in row["gates"]:
            box("poly", centre - length // 2, y0 + width, centre + length // 2, y0 + tallest + HEAD)
            gate_head(centre, y0 + tallest, 1)
        rows.append(row)
        x += span + DIFF_GAP
    x1 = x - DIFF_GAP
    drains = ["tail_" + name[-2:].lower() for name in names]
    levels = buses(rows, drains, y0, y0 + shortest, rows[0]["centres"][0] - STRAP // 2,
                   rows[-1]["centres"][-1] + STRAP // 2)
    bus = head_bus(rows[0]["gates"][0] - 300, rows[-1]["gates"][-1] + 300, y0 + tallest, 1)
    npc_band(x0, x1, y0 + tallest, 1)
    label("met1", gate, 0, bus)
    box("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + tallest + IMPLANT)
    return {"x0": x0, "x1": x1, "y0": y0, "rows": rows, "levels": levels, "top": top,
            "bottom": y0 - ENDCAP}


# tail sources strapped down to the tap strip below
def supply_straps(row_set, supply, down_to):
    for row in row_set["rows"]:
        for centre, net in zip(row["centres"], row["regions"]):
            if net == supply:
                box("met1", centre - STRAP // 2, down_to, centre + STRAP // 2, row["y0"])


# inn above the row, inp below it, mirrored
def input_buses(row, reach):
    high = head_bus(-reach - PAD // 2, row["main"]["x1"], row["y1"], 1)
    low = head_bus(row["main"]["x0"], reach + PAD // 2, row["y0"], -1)
    return {"inn": high, "inp": low}


# ---------------------------------------------------------------------------
# Device plans
# ---------------------------------------------------------------------------

NMOS_MAIN = {"A1": ("sink_l", "inn", "tail_na"), "A2": ("sink_r", "inp", "tail_na"),
             "B1": ("sink_l", "inn", "tail_nb"), "B2": ("sink_r", "inp", "tail_nb")}
PMOS_MAIN = {"A1": ("source_l", "inn", "tail_pa"), "A2": ("source_r", "inp", "tail_pa"),
             "B1": ("source_l", "inn", "tail_pb"), "B2": ("source_r", "inp", "tail_pb")}
NMOS_CONTROL = {"C1": ("tail_pb", "inn", "tail_nc"), "C2": ("tail_pb", "inp", "tail_nc")}
PMOS_CONTROL = {"C1": ("tail_nb", "inn", "tail_pc"), "C2": ("tail_nb", "inp", "tail_pc")}

# Each group is symmetric about its own centre, so every device of a row
# shares the row's centroid.
MAIN_GROUP = ["A1", "A2", "B2", "B1", "B1", "B2", "A2", "A1"]
CONTROL_GROUP = ["C1", "C2", "C2", "C1"]
TAIL_ORDER = [0, 1, 2, 2, 0, 1, 1, 2, 0]


def pair_width(size, group, dummies):
    _, length, _ = finger_width(size)
    main = strip_width(length, len(order(group, size)))
    return main + (2 * (strip_width(length, 1) + DIFF_GAP) if dummies else 0)


def tail_width(names):
    return sum(strip_width(finger_width(names[index])[1], 2) + DIFF_GAP for index in TAIL_ORDER) - DIFF_GAP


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
             "pt": tail_width(["XMTPA", "XMTPB", "XMTPC"]),
             "nt": tail_width(["XMTNA", "XMTNB", "XMTNC"]),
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
                          "tail_pc", "p", None, ["tail_nb", "tail_pc"])
    y = rows["pc"]["bottom"] - ROW_GAP
    y = strip_at("tail_pc", -span, span, y, "n")
    box("nwell", -span - WELL_OVER, y - WELL_OVER, span + WELL_OVER, well_top)
    y -= WELL_OVER + WELL_GAP

    # PMOS main pairs and tails in the vdd n-well
    well_top = y
    y -= WELL_OVER
    span = max(spans["pm"], spans["pt"])
    y = strip_at("vdd", -span, span, y, "n") - ROW_GAP
    rows["pm"] = pair_row(y, "pmos_main", PMOS_MAIN, order(MAIN_GROUP, "pmos_main"),
                          "source_l", "p", "vdd", ["source_l", "source_r", "tail_pa", "tail_pb"])
    y = rows["pm"]["bottom"] - ROW_GAP
    y = strip_at("vdd", -span, span, y, "n") - ROW_GAP
    names = ["XMTPA", "XMTPB", "XMTPC"]
    rows["pt"] = tail_row(y, names, [names[index] for index in TAIL_ORDER], "vdd", "vbp", "p")
    y = rows["pt"]["bottom"] - END_GAP
    supply_straps(rows["pt"], "vdd", y - TAP // 2)
    y = strip_at("vdd", -span, span, y, "n")
    box("nwell", -span - WELL_OVER, y - WELL_OVER, span + WELL_OVER, well_top)
    for row in rows["pm"]["dummies"]:
        for centre in row["centres"]:
            box("li", centre - CUT // 2, rows["pm"]["y0"] - HEAD - ROW_GAP - TAP // 2,
                centre + CUT // 2, rows["pm"]["y0"] + 300)
    y -= WELL_OVER + FIELD_GAP

    # NMOS tails and main pairs on the substrate
    ring = reach + 1000
    y = strip_at("vss", -ring, ring, y, "p") - ROW_GAP
    names = ["XMTNA", "XMTNB", "XMTNC"]
    rows["nt"] = tail_row(y, names, [names[index] for index in TAIL_ORDER], "vss", "vbn", "n")
    y = rows["nt"]["bottom"] - END_GAP
    supply_straps(rows["nt"], "vss", y - TAP // 2)
    y = strip_at("vss", -ring, ring, y, "p") - ROW_GAP
    rows["nm"] = pair_row(y, "nmos_main", NMOS_MAIN, order(MAIN_GROUP, "nmos_main"),
                          "sink_l", "n", "vss", ["sink_l", "sink_r", "tail_na", "tail_nb"])
    y = rows["nm"]["bottom"] - ROW_GAP
    for row in rows["nm"]["dummies"]:
        for centre in row["centres"]:
            box("li", centre - CUT // 2, y - TAP // 2, centre + CUT // 2, rows["nm"]["y0"] + 300)
    y = strip_at("vss", -ring, ring, y, "p") - FIELD_GAP

    # NMOS control pair in deep n-well, p-well tied to tail_nc
    span = spans["nc"]
    hole_x = span + 1000
    outer_top = y
    hole_top = outer_top - WELL_RING
    y = hole_top - 300
    y = strip_at("tail_nc", -span, span, y, "p") - ROW_GAP
    rows["nc"] = pair_row(y, "nmos_control", NMOS_CONTROL, order(CONTROL_GROUP, "nmos_control"),
                          "tail_nc", "n", None, ["tail_pb", "tail_nc"])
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


def main(arguments):
    path = arguments[0] if arguments else os.path.join("build", "gds", "input_stage.gds")
    build()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"input_stage.py: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
