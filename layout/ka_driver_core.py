# =============================================================================
# ka_driver_core.py   KLayout drawing of the ka_driver core
# =============================================================================
# Run as: klayout -zz -n sg13g2 -r layout/ka_driver_core.py [-rd out=build/gds]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout. With -b the kit's
# autorun is skipped and library SG13_dev is missing.

import os
import pya

# -----------------------------------------------------------------------------
# Bias mirrors
# -----------------------------------------------------------------------------
# Counts of the ka_driver_bias subcircuit. feed is the number of RU in series
# in each unit's R_BR, base the (series, parallel) RU of the stage's R_B, and
# switch the sg13_lv_nmos emitter switch of every switched unit (total width
# in um, fingers). across is how many piece columns a switch spreads over.

#           stage  fixed  switched  feed  base    switch     across
MIRRORS = [(1,     1,     0,        2,    (1, 2), None,      1),
           (2,     1,     4,        4,    (1, 1), (360, 36), 1),
           (3,     3,     1,        6,    (1, 2), (960, 96), 4)]

RU       = {"w": "1u", "l": "7.51u"}
NPN      = {"Nx": 1}
DECOUPLE = 40.0                         # side of each reference MIM, um
INVERTER = {"p": (24, 8), "n": (8, 4)}  # width in um, fingers

# -----------------------------------------------------------------------------
# Floorplan of the whole core
# -----------------------------------------------------------------------------
# The signal path runs left to right along the top, with rfin on the left
# edge, rfout on the right edge and every other pin that meets a lumped
# network on the top edge above its device. Each mirror row lies directly
# under its stage, its switches below it and its decoupling MIM at the bottom.
# Boxes are (x, y, width, height) in um, and the script checks that the drawn
# blocks fit theirs.

CORE = (0, 0, 300, 170)

#            block      x     y     width  height
FLOORPLAN = {"input":  (0,    115,  60,    55),
             "stage1": (60,   115,  50,    55),
             "stage2": (110,  115,  60,    55),
             "stage3": (170,  115,  80,    55),
             "output": (250,  115,  50,    55),
             "supply": (0,    0,    60,    115),
             "bias":   (60,   0,    190,   115),
             "straps": (250,  0,    50,    115)}

BIAS_ROW = 95                # height of the mirror rows' npn13G2 centres in the core

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0)}
LABEL    = 25
METALS   = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# Cut arrays use the wide spacing of V1.b1 to V4.b1 everywhere, so an array of
# any size is legal.
#              cut    size  space  margin
CUTS = {"m1": ("v1",  0.19, 0.29,  0.05),
        "m2": ("v2",  0.19, 0.29,  0.05),
        "m3": ("v3",  0.19, 0.29,  0.05),
        "m4": ("v4",  0.19, 0.29,  0.05),
        "m5": ("tv1", 0.42, 0.42,  0.42)}

# -----------------------------------------------------------------------------
# Mirror row geometry
# -----------------------------------------------------------------------------
# y is measured from the centre of the npn13G2 row.

COLUMN      = 8.16           # six RU slots
SLOTS       = 6
RU_PITCH    = 1.36           # RU implants and EXTBlock merge at this pitch
RU_EDGE     = 0.08
RU_Y        = 5.8
HEAD_LOW    = (5.37, 5.67)
HEAD_HIGH   = (13.44, 13.74)
RAIL        = (4.3, 4.9)
LANE        = (3.6, 3.9)
VB_BAR      = (14.2, 14.6)
PLANE       = (-5.6, -3.8)
PLANE_TIE   = -5.0
RANGEB      = (-6.6, -6.0)
PIECE_Y     = -17.6
PIECE_PITCH = 12.6
PIECE_MAX   = 12
FINGER      = 0.51
MIM_X       = -4.4
MIM_GAP     = 1.5
ROW_GAP     = 3.0
INVERTER_X  = -14.0          # from the right end of mirror 1
INVERTER_Y  = -10.6

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
devices = {}
drawn = {}


def um(value):
    return int(round(value * 1000))


def once(build):
    def cached(*args):
        if args not in drawn.setdefault(build.__name__, {}):
            drawn[build.__name__][args] = build(*args)
        return drawn[build.__name__][args]
    return cached


class Sheet:
    def __init__(self, name):
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, layer, text, x, y):
        self.cell.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(pya.Text(text, um(x), um(y)))

    def put(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))

    def device(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in devices:
            devices[key] = layout.create_cell(name, "SG13_dev", params)
            if devices[key] is None:
                raise RuntimeError(f"library SG13_dev has no PCell {name}; check KLAYOUT_PATH and run without -b")
        self.put(devices[key], x, y)

    def stack(self, lower, upper, x1, y1, x2, y2):
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            cut, size, space, margin = CUTS[metal]
            pitch = size + space
            columns = max(1, int((abs(x2 - x1) - 2 * margin + space) / pitch + 1e-6))
            rows = max(1, int((abs(y2 - y1) - 2 * margin + space) / pitch + 1e-6))
            x0 = (x1 + x2 - columns * pitch + space) / 2
            y0 = (y1 + y2 - rows * pitch + space) / 2
            for column in range(columns):
                for row in range(rows):
                    x, y = x0 + column * pitch, y0 + row * pitch
                    self.box(cut, x, y, x + size, y + size)


# -----------------------------------------------------------------------------
# MOS piece
# -----------------------------------------------------------------------------
# One PCell with its gate bar on top, its sources run down to a tie below and
# its drains strapped on Metal2 across the fingers. The sources are the even
# diffusion stripes, so the finger count must be even.

def piece_width(fingers):
    return fingers * FINGER + 0.3


@once
def mos_piece(kind, fingers, finger_width):
    assert fingers % 2 == 0, "a piece needs an even finger count"
    sheet = Sheet(f"{kind}mos_piece_{fingers}x{finger_width:g}")
    width, height = piece_width(fingers), finger_width
    tie = -1.6 if kind == "n" else -2.0
    model = "nmos" if kind == "n" else "pmos"
    sheet.device(model, {"w": f"{fingers * finger_width:g}u", "l": "0.13u", "ng": fingers}, 0, 0)
    sheet.device("ptap1" if kind == "n" else "ntap1", {"w": f"{width:.2f}u", "l": "1u"}, 0, tie)
    sheet.box("m1", 0, tie + 0.1, width, tie + 0.9)
    if kind == "p":
        sheet.box("nwell", -0.31, tie - 0.24, width + 0.31, height + 0.31)

    # sources and drains
    for stripe in range(fingers + 1):
        x = 0.07 + stripe * FINGER
        if stripe % 2 == 0:
            sheet.box("m1", x, tie + 0.5, x + 0.16, 0)
            continue
        sheet.box("m1", x - 0.045, 0, x + 0.205, height)
        rows = int((height - 0.8 + 0.29) / 0.48 + 1e-6)
        y0 = (height - rows * 0.48 + 0.29) / 2
        for row in range(rows):
            sheet.box("v1", x - 0.015, y0 + row * 0.48, x + 0.175, y0 + row * 0.48 + 0.19)
    sheet.box("m2", 0, 0.3, width, height - 0.3)

    # gate bar
    last = 0.34 + (fingers - 1) * FINGER
    sheet.box("poly", 0.255, height + 0.10, last + 0.215, height + 0.55)
    for finger in range(fingers):
        x = 0.325 + finger * FINGER
        sheet.box("cont", x, height + 0.30, x + 0.16, height + 0.46)
    sheet.box("m1", -0.75, height + 0.25, last + 0.195, height + 0.51)
    return sheet.cell


# -----------------------------------------------------------------------------
# Emitter switch
# -----------------------------------------------------------------------------
# Pieces of at most PIECE_MAX fingers, stacked down from the ground plane in
# `across` columns. Drains meet on Metal3 straps under a top bar, gates on
# Metal1 straps up to the rangeb rail, ties on Metal2 spines up to the plane.

@once
def switch(width, fingers, across):
    pieces = -(-fingers // PIECE_MAX)
    while fingers % pieces or (fingers // pieces) % 2 or pieces % across:
        pieces += 1
    down, each = pieces // across, fingers // pieces
    finger_width = width / fingers
    sheet = Sheet(f"switch_{width:g}u_{fingers}")
    piece = mos_piece("n", each, finger_width)
    size = piece_width(each)
    margin = (COLUMN - size) / 2
    assert margin >= 0.87, "switch piece too wide for one column"
    bottom = PIECE_Y - (down - 1) * PIECE_PITCH
    for column in range(across):
        x = column * COLUMN + margin
        centre = x + size / 2
        for row in range(down):
            y = PIECE_Y - row * PIECE_PITCH
            sheet.put(piece, x, y)
            sheet.box("m1", x + size, y - 1.5, x + size + 0.75, y - 0.7)
            sheet.stack("m1", "m2", x + size + 0.25, y - 1.5, x + size + 0.75, y - 0.7)
            sheet.stack("m2", "m3", centre - 0.5, y + 0.5, centre + 0.5, y + finger_width - 0.5)
        sheet.box("m3", centre - 0.5, bottom + 0.3, centre + 0.5, PIECE_Y + 11.0)
        sheet.box("m1", x - 0.75, bottom + finger_width + 0.25, x - 0.45, RANGEB[1])
        sheet.box("m2", x + size + 0.25, bottom - 1.5, x + size + 0.75, PLANE[0] + 0.5)
    sheet.box("m3", margin + size / 2 - 0.5, PIECE_Y + 10.0, (across - 1) * COLUMN + margin + size / 2 + 0.5, PIECE_Y + 11.0)
    return sheet.cell, bottom - 1.65


# -----------------------------------------------------------------------------
# Mirror columns
# -----------------------------------------------------------------------------
# Every column holds one npn13G2 and six RU slots over it. A unit's R_BR is a
# serpentine of RU from the iref rail to its base. Unused slots are dummies,
# shorted on Metal2 and tied to the rail so that LVS drops them.

def slot_x(slot):
    return RU_EDGE + slot * RU_PITCH


def head(slot, top):
    y1, y2 = HEAD_HIGH if top else HEAD_LOW
    return slot_x(slot) + 0.02, y1, slot_x(slot) + 0.98, y2


def to_rail(sheet, slot):
    x1, y1, x2, _ = head(slot, False)
    sheet.box("m1", x1, RAIL[1] - 0.1, x2, y1 + 0.1)


def serpentine(sheet, slots):
    """The RU string from the rail through slots, and the slot and head where it ends."""
    to_rail(sheet, slots[0])
    for step, (one, other) in enumerate(zip(slots, slots[1:])):
        top = step % 2 == 0
        x1, y1, _, y2 = head(one, top)
        _, _, x2, _ = head(other, top)
        sheet.box("m1", x1, y1, x2, y2)
    return slots[-1], (len(slots) - 1) % 2 == 0


def dummy_ru(sheet, slot):
    to_rail(sheet, slot)
    centre = slot_x(slot) + 0.5
    for top in (False, True):
        _, y1, _, y2 = head(slot, top)
        sheet.stack("m1", "m2", centre - 0.2, y1, centre + 0.2, y2)
    sheet.box("m2", centre - 0.2, HEAD_LOW[0], centre + 0.2, HEAD_HIGH[1])


def centred(count):
    start = (SLOTS - count) // 2
    return list(range(start, start + count))


@once
def column(kind, feed=0, base=(1, 1)):
    name = {"fixed": f"ref_unit_{feed}ru", "switched": f"switched_unit_{feed}ru", "dummy": "dummy_unit",
            "base": f"base_feed_{base[0]}x{base[1]}ru"}[kind]
    sheet = Sheet(name)
    centre = COLUMN / 2
    sheet.device("npn13G2", NPN, centre, 0)
    sheet.device("ptap1", {"w": "7.5u", "l": "1u"}, centre - 3.75, PLANE_TIE)
    for slot in range(SLOTS):
        sheet.device("rppd", RU, slot_x(slot), RU_Y)
    sheet.box("m1", 0, RAIL[0], COLUMN, RAIL[1])
    used = []

    # reference unit
    if kind in ("fixed", "switched"):
        used = centred(feed)
        end, top = serpentine(sheet, used)
        lane = slot_x(end) + 0.5
        _, y1, _, y2 = head(end, top)
        sheet.stack("m1", "m2", lane - 0.2, y1, lane + 0.2, y2)
        sheet.box("m2", lane - 0.2, LANE[0], lane + 0.2, y2)
        sheet.box("m2", min(lane - 0.2, centre + 1.8), LANE[0], max(lane + 0.2, centre + 2.2), LANE[1])
        sheet.box("m2", centre + 1.8, -1.6, centre + 2.2, LANE[1])
        sheet.box("m1", centre + 0.9, -1.26, centre + 2.2, -1.02)
        sheet.stack("m1", "m2", centre + 1.8, -1.6, centre + 2.2, -1.1)
        sheet.box("m1", centre - 0.3, 1.01, centre + 0.3, RAIL[0] + 0.1)

    # emitter
    if kind == "switched":
        sheet.box("m2", centre - 0.925, -3.5, centre + 0.925, -0.5)
        sheet.stack("m2", "m3", centre - 0.6, -3.45, centre + 0.6, -1.6)
        sheet.box("m3", centre - 0.6, PIECE_Y + 10.4, centre + 0.6, -1.6)
    else:
        sheet.box("m2", centre - 0.925, PLANE[1] - 0.2, centre + 0.925, -0.5)

    # dummy npn13G2, every terminal on gnd
    if kind in ("dummy", "base"):
        sheet.box("m1", centre - 2.2, 1.01, centre - 0.9, 1.25)
        sheet.box("m1", centre - 2.2, -1.26, centre - 0.9, -1.02)
        sheet.box("m1", centre - 2.2, -1.6, centre - 1.8, 1.25)
        sheet.stack("m1", "m2", centre - 2.2, -1.6, centre - 1.8, -1.1)
        sheet.box("m2", centre - 2.2, PLANE[1] - 0.2, centre - 1.8, -1.1)

    # stage base feed, parallel strings from the rail to the vb bar
    if kind == "base":
        series, parallel = base
        used = centred(series * parallel)
        for string in range(parallel):
            end, top = serpentine(sheet, used[string * series:(string + 1) * series])
            lane = slot_x(end) + 0.5
            _, y1, _, y2 = head(end, top)
            sheet.stack("m1", "m2", lane - 0.2, y1, lane + 0.2, y2)
            sheet.box("m2", lane - 0.2, y1, lane + 0.2, VB_BAR[1])
        sheet.box("m2", slot_x(used[0]) + 0.3, VB_BAR[0], slot_x(used[-1]) + 0.7, VB_BAR[1])

    for slot in range(SLOTS):
        if slot not in used:
            dummy_ru(sheet, slot)
    return sheet.cell


# -----------------------------------------------------------------------------
# Mirror row
# -----------------------------------------------------------------------------
# Switched units are spread evenly among the fixed ones and symmetric about
# the centre where the counts allow. Dummy columns close both ends, and the
# base feed sits at the end that faces the stage output.

def interleave(fixed, switched):
    count = fixed + switched
    fewer, more = ("fixed", "switched") if fixed <= switched else ("switched", "fixed")
    number = min(fixed, switched)
    order = [more] * count
    for index in range(number):
        order[round((index + 0.5) * count / number - 0.5)] = fewer
    return order


def mirror(stage, fixed, switched, feed, base, switch_size, across):
    sheet = Sheet(f"mirror{stage}")
    order = ["dummy"] + interleave(fixed, switched) + ["base", "dummy"]
    cells = {kind: column(kind, feed * (kind in ("fixed", "switched")), base if kind == "base" else (1, 1))
             for kind in set(order)}
    for index, kind in enumerate(order):
        sheet.put(cells[kind], index * COLUMN, 0)
    width = len(order) * COLUMN
    lowest = RANGEB[0]
    if switch_size:
        block, lowest = switch(*switch_size, across)
        for index, kind in enumerate(order):
            if kind == "switched":
                sheet.put(block, (index - (across - 1) // 2) * COLUMN, 0)
        spans = [index - (across - 1) // 2 for index, kind in enumerate(order) if kind == "switched"]
        assert all(0 <= one and one + across <= len(order) for one in spans), "switch outside its row"
        assert all(b - a >= across for a, b in zip(spans, spans[1:])), "switches overlap"

    # iref rail up to TopMetal1, ground plane down to Metal5, both to the MIM below
    sheet.box("m1", -2.4, RAIL[0], 0.1, RAIL[1])
    sheet.stack("m1", "tm1", -2.4, RAIL[0] - 0.6, -0.6, RAIL[1] + 0.6)
    sheet.stack("m2", "m5", -5.0, PLANE[0], -3.0, PLANE[1])
    used = centred(base[0] * base[1])
    vb = order.index("base") * COLUMN + (slot_x(used[0]) + slot_x(used[-1]) + 1.0) / 2
    return sheet.cell, width, lowest, vb


def decoupling(sheet, x, top):
    """The reference MIM of a row whose origin is x, hung from its leads."""
    sheet.device("cmim", {"w": f"{DECOUPLE:g}u", "l": f"{DECOUPLE:g}u"}, x + MIM_X, top - DECOUPLE)
    sheet.box("tm1", x - 2.4, top - 0.5, x - 0.6, RAIL[1] + 0.6)
    sheet.box("m5", x - 5.0, top, x - 3.0, PLANE[1])


# -----------------------------------------------------------------------------
# Range inverter
# -----------------------------------------------------------------------------

def inverter():
    sheet = Sheet("range_inverter")
    (p_width, p_fingers), (n_width, n_fingers) = INVERTER["p"], INVERTER["n"]
    n_size = piece_width(n_fingers)
    n_height, p_height = n_width / n_fingers, p_width / p_fingers
    p_x = n_size + 1.86
    sheet.put(mos_piece("n", n_fingers, n_height), 0, 0)
    sheet.put(mos_piece("p", p_fingers, p_height), p_x, 0)

    # gates
    sheet.box("m1", n_size - 0.5, n_height + 0.25, n_size + 0.56, n_height + 0.51)
    sheet.box("m1", n_size + 0.26, n_height + 0.25, n_size + 0.56, p_height + 0.51)
    sheet.box("m1", n_size + 0.26, p_height + 0.25, p_x + 0.3, p_height + 0.51)

    # drains, rangeb up to the rail
    sheet.box("m2", n_size - 0.1, 0.3, p_x + 0.1, min(n_height, p_height) - 0.3)
    sheet.box("m2", n_size + 0.8, 0.3, n_size + 1.4, RANGEB[1] - INVERTER_Y)
    sheet.stack("m1", "m2", n_size + 0.8, RANGEB[0] - INVERTER_Y, n_size + 1.4, RANGEB[1] - INVERTER_Y)

    # nmos tie to the plane
    sheet.box("m1", -1.1, -1.5, 0.1, -0.7)
    sheet.stack("m1", "m2", -1.1, -1.5, -0.5, -0.7)
    sheet.box("m2", -1.1, -1.5, -0.5, PLANE[0] + 0.5 - INVERTER_Y)
    return sheet.cell, n_size + 0.41, p_height + 0.38, p_x + 1.0, -1.5


# -----------------------------------------------------------------------------
# Bias block
# -----------------------------------------------------------------------------

def bias():
    sheet = Sheet("ka_driver_bias")
    rows = [(stage, *mirror(stage, *row)) for stage, *row in MIRRORS]
    top = min([INVERTER_Y - 2.3] + [lowest for *_, lowest, _ in rows]) - MIM_GAP - 0.6
    x, origins = 0.0, []
    for stage, cell, width, lowest, vb in rows:
        origin = x - MIM_X + 0.6
        sheet.put(cell, origin, 0)
        decoupling(sheet, origin, top)
        sheet.label("m1", f"iref{stage}", origin - 1.5, (RAIL[0] + RAIL[1]) / 2)
        sheet.label("m2", f"vb{stage}", origin + vb, (VB_BAR[0] + VB_BAR[1]) / 2)
        origins.append((origin, width))
        x = origin + max(width, MIM_X + DECOUPLE + 0.6) + ROW_GAP

    # ground plane and rangeb rail under all rows
    first, (last, width) = origins[0][0], origins[-1]
    sheet.stack("m1", "m2", first - 5.0, PLANE[0], last + width, PLANE[1])
    sheet.label("m1", "gnd", first - 4.0, (PLANE[0] + PLANE[1]) / 2)
    cell, range_x, range_y, vcc_x, vcc_y = inverter()
    inverter_x = origins[0][0] + origins[0][1] + INVERTER_X
    sheet.put(cell, inverter_x, INVERTER_Y)
    sheet.box("m1", inverter_x, RANGEB[0], last + width, RANGEB[1])
    sheet.label("m1", "range", inverter_x + range_x, INVERTER_Y + range_y)
    sheet.label("m1", "vcc", inverter_x + vcc_x, INVERTER_Y + vcc_y)
    return sheet.cell


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------
# Only the bias block is drawn yet, because the signal path waits for the
# resized circuit. The core's bias pins take the names of the nets they join.

def fits(name, box):
    x, y, width, height = FLOORPLAN[name]
    inside = pya.DBox(x, y, x + width, y + height)
    assert inside.contains(box.p1) and inside.contains(box.p2), f"{name} is {box}, over its floorplan box {inside}"


def core(bias_cell):
    sheet = Sheet("ka_driver_core")
    x, y = FLOORPLAN["bias"][0], BIAS_ROW
    sheet.put(bias_cell, x, y)
    fits("bias", bias_cell.dbbox().moved(x, y))
    outline = pya.DBox(CORE[0], CORE[1], CORE[0] + CORE[2], CORE[1] + CORE[3])
    for name, (left, bottom, width, height) in FLOORPLAN.items():
        assert outline.contains(pya.DPoint(left, bottom)) and outline.contains(pya.DPoint(left + width, bottom + height)), name
    names = {"vb1": "cbp", "vb2": "b2x", "vb3": "b3x"}
    for metal in ("m1", "m2"):
        for text in pya.Texts(bias_cell.shapes(layout.layer(LAYERS[metal][0], LABEL))).each():
            place = text.position() * layout.dbu
            sheet.label(metal, names.get(text.string, text.string), x + place.x, y + place.y)
    return sheet.cell


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

out = globals().get("out", "build/gds")
os.makedirs(out, exist_ok=True)
bias_cell = bias()
core_cell = core(bias_cell)
for cell in (bias_cell, core_cell):
    keep = pya.SaveLayoutOptions()
    keep.add_cell(cell.cell_index())
    layout.write(os.path.join(out, f"{cell.name}.gds"), keep)
