#!/usr/bin/env python3
# ------------------------------------------------------------------
# pa_bias.py  Layout of the replica bias loop as GDS
# ------------------------------------------------------------------
import pathlib
import sys

import gdstk

from devices import (CONTACT, HVI, RPM, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM,
                     NWELL, PSDM, SHEET, STACK_MARGIN, TAP, VALUES, VIA1, VIA2, VIA3,
                     Density, Sheet, draw_fet, draw_high_po, draw_mim, fet_gate_count,
                     fet_width, gate_ends, high_po_head_count, mim_plate_count,
                     print_counts, stack)

OUTPUT = pathlib.Path("build/gds/pa_bias.gds")

# ---------------------------------------------------------------- devices
FINGER_W        = 5.0      # nfet and pfet g5v0d10v5 finger
NATIVE_W        = 10.0     # nfet_05v0_nvt finger
MIRROR_L        = 2.0
SINK_L          = 4.0
OUTPUT_L        = 1.0
NATIVE_L        = 0.9
PARK_W          = 2.0
GAP             = 2.0      # diffusion to diffusion between islands

UNIT_W, UNIT_L  = 5.73, 16.3     # ratio string unit
BIAS_W, BIAS_L  = 1.0, 16.035    # xrbias, 14 stripes in series
BIAS_STRIPES    = 14
GATE_RW, GATE_RL = 1.0, 14.325   # xrgate, 10 stripes in series
GATE_STRIPES    = 10
DEG_W, DEG_L    = 2.0, 14.37     # xrdegn and xrdegp, two stripes each
ZERO_W, ZERO_L  = 1.0, 3.0       # xrz
FEED_W, FEED_L  = 5.73, 3.5      # xrfeed
RES_GAP         = 0.48
REF_CHAIN       = [1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13]   # Rref units, VREF to ref
RD_UNIT         = 7
HEAD            = 2.08
CDEC            = 60.0     # MIM squares
CC_W, CC_L      = 23.05, 23.05
CGATE           = 22.0

# ---------------------------------------------------------------- floorplan
# Rows from the bottom edge, which faces the core: resistors, mirror,
# follower and degeneration, amplifier, loads. The capacitors stand in a
# column on the left. Heights are of each row's diffusion bottom.
STRING_TOP      = 2.0 + UNIT_L + 2 * HEAD
Y_RES           = 2.0
Y_MIRROR        = round(STRING_TOP + 2.0 + 2.3, 3)
Y_FOLLOW        = round(Y_MIRROR + 6.6 + 2.0 + 3.6, 3)
DEG_BOTTOM      = round(Y_FOLLOW - 3.6, 3)
DEG_TOP         = DEG_BOTTOM + DEG_L + 2 * HEAD
Y_AMP           = round(DEG_TOP + 2.0 + 4.5, 2)
Y_LOAD          = round(Y_AMP + 12.5 + 2.0 + 2.3, 2)
X_ROW           = 69.0

# taps, bars and links inside a row, from its diffusion bottom
TAP_Y           = (-1.41, -1.12)
RAIL            = (-2.3, -1.12)
DRAIN_LOW       = (0.9, 1.5)       # above the top strap, added to the finger
DRAIN_HIGH      = (1.9, 2.5)
SOURCE_HIGH     = (-2.1, -1.5)
SOURCE_LOW      = (-2.9, -2.3)
AMP_TAP         = (-3.71, -3.42)
AMP_RAIL        = (-4.5, -3.42)
FOLLOW_TAP      = (-3.0, -2.71)
FOLLOW_RAIL     = (-3.6, -2.71)
REF_LINK        = (7.9, 8.4)
RDRAIN_LINK     = (8.8, 9.3)

# met4 tracks
VBIAS_TRACK     = (0.2, 0.9)
COMP_TRACK      = (Y_AMP + 12.6, Y_AMP + 13.1)
COMPM_TRACK     = (Y_AMP + 13.5, Y_AMP + 14.0)
A_TRACK         = (89.6, 90.1)
VAMP_TRACK      = (90.5, 91.0)
SPINE           = (62.4, 64.0)

# ---------------------------------------------------------------- currents
# Bias currents at ff_cold, the loop bench's operating point on the
# schematic, rounded up: the replica drain through RD, the follower and its
# sink, IREF, the block's VDD pin and its VSS return.
RDRAIN_MA       = 0.61
FOLLOWER_MA     = 0.65
IREF_MA         = 0.05
VDD_MA          = 0.35
VSS_MA          = 1.0

DRAWN = {}


class Place:
    """A sheet seen from an offset, optionally mirrored about x = dx."""

    def __init__(self, sheet, dx=0.0, dy=0.0, mirror=False):
        self.sheet, self.dx, self.dy, self.mirror = sheet, dx, dy, mirror

    def _x(self, x0, x1):
        if self.mirror:
            return self.dx - x1, self.dx - x0
        return self.dx + x0, self.dx + x1

    def rect(self, layer, x0, y0, x1, y1):
        a, b = self._x(x0, x1)
        self.sheet.rect(layer, a, y0 + self.dy, b, y1 + self.dy)

    def cuts(self, layer, x0, y0, x1, y1):
        a, b = self._x(x0, x1)
        return self.sheet.cuts(layer, a, y0 + self.dy, b, y1 + self.dy)


# ---------------------------------------------------------------- wiring
def riser(sheet, x, y0, y1, width=0.6):
    sheet.rect(MET3, x - width / 2, y0, x + width / 2, y1)


def land(sheet, x, y0, y1, width=0.6, via=VIA2):
    """Vias from a riser at x onto a bar below it, or a track above it."""
    m = STACK_MARGIN[via]
    return sheet.cuts(via, x - width / 2 + m, y0 + m, x + width / 2 - m, y1 - m)


def bar(sheet, strips, y0, y1, left=None, right=None):
    """met2 bar over strips that reach it, with via1 on each."""
    x0 = strips[0][0] if left is None else left
    x1 = strips[-1][1] if right is None else right
    sheet.rect(MET2, x0, y0, x1, y1)
    vias = 0
    for s0, s1 in strips:
        vias = sheet.cuts(VIA1, s0 + 0.085, y0 + 0.06, s1 - 0.085, y1 - 0.06)
    return vias


def bridge(sheet, left, right, finger_w):
    """Gate straps of two neighbouring islands joined on met2."""
    for end in gate_ends(finger_w):
        sheet.rect(MET2, left - 0.3, end["strap"][0], right + 0.1, end["strap"][1])


class Island:
    """One draw_fet in a row, with its strips and lane."""

    def __init__(self, sheet, x0, fingers, gate_l, finger_w, kind, source_to,
                 drain_to, lane_top=None):
        self.x0, self.fingers, self.finger_w, self.kind = x0, fingers, finger_w, kind
        self.width = fet_width(fingers, gate_l)
        self.x1 = x0 + self.width
        self.sources, self.drains, self.lane = draw_fet(
            sheet, x0, fingers, source_to, drain_to, finger_w=finger_w,
            gate_l=gate_l, kind=kind, lane_top=lane_top)

    def strap(self, which):
        return gate_ends(self.finger_w, self.kind)[0 if which == "top" else 1]["strap"]


def row_tap(sheet, x0, x1, tap, implant=PSDM):
    """Substrate or n-well tap along a row, contacted up to met1 over its length."""
    sheet.rect(TAP, x0, tap[0], x1, tap[1])
    sheet.rect(implant, x0 - 0.125, tap[0] - 0.125, x1 + 0.125, tap[1] + 0.125)
    sheet.rect(LI, x0, tap[0] + 0.06, x1, tap[1] - 0.06)
    sheet.cuts(LICON, x0 + 0.15, tap[0] + 0.06, x1 - 0.15, tap[1] - 0.06)
    sheet.cuts(MCON, x0 + 0.15, tap[0] + 0.06, x1 - 0.15, tap[1] - 0.06)


def dummy(sheet, x0, gate_l, kind, source_to, blanket_bottom=None):
    """Two-finger edge dummy under a met1 blanket, every terminal on the rail
    that its source strips reach."""
    top_end, bottom_end = gate_ends(FINGER_W, kind)
    blanket_top = top_end["li"][1] + 0.06
    island = Island(sheet, x0, 2, gate_l, FINGER_W, kind, source_to, blanket_top)
    if blanket_bottom is None:
        blanket_bottom = bottom_end["li"][0] - 0.06
    sheet.rect(MET1, island.lane[0], blanket_bottom, island.x1 + 0.015, blanket_top)
    return island


def islands_in_row(sheet, x0, layout):
    """Islands left to right with GAP between diffusions."""
    placed = []
    x = x0
    for args in layout:
        island = args(sheet, x)
        placed.append(island)
        x = island.x1 + GAP
    return placed


# ---------------------------------------------------------------- mirror row
def mirror_row(top):
    """Bias diode, tail, second-stage and follower sinks, all gated by nbias."""
    sheet = Place(top, 0, Y_MIRROR)
    drain_to = FINGER_W + DRAIN_LOW[1] + 0.1
    fet = lambda fingers: (lambda s, x: Island(s, x, fingers, MIRROR_L, FINGER_W,
                                               "nfet", TAP_Y[0], drain_to))
    pad = lambda s, x: dummy(s, x, MIRROR_L, "nfet", TAP_Y[0], TAP_Y[1])
    left, sink, fsink, tail, diode, right = islands_in_row(
        sheet, X_ROW, [pad, fet(10), fet(50), fet(8), fet(3), pad])
    bars = (FINGER_W + DRAIN_LOW[0], FINGER_W + DRAIN_LOW[1] + 0.1)
    bar(sheet, sink.drains, *bars, left=71.4)
    DRAWN["fsink via1 a strip"] = bar(sheet, fsink.drains, *bars)
    bar(sheet, tail.drains, *bars)
    strap = diode.strap("top")
    bar(sheet, diode.drains, strap[0], bars[1], left=diode.lane[0])
    for a, b in ((sink, fsink), (fsink, tail), (tail, diode)):
        bridge(sheet, a.x1, b.lane[0], FINGER_W)

    row_tap(top, X_ROW - 1.2, right.x1 + 0.5, (Y_MIRROR + TAP_Y[0], Y_MIRROR + TAP_Y[1]))
    top.rect(MET1, SPINE[0], Y_MIRROR + RAIL[0], right.x1 + 0.5, Y_MIRROR + RAIL[1])
    top.rect(HVI, X_ROW - 1.5, Y_MIRROR + TAP_Y[0] - 0.19, right.x1 + 0.8,
             Y_MIRROR + FINGER_W + 0.8)
    y = lambda v: Y_MIRROR + v
    return {"sink": sink, "fsink": fsink, "tail": tail, "diode": diode,
            "bar": (y(bars[0]), y(bars[1])),
            "top strap": (y(strap[0]), y(strap[1])),
            "bottom strap": tuple(map(y, sink.strap("bottom"))),
            "rail": (y(RAIL[0]), y(RAIL[1])), "right": right.x1}


# ---------------------------------------------------------------- follower row
def follower(top):
    """Native follower above the follower sink, source bar on VBIAS."""
    sheet = Place(top, 0, Y_FOLLOW)
    drain_to = NATIVE_W + DRAIN_LOW[1] + 0.1
    fol = Island(sheet, 104.0, 40, NATIVE_L, NATIVE_W, "native", SOURCE_HIGH[0],
                 drain_to)
    DRAWN["follower via1 a strip"] = bar(sheet, fol.sources, *SOURCE_HIGH)
    bar(sheet, fol.drains, NATIVE_W + DRAIN_LOW[0], drain_to)
    row_tap(top, fol.lane[0] - 0.5, fol.x1 + 0.5,
            (Y_FOLLOW + FOLLOW_TAP[0], Y_FOLLOW + FOLLOW_TAP[1]))
    top.rect(MET1, SPINE[0], Y_FOLLOW + FOLLOW_RAIL[0], fol.x1 + 0.5,
             Y_FOLLOW + FOLLOW_RAIL[1])
    top.rect(HVI, fol.lane[0] - 0.7, Y_FOLLOW + FOLLOW_TAP[0] - 0.19, fol.x1 + 0.8,
             Y_FOLLOW + NATIVE_W + 0.8)
    y = lambda v: Y_FOLLOW + v
    return {"island": fol, "source bar": (y(SOURCE_HIGH[0]), y(SOURCE_HIGH[1])),
            "drain bar": (y(NATIVE_W + DRAIN_LOW[0]), y(drain_to))}


# ---------------------------------------------------------------- amplifier row
def amplifier_row(top):
    """Compensation sinks, compensation natives, input quad and IREF native.

    The sinks share their sources, so their drains interleave as ABBA.
    The natives share only the gate, so each is two single-finger islands
    placed ABBA. The input pair is four half-devices ABBA between dummies.
    """
    sheet = Place(top, 0, Y_AMP)
    high = FINGER_W + DRAIN_HIGH[1]
    native_high = NATIVE_W + DRAIN_HIGH[1]
    sink = lambda s, x: Island(s, x, 20, SINK_L, FINGER_W, "nfet", AMP_TAP[0], high)
    sink_pad = lambda s, x: dummy(s, x, SINK_L, "nfet", AMP_TAP[0])
    native = lambda source_to: (lambda s, x: Island(s, x, 1, NATIVE_L, NATIVE_W, "native",
                                                    source_to, native_high))
    half = lambda source_to, lane_top: (lambda s, x: Island(
        s, x, 4, MIRROR_L, FINGER_W, "nfet", source_to, high, lane_top=lane_top))
    quad_pad = lambda s, x: dummy(s, x, MIRROR_L, "nfet", AMP_TAP[0])
    iso = lambda s, x: Island(s, x, 2, NATIVE_L, NATIVE_W, "native", SOURCE_HIGH[0],
                              NATIVE_W + DRAIN_LOW[1] + 0.1)
    row = islands_in_row(sheet, X_ROW, [
        sink_pad, sink, sink_pad,
        native(SOURCE_LOW[0]), native(SOURCE_HIGH[0]), native(SOURCE_HIGH[0]),
        native(SOURCE_LOW[0]),
        quad_pad, half(SOURCE_LOW[0], REF_LINK[1]), half(SOURCE_HIGH[0], RDRAIN_LINK[1]),
        half(SOURCE_HIGH[0], RDRAIN_LINK[1]), half(SOURCE_LOW[0], REF_LINK[1]), quad_pad,
        iso])
    sinks = row[1]
    cg = [row[3], row[4], row[5], row[6]]
    quad = row[8:12]
    isolator = row[13]

    # compensation sinks, drains ABBAABBAAB: A comp, B compm
    pattern = "ABBAABBAAB"
    comp = [s for s, p in zip(sinks.drains, pattern) if p == "A"]
    compm = [s for s, p in zip(sinks.drains, pattern) if p == "B"]
    low = (FINGER_W + DRAIN_LOW[0], FINGER_W + DRAIN_LOW[1])
    upper = (FINGER_W + DRAIN_HIGH[0], FINGER_W + DRAIN_HIGH[1])
    bar(sheet, comp, *low)
    bar(sheet, compm, *upper, right=170.5)

    # compensation natives: sources comp (A) and compm (B), drains first and mirror
    bar(sheet, cg[0].sources + cg[3].sources, *SOURCE_LOW)
    bar(sheet, cg[1].sources + cg[2].sources, *SOURCE_HIGH)
    nlow = (NATIVE_W + DRAIN_LOW[0], NATIVE_W + DRAIN_LOW[1])
    nhigh = (NATIVE_W + DRAIN_HIGH[0], NATIVE_W + DRAIN_HIGH[1])
    bar(sheet, cg[1].drains + cg[2].drains, *nlow)
    bar(sheet, cg[0].drains + cg[3].drains, *nhigh)
    for a, b in zip(cg, cg[1:]):
        bridge(sheet, a.x1, b.lane[0], NATIVE_W)

    # input quad: A is xmin (mirror, srcn, ref), B is xmip (first, srcp, RDRAIN)
    a_halves, b_halves = [quad[0], quad[3]], [quad[1], quad[2]]
    bar(sheet, a_halves[0].sources + a_halves[1].sources, *SOURCE_LOW)
    bar(sheet, b_halves[0].sources + b_halves[1].sources, *SOURCE_HIGH)
    bar(sheet, b_halves[0].drains + b_halves[1].drains, *low)
    bar(sheet, a_halves[0].drains + a_halves[1].drains, *upper)
    ref_right = 243.6
    sheet.rect(MET2, a_halves[0].lane[0], REF_LINK[0], ref_right, REF_LINK[1])
    sheet.rect(MET2, 205.45, RDRAIN_LINK[0], b_halves[1].lane[1], RDRAIN_LINK[1])
    for island, link in ((a_halves[0], REF_LINK), (a_halves[1], REF_LINK),
                         (b_halves[0], RDRAIN_LINK), (b_halves[1], RDRAIN_LINK)):
        sheet.cuts(VIA1, island.lane[0] + 0.06, link[0] + 0.06, island.lane[1] - 0.06,
                   link[1] - 0.06)

    # IREF native: drain ref, source IREF
    bar(sheet, isolator.drains, *nlow, left=ref_right - 0.6)
    bar(sheet, isolator.sources, *SOURCE_HIGH, right=isolator.x1 + 1.0)

    right = isolator.x1 + 0.5
    row_tap(top, X_ROW - 1.2, right, (Y_AMP + AMP_TAP[0], Y_AMP + AMP_TAP[1]))
    top.rect(MET1, SPINE[0], Y_AMP + AMP_RAIL[0], right, Y_AMP + AMP_RAIL[1])
    top.rect(HVI, X_ROW - 1.5, Y_AMP + AMP_TAP[0] - 0.19, right + 0.3,
             Y_AMP + NATIVE_W + 0.8)
    y = lambda v: Y_AMP + v
    return {"sinks": sinks, "cg": cg, "quad": quad, "iso": isolator,
            "comp bar": (y(low[0]), y(low[1])), "compm bar": (y(upper[0]), y(upper[1])),
            "source low": (y(SOURCE_LOW[0]), y(SOURCE_LOW[1])),
            "source high": (y(SOURCE_HIGH[0]), y(SOURCE_HIGH[1])),
            "first bar": (y(low[0]), y(low[1])), "mirror bar": (y(upper[0]), y(upper[1])),
            "native low": (y(nlow[0]), y(nlow[1])), "native high": (y(nhigh[0]), y(nhigh[1])),
            "ref link": (y(REF_LINK[0]), y(REF_LINK[1])),
            "rdrain link": (y(RDRAIN_LINK[0]), y(RDRAIN_LINK[1])),
            "native strap": tuple(map(y, cg[0].strap("top"))),
            "bottom strap": tuple(map(y, sinks.strap("bottom"))),
            "rail": (y(AMP_RAIL[0]), y(AMP_RAIL[1])), "right": right}


# ---------------------------------------------------------------- load row
def load_row(top):
    """Load pair interleaved ABBAABBA between dummies, output and park pfets."""
    sheet = Place(top, 0, Y_LOAD)
    low = (FINGER_W + DRAIN_LOW[0], FINGER_W + DRAIN_LOW[1])
    upper = (FINGER_W + DRAIN_HIGH[0], FINGER_W + DRAIN_HIGH[1])
    pad = lambda s, x: dummy(s, x, MIRROR_L, "pfet", TAP_Y[0], TAP_Y[1])
    loads = lambda s, x: Island(s, x, 16, MIRROR_L, FINGER_W, "pfet", TAP_Y[0], upper[1],
                                lane_top=upper[1])
    out = lambda s, x: Island(s, x, 4, OUTPUT_L, FINGER_W, "pfet", TAP_Y[0], upper[1],
                              lane_top=low[1])
    park = lambda s, x: Island(s, x, 1, OUTPUT_L, PARK_W, "pfet", TAP_Y[0], low[1])
    left, pair, right, output, parking = islands_in_row(sheet, 190.0,
                                                        [pad, loads, pad, out, park])
    pattern = "ABBAABBA"
    mirror = [s for s, p in zip(pair.drains, pattern) if p == "A"]
    first = [s for s, p in zip(pair.drains, pattern) if p == "B"]
    bar(sheet, first + parking.drains, *low, left=184.5)
    bar(sheet, mirror, *upper, left=184.5)
    for island, y0, y1 in ((pair, *upper), (output, *low)):
        sheet.cuts(VIA1, island.lane[0] + 0.06, y0 + 0.06, island.lane[1] - 0.06, y1 - 0.06)
    sheet.rect(MET2, output.lane[0], low[0], output.lane[1], low[1])
    sheet.rect(MET2, pair.lane[0], upper[0], pair.lane[1], upper[1])
    bar(sheet, output.drains, *upper)

    x0, x1 = 188.9, parking.x1 + 0.6
    row_tap(top, x0, x1, (Y_LOAD + TAP_Y[0], Y_LOAD + TAP_Y[1]), implant=NSDM)
    top.rect(MET1, x0, Y_LOAD + RAIL[0], x1, Y_LOAD + RAIL[1])
    well = (x0 - 0.45, Y_LOAD + TAP_Y[0] - 0.4, x1 + 0.45, Y_LOAD + FINGER_W + 1.0)
    top.rect(NWELL, *well)
    top.rect(HVI, *well)
    y = lambda v: Y_LOAD + v
    return {"pair": pair, "out": output, "park": parking,
            "first bar": (y(low[0]), y(low[1])), "mirror bar": (y(upper[0]), y(upper[1])),
            "park strap": tuple(map(y, parking.strap("top"))),
            "rail": (y(RAIL[0]), y(RAIL[1])), "x": (x0, x1)}


# ---------------------------------------------------------------- resistor row
def group_marker(sheet, x0, x1, y0, l):
    """RPM and P+ implant over neighbouring stripes, which would otherwise
    leave gaps under the rules' spacing between them."""
    length = l + 2 * HEAD
    sheet.rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + length + 0.2)
    sheet.rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + length + 0.11)


def stripe_row(sheet, x0, y0, w, l, stripes):
    """res_high_po stripes side by side under one marker, heads unjoined.

    Returns each stripe's x with its bottom and top head boxes.
    """
    heads = []
    for k in range(stripes):
        x = x0 + k * (w + RES_GAP)
        _, bottom, upper = draw_high_po(sheet, x, y0, w, l)
        heads.append((x, bottom, upper))
    group_marker(sheet, x0, heads[-1][0] + w, y0, l)
    return heads


def series(sheet, x0, y0, w, l, stripes, start_top):
    """res_high_po stripes in series, heads linked on met1 in turn.

    Returns each stripe's x with its bottom and top head boxes.
    """
    heads = stripe_row(sheet, x0, y0, w, l, stripes)
    for k in range(stripes - 1):
        at_bottom = (k % 2 == 0) == start_top
        box = 1 if at_bottom else 2
        a, b = heads[k][box], heads[k + 1][box]
        sheet.rect(MET1, a[2] - 0.1, a[1], b[0] + 0.1, a[3])
    return heads


def resistor_row(top):
    """Gate filter and bias resistors, the feed resistor and the ratio string.

    The string is thirteen equal units with RD in the middle and a dummy at
    each end. Rref runs from VREF through six units, hops over RD on met2,
    and on through six more to ref.
    """
    # xrgate's tops level with xrbias's, so the nbias junction is one met1 bar
    gate = series(top, X_ROW, Y_RES + BIAS_L - GATE_RL, GATE_RW, GATE_RL, GATE_STRIPES, True)
    bias_x = X_ROW + GATE_STRIPES * (GATE_RW + RES_GAP) - RES_GAP + GAP
    bias = series(top, bias_x, Y_RES, BIAS_W, BIAS_L, BIAS_STRIPES, True)
    a, b = gate[-1][2], bias[0][2]
    top.rect(MET1, a[2] - 0.1, b[1], b[0] + 0.1, b[3])
    feed = draw_high_po(top, 125.0, Y_RES, FEED_W, FEED_L)

    units = stripe_row(top, 159.7, Y_RES, UNIT_W, UNIT_L, 15)
    chain = REF_CHAIN
    for k, (i, j) in enumerate(zip(chain, chain[1:])):
        box = 1 if k % 2 == 0 else 2
        a, b = units[i][box], units[j][box]
        if j == i + 1:
            top.rect(MET1, a[2] - 0.1, a[1], b[0] + 0.1, a[3])
        else:
            link = (a[3] - 0.9, a[3] - 0.2)
            top.rect(MET2, a[0] + 0.5, link[0], b[2] - 0.5, link[1])
            for head in (a, b):
                top.cuts(VIA1, head[0] + 0.7, link[0] + 0.06, head[2] - 0.7, link[1] - 0.06)

    # dummies on VSS through the row's met2 rail
    for i in (0, 14):
        x, bottom, upper = units[i]
        top.rect(MET1, bottom[0], bottom[1], bottom[2], upper[3])
        top.cuts(VIA1, bottom[0] + 0.5, bottom[1] + 0.2, bottom[2] - 0.5, bottom[3] - 0.2)
        top.rect(MET2, bottom[0] + 0.4, 0.5, bottom[2] - 0.4, bottom[3] - 0.1)
    top.rect(MET2, SPINE[0], 0.5, units[14][1][2], 1.2)
    # The chain's links alternate from the bottom, so ref leaves at the top
    # of the last unit after an odd number of links and at its bottom
    # otherwise.
    ref_head = units[chain[-1]][2 if len(chain) % 2 == 0 else 1]
    return {"gate": gate, "bias": bias, "feed": feed, "units": units,
            "VREF": units[chain[0]][2], "ref": ref_head}


# ---------------------------------------------------------------- degeneration quad
def degeneration(top):
    """xrdegn and xrdegp in two series stripes each, ABBA between dummies.

    Sources enter at the top heads of the outer and inner first halves, the
    tail leaves at the top of the second halves, and each pair's midpoint
    is linked along the bottom.
    """
    dummy_l, n1, p1, p2, n2, dummy_r = stripe_row(top, 214.3, DEG_BOTTOM, DEG_W, DEG_L, 6)
    top.rect(MET1, p1[1][2] - 0.1, p1[1][1], p2[1][0] + 0.1, p1[1][3])
    top.rect(MET1, p2[2][2] - 0.1, p2[2][1], n2[2][0] + 0.1, p2[2][3])
    link = (DEG_BOTTOM + 0.3, DEG_BOTTOM + 1.1)
    top.rect(MET2, n1[0] + 0.2, link[0], n2[0] + DEG_W - 0.2, link[1])
    for stripe in (n1, n2):
        top.cuts(VIA1, stripe[0] + 0.2, link[0] + 0.06, stripe[0] + DEG_W - 0.2,
                 link[1] - 0.06)
    for stripe in (dummy_l, dummy_r):
        x, bottom, upper = stripe
        top.rect(MET1, x + 0.3, bottom[1], x + DEG_W - 0.3, Y_AMP + AMP_RAIL[0] + 0.5)
    return {"n1": n1, "p1": p1, "p2": p2, "n2": n2}


# ---------------------------------------------------------------- capacitors
def capacitors(top):
    """Cdec at the bottom left, Cc and the gate filter capacitor above it.

    The gate filter capacitor is mirrored so that its top plate faces the
    amplifier and its bottom-plate strip faces Cc.
    """
    cdec_top, _, _ = draw_mim(top, 1.0, 1.5, CDEC, CDEC)
    cc_top, _, _ = draw_mim(top, 2.0, 66.0, CC_W, CC_L)
    cgate_x1 = 54.5
    mirrored = Place(top, cgate_x1, 0, mirror=True)
    draw_mim(mirrored, 0, 66.0, CGATE, CGATE)
    cgate_top = (cgate_x1 - CGATE + 0.195, 66.195, cgate_x1 - 0.195, 66.0 + CGATE - 0.195)
    cgate_strip = (cgate_x1 - CGATE - 1.4, 65.8, cgate_x1 - CGATE - 0.6, 66.0 + CGATE + 0.2)
    return {"cdec": cdec_top, "cc": cc_top, "cgate": cgate_top,
            "cgate strip": cgate_strip, "cc plate right": 2.0 + CC_W + 1.4}


# ---------------------------------------------------------------- routing
def route(top, res, mir, fol, amp, load, deg, caps):
    """Risers on met3 and tracks on met4 between the rows and the capacitors."""
    fsink = mir["fsink"]
    island = fol["island"]

    # VSS spine, joined to every rail and to the plates
    top.rect(MET3, SPINE[0], 0.3, SPINE[1], 64.0)
    for y0, y1 in (mir["rail"], (Y_FOLLOW + FOLLOW_RAIL[0], Y_FOLLOW + FOLLOW_RAIL[1]),
                   amp["rail"]):
        stack(top, SPINE[0], y0, SPINE[1], y1, MET1, MET3)
    stack(top, SPINE[0], 0.5, SPINE[1], 1.2, MET2, MET3)
    strip = caps["cgate strip"]
    top.rect(MET4, strip[0], 62.9, strip[2], strip[1] + 0.1)
    stack(top, strip[0], 62.9, strip[2], 63.9, MET3, MET4)
    top.rect(MET3, strip[0], 63.0, SPINE[0], 63.8)

    # VBIAS: Cdec plate down to the bottom track, riser past the feed
    # resistor and the follower sink to the follower's sources
    plate = caps["cdec"]
    top.rect(MET4, 20.0, VBIAS_TRACK[0], 40.0, plate[1] + 0.5)
    top.rect(MET4, 20.0, VBIAS_TRACK[0], 130.3, VBIAS_TRACK[1])
    vx, vw = 129.0, 2.0
    DRAWN["sink share"] = (fsink.x1 - vx) / fsink.width
    DRAWN["follower share"] = max(island.x1 - vx, vx - island.x0) / island.width
    riser(top, vx, VBIAS_TRACK[0], fol["source bar"][1], vw)
    land(top, vx, *VBIAS_TRACK, vw, VIA3)
    feed_top = res["feed"][2]
    stack(top, vx - vw / 2, feed_top[1] + 0.2, vx + vw / 2, feed_top[3] - 0.2, MET1, MET3)
    DRAWN["VBIAS via2 a bar"] = land(top, vx, *mir["bar"], vw)
    land(top, vx, *fol["source bar"], vw)

    # GATE and RDRAIN leave at the bottom edge
    feed_bottom = res["feed"][1]
    stack(top, 125.3, feed_bottom[1] + 0.2, 126.3, feed_bottom[3] - 0.2, MET1, MET3)
    top.rect(MET3, 125.3, 0.0, 126.3, feed_bottom[3] - 0.2)
    rd = res["units"][RD_UNIT]
    rx = rd[0] + UNIT_W / 2
    DRAWN["RDRAIN head"] = stack(top, rx - 0.5, rd[1][1] + 0.2, rx + 0.5, rd[1][3] - 0.2,
                                 MET1, MET3)
    riser(top, rx, 0.0, amp["rdrain link"][1])
    land(top, rx, *amp["rdrain link"])

    # VREF and VRD pads on the string's top heads
    for name, head, left in (("VREF", res["VREF"], res["VREF"][0] + 0.3),
                             ("VRD", rd[2], rd[0] + 0.2)):
        stack(top, left, head[1] + 0.15, left + 1.4, head[3] - 1.15, MET1, MET3)
        top.label(MET3, name, left + 0.7, head[1] + 0.5)

    # ref: from the string's end to the quad's A gates and the IREF native's drain
    head = res["ref"]
    fx = 243.3
    stack(top, fx - 0.5, head[1] + 0.2, fx + 0.5, head[3] - 0.2, MET1, MET3)
    riser(top, fx, head[1] + 0.2, amp["native low"][1])
    land(top, fx, *amp["ref link"])
    land(top, fx, *amp["native low"])

    # nbias: resistor junction up to the mirror gates, and on to the sinks
    junction = res["bias"][0][2]
    nx = junction[0] - 1.0
    stack(top, nx - 0.4, junction[1] + 0.2, nx + 0.4, junction[3] - 0.2, MET1, MET3)
    riser(top, nx, junction[1] + 0.2, mir["bottom strap"][1])
    land(top, nx, *mir["bottom strap"])
    riser(top, 160.0, mir["top strap"][0], amp["bottom strap"][1])
    land(top, 160.0, *mir["top strap"])
    land(top, 160.0, *amp["bottom strap"])

    # ngate: filter resistor end, Cgate plate, compensation natives, IREF native
    gx = res["gate"][0][0] + GATE_RW / 2
    head = res["gate"][0][2]
    strap = amp["native strap"]
    stack(top, gx - 0.3, head[1] + 0.2, gx + 0.3, head[3] - 0.2, MET1, MET3)
    riser(top, gx, head[1] + 0.2, strap[1])
    top.rect(MET4, caps["cgate"][2] - 4.0, strap[0], 253.4, strap[1])
    land(top, gx, *strap, via=VIA3)
    for x in (181.0, amp["iso"].lane[0] + 1.2):
        stack(top, x - 0.3, strap[0], x + 0.3, strap[1], MET2, MET4)

    # zero and comp: Cc bottom plate through xrz to the sinks and natives
    zero = draw_high_po(top, 28.0, 66.4, ZERO_W, ZERO_L)
    z_bottom, z_top = zero[1], zero[2]
    top.rect(MET3, caps["cc plate right"] - 0.2, 66.5, 29.0, 68.0)
    stack(top, 28.1, 66.6, 28.9, 67.9, MET1, MET3)
    stack(top, 28.1, COMP_TRACK[0] - 0.1, 28.9, z_top[3] - 0.1, MET1, MET2)
    top.rect(MET1, 28.1, z_top[1], 28.9, z_top[3])
    top.rect(MET2, 28.1, COMP_TRACK[0] - 0.1, 57.5, COMP_TRACK[1] + 0.1)
    stack(top, 56.7, COMP_TRACK[0] - 0.1, 57.5, COMP_TRACK[1] + 0.1, MET2, MET4)
    top.rect(MET4, 56.7, COMP_TRACK[0], 179.8, COMP_TRACK[1])
    for x, y0 in ((120.0, amp["comp bar"][0]), (179.5, amp["source low"][0])):
        riser(top, x, y0, COMP_TRACK[1])
        land(top, x, y0, y0 + 0.6)
        land(top, x, *COMP_TRACK, via=VIA3)
    top.rect(MET4, 169.7, COMPM_TRACK[0], 183.3, COMPM_TRACK[1])
    for x, y0 in ((170.0, amp["compm bar"][0]), (183.0, amp["source high"][0])):
        riser(top, x, y0, COMPM_TRACK[1])
        land(top, x, y0, y0 + 0.6)
        land(top, x, *COMPM_TRACK, via=VIA3)

    # first and mirror: quad and natives up to the loads
    for x, y0, y1 in ((228.0, amp["first bar"][0], load["first bar"][1]),
                      (189.5, amp["native high"][0], load["first bar"][1]),
                      (202.5, amp["mirror bar"][0], load["mirror bar"][1]),
                      (185.0, amp["native low"][0], load["mirror bar"][1])):
        riser(top, x, y0, y1)
        land(top, x, y0, y0 + 0.6)
        land(top, x, y1 - 0.6, y1)

    # tail and the degeneration heads
    tx = deg["n2"][0] + DEG_W / 2 + 0.3
    riser(top, tx, mir["bar"][0], deg["n2"][2][3] - 0.2)
    land(top, tx, *mir["bar"])
    stack(top, tx - 0.3, deg["n2"][2][1] + 0.2, tx + 0.3, deg["n2"][2][3] - 0.2, MET1, MET3)
    for name, bar_y in (("n1", amp["source low"]), ("p1", amp["source high"])):
        stripe = deg[name]
        x = stripe[0] + DEG_W / 2
        stack(top, x - 0.3, stripe[2][1] + 0.2, x + 0.3, stripe[2][3] - 0.2, MET1, MET3)
        riser(top, x, stripe[2][1] + 0.2, bar_y[1])
        land(top, x, *bar_y)

    # A: sink drains, follower gate, Cc plate and output drain on the top track
    ax = 72.0
    riser(top, ax, mir["bar"][0], A_TRACK[1])
    land(top, ax, *mir["bar"])
    lane = island.lane
    stub = (Y_FOLLOW + 4.0, Y_FOLLOW + 4.6)
    top.rect(MET2, ax - 0.3, stub[0], lane[1], stub[1])
    land(top, ax, *stub)
    land(top, ax, *A_TRACK, via=VIA3)
    cc = caps["cc"]
    top.rect(MET4, cc[0] + 0.3, cc[3] - 1.0, cc[2] - 0.3, A_TRACK[1])
    top.rect(MET4, cc[0] + 0.3, A_TRACK[0], 245.8, A_TRACK[1])
    ox = 245.5
    out_bar = load["mirror bar"]
    riser(top, ox, out_bar[0], A_TRACK[1])
    land(top, ox, *out_bar)
    land(top, ox, *A_TRACK, via=VIA3)

    # VAMP: bias resistor start up to the park gate
    start = res["bias"][-1]
    px = start[0] + BIAS_W / 2
    stack(top, px - 0.3, start[2][1] + 0.2, px + 0.3, start[2][3] - 0.2, MET1, MET3)
    riser(top, px, start[2][1] + 0.2, VAMP_TRACK[1])
    land(top, px, *VAMP_TRACK, via=VIA3)
    park = load["park strap"]
    kx = load["park"].lane[0] + 0.45
    riser(top, kx, park[0], VAMP_TRACK[1])
    land(top, kx, *park)
    land(top, kx, *VAMP_TRACK, via=VIA3)
    top.rect(MET4, px - 0.3, VAMP_TRACK[0], kx + 0.3, VAMP_TRACK[1])

    # ports
    top.label(MET4, "VBIAS", 90.0, sum(VBIAS_TRACK) / 2)
    top.label(MET3, "GATE", 125.8, 0.3)
    top.label(MET3, "RDRAIN", rx, 0.3)
    top.label(MET3, "VSS", sum(SPINE) / 2, 12.0)
    top.label(MET1, "VDD", load["x"][0] + 1.0, sum(load["rail"]) / 2)
    top.label(MET4, "A", 150.0, sum(A_TRACK) / 2)
    top.label(MET4, "VAMP", 150.0, sum(VAMP_TRACK) / 2)
    top.label(MET2, "VFOL", island.x0 + 10.0, sum(fol["drain bar"]) / 2)
    top.label(MET2, "IREF", amp["iso"].x1 + 0.7, sum(amp["source high"]) / 2)


# ---------------------------------------------------------------- hand counts
# resistor, stripe width, stripes in series, kit-model value at tt in ohm
RESISTORS = [("string unit", UNIT_W, 1, 973.3), ("bias", BIAS_W, BIAS_STRIPES, 76434.0),
             ("gate", GATE_RW, GATE_STRIPES, 49181.0), ("degeneration", DEG_W, 2, 4951.0),
             ("zero", ZERO_W, 1, 1329.0), ("feed", FEED_W, 1, 266.0)]


def head_counts():
    """Each resistor's head mcons and li, which the kit's model leaves out.

    Every string unit, RD as well, has the same two heads, so the 12:1 ratio
    keeps them.
    """
    for values in VALUES:
        parts = []
        for name, w, stripes, value in RESISTORS:
            ohm = stripes * high_po_head_count(w, values=values)
            parts.append(f"{name} {ohm:.1f} ({100 * ohm / value:.2f}%)")
        print(f"resistor heads ({values}): " + ", ".join(parts) + " ohm")


def plate_counts():
    for values in VALUES:
        print(f"MIM top plates ({values}): "
              + ", ".join(f"{name} {mim_plate_count(w, l, values) * 1e3:.1f}"
                          for name, w, l in (("Cdec", CDEC, CDEC), ("Cc", CC_W, CC_L),
                                             ("Cgate", CGATE, CGATE)))
              + " mohm of via3")


def report(width, height):
    print(f"pa_bias: {width:.1f} x {height:.1f} um, written to {OUTPUT}")
    head_counts()
    plate_counts()
    print_counts("follower gate", lambda v: fet_gate_count(40, NATIVE_W, NATIVE_L, v))
    print_counts("RD head to the RDRAIN pin", lambda v: {
        "stack": (CONTACT[v]["via1"] / DRAWN["RDRAIN head"][VIA1]
                  + CONTACT[v]["via2"] / DRAWN["RDRAIN head"][VIA2]),
        "stub": SHEET[v]["met3"] * (Y_RES + 0.2) / 0.6})


def density():
    check = Density("pa_bias", "bias currents at ff_cold")
    fol = FOLLOWER_MA
    check.wire("VBIAS riser", (MET3,), 2.0, fol, fol)
    check.vias("VBIAS via2, sink bar", VIA2, DRAWN["VBIAS via2 a bar"], fol)
    share = DRAWN["follower share"] * fol
    check.wire("follower source bar", (MET2,), SOURCE_HIGH[1] - SOURCE_HIGH[0], share, share)
    check.wire("follower drain bar", (MET2,), DRAIN_LOW[1] + 0.1 - DRAIN_LOW[0], fol, fol)
    check.vias("follower via1, a strip", VIA1, DRAWN["follower via1 a strip"], fol / 20)
    check.wire("follower strip", (MET1,), 0.32, fol / 20, fol / 20)
    share = DRAWN["sink share"] * fol
    check.wire("sink drain bar", (MET2,), DRAIN_LOW[1] + 0.1 - DRAIN_LOW[0], share, share)
    check.vias("sink via1, a strip", VIA1, DRAWN["fsink via1 a strip"], fol / 25)
    check.wire("RDRAIN riser", (MET3,), 0.6, RDRAIN_MA, RDRAIN_MA)
    check.vias("RDRAIN via1, RD head", VIA1, DRAWN["RDRAIN head"][VIA1], RDRAIN_MA)
    check.vias("RDRAIN via2, RD head", VIA2, DRAWN["RDRAIN head"][VIA2], RDRAIN_MA)
    check.vias("RDRAIN mcon, RD head", MCON,
               Sheet.count(MCON, 0, 0, UNIT_W - 0.16, 1.98), RDRAIN_MA)
    check.wire("IREF bar", (MET2,), SOURCE_HIGH[1] - SOURCE_HIGH[0], IREF_MA, IREF_MA)
    check.wire("VSS mirror rail", (MET1,), RAIL[1] - RAIL[0], VSS_MA, VSS_MA)
    check.wire("VSS spine", (MET3,), SPINE[1] - SPINE[0], VSS_MA, VSS_MA)
    check.wire("VDD rail", (MET1,), RAIL[1] - RAIL[0], VDD_MA, VDD_MA)
    return check.report()


def main():
    library = gdstk.Library("pa_bias", unit=1e-6, precision=1e-9)
    top = Sheet("pa_bias")
    caps = capacitors(top)
    res = resistor_row(top)
    mir = mirror_row(top)
    fol = follower(top)
    deg = degeneration(top)
    amp = amplifier_row(top)
    load = load_row(top)
    route(top, res, mir, fol, amp, load, deg, caps)

    library.add(top.cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    report(x1 - x0, y1 - y0)
    over = density()
    if over:
        sys.exit(f"pa_bias: {over} entries over half the tech LEF current density")


if __name__ == "__main__":
    main()
