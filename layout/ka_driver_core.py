# =============================================================================
# ka_driver_core.py   KLayout drawing of the ka_driver core
# =============================================================================
# Run as: klayout -zz -n sg13g2 -r layout/ka_driver_core.py [-rd out=build/gds]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout. With -b the kit's
# autorun is skipped and library SG13_dev is missing.

import os
import pya

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# One row for each stage, in signal order from rfin to rfout. order names the
# columns from left to right: D dummy, B base feed, Q stage HBTs, F fixed and
# S switched reference unit. feed is the number of RU in series in each
# unit's R_BR, base the (series, parallel) RU of the stage's R_B, and switch
# the sg13_lv_nmos emitter switch of every switched unit (total width in um,
# fingers). across is how many columns a switch spreads over.
#
# In stage 2 the first moments of the five switched units and the fixed unit
# about the row are equal (three at 1, 2 and 3 columns on one side, two at 2
# and 4 on the other), which a single row of six units cannot give.

#        stage  order            feed  base    switch     across  Nx  HBTs
ROWS = [(1,     "DBQFD",         2,    (1, 2), None,      1,      4,  1),
        (2,     "DBQSSSFDSDSD",  3,    (1, 4), (120, 12), 1,      6,  2),
        (3,     "DBQSFSFSD",     4,    (1, 4), (480, 48), 2,      8,  2)]

RU       = {"w": "1u", "l": "7.51u"}
NPN      = {"Nx": 1}
DECOUPLE = 40.0                         # side of each reference MIM, um
INVERTER = {"p": (24, 8), "n": (8, 4)}  # width in um, fingers

# -----------------------------------------------------------------------------
# Signal path and supply bypass
# -----------------------------------------------------------------------------
# MIM sides in um, and the feedback rppd of each stage.

#           stage  rppd w  rppd l  Cf side
FEEDBACK = {1:     ("1u",  "2.35u", 11.49),
            2:     ("4u",  "1.56u", 11.49),
            3:     ("4u",  "1.59u", 11.49)}

COUPLING = {2: 7.61, 3: 6.53}           # C12 ahead of stage 2, C23 ahead of stage 3
CIN      = 8.11
CBP      = 36.46
COUT     = 25.31
CSH      = 11.57
CVCC     = 44.67                        # Cvcc
CDAMP    = (50.0, 44.67)                # each of Cdamp1 and Cdamp2, w by l
CDAMP3   = 51.73                        # w of Cdamp3, beside Cvcc and as high
RDAMP    = {"w": "100u", "l": "0.5u"}
RDAMP_W  = float(RDAMP["w"][:-1])       # um, across the bypass column

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# All rows share one centre line (y = 0) of their npn13G2. The signal path
# runs along it from rfin on the left edge to rfout on the right edge, and
# the pins between them that meet the networks leave on the top edge above
# their devices. The supply bypass is a column at the left end under Cin,
# and the reference MIMs lie under their rows. iref1 to iref3, gnd and range
# leave on the bottom edge, vcc on the left edge. All pins lie on the
# outline, which the script checks.

TOP      = 18.0              # top edge of the core
CF_Y     = 5.0               # lower edge of the feedback MIMs
RF_Y     = 6.0
VB_PAD   = (15.2, 16.84)     # where a base feed meets its coupling MIM
VCC_Y    = -22.0             # vcc rail from the left edge
GAP      = 4.0               # between the two HBTs of a stage
NPN_HALF = 3.35              # npn13G2 outline beyond its outer emitters
NPN_STEP = 1.85              # emitter pitch of npn13G2
EMITTER  = {1: 5.5, 2: 6.0, 3: 9.0}  # emitter strap's reach past the gap's centre, by stage
COLLECT  = 3.0               # collector strap width
SPLIT    = 1.5               # emitter strap to collector strap
RF_GAP   = 1.0               # collector strap to Rf
RING     = 0.6               # Metal5 plate of a cmim beyond its MIM
EDGE_GAP = 1.0
CV_SIDE  = CVCC + 2 * RING   # Cvcc with its plate
LEFT     = RDAMP_W + 2.4     # width of the bypass column, Rdamp across it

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
# y is measured from the centre line of the rows.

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
ROW_GAP     = 5.0
INVERTER_X  = -10.0          # from the right end of row 1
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

    def put(self, cell, x, y, mirror=False):
        turn = pya.Trans.M90 if mirror else pya.Trans.R0
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(turn, um(x), um(y))))

    def device(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in devices:
            devices[key] = layout.create_cell(name, "SG13_dev", params)
            if devices[key] is None:
                raise RuntimeError(f"library SG13_dev has no PCell {name}; check KLAYOUT_PATH and run without -b")
        self.put(devices[key], x, y, mirror)

    def mim(self, side, x, y, height=None):
        """A cmim whose Metal5 plate has its lower left corner at (x, y); gives the MIM box."""
        height = side if height is None else height
        self.device("cmim", {"w": f"{side:g}u", "l": f"{height:g}u"}, x + RING, y + RING)
        return x + RING, y + RING, x + RING + side, y + RING + height

    def stack(self, lower, upper, x1, y1, x2, y2):
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            cut, size, space, margin = CUTS[metal]
            pitch = size + space
            columns = max(1, int((abs(x2 - x1) - 2 * margin + space) / pitch + 1e-6))
            rows = max(1, int((abs(y2 - y1) - 2 * margin + space) / pitch + 1e-6))
            x0 = round((x1 + x2 - columns * pitch + space) / 0.01) * 0.005
            y0 = round((y1 + y2 - rows * pitch + space) / 0.01) * 0.005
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
# Stage HBTs
# -----------------------------------------------------------------------------
# Two HBTs of a stage are mirror images about the gap between them, where
# their strips join and rise to the top edge. The emitter strap stands on
# the HBTs' Metal2 emitter bars over the gap and rises on Metal2 to Metal5,
# the collector strap beside it on Metal2 to Metal4, the base strap on
# Metal4 under the edge of Cf. Cf sits over the left HBT and Rf beyond the
# collector strap. A single HBT has the gap on its right.

def stage_block(stage, nx, count):
    sheet = Sheet(f"stage{stage}")
    span = (nx - 1) * NPN_STEP
    params = {"Nx": nx}
    outline = span + 2 * NPN_HALF
    rf_w, rf_l, side = FEEDBACK[stage]
    width_rf, length_rf = float(rf_w[:-1]), float(rf_l[:-1])
    sheet.device("npn13G2", params, span + NPN_HALF if count == 2 else NPN_HALF, 0, count == 2)
    gap = outline + GAP / 2
    outlines = [(0, outline)]
    if count == 2:
        sheet.device("npn13G2", params, gap + GAP / 2 + NPN_HALF, 0)
        outlines.append((gap + GAP / 2, gap + GAP / 2 + outline))
        width = gap + GAP / 2 + outline
    else:
        width = gap + EMITTER[stage] + SPLIT + COLLECT + RF_GAP + width_rf + 2.5
    for left, right in outlines:
        sheet.device("ptap1", {"w": f"{right - left - 0.6:.2f}u", "l": "1u"}, left + 0.3, PLANE_TIE)
    sheet.box("m1", 0, RAIL[0], width, RAIL[1])

    # A via costs 9 ohm and a square of Metal2 0.088 ohm, so the emitter
    # strap carries on the emitter bars' own Metal2 and the collector meets
    # its strap through a whole field of Via1. The straps keep 1 um from the
    # base strap and Cf, whose capacitance to the emitter costs gain.
    emitter = (gap - 0.4, gap + EMITTER[stage])
    collector = (emitter[1] + SPLIT, emitter[1] + SPLIT + COLLECT)

    # emitter
    sheet.box("m2", gap - 4.5, -0.785, gap + 4.5, 0.77)
    sheet.stack("m2", "m5", emitter[0], -0.785, emitter[1], TOP)

    # collector, a Metal1 plate under the emitter strap from the left HBT
    sheet.box("m1", gap - 4.5, 1.02, collector[1], 3.0)
    sheet.stack("m1", "m2", collector[0], 1.02, collector[1], RAIL[0] - 0.24)
    sheet.stack("m2", "m4", collector[0], 1.02, collector[1], TOP)

    # base
    sheet.box("m1", gap - 4.5, -1.26, gap + 4.5 if count == 2 else gap - 1.4, -1.02)
    sheet.box("m1", gap - 2.8, -3.0, gap - 1.4, -1.02)
    sheet.stack("m1", "m4", gap - 2.8, -3.0, gap - 1.4, -1.6)
    sheet.box("m4", gap - 4.2, -3.0, gap - 1.4, TOP)

    # Cf, base plate on the base strap
    cf = sheet.mim(side, gap - 1.4 - side - 2 * RING, CF_Y - RING)
    sheet.stack("m4", "m5", gap - 2.0, cf[1], gap - 1.4, cf[3])

    # Rf from the collector strap, its far head up to the top plate of Cf.
    # Rf and its far head stay clear of the collector strap: capacitance
    # between them bypasses Rf.
    x = collector[1] + RF_GAP
    head_x = x + width_rf + 0.5
    sheet.device("rppd", {"w": rf_w, "l": rf_l}, x, RF_Y)
    sheet.box("m1", collector[0], RF_Y - 0.7, x + width_rf - 0.02, RF_Y - 0.13)
    sheet.stack("m1", "m2", collector[0], RF_Y - 0.7, collector[1], RF_Y - 0.13)
    head_y = RF_Y + length_rf + 0.13
    sheet.box("m1", x + 0.02, head_y, x + width_rf + 2.3, head_y + 0.3)
    sheet.stack("m1", "tm1", head_x, head_y, x + width_rf + 2.3, head_y + 1.8)
    sheet.box("tm1", cf[2] - 1.0, head_y, x + width_rf + 2.3, head_y + 1.8)
    assert x + width_rf + 2.3 <= width, f"Rf of stage {stage} outside its block"
    assert cf[0] - RING >= 0, f"Cf of stage {stage} outside its block"
    return sheet.cell, width, {f"b{stage}": ("m4", gap - 2.1), f"e{stage}": ("m3", sum(emitter) / 2),
                               f"c{stage}": ("m2", sum(collector) / 2)}


# -----------------------------------------------------------------------------
# Mirror row
# -----------------------------------------------------------------------------
# Columns and the stage block side by side at the row's origin. The iref
# rail rises to TopMetal1 and the ground plane to Metal5 at the left end,
# where the reference MIM below is hung from them.

def row(sheet, origin, stage, order, feed, base, switch_size, across, nx, count):
    cells = {"D": column("dummy"), "B": column("base", 0, base), "F": column("fixed", feed),
             "S": column("switched", feed)}
    block, block_width, straps = stage_block(stage, nx, count)
    x, places = origin, []
    for kind in order:
        places.append(x)
        if kind == "Q":
            sheet.put(block, x, 0)
            straps = {name: (metal, x + offset) for name, (metal, offset) in straps.items()}
            x += block_width
        else:
            sheet.put(cells[kind], x, 0)
            x += COLUMN
    end = x

    lowest = RANGEB[0]
    if switch_size:
        piece, lowest = switch(*switch_size, across)
        taken = []
        for kind, place in zip(order, places):
            if kind == "S":
                start = place - (across - 1) // 2 * COLUMN
                assert origin <= start and start + across * COLUMN <= end, "switch outside its row"
                assert all(abs(start - other) >= across * COLUMN - 1e-6 for other in taken), "switches overlap"
                taken.append(start)
                sheet.put(piece, start, 0)

    sheet.box("m1", origin - 2.4, RAIL[0], origin + 0.1, RAIL[1])
    sheet.stack("m1", "tm1", origin - 2.4, RAIL[0] - 0.6, origin - 0.6, RAIL[1] + 0.6)
    sheet.stack("m2", "m5", origin - 5.0, PLANE[0], origin - 3.0, PLANE[1])
    used = centred(base[0] * base[1])
    vb = places[order.index("B")] + (slot_x(used[0]) + slot_x(used[-1]) + 1.0) / 2
    sheet.box("m2", vb - 0.8, VB_BAR[0], vb + 0.8, VB_PAD[1])
    return end, lowest, vb, straps


def decoupling(sheet, x, top):
    """The reference MIM of a row whose origin is x, hung from its leads."""
    plate = sheet.mim(DECOUPLE, x + MIM_X - RING, top - DECOUPLE - RING)
    sheet.box("tm1", x - 2.4, top - 0.5, x - 0.6, RAIL[1] + 0.6)
    sheet.box("m5", x - 5.0, top, x - 3.0, PLANE[1])
    return plate


# -----------------------------------------------------------------------------
# Range inverter
# -----------------------------------------------------------------------------
# range comes in on the left of the n piece's gate bar, rangeb leaves on
# Metal2 up to its rail, and vcc is the p piece's ntap bar.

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
    sheet.box("m1", -3.0, n_height - 0.1, -0.7, n_height + 0.51)
    sheet.stack("m1", "m3", -3.0, n_height - 0.1, -1.6, n_height + 0.51)

    # drains, rangeb up to the rail
    sheet.box("m2", n_size - 0.1, 0.3, p_x + 0.1, min(n_height, p_height) - 0.3)
    sheet.box("m2", n_size + 0.8, 0.3, n_size + 1.4, RANGEB[1] - INVERTER_Y)
    sheet.stack("m1", "m2", n_size + 0.8, RANGEB[0] - INVERTER_Y, n_size + 1.4, RANGEB[1] - INVERTER_Y)

    # nmos tie to the plane
    sheet.box("m1", -1.1, -1.5, 0.1, -0.7)
    sheet.stack("m1", "m2", -1.1, -1.5, -0.5, -0.7)
    sheet.box("m2", -1.1, -1.5, -0.5, PLANE[0] + 0.5 - INVERTER_Y)

    # vcc down to Metal4
    sheet.stack("m1", "m4", p_x + 0.5, -1.9, p_x + 3.9, -1.1)
    return sheet.cell, (-3.0, -1.6, n_height - 0.1), (p_x + 0.5, -1.9, -1.1)


# -----------------------------------------------------------------------------
# Supply bypass
# -----------------------------------------------------------------------------
# Cvcc in the top left corner of a column at the left edge and Cdamp3 beside
# it, Rdamp across the column under them, and Cdamp1 and Cdamp2 side by side
# under Rdamp. The vcc rail crosses the top plate of Cvcc and drops to Metal4
# in the gap before Cdamp3. The Metal5 plates join across that gap above the
# rail, and across the Rdamp band away from its leads; the top plate of
# Cdamp3 reaches the lower lead of Rdamp past its right end.

def bypass(sheet, top):
    cvcc = sheet.mim(CVCC, 0, top - CV_SIDE)
    sheet.stack("m2", "m5", CV_SIDE - 6.0, PLANE[0], CV_SIDE - 2.0, PLANE[1])
    cdamp3 = sheet.mim(CDAMP3, LEFT - CDAMP3 - 2 * RING, top - CV_SIDE, CVCC)
    assert cdamp3[0] - RING >= CV_SIDE + 3.6, "Cdamp3 over the vcc drop"
    sheet.box("m5", CV_SIDE - 1.0, top - 4.0, cdamp3[0], top)

    # Rdamp between the plates
    x, y = 1.0, top - CV_SIDE - 3.4
    width = RDAMP_W
    length = float(RDAMP["l"][:-1])
    sheet.device("rppd", RDAMP, x, y)
    sheet.box("m1", x, y + length + 0.13, x + 2.0, y + 3.0)
    sheet.stack("m1", "tm1", x, y + 1.2, x + 2.0, y + 3.0)
    sheet.box("tm1", x, y + 1.2, x + 2.0, cvcc[1] + 1.0)
    sheet.box("m1", x + width - 2.0, y - 3.0, x + width, y - 0.13)
    sheet.stack("m1", "tm1", x + width - 2.0, y - 3.0, x + width, y - 1.2)

    # Cdamp1 and Cdamp2, their plates abutting and their top plates joined
    # along their upper edge
    side = CDAMP[0] + 2 * RING
    first = sheet.mim(CDAMP[0], 0, y - 3.4 - CDAMP[1] - 2 * RING, CDAMP[1])
    second = sheet.mim(CDAMP[0], LEFT - side, y - 3.4 - CDAMP[1] - 2 * RING, CDAMP[1])
    sheet.box("tm1", first[0] + 1.0, first[3] - 1.8, second[2] - 1.0, first[3])
    sheet.box("tm1", x + width - 2.0, second[3] - 1.0, x + width, cdamp3[1] + 1.0)
    sheet.box("m5", CV_SIDE - 2.0, y - 3.4, CV_SIDE, y + 3.4)
    sheet.box("m5", LEFT - 12.0, y - 3.4, LEFT - 10.0, y + 3.4)


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

def core():
    sheet = Sheet("ka_driver_core")

    # Cin in the top left corner
    cin = sheet.mim(CIN, 0, TOP - CIN - 2 * RING)
    sheet.box("tm1", 0, cin[1] + 1.0, cin[0] + 2.0, cin[1] + 2.8)
    sheet.label("tm1", "rfin", 0.3, cin[1] + 1.9)
    sheet.label("m5", "b1x", (cin[0] + cin[2]) / 2, TOP - 0.3)
    bypass(sheet, cin[1] - RING - EDGE_GAP)

    # Cbp, its plate down to the plane
    x = LEFT + EDGE_GAP
    side = CBP + 2 * RING
    cbp = sheet.mim(CBP, x, TOP - side)
    sheet.box("tm1", cbp[0] + 1.0, cbp[3] - 1.0, cbp[0] + 2.8, TOP)
    sheet.label("tm1", "cbp", cbp[0] + 1.9, TOP - 0.3)
    for metal in ("m1", "m2"):
        sheet.box(metal, CV_SIDE - 6.0, PLANE[0], x + side + ROW_GAP, PLANE[1])
    sheet.stack("m2", "m5", x + 2.0, PLANE[0], x + 6.0, PLANE[1])
    x += side + ROW_GAP

    # rows
    origins, rows = [], []
    for stage, order, feed, base, switch_size, across, nx, count in ROWS:
        origin = x - MIM_X + RING
        end, lowest, vb, straps = row(sheet, origin, stage, order, feed, base, switch_size, across, nx, count)
        for name, (metal, place) in straps.items():
            sheet.label(metal, name, place, TOP - 0.3)
        origins.append((origin, end))
        rows.append((stage, origin, end, lowest, vb))
        x = max(end, origin + MIM_X + DECOUPLE + RING) + ROW_GAP

        # the base feed to Cbp, or to the coupling MIM ahead of the stage
        if stage == 1:
            sheet.stack("m2", "tm1", vb - 0.8, VB_PAD[0], vb + 0.8, VB_PAD[1])
            sheet.box("tm1", cbp[2] - 1.0, VB_PAD[0], vb + 0.8, VB_PAD[1])
        else:
            sheet.stack("m2", "m5", vb - 0.8, VB_PAD[0], vb + 0.8, VB_PAD[1])
            side = COUPLING[stage] + 2 * RING
            plate = sheet.mim(COUPLING[stage], origin - 0.3 - side, VB_PAD[1] - side)
            assert plate[0] - RING >= origins[-2][1] + 0.5, f"coupling MIM of stage {stage} over the row ahead"
            sheet.box("m5", origin - 1.3, VB_PAD[0], vb + 0.8, VB_PAD[1])
            sheet.box("tm1", plate[0] + 0.2, plate[3] - 1.0, plate[0] + 2.0, TOP)
            sheet.label("tm1", f"m{stage - 1}", plate[0] + 1.1, TOP - 0.3)
            sheet.box("m5", origin - 1.3, plate[3], origin - 0.3, TOP)
            sheet.label("m5", f"b{stage}x", origin - 0.8, TOP - 0.3)

    # ground plane and rangeb rail along the rows
    first, last = origins[0][0], origins[-1][1]
    sheet.stack("m1", "m2", first - 5.0, PLANE[0], last, PLANE[1])
    cell, (range_x1, range_x2, range_y), (vcc_x, vcc_y1, vcc_y2) = inverter()
    inverter_x = origins[0][1] + INVERTER_X
    sheet.put(cell, inverter_x, INVERTER_Y)
    sheet.box("m1", inverter_x, RANGEB[0], last, RANGEB[1])

    # reference MIMs, then gnd and range down to the bottom edge
    top = min([INVERTER_Y - 2.3] + [lowest for *_, lowest, _ in rows]) - MIM_GAP - RING
    plates = [decoupling(sheet, origin, top) for stage, origin, *_ in rows]
    bottom = sheet.cell.dbbox().bottom
    for (stage, origin, *_), plate in zip(rows, plates):
        sheet.box("tm1", origin - 2.4, bottom, origin - 0.6, plate[1] + 0.5)
        sheet.label("tm1", f"iref{stage}", origin - 1.5, bottom + 0.3)
    first_plate = plates[0]
    sheet.box("m5", first_plate[0] + 4.0, bottom, first_plate[0] + 6.0, first_plate[1])
    sheet.label("m5", "gnd", first_plate[0] + 5.0, bottom + 0.3)
    range_x = inverter_x + (range_x1 + range_x2) / 2
    assert range_x - 0.7 > first_plate[2] + RING, "range strap under the reference MIM"
    sheet.box("m3", inverter_x + range_x1, bottom, inverter_x + range_x2, INVERTER_Y + range_y + 0.5)
    sheet.label("m3", "range", range_x, bottom + 0.3)

    # vcc from the left edge under Cbp, then on Metal4 to the inverter
    assert VCC_Y + 0.9 < cbp[1] - RING - 1.0, "vcc rail under Cbp"
    sheet.box("tm1", 0, VCC_Y - 0.9, CV_SIDE + 2.4, VCC_Y + 0.9)
    sheet.label("tm1", "vcc", 0.3, VCC_Y)
    sheet.stack("m4", "tm1", CV_SIDE + 0.6, VCC_Y - 0.9, CV_SIDE + 2.4, VCC_Y + 0.9)
    sheet.box("m4", CV_SIDE + 0.6, VCC_Y - 0.4, inverter_x + vcc_x + 1.0, VCC_Y + 0.4)
    sheet.box("m4", inverter_x + vcc_x, VCC_Y - 0.4, inverter_x + vcc_x + 1.0, INVERTER_Y + vcc_y2)

    # output: Cout in the top right corner, Csh under it on the plane
    x = last + ROW_GAP
    side = COUT + 2 * RING
    cout = sheet.mim(COUT, x, TOP - side)
    right = x + side
    sheet.box("tm1", cout[0] + 1.0, cout[3] - 1.0, cout[0] + 2.8, TOP)
    sheet.label("tm1", "c3x", cout[0] + 1.9, TOP - 0.3)
    sheet.label("m5", "rfout", right - 0.3, (cout[1] + cout[3]) / 2)
    pad_top = cout[1] - RING - 1.2
    sheet.box("m5", right - 3.2, pad_top - 1.8, right - 1.0, cout[1])
    sheet.stack("m5", "tm1", right - 3.2, pad_top - 1.8, right - 1.0, pad_top)
    side = CSH + 2 * RING
    csh = sheet.mim(CSH, right - side, pad_top - 1.8 - 0.3 - side)
    sheet.box("tm1", right - 3.2, csh[3] - 1.0, right - 1.0, pad_top)
    for metal in ("m1", "m2"):
        sheet.box(metal, last, PLANE[0], csh[0] + 4.0, PLANE[1])
    sheet.box("m2", csh[0] + 1.0, csh[3] - 2.0, csh[0] + 4.0, PLANE[1])
    sheet.stack("m2", "m5", csh[0] + 1.0, csh[3] - 2.0, csh[0] + 4.0, csh[3] + 0.4)

    # every pin on the outline
    outline = sheet.cell.dbbox()
    expected = pya.DBox(0, bottom, right, TOP)
    assert outline == expected, f"core outline {outline}, pins drawn for {expected}"
    sheet.cell.transform(pya.Trans(0, -um(bottom)))
    return sheet.cell


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

out = globals().get("out", "build/gds")
os.makedirs(out, exist_ok=True)
core_cell = core()
keep = pya.SaveLayoutOptions()
keep.add_cell(core_cell.cell_index())
layout.write(os.path.join(out, f"{core_cell.name}.gds"), keep)
print(f"ka_driver_core: {core_cell.dbbox().width():.2f} um x {core_cell.dbbox().height():.2f} um")
