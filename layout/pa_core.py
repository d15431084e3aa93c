#!/usr/bin/env python3
# ------------------------------------------------------------------
# pa_core.py  Layout of the ballasted array as GDS
# ------------------------------------------------------------------
import math
import pathlib

import gdstk

OUTPUT = pathlib.Path("build/gds/pa_core.gds")
GRID = 0.005

# ---------------------------------------------------------------- layers
DIFF            = (65, 20)
TAP             = (65, 44)
POLY            = (66, 20)
POLYRES         = (66, 13)
LICON           = (66, 44)
LI              = (67, 20)
MCON            = (67, 44)
MET1            = (68, 20)
VIA1            = (68, 44)
MET2            = (69, 20)
VIA2            = (69, 44)
MET3            = (70, 20)
VIA3            = (70, 44)
MET4            = (71, 20)
VIA4            = (71, 44)
MET5            = (72, 20)
HVI             = (75, 20)
RPM             = (86, 20)
NSDM            = (93, 44)
PSDM            = (94, 20)
NPC             = (95, 20)
HVNTM           = (125, 20)
LABEL           = {MET1: 5, MET2: 5, MET3: 5, MET4: 5, MET5: 5}

# ---------------------------------------------------------------- cuts
# size and spacing
CUTS = {
    LICON: (0.17, 0.17),
    MCON:  (0.17, 0.19),
    VIA1:  (0.15, 0.17),
    VIA2:  (0.20, 0.20),
    VIA3:  (0.20, 0.20),
    VIA4:  (0.80, 0.80),
}

# ---------------------------------------------------------------- devices
FINGER_W        = 5.0      # nfet_g5v0d10v5 finger width
GATE_L          = 0.5
SD_W            = 0.29     # contacted source or drain strip
PITCH           = GATE_L + SD_W
UNIT_FINGERS    = 25
REPLICA_FINGERS = 5
DUMMY_FINGERS   = 2

RG_W, RG_L      = 5.73, 2.58   # res_high_po stripe
RG_HEAD         = 2.08
RG_GAP          = 0.48
RS_W, RS_L      = 4.0, 1.4     # res_generic_po stripe
RS_ROWS         = 4            # contact rows a head
RS_BODY_GAP     = 0.2          # contacts to body
RS_HEAD         = RS_BODY_GAP + (RS_ROWS - 1) * 0.34 + 0.25
RS_GAP          = 0.21
STRIPES         = 5

# ---------------------------------------------------------------- floorplan
# Heights in um from the bottom of the diffusion.
TAP_TOP         = (6.12, 6.41)
TAP_BOT         = (-1.41, -1.12)
RS_TOP          = -3.2
RS_BOTTOM       = RS_TOP - 2 * RS_HEAD - RS_L
SOURCE_BAR      = (RS_TOP - RS_HEAD - 0.1, -1.4)
GATE_ROWS_TOP   = (FINGER_W + 0.19,)
GATE_ROWS_BOT   = (-0.36, -0.70)

# Both finger ends: li bar, mcon rows of the pads, NPC, met2 strap.
# The drain strips cross the top end, so it has one contact row and a
# narrow strap to keep gate-drain capacitance down; the bottom end, crossed
# by the source strips, has two rows.
GATE_ENDS = (
    {"li": (FINGER_W + 0.19, FINGER_W + 0.44), "mcon": (FINGER_W + 0.19,),
     "npc": (FINGER_W + 0.09, FINGER_W + 0.46), "strap": (5.05, 5.55)},
    {"li": (-0.75, -0.19), "mcon": (-0.36, -0.75),
     "npc": (-0.80, -0.09), "strap": (-1.12, -0.06)},
)
UNIT_LANE       = 0.6      # gate lane width beside the unit cell
BUS_GAP         = 2.0      # met3 of the gate bus clear of the RDRAIN riser
RDRAIN_BAR      = (6.35, 6.85)
DRAIN_BUS       = (7.0, 13.0)
RG_BOTTOM       = DRAIN_BUS[1] + 7.0      # Rg kept clear of the drain bus
GATE_BUS        = (RG_BOTTOM + RG_HEAD + RG_L, RG_BOTTOM + 13.0)
TOP             = RG_BOTTOM + 15.0
STRAP           = (RS_BOTTOM + RS_HEAD - 30.1, RS_BOTTOM + RS_HEAD - 0.1)

COLUMN          = 32.0      # unit cell pitch along the row
DIFF_X          = 1.5       # diffusion inside its column
CELLS_HALF      = 8
CELL_CURRENT    = 3e-3

# Sheet resistance in ohm/sq and contact resistance in ohm a cut, extract
# style ngspice of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
SHEET = {"poly": 48.2, "li": 12.8, "met1": 0.125, "met2": 0.125,
         "met3": 0.047, "met4": 0.047, "met5": 0.029}
CONTACT = {"poly": 152.0, "diff": 185.0, "mcon": 9.3, "via1": 4.5}
RG = 43.8                  # five stripes at RG_L, kit model at tt
RS_SHEET = 48.2            # res_generic_po body, kit model


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """A gdstk cell with rectangles and contact arrays."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        step = size + space
        nx = int((x1 - x0 - size) / step + 1e-6) + 1
        ny = int((y1 - y0 - size) / step + 1e-6) + 1
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {x0} {y0} {x1} {y1}")
        left = snap(x0 + (x1 - x0 - (nx - 1) * step - size) / 2)
        bottom = snap(y0 + (y1 - y0 - (ny - 1) * step - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * step
                y = bottom + j * step
                self.rect(layer, x, y, x + size, y + size)

    @staticmethod
    def fit(layer, length):
        """Cuts that cuts() places along one side of a box."""
        size, space = CUTS[layer]
        return int((length - size) / (size + space) + 1e-6) + 1

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)),
                                  layer=layer[0], texttype=LABEL[layer]))


def fet_width(fingers):
    return fingers * PITCH + SD_W


# ---------------------------------------------------------------- transistor
def draw_fet(sheet, x0, fingers, source_to, drain_to, lane_width=0.4):
    """Thick-oxide nfet with shared strips, gates strapped at both ends.

    Source strips run down to source_to and drain strips up to drain_to.
    Every finger is contacted at both ends, and each end's li bar is tapped
    by met1 pads between the strips that cross it, which rise on via1 to a
    met2 strap. The gate lane, met1 and met2 left of the diffusion, joins
    both straps. Returns the x spans of the source strips, the drain strips
    and the gate lane.
    """
    width = fet_width(fingers)
    sheet.rect(DIFF, x0, 0, x0 + width, FINGER_W)
    sheet.rect(NSDM, x0 - 0.125, -0.125, x0 + width + 0.125, FINGER_W + 0.125)
    sheet.rect(HVNTM, x0 - 0.185, -0.185, x0 + width + 0.185, FINGER_W + 0.185)
    lane = (x0 - 0.35 - lane_width, x0 - 0.35)

    # gate fingers, two contacts at each end
    gates = [x0 + j * PITCH + SD_W for j in range(fingers)]
    for gx in gates:
        sheet.rect(POLY, gx, GATE_ROWS_BOT[1] - 0.08, gx + GATE_L,
                   GATE_ROWS_TOP[0] + 0.25)
        for y in GATE_ROWS_TOP + GATE_ROWS_BOT:
            sheet.rect(LICON, gx + 0.165, y, gx + 0.335, y + 0.17)
    last = gates[-1] + 0.335
    for end in GATE_ENDS:
        sheet.rect(NPC, gates[0] + 0.065, end["npc"][0], last + 0.1, end["npc"][1])
        sheet.rect(LI, x0 - 0.8, end["li"][0], x0 + width - 0.06, end["li"][1])
        for y in end["mcon"]:
            sheet.rect(MCON, x0 - 0.64, y, x0 - 0.47, y + 0.17)

    # source and drain strips
    # Each strip stops 0.17 um short of the gate pads at the end it does
    # not leave from.
    sources, drains = [], []
    for i in range(fingers + 1):
        sx = x0 + i * PITCH
        sheet.rect(LI, sx + 0.06, 0, sx + 0.23, FINGER_W)
        sheet.cuts(LICON, sx + 0.06, 0.06, sx + 0.23, FINGER_W - 0.06)
        sheet.cuts(MCON, sx + 0.06, 0.03, sx + 0.23, FINGER_W - 0.03)
        strip = (sx - 0.015, sx + 0.305)
        if i % 2 == 0:
            sheet.rect(MET1, strip[0], source_to, strip[1], FINGER_W - 0.04)
            sources.append(strip)
        else:
            sheet.rect(MET1, strip[0], 0.045, strip[1], drain_to)
            drains.append(strip)

    # gate pads between the strips
    # Each pad is as narrow as its via, midway between the strips that cross
    # its end, and the li bar carries each contact pair 0.4 um to it. Pads
    # reaching out over the contacts doubled the gate-drain wiring
    # capacitance.
    for parity, end in enumerate(GATE_ENDS):
        pad_low, pad_high = end["li"][0] - 0.06, end["li"][1] + 0.06
        for i in range(parity, fingers + 1, 2):
            sx = x0 + i * PITCH
            left = lane[1] - 0.05 if i == 0 else sx - 0.015
            right = sx + 0.305
            sheet.rect(MET1, left, pad_low, right, pad_high)
            for y in end["mcon"]:
                sheet.rect(MCON, sx + 0.06, y, sx + 0.23, y + 0.17)
            sheet.cuts(VIA1, sx + 0.07, pad_low + 0.06, sx + 0.22, pad_high - 0.06)
        sheet.rect(MET2, lane[0], end["strap"][0], right, end["strap"][1])
        sheet.cuts(VIA1, lane[0] + 0.06, pad_low + 0.06, lane[1] - 0.06,
                   pad_high - 0.06)

    # gate lane
    sheet.rect(MET1, lane[0], GATE_ENDS[1]["li"][0] - 0.06, lane[1], RG_BOTTOM + 1.0)
    sheet.rect(MET2, lane[0], GATE_ENDS[1]["strap"][0], lane[1],
               GATE_ENDS[0]["strap"][1])
    return sources, drains, lane


def draw_vss_lane(sheet, x0, x1):
    """met1 from both tap strips down onto the strap."""
    sheet.rect(MET1, x0, STRAP[1] - 1.8, x1, TAP_TOP[1] + 0.1)
    for tap in (TAP_TOP, TAP_BOT):
        sheet.cuts(MCON, x0 + 0.06, tap[0] + 0.06, x1 - 0.06, tap[1] - 0.06)


# ---------------------------------------------------------------- resistors
def draw_rg(sheet, x0, stripes):
    """res_high_po stripes side by side; returns their span."""
    y0 = RG_BOTTOM
    length = 2 * RG_HEAD + RG_L
    span = stripes * RG_W + (stripes - 1) * RG_GAP
    sheet.rect(RPM, x0 - 0.2, y0 - 0.2, x0 + span + 0.2, y0 + length + 0.2)
    sheet.rect(PSDM, x0 - 0.11, y0 - 0.11, x0 + span + 0.11, y0 + length + 0.11)
    for k in range(stripes):
        sx = x0 + k * (RG_W + RG_GAP)
        sheet.rect(POLY, sx, y0, sx + RG_W, y0 + length)
        sheet.rect(NPC, sx - 0.095, y0 - 0.095, sx + RG_W + 0.095, y0 + length + 0.095)
        sheet.rect(POLYRES, sx, y0 + RG_HEAD, sx + RG_W, y0 + RG_HEAD + RG_L)
        # slot contacts, as the kit draws them on this resistor
        top = y0 + length
        for slot in range(8):
            cx = sx + 0.285 + slot * 0.71
            sheet.rect(LICON, cx, y0 + 0.08, cx + 0.19, y0 + 2.08)
            sheet.rect(LICON, cx, top - 2.08, cx + 0.19, top - 0.08)
        sheet.rect(LI, sx, y0, sx + RG_W, y0 + 2.16)
        sheet.rect(LI, sx, top - 2.16, sx + RG_W, top)
        sheet.cuts(MCON, sx + 0.08, y0 + 0.09, sx + RG_W - 0.08, y0 + 2.07)
        sheet.cuts(MCON, sx + 0.08, top - 2.07, sx + RG_W - 0.08, top - 0.09)
    # heads joined on met1
    sheet.rect(MET1, x0 + 0.02, y0 + 0.06, x0 + span - 0.02, y0 + 2.105)
    top = y0 + length
    sheet.rect(MET1, x0 + 0.02, top - 2.105, x0 + span - 0.02, top - 0.06)
    return span


def draw_rs(sheet, x0, stripes):
    """res_generic_po stripes side by side; returns their span."""
    y0 = RS_BOTTOM
    length = 2 * RS_HEAD + RS_L
    span = stripes * RS_W + (stripes - 1) * RS_GAP
    for k in range(stripes):
        sx = x0 + k * (RS_W + RS_GAP)
        sheet.rect(POLY, sx, y0, sx + RS_W, y0 + length)
        sheet.rect(POLYRES, sx, y0 + RS_HEAD, sx + RS_W, y0 + RS_HEAD + RS_L)

        # Heads are short and contacted up to 0.2 um from the body, since
        # every square of head poly adds 48 ohm to a 40 ohm stripe.
        for lo, hi, metal in ((y0, y0 + RS_HEAD - 0.12, y0 + 0.05),
                              (y0 + length - RS_HEAD + 0.12, y0 + length,
                               y0 + length - RS_HEAD + 0.05)):
            sheet.cuts(LICON, sx + 0.2, lo + 0.08, sx + RS_W - 0.2, hi - 0.08)
            sheet.rect(NPC, sx + 0.1, lo - 0.02, sx + RS_W - 0.1, hi + 0.02)
            sheet.rect(LI, sx, lo, sx + RS_W, hi)
            sheet.cuts(MCON, sx + 0.08, max(lo, metal + 0.03), sx + RS_W - 0.08,
                       min(hi, metal + RS_HEAD - 0.13))
    for metal in (y0 + 0.05, y0 + length - RS_HEAD + 0.05):
        sheet.rect(MET1, x0 + 0.02, metal, x0 + span - 0.02, metal + RS_HEAD - 0.1)
    return span


# ---------------------------------------------------------------- shared pieces
def draw_source_bar(sheet, sources, x0, span):
    """Source strips and the top heads of Rs on one met2 bar."""
    left = min(x0, sources[0][0])
    right = max(x0 + span, sources[-1][1])
    sheet.rect(MET2, left, SOURCE_BAR[0], right, SOURCE_BAR[1])
    for s0, s1 in sources:
        sheet.cuts(VIA1, s0 + 0.085, SOURCE_BAR[1] - 1.1, s1 - 0.085, SOURCE_BAR[1] - 0.085)
    sheet.cuts(VIA1, x0 + 0.1, RS_TOP - RS_HEAD + 0.15, x0 + span - 0.1,
               RS_TOP - 0.15)


def draw_strap_drop(sheet, x0, x1):
    """Rs bottom heads and the VSS lane onto the strap."""
    sheet.rect(MET1, x0, RS_BOTTOM + 0.05, x1, RS_BOTTOM + RS_HEAD - 0.05)
    sheet.rect(MET2, x0, RS_BOTTOM + 0.05, x1, STRAP[1])
    sheet.cuts(VIA1, x0 + 0.1, RS_BOTTOM + 0.15, x1 - 0.1, STRAP[1] - 0.15)
    sheet.cuts(VIA2, x0 + 0.1, RS_BOTTOM + 0.15, x1 - 0.1, STRAP[1] - 0.15)


def draw_drain_tap(sheet, drains, y0, y1):
    """Drain strips onto a met2 bar and up to met3."""
    sheet.rect(MET2, drains[0][0], y0, drains[-1][1], y1)
    for d0, d1 in drains:
        sheet.cuts(VIA1, d0 + 0.085, y0 + 0.1, d1 - 0.085, y1 - 0.1)


# ---------------------------------------------------------------- cells
def unit_cell():
    sheet = Sheet("core_unit")
    sources, drains, lane = draw_fet(sheet, DIFF_X, UNIT_FINGERS,
                                     SOURCE_BAR[1] - 1.2, DRAIN_BUS[1], UNIT_LANE)
    width = fet_width(UNIT_FINGERS)

    # gate: lane on met1 and met2 from both straps up to the bottom heads of Rg
    draw_rg(sheet, 0.6, STRIPES)
    sheet.rect(MET1, lane[0], RG_BOTTOM, lane[1], RG_BOTTOM + 2.105)
    sheet.rect(MET2, lane[0], GATE_ENDS[0]["strap"][1] - 0.5, lane[1], RG_BOTTOM + 2.0)
    sheet.cuts(VIA1, lane[0] + 0.06, GATE_ENDS[0]["strap"][1], lane[1] - 0.06,
               RG_BOTTOM + 1.9)
    top = RG_BOTTOM + RG_HEAD + RG_L
    span = STRIPES * RG_W + (STRIPES - 1) * RG_GAP
    sheet.cuts(VIA1, 0.7, top + 0.2, 0.6 + span - 0.1, top + 1.85)

    # drain up to the bus
    draw_drain_tap(sheet, drains, *DRAIN_BUS)
    sheet.cuts(VIA2, drains[0][0] + 0.1, DRAIN_BUS[0] + 0.2, drains[-1][1] - 0.1,
               DRAIN_BUS[0] + 2.0)

    # source through Rs onto the strap
    rs_span = draw_rs(sheet, 0.6, STRIPES)
    draw_source_bar(sheet, sources, 0.6, rs_span)
    vss = (DIFF_X + width + 0.5, DIFF_X + width + 1.1)
    draw_vss_lane(sheet, *vss)
    draw_strap_drop(sheet, 0.62, vss[1])
    return sheet.cell, 0.6 + rs_span / 2


def replica_cell():
    """Replica at the centre of the row, centred on x = 0."""
    sheet = Sheet("core_replica")
    width = fet_width(REPLICA_FINGERS)
    x0 = -width / 2
    sources, drains, lane = draw_fet(sheet, x0, REPLICA_FINGERS,
                                     SOURCE_BAR[1] - 1.2, RDRAIN_BAR[1])

    # gate from VBIAS through one Rg stripe
    rg_x = min(lane[0] - 0.13, -RG_W / 2)
    draw_rg(sheet, rg_x, 1)
    top = RG_BOTTOM + RG_HEAD + RG_L
    sheet.rect(MET1, rg_x + 1.0, top, rg_x + 2.0, TOP)

    # drain up to RDRAIN on met3, past the bus
    draw_drain_tap(sheet, drains, *RDRAIN_BAR)
    mid = (drains[0][0] + drains[-1][1]) / 2
    riser = (mid - 0.5, mid + 0.5)
    sheet.rect(MET2, riser[0], RDRAIN_BAR[0], riser[1], DRAIN_BUS[1] + 1.4)
    sheet.cuts(VIA2, riser[0] + 0.1, DRAIN_BUS[1] + 0.65, riser[1] - 0.1, DRAIN_BUS[1] + 1.35)
    sheet.rect(MET3, riser[0], DRAIN_BUS[1] + 0.6, riser[1], TOP)

    # source through one Rs stripe
    rs_x = x0 - 0.4
    rs_span = draw_rs(sheet, rs_x, 1)
    draw_source_bar(sheet, sources, rs_x, rs_span)
    vss = (x0 + width + 0.5, x0 + width + 1.1)
    draw_vss_lane(sheet, *vss)
    draw_strap_drop(sheet, rs_x + 0.02, vss[1])

    right = max(rg_x + RG_W + 0.2, vss[1])
    pins = {"VBIAS": (MET1, rg_x + 1.5), "RDRAIN": (MET3, mid)}
    return sheet.cell, right, pins


def dummy_cell():
    """Edge dummy with every terminal on VSS."""
    sheet = Sheet("core_dummy")
    width = fet_width(DUMMY_FINGERS)
    draw_fet(sheet, DIFF_X, DUMMY_FINGERS, -0.06, FINGER_W + 0.06)
    sheet.rect(MET1, DIFF_X - 0.75, GATE_ENDS[1]["li"][0] - 0.06, DIFF_X + width + 1.1,
               GATE_ENDS[0]["li"][1] + 0.06)
    draw_vss_lane(sheet, DIFF_X + width + 0.5, DIFF_X + width + 1.1)
    sheet.rect(MET2, DIFF_X + width + 0.5, STRAP[0] + 0.5, DIFF_X + width + 1.1,
               STRAP[1])
    sheet.cuts(VIA1, DIFF_X + width + 0.585, STRAP[1] - 1.7, DIFF_X + width + 1.015,
               STRAP[1] - 0.2)
    sheet.cuts(VIA2, DIFF_X + width + 0.585, STRAP[1] - 1.7, DIFF_X + width + 1.015,
               STRAP[1] - 0.2)
    return sheet.cell, DIFF_X + width + 1.1


# ---------------------------------------------------------------- strap
def strap_drop(positions, width):
    """Rise of the end cell above the centre, from the strap alone.

    Each segment between neighbouring cells carries the current of every
    cell outboard of it.
    """
    conductance = sum(1 / SHEET[name] for name in ("met3", "met4", "met5"))
    sheet_ohm = 1 / conductance
    drop, inner = 0.0, 0.0
    for k, x in enumerate(positions):
        carried = (len(positions) - k) * CELL_CURRENT
        drop += carried * sheet_ohm * (x - inner) / width
        inner = x
    return drop, sheet_ohm * positions[-1] / width


# ---------------------------------------------------------------- hand counts
def parallel(*values):
    return 1 / sum(1 / v for v in values)


def gate_count():
    """Unit cell's gate wiring in series with Rg, in ohm.

    Each finger end is its poly contacts, 0.4 um of li bar to the pad and
    the pad's mcons, shared by the two fingers beside it.
    """
    fingers = UNIT_FINGERS
    ends = []
    for rows, end in zip((GATE_ROWS_TOP, GATE_ROWS_BOT), GATE_ENDS):
        li = SHEET["li"] * 0.4 / (end["li"][1] - end["li"][0])
        ends.append(CONTACT["poly"] / len(rows) + li + 2 * CONTACT["mcon"] / len(end["mcon"]))
    span = fet_width(fingers)
    straps = parallel(*(SHEET["met2"] * span / (e["strap"][1] - e["strap"][0]) / 3
                        for e in GATE_ENDS))
    lane = SHEET["met1"] / 2 * (RG_BOTTOM - GATE_ENDS[0]["strap"][1]) / UNIT_LANE
    return {"finger ends": parallel(*ends) / fingers,
            "finger poly": SHEET["poly"] * FINGER_W / GATE_L / 12 / fingers,
            "straps": straps, "lane": lane}


def rs_head():
    """One head of one Rs stripe, in ohm, and its contact count.

    Poly runs from the body to the first contact row, and each row of
    contacts hangs on the poly between it and the next, so the head is a
    ladder. Its far rows carry little, because a row's poly step is a fifth
    of the row's own contact resistance.
    """
    columns = Sheet.fit(LICON, RS_W - 0.4)
    rows = Sheet.fit(LICON, RS_HEAD - 0.12 - 0.16)
    step = sum(CUTS[LICON])
    row = CONTACT["poly"] / columns
    ladder = row
    for _ in range(rows - 1):
        ladder = parallel(row, SHEET["poly"] * step / RS_W + ladder)
    return SHEET["poly"] * RS_BODY_GAP / RS_W + ladder, columns * rows


def source_count():
    """Unit cell's source path from the fingers to the strap, in ohm."""
    strips = UNIT_FINGERS // 2 + 1
    per_strip = Sheet.fit(LICON, FINGER_W - 0.12)
    via1 = Sheet.fit(VIA1, 1.1 - 0.085)
    head, _ = rs_head()
    return {
        "body": RS_SHEET * RS_L / (STRIPES * RS_W),
        "heads": 2 * head / STRIPES,
        "diffusion contacts": CONTACT["diff"] / per_strip / strips,
        "strip mcons": CONTACT["mcon"] / per_strip / strips,
        "strip met1": SHEET["met1"] * (FINGER_W / 2 + 2.0) / 0.32 / strips,
        "strip via1": CONTACT["via1"] / via1 / strips,
    }


def gate_bus_count(length):
    """Gate bus end to end, and in series with the array fed at its centre."""
    width = GATE_BUS[1] - GATE_BUS[0]
    sheet = parallel(*(SHEET[name] for name in ("met2", "met3", "met4")))
    end_to_end = sheet * length / width
    return end_to_end, end_to_end / 2 / 3


def report(edge):
    gate = gate_count()
    source = source_count()
    head, cuts = rs_head()
    body_stripe = source["body"] * STRIPES
    wiring = sum(gate.values())
    print(f"unit gate: Rg {RG:.1f} ohm plus "
          + ", ".join(f"{k} {v:.2f}" for k, v in gate.items())
          + f" ohm, {wiring:.2f} ohm of wiring ({100 * wiring / RG:.1f}% of Rg), "
          f"{RG + wiring:.1f} ohm in all")
    print(f"unit source: " + ", ".join(f"{k} {v:.2f}" for k, v in source.items())
          + f" ohm, {sum(source.values()):.2f} ohm in all")
    print(f"Rs heads: {cuts} contacts, {head:.2f} ohm a head on a {body_stripe:.1f} ohm "
          f"stripe ({100 * 2 * head / body_stripe:.0f}% of the body for both heads)")
    end_to_end, centre = gate_bus_count(2 * edge)
    print(f"gate bus: met2+met3+met4, {end_to_end:.2f} ohm end to end, "
          f"{centre:.2f} ohm in series with the array fed at the centre")


def main():
    library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
    top = Sheet("pa_core")
    unit, rs_centre = unit_cell()
    replica, replica_right, replica_pins = replica_cell()
    dummy, dummy_right = dummy_cell()

    # row: dummy, eight cells, replica, eight cells, dummy
    start = replica_right + 0.8
    mirror = dict(rotation=math.pi, x_reflection=True)
    top.cell.add(gdstk.Reference(replica))
    for k in range(CELLS_HALF):
        x = start + k * COLUMN
        top.cell.add(gdstk.Reference(unit, (x, 0)))
        top.cell.add(gdstk.Reference(unit, (-x, 0), **mirror))
    end = start + CELLS_HALF * COLUMN
    top.cell.add(gdstk.Reference(dummy, (end, 0)))
    top.cell.add(gdstk.Reference(dummy, (-end, 0), **mirror))
    edge = end + dummy_right + 1.0

    # substrate taps along the row, inside the thick-oxide marker
    for y0, y1 in (TAP_TOP, TAP_BOT):
        top.rect(TAP, -edge, y0, edge, y1)
        top.rect(PSDM, -edge - 0.125, y0 - 0.125, edge + 0.125, y1 + 0.125)
        top.rect(LI, -edge, y0 + 0.06, edge, y1 - 0.06)
        top.cuts(LICON, -edge + 0.06, y0 + 0.06, edge - 0.06, y1 - 0.06)
    top.rect(HVI, -edge - 0.185, TAP_BOT[0] - 0.185, edge + 0.185,
             TAP_TOP[1] + 0.185)

    # drain bus on met3 and met4
    for layer in (MET3, MET4):
        top.rect(layer, -edge, DRAIN_BUS[0], edge, DRAIN_BUS[1])
    drain_mid = DIFF_X + fet_width(UNIT_FINGERS) / 2
    for k in range(CELLS_HALF):
        for sign in (1, -1):
            x = sign * (start + k * COLUMN + drain_mid)
            top.cuts(VIA3, x - 9.0, DRAIN_BUS[0] + 0.2, x + 9.0, DRAIN_BUS[1] - 0.2)

    # gate bus on met2, strapped on met3 and met4
    # met3 is broken where RDRAIN rises through the bus at the centre.
    top.rect(MET2, -edge, GATE_BUS[0], edge, GATE_BUS[1])
    top.rect(MET4, -edge, GATE_BUS[0], edge, GATE_BUS[1])
    for sign in (1, -1):
        top.rect(MET3, sign * BUS_GAP, GATE_BUS[0], sign * edge, GATE_BUS[1])
    columns = [sign * (start + k * COLUMN + drain_mid)
               for k in range(CELLS_HALF) for sign in (1, -1)]
    columns += [sign * (edge - 2.0) for sign in (1, -1)]
    for x in columns:
        for layer in (VIA2, VIA3):
            top.cuts(layer, x - 1.5, GATE_BUS[0] + 0.2, x + 1.5, GATE_BUS[1] - 0.2)

    # VSS strap, met3 to met5, with vias at every column
    top.rect(MET3, -edge, STRAP[0], edge, STRAP[1])
    top.rect(MET4, -edge, STRAP[0], edge, STRAP[1])
    top.rect(MET5, -edge, STRAP[0], edge, STRAP[1])
    blocks = [0.0, end + 2.5, -end - 2.5]
    blocks += [sign * (start + k * COLUMN + rs_centre)
               for k in range(CELLS_HALF) for sign in (1, -1)]
    for x in blocks:
        top.cuts(VIA3, x - 2.5, STRAP[0] + 1.0, x + 2.5, STRAP[1] - 4.0)
        top.cuts(VIA4, x - 2.5, STRAP[0] + 1.0, x + 2.5, STRAP[1] - 4.0)

    # ports
    top.label(MET3, "DRAIN", 0, (DRAIN_BUS[0] + DRAIN_BUS[1]) / 2)
    top.label(MET2, "GATE", 0, (GATE_BUS[0] + GATE_BUS[1]) / 2)
    top.label(MET5, "VSS", 0, (STRAP[0] + STRAP[1]) / 2)
    for name, (layer, x) in replica_pins.items():
        top.label(layer, name, x, TOP - 0.5)

    # cell source nodes, named as in the schematic
    # Magic's devices are renumbered and the sixteen cells are alike to
    # netgen, so only these labels let a bench find one cell's source.
    for k in range(CELLS_HALF):
        for sign, index in ((-1, CELLS_HALF - k), (1, CELLS_HALF + 1 + k)):
            x = sign * (start + k * COLUMN + rs_centre)
            top.label(MET2, f"xcell{index}/s", x, (SOURCE_BAR[0] + SOURCE_BAR[1]) / 2)

    library.add(top.cell, unit, replica, dummy)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)

    # strap drop, cells entering at the centre of their Rs
    positions = [start + k * COLUMN + rs_centre for k in range(CELLS_HALF)]
    width = STRAP[1] - STRAP[0]
    drop, half = strap_drop(positions, width)
    print(f"pa_core: {2 * edge:.1f} x {TOP - STRAP[0]:.1f} um, written to {OUTPUT}")
    print(f"VSS strap: {width:.1f} um of met3+met4+met5, {half * 1e3:.0f} mohm a half, "
          f"end cell {drop * 1e3:.2f} mV above the centre")
    report(edge)


if __name__ == "__main__":
    main()
