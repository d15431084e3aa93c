#!/usr/bin/env python3
# ------------------------------------------------------------------
# pipadrive.py  Layout of the macro: five leaves wired
# ------------------------------------------------------------------
import math
import pathlib
import sys

import gdstk

from devices import (CONTACT, MET1, MET2, MET3, MET4, MET5, SHEET, VIA2, VIA3, VIA4,
                     WIRES, Density, Sheet, parallel, print_counts, stack)

OUTPUT = pathlib.Path("build/gds/pipadrive.gds")
LEAVES = ["pa_core", "pa_input", "pa_feedback", "pa_bias", "pa_enable"]

# ---------------------------------------------------------------- floorplan
# The core sits at the origin as drawn. The feedback leaf stands on the gate
# bus's centre, and the input leaf above it feeds the bus through two runners
# either side of it, so both are fed symmetrically about the centre. The bias
# loop, mirrored, stands over the bus's right half with the enable block
# above it. VBIAS and RDRAIN run in a channel between the core and the leaves
# above it. The drain leaves both ends of the core and meets at the centre of
# the bottom edge, so the two halves of the drain bus carry equal current.
GATE_BUS        = (24.66, 33.0)      # core's met2 to met4 gate bus
CORE_TOP        = 35.0
CORE_END        = 266.25             # core's metal ends
VSS_STRAP       = (-35.77, -5.77)
REPLICA_VBIAS   = (-2.0, -1.0)       # met1 riser out of the core
REPLICA_RDRAIN  = (-0.105, 0.895)    # met3 riser out of the core

LEAF_BOTTOM     = 47.0               # lower edge of the leaves above the channel
INPUT_BOTTOM    = 138.0              # lower edge of the input leaf
BIAS_X          = 342.0              # mirror line of pa_bias: x = BIAS_X - x'
ENABLE_X        = 219.5              # pa_enable turned half round about here
ENABLE_Y        = 157.0
STRAP_DROP      = 6.6                # input and feedback GATE strap below their origin
FEEDBACK_DRAIN_END = 25.0            # inside the feedback's met5 DRAIN strap

VBIAS_RUN       = (36.5, 38.5)       # met1 along the channel
RDRAIN_RUN      = (42.5, 45.5)       # met2 along the channel
FEED_HALF       = (2.5, 8.5)         # feedback's feed beside the RDRAIN riser
RUNNER          = (59.0, 65.0)       # input's met3 and met4 runners down to the bus

DRAIN_PAD       = (1.0, 19.0)        # met3 and met4 beyond each end of the bus
RISER           = (270.0, 284.0)     # met5 down each side
BOTTOM          = (-52.0, -38.0)     # met5 drain strap along the bottom edge
VSS_COLUMN      = (288.0, 310.0)     # met3 and met4 down to the corner pins
VSS_RISER       = (276.0, 280.0)     # met2 up to the bias loop's VSS bar
RFIN_STRAP_TOP  = INPUT_BOTTOM + STRAP_DROP + 90.2
IREF_X          = (82.6, 84.6)       # met3 between the input leaf and the loop
VDD_X           = (121.0, 127.0)     # met5 down to the loop's load rail
A_DROP          = (248.0, 252.0)     # met5 onto the loop's A track, past VAMP's end
TOP_EDGE        = 237.0
PIN_DEPTH       = 2.0
DRAIN_PIN_W     = 24.0

# ---------------------------------------------------------------- rated currents
# DC supply current into the drain, the largest seen at any drive into any
# load (6 dBm into 6:1 at ff_cold, beyond the rating), split equally by the
# two ends of the core. The rms of a drain that swings between cut-off and
# twice its mean is at most sqrt(2) times the mean. The leaves' own bias
# currents at ff_cold, rounded up, return through the VSS riser.
BEYOND_MA       = 96.4
RMS_FACTOR      = math.sqrt(2)
RDRAIN_MA       = 0.61
LOOP_VSS_MA     = 1.0
ENABLE_MA       = 1.2
RD_OHM          = 973.3          # one string unit at tt
INPUT_RMS_MA    = 17.0           # into RFIN at the rated drive, ff_cold

DRAWN = {}


# ---------------------------------------------------------------- placement
def bias(x, y):
    """pa_bias's own coordinates in the macro's."""
    return BIAS_X - x, LEAF_BOTTOM + y


def enable(x, y):
    """pa_enable's own coordinates in the macro's."""
    return ENABLE_X - x, ENABLE_Y - y


def box(corner_a, corner_b):
    (xa, ya), (xb, yb) = corner_a, corner_b
    return min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb)


def core_side(top):
    """Gate feeds, the channel and the drain and VSS exits."""
    # feedback feed at the gate bus's centre, either side of the RDRAIN riser,
    # and the input's runners either side of the feedback leaf
    for sign in (1, -1):
        a, b = sorted((sign * FEED_HALF[0], sign * FEED_HALF[1]))
        c, d = sorted((sign * RUNNER[0], sign * RUNNER[1]))
        for layer in (MET3, MET4):
            top.rect(layer, a, GATE_BUS[1] - 3.0, b, LEAF_BOTTOM + 1.0)
            top.rect(layer, c, GATE_BUS[1] - 3.0, d, INPUT_BOTTOM + 1.0)

    # pa_bias GATE stub down into the bus
    gx0, _, gx1, _ = box(bias(125.3, 0), bias(126.3, 0))
    top.rect(MET3, gx0, GATE_BUS[1] - 3.0, gx1, LEAF_BOTTOM + 1.0)

    # RDRAIN: replica riser and the loop's riser joined on met2
    rx0, _, rx1, _ = box(bias(205.735, 0), bias(206.335, 0))
    top.rect(MET3, REPLICA_RDRAIN[0], CORE_TOP - 1.0, REPLICA_RDRAIN[1], RDRAIN_RUN[1])
    for layer in (MET1, MET2):
        top.rect(layer, REPLICA_RDRAIN[0] - 0.3, RDRAIN_RUN[0], rx1 + 0.7, RDRAIN_RUN[1])
    DRAWN["RDRAIN replica"] = stack(
        top, REPLICA_RDRAIN[0], RDRAIN_RUN[0], REPLICA_RDRAIN[1], RDRAIN_RUN[1],
        MET1, MET3)
    top.rect(MET3, rx0, RDRAIN_RUN[0], rx1, LEAF_BOTTOM + 1.0)
    DRAWN["RDRAIN loop"] = stack(
        top, rx0 - 0.7, RDRAIN_RUN[0], rx1 + 0.7, RDRAIN_RUN[1], MET1, MET3)
    DRAWN["RDRAIN run"] = rx1 + 0.7 - REPLICA_RDRAIN[0]

    # VBIAS: replica gate out along met1 to the loop's met4 track
    top.rect(MET1, REPLICA_VBIAS[0], CORE_TOP - 1.0, REPLICA_VBIAS[1], VBIAS_RUN[1])
    vx0, _, vx1, _ = box(bias(37.0, 0), bias(41.0, 0))
    top.rect(MET1, REPLICA_VBIAS[0], VBIAS_RUN[0], vx1, VBIAS_RUN[1])
    stack(top, vx0, VBIAS_RUN[0], vx1, VBIAS_RUN[1], MET1, MET4)
    top.rect(MET4, vx0, VBIAS_RUN[0], vx1, LEAF_BOTTOM + 2.2)
    DRAWN["VBIAS drop"] = (vx0, vx1)

    # drain: pads beyond each end, up to met5, down each side and along the bottom
    for sign in (1, -1):
        a, b = sorted((sign * CORE_END, sign * RISER[1]))
        for layer in (MET3, MET4):
            top.rect(layer, a, DRAIN_PAD[0], b, DRAIN_PAD[1])
        a, b = sorted((sign * (CORE_END + 1.5), sign * RISER[1]))
        c, d = sorted((sign * RISER[0], sign * RISER[1]))
        DRAWN["drain via3, an end"] = top.cuts(VIA3, a + 0.1, DRAIN_PAD[0] + 0.1, b - 0.1,
                                               DRAIN_PAD[1] - 0.1)
        top.rect(MET5, c, BOTTOM[0], d, DRAIN_PAD[1])
        DRAWN["drain via4, an end"] = top.cuts(VIA4, c + 0.32, DRAIN_PAD[0] + 0.32,
                                               d - 0.32, DRAIN_PAD[1] - 0.32)
    top.rect(MET5, -RISER[1], BOTTOM[0], RISER[1], BOTTOM[1])

    # VSS: the core's strap out under the risers and down to the corners
    for sign in (1, -1):
        a, b = sorted((sign * CORE_END, sign * VSS_COLUMN[1]))
        c, d = sorted((sign * VSS_COLUMN[0], sign * VSS_COLUMN[1]))
        for layer in (MET3, MET4):
            top.rect(layer, a, VSS_STRAP[0], b, VSS_STRAP[1])
            top.rect(layer, c, BOTTOM[0], d, VSS_STRAP[1])
        DRAWN["VSS via3, a side"] = top.cuts(VIA3, c + 0.1, BOTTOM[0] + 0.1, d - 0.1,
                                             VSS_STRAP[1] - 0.1)

    # VSS up to the loop's bar along its lower edge
    top.rect(MET2, VSS_RISER[0], VSS_STRAP[0] + 10.0, VSS_RISER[1], LEAF_BOTTOM + 1.2)
    DRAWN["VSS riser via2"] = stack(top, VSS_RISER[0], VSS_STRAP[0] + 10.0, VSS_RISER[1],
                                    VSS_STRAP[1] - 1.0, MET2, MET3)[VIA2]

    # feedback's drain to the left riser on met5, over the left runner
    drain_y = (LEAF_BOTTOM + STRAP_DROP + 74.16, LEAF_BOTTOM + STRAP_DROP + 80.26)
    top.rect(MET5, -RISER[1], drain_y[0], -FEEDBACK_DRAIN_END, drain_y[1])
    top.rect(MET5, -RISER[1], DRAIN_PAD[0], -RISER[0], drain_y[1])


def bias_side(top):
    """pa_enable onto the loop's pads and tracks, and the top edge's feeds."""
    below = enable(0, 14.5)[1]           # pa_enable's lower and upper edges
    above = enable(0, -12.1)[1]
    a_track = bias(0, 89.6)[1]           # the loop's met4 tracks along its top
    vamp_track = bias(0, 90.5)[1]

    # VREF: the reference switch's strip down, then on met5 to the string's head
    top.rect(MET1, *box(enable(43.845, 14.0), enable(44.165, 16.0)))
    x0, _, x1, _ = box(enable(43.0, 0), enable(45.0, 0))
    stack(top, x0, below - 3.1, x1, below - 0.9, MET1, MET5)
    a, b, c, d = box(bias(164.5, 19.6), bias(169.0, 22.4))
    stack(top, a, b, c, d, MET3, MET5)
    top.rect(MET5, x0, b, x1, below - 0.9)

    # VRD: the switch's riser across on met4, then on met5 to RD's head
    riser = box(enable(43.005, 11.0), enable(45.005, 14.0))
    DRAWN["VRD switch"] = stack(top, *riser, MET2, MET4)
    a, b, c, d = box(bias(200.0, 19.6), bias(204.77, 22.4))
    top.rect(MET4, a + 0.3, riser[1], riser[2], riser[3])
    DRAWN["VRD turn"] = stack(top, a + 0.3, riser[1], a + 4.3, riser[3], MET4, MET5)
    DRAWN["VRD head"] = stack(top, a, b, c, d, MET3, MET5)
    top.rect(MET5, a + 0.3, b, a + 4.3, riser[3])
    DRAWN["VRD runs"] = ((riser[2] - a, riser[3] - riser[1]), (riser[3] - b, 4.0))

    # VAMP: down on met3 onto the loop's met4 track
    port = box(enable(63.37, 11.0), enable(64.45, 12.0))
    stack(top, *port, MET2, MET3)
    top.rect(MET3, port[0], vamp_track, port[2], port[3])
    stack(top, port[0] - 0.25, vamp_track, port[2] + 0.25, vamp_track + 1.5, MET3, MET4)

    # VFOL: straight down on met5 to the follower's drain bar
    port = box(enable(18.03, 11.0), enable(24.64, 12.0))
    pad = (port[0], port[1] - 0.6, port[2], port[3] + 0.6)
    stack(top, *port, MET2, MET5, pads={MET4: pad, MET5: pad})
    bar = box(bias(141.0, 49.86), bias(147.0, 50.56))
    low = (bar[0], bar[1] - 0.6, bar[2], bar[3] + 0.6)
    stack(top, *bar, MET2, MET5, pads={MET3: (bar[0], bar[1] - 0.15, bar[2], bar[3] + 0.15),
                                       MET4: low, MET5: low})
    top.rect(MET5, bar[0] + 0.3, low[1], bar[2] - 0.3, pad[3])

    # A: up to met5, across and down onto the loop's met4 track past VAMP's end
    port = box(enable(18.03, -8.6), enable(19.11, -7.6))
    stack(top, *port, MET2, MET3)
    wide = (port[0], port[1] - 0.3, port[2] + 4.2, port[3] + 0.3)
    stack(top, *wide, MET3, MET4, pads={MET3: port})
    a_x = (wide[2] - 2.2, wide[2])
    stack(top, a_x[0], wide[1], a_x[1], wide[3], MET4, MET5)
    top.rect(MET5, a_x[0], wide[1] - 0.3, A_DROP[1], wide[3] + 0.3)
    top.rect(MET5, A_DROP[0], a_track + 2.0, A_DROP[1], wide[3] + 0.3)
    stack(top, A_DROP[0] - 0.5, a_track, A_DROP[1] + 0.5, a_track + 3.9, MET4, MET5)

    # VBIAS: up to met5 and along the top, down to the channel's drop
    port = box(enable(20.41, -11.6), enable(22.28, -10.6))
    pad = (port[0] - 0.3, port[1], port[2], above + 2.4)
    stack(top, *port, MET2, MET5, pads={MET4: pad, MET5: pad})
    vx0, vx1 = DRAWN["VBIAS drop"]
    top.rect(MET5, pad[0], above + 0.4, vx1, above + 2.4)
    top.rect(MET5, vx0, VBIAS_RUN[0], vx1, above + 2.4)
    top.cuts(VIA4, vx0 + 0.32, VBIAS_RUN[0] + 2.0, vx1 - 0.32, LEAF_BOTTOM - 1.0)

    # IREF: the enable clamp and the loop's mirror, out at the top edge
    port = box(enable(23.58, -11.6), enable(25.45, -10.6))
    run = (above + 4.9, above + 6.5)
    top.rect(MET2, port[0], port[1], port[2], run[1])
    stack(top, port[0], run[0], port[2], run[1], MET2, MET3)
    top.rect(MET3, IREF_X[0], run[0], port[2], run[1])
    stub = box(bias(252.275, 58.29), bias(255.96, 58.89))
    top.rect(MET3, IREF_X[0], stub[1] - 0.39, IREF_X[1], TOP_EDGE)
    top.rect(MET2, IREF_X[0], stub[1], stub[2], stub[3])
    stack(top, IREF_X[0], stub[1], IREF_X[1], stub[3], MET2, MET3,
          pads={MET3: (IREF_X[0], stub[1] - 0.39, IREF_X[1], stub[3] + 0.41)})

    # VDD: the enable rail's left end and the loop's load rail, out at the top edge
    rail = box(enable(65.95, -2.5), enable(65.95, -1.05))
    top.rect(MET1, rail[0] - 3.55, rail[1], rail[0] + 0.1, rail[3])
    stack(top, rail[0] - 3.55, rail[1], rail[0] - 1.05, rail[3], MET1, MET4)
    top.rect(MET4, VDD_X[0], rail[1] - 0.45, rail[0] - 1.05, rail[3] + 0.4)
    stack(top, VDD_X[0], rail[1] - 0.45, VDD_X[1], rail[3] + 0.4, MET4, MET5)
    load = box(bias(BIAS_X - VDD_X[0], 74.89), bias(BIAS_X - VDD_X[1], 76.07))
    thick = (load[0], load[1] - 0.7, load[2], load[3] + 0.5)
    stack(top, *load, MET1, MET5,
          pads={MET2: (load[0], load[1] + 0.06, load[2], load[3] - 0.2),
                MET3: thick, MET4: thick, MET5: thick})
    top.rect(MET5, VDD_X[0], thick[1], VDD_X[1], TOP_EDGE)

    # VSS: the enable rail's right end onto the loop's spine
    rail = box(enable(-1.5, -3.6), enable(-1.5, -2.95))
    top.rect(MET1, rail[0] - 0.1, rail[1], rail[0] + 2.5, rail[3])
    stack(top, rail[0] + 0.8, rail[1], rail[0] + 2.5, rail[3], MET1, MET2)
    stack(top, rail[0] + 0.5, rail[1] - 0.45, rail[0] + 2.5, rail[3] + 0.4, MET2, MET3,
          pads={MET2: (rail[0] + 0.8, rail[1], rail[0] + 2.5, rail[3])})
    spine = box(bias(64.0, 63.0), bias(62.4, 0))
    top.rect(MET3, rail[0] + 0.5, rail[1] - 0.45, spine[2], rail[3] + 0.4)
    top.rect(MET3, spine[0], spine[3], spine[2], rail[3] + 0.4)

    # EN: straight up to the top edge
    port = box(enable(-1.5, -4.54), enable(0.65, -3.48))
    stack(top, *port, MET2, MET3)
    top.rect(MET3, port[0] + 0.15, port[1], port[2] - 0.4, TOP_EDGE)
    DRAWN["EN"] = (port[0] + 0.15, port[2] - 0.4)

    # RFIN: the input strap up to the top edge
    for layer in (MET3, MET4):
        top.rect(layer, -10.0, RFIN_STRAP_TOP - 2.0, 10.0, TOP_EDGE)


# ---------------------------------------------------------------- hand counts
# via arrays in series with RD, each carrying RD's current
RD_VIAS = [("RDRAIN replica", VIA2), ("RDRAIN loop", VIA2), ("VRD switch", VIA2),
           ("VRD switch", VIA3), ("VRD turn", VIA4), ("VRD head", VIA4), ("VRD head", VIA3)]


def drain_count(values):
    """One half of the drain path from the bus's end to the DRAIN pin, in ohm."""
    sheet, contact = SHEET[values], CONTACT[values]
    width = RISER[1] - RISER[0]
    height = BOTTOM[1] - BOTTOM[0]
    return {"via3": contact["via3"] / DRAWN["drain via3, an end"],
            "via4": contact["via4"] / DRAWN["drain via4, an end"],
            "riser": sheet["met5"] * (DRAIN_PAD[0] - BOTTOM[1]) / width,
            "bottom strap": sheet["met5"] * RISER[1] / height}


def rd_count(values):
    """Wiring in series with RD, from the RD switch to the replica's drain."""
    sheet, contact = SHEET[values], CONTACT[values]
    vias = sum(contact[WIRES[via]] / DRAWN[part][via] for part, via in RD_VIAS)
    run = DRAWN["RDRAIN run"] / (RDRAIN_RUN[1] - RDRAIN_RUN[0])
    (across, wide), (down, narrow) = DRAWN["VRD runs"]
    return {"RDRAIN run": parallel(sheet["met1"], sheet["met2"]) * run,
            "VRD runs": sheet["met4"] * across / wide + sheet["met5"] * down / narrow,
            "vias": vias}


def report():
    print_counts("drain path, one half", drain_count)
    print_counts("wiring in series with RD", rd_count)
    for values in ("nominal", "high"):
        ohm = sum(rd_count(values).values())
        print(f"RD wiring ({values}): {ohm:.2f} ohm, {100 * ohm / RD_OHM:.2f}% of RD, "
              f"which moves Iq by as much")


def density(total_ma, condition):
    """Drain and VSS paths of the top cell at a DC supply current."""
    half = total_ma / 2
    check = Density("pipadrive", condition)
    pad = DRAIN_PAD[1] - DRAIN_PAD[0]
    check.wire("drain pad, an end", (MET3, MET4), pad, half, half * RMS_FACTOR)
    check.vias("drain via3, an end", VIA3, DRAWN["drain via3, an end"], half)
    check.vias("drain via4, an end", VIA4, DRAWN["drain via4, an end"], half)
    check.wire("drain riser", (MET5,), RISER[1] - RISER[0], half, half * RMS_FACTOR)
    check.wire("drain strap, a half", (MET5,), BOTTOM[1] - BOTTOM[0], half,
               half * RMS_FACTOR)
    check.wire("DRAIN pin", (MET5,), DRAIN_PIN_W, total_ma, total_ma * RMS_FACTOR)
    check.wire("VSS exit, a side", (MET3, MET4), VSS_STRAP[1] - VSS_STRAP[0], half, half)
    column = VSS_COLUMN[1] - VSS_COLUMN[0]
    check.wire("VSS column, a side", (MET3, MET4), column, half, half)
    check.vias("VSS via3, a side", VIA3, DRAWN["VSS via3, a side"], half / 2)
    check.wire("VSS pin, a side", (MET4,), column, half, half)
    return check.report()


def bias_density():
    """Bias and input wiring between the leaves at their ff_cold currents."""
    check = Density("pipadrive", "bias currents and the rated drive's input current "
                                 "at ff_cold")
    check.wire("RDRAIN run", (MET1, MET2), RDRAIN_RUN[1] - RDRAIN_RUN[0], RDRAIN_MA,
               RDRAIN_MA)
    for part, via in RD_VIAS:
        check.vias(f"{part} {WIRES[via]}", via, DRAWN[part][via], RDRAIN_MA)
    runner = INPUT_RMS_MA / 2
    check.wire("input runner, a side", (MET3, MET4), RUNNER[1] - RUNNER[0], 0, runner)
    check.wire("VSS riser", (MET2,), VSS_RISER[1] - VSS_RISER[0], LOOP_VSS_MA + ENABLE_MA,
               LOOP_VSS_MA + ENABLE_MA)
    check.vias("VSS riser via2", VIA2, DRAWN["VSS riser via2"], LOOP_VSS_MA + ENABLE_MA)
    return check.report()


def pins(top):
    """Ports on metal at the edge, each labelled at its centre."""
    # DRAIN at the bottom edge's centre
    top.rect(MET5, -DRAIN_PIN_W / 2, BOTTOM[0], DRAIN_PIN_W / 2, BOTTOM[0] + PIN_DEPTH)
    top.label(MET5, "DRAIN", 0.0, BOTTOM[0] + PIN_DEPTH / 2)
    for sign in (1, -1):
        a, b = sorted((sign * VSS_COLUMN[0], sign * VSS_COLUMN[1]))
        top.rect(MET4, a, BOTTOM[0], b, BOTTOM[0] + PIN_DEPTH)
        top.label(MET4, "VSS", (a + b) / 2, BOTTOM[0] + PIN_DEPTH / 2)

    # RFIN, IREF, VDD and EN at the top edge
    edge = (TOP_EDGE - PIN_DEPTH, TOP_EDGE)
    for name, layer, (a, b) in (("RFIN", MET4, (-10.0, 10.0)), ("IREF", MET3, IREF_X),
                                ("VDD", MET5, VDD_X), ("EN", MET3, DRAWN["EN"])):
        top.rect(layer, a, edge[0], b, edge[1])
        top.label(layer, name, (a + b) / 2, sum(edge) / 2)


def main():
    library = gdstk.Library("pipadrive", unit=1e-6, precision=1e-9)
    cells = {}
    for name in LEAVES:
        leaf = gdstk.read_gds(f"build/gds/{name}.gds")
        for cell in leaf.cells:
            if cell.name in cells:
                continue
            cells[cell.name] = cell
            library.add(cell)
    top = Sheet("pipadrive")

    mirror = dict(rotation=math.pi, x_reflection=True)
    top.cell.add(gdstk.Reference(cells["pa_core"]))
    top.cell.add(gdstk.Reference(cells["pa_input"], (0, INPUT_BOTTOM + STRAP_DROP)))
    top.cell.add(gdstk.Reference(cells["pa_feedback"], (0, LEAF_BOTTOM + STRAP_DROP)))
    top.cell.add(gdstk.Reference(cells["pa_bias"], (BIAS_X, LEAF_BOTTOM), **mirror))
    top.cell.add(gdstk.Reference(cells["pa_enable"], (ENABLE_X, ENABLE_Y),
                                 rotation=math.pi))

    core_side(top)
    bias_side(top)
    pins(top)

    library.add(top.cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"pipadrive: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {OUTPUT}")
    report()
    over = density(BEYOND_MA, f"{BEYOND_MA:.1f} mA DC at 6 dBm into 6:1, beyond the rating")
    over += bias_density()
    if over:
        sys.exit(f"pipadrive: {over} entries over half the tech LEF current density")


if __name__ == "__main__":
    main()
