#!/usr/bin/env python3
# ------------------------------------------------------------------
# pa_core.py  Layout of the ballasted array as GDS
# ------------------------------------------------------------------
import math
import pathlib
import sys

import gdstk

from devices import (CONTACT, CUTS, DIFF, HVI, LI, LICON, MCON, MET1, MET2, MET3,
                     MET4, MET5, PSDM, SHEET, TAP, VALUES, VIA1, VIA2, VIA3, VIA4,
                     Density, Sheet, draw_fet, draw_generic_po, draw_high_po,
                     fet_gate_count, fet_strip_count, fet_width, gate_ends,
                     generic_head, generic_head_count, parallel)

OUTPUT = pathlib.Path("build/gds/pa_core.gds")

# ---------------------------------------------------------------- devices
FINGER_W        = 5.0      # nfet_g5v0d10v5 finger width
GATE_L          = 0.5
PITCH           = GATE_L + 0.29
UNIT_FINGERS    = 25
REPLICA_FINGERS = 5
DUMMY_FINGERS   = 2

RG_W, RG_L      = 5.73, 2.58   # res_high_po stripe
RG_HEAD         = 2.08
RS_W, RS_L      = 5.6, 1.0     # res_generic_po stripe
RS_ROWS         = 4            # contact rows a head
RS_HEAD         = generic_head(RS_ROWS)
STRIPES         = 5

# ---------------------------------------------------------------- floorplan
# Heights in um from the bottom of the diffusion.
TAP_TOP         = (6.12, 6.41)
TAP_BOT         = (-1.41, -1.12)
RS_TOP          = -3.2
RS_BOTTOM       = RS_TOP - 2 * RS_HEAD - RS_L
SOURCE_BAR      = (RS_TOP - RS_HEAD - 0.1, -1.4)
GATE_ENDS       = gate_ends(FINGER_W)
UNIT_LANE       = 0.6      # gate lane width beside the unit cell
BUS_GAP         = 2.0      # met3 of the gate bus clear of the RDRAIN riser
RDRAIN_BAR      = (6.35, 6.85)
DRAIN_BUS       = (7.0, 13.0)
RG_BOTTOM       = DRAIN_BUS[1] + 7.0      # Rg kept clear of the drain bus
LANE_TOP        = RG_BOTTOM + 1.0
GATE_BUS        = (RG_BOTTOM + RG_HEAD + RG_L, RG_BOTTOM + 13.0)
TOP             = RG_BOTTOM + 15.0
STRAP           = (RS_BOTTOM + RS_HEAD - 30.1, RS_BOTTOM + RS_HEAD - 0.1)

COLUMN          = 32.0      # unit cell pitch along the row
DIFF_X          = 1.5       # diffusion inside its column
CELLS_HALF      = 8
CELL_CURRENT    = 3e-3

RG = 43.8                  # five stripes at RG_L, kit model at tt
RS_SHEET = 48.2            # res_generic_po body, kit model

# ---------------------------------------------------------------- rated currents
# DC supply current at the rated drive into 50 ohm at ff_cold, the highest
# at the rated drive into a 3:1 or 6:1 load at any phase (vswr bench, tt
# and ff_cold), and the highest seen at 6 dBm into 6:1, beyond the rating.
# The rms current of a drain that swings between cut-off and twice its
# mean is at most sqrt(2) times the mean.
RATED_MA        = 64.0
MISMATCH_MA     = 74.0
BEYOND_MA       = 96.4
RMS_FACTOR      = math.sqrt(2)

# via arrays as drawn, for the density check
DRAWN = {}


def draw_vss_lane(sheet, x0, x1):
    """met1 from both tap strips down onto the strap."""
    sheet.rect(MET1, x0, STRAP[1] - 1.8, x1, TAP_TOP[1] + 0.1)
    for tap in (TAP_TOP, TAP_BOT):
        sheet.cuts(MCON, x0 + 0.06, tap[0] + 0.06, x1 - 0.06, tap[1] - 0.06)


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
    return sheet.cuts(VIA2, x0 + 0.1, RS_BOTTOM + 0.15, x1 - 0.1, STRAP[1] - 0.15)


def draw_drain_tap(sheet, drains, y0, y1):
    """Drain strips onto a met2 bar and up to met3."""
    sheet.rect(MET2, drains[0][0], y0, drains[-1][1], y1)
    for d0, d1 in drains:
        vias = sheet.cuts(VIA1, d0 + 0.085, y0 + 0.1, d1 - 0.085, y1 - 0.1)
    return vias


# ---------------------------------------------------------------- cells
def unit_cell():
    sheet = Sheet("core_unit")
    sources, drains, lane = draw_fet(sheet, DIFF_X, UNIT_FINGERS,
                                     SOURCE_BAR[1] - 1.2, DRAIN_BUS[1], UNIT_LANE,
                                     lane_top=LANE_TOP)
    width = fet_width(UNIT_FINGERS)

    # gate: lane on met1 and met2 from both straps up to the bottom heads of Rg
    span, _, _ = draw_high_po(sheet, 0.6, RG_BOTTOM, RG_W, RG_L, STRIPES)
    sheet.rect(MET1, lane[0], RG_BOTTOM, lane[1], RG_BOTTOM + 2.105)
    sheet.rect(MET2, lane[0], GATE_ENDS[0]["strap"][1] - 0.5, lane[1], RG_BOTTOM + 2.0)
    sheet.cuts(VIA1, lane[0] + 0.06, GATE_ENDS[0]["strap"][1], lane[1] - 0.06,
               RG_BOTTOM + 1.9)
    top = RG_BOTTOM + RG_HEAD + RG_L
    sheet.cuts(VIA1, 0.7, top + 0.2, 0.6 + span - 0.1, top + 1.85)

    # drain up to the bus
    DRAWN["drain via1 a strip"] = draw_drain_tap(sheet, drains, *DRAIN_BUS)
    DRAWN["drain via2 a cell"] = sheet.cuts(
        VIA2, drains[0][0] + 0.1, DRAIN_BUS[0] + 0.2, drains[-1][1] - 0.1,
        DRAIN_BUS[0] + 2.0)

    # source through Rs onto the strap
    rs_span, _, _ = draw_generic_po(sheet, 0.6, RS_BOTTOM, RS_W, RS_L, RS_ROWS, STRIPES)
    draw_source_bar(sheet, sources, 0.6, rs_span)
    vss_x = max(DIFF_X + width, 0.6 + rs_span - 0.2) + 0.5
    vss = (vss_x, vss_x + 0.6)
    draw_vss_lane(sheet, *vss)
    DRAWN["source via2 a cell"] = draw_strap_drop(sheet, 0.62, vss[1])
    return sheet.cell, 0.6 + rs_span / 2


def replica_cell():
    """Replica at the centre of the row, centred on x = 0."""
    sheet = Sheet("core_replica")
    width = fet_width(REPLICA_FINGERS)
    x0 = -width / 2
    sources, drains, lane = draw_fet(sheet, x0, REPLICA_FINGERS,
                                     SOURCE_BAR[1] - 1.2, RDRAIN_BAR[1],
                                     lane_top=LANE_TOP)

    # gate from VBIAS through one Rg stripe
    rg_x = min(lane[0] - 0.13, -RG_W / 2)
    draw_high_po(sheet, rg_x, RG_BOTTOM, RG_W, RG_L)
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
    rs_span, _, _ = draw_generic_po(sheet, rs_x, RS_BOTTOM, RS_W, RS_L, RS_ROWS)
    draw_source_bar(sheet, sources, rs_x, rs_span)
    vss_x = max(x0 + width, rs_x + rs_span - 0.2) + 0.5
    vss = (vss_x, vss_x + 0.6)
    draw_vss_lane(sheet, *vss)
    draw_strap_drop(sheet, rs_x + 0.02, vss[1])

    right = max(rg_x + RG_W + 0.2, vss[1])
    pins = {"VBIAS": (MET1, rg_x + 1.5), "RDRAIN": (MET3, mid)}
    return sheet.cell, right, pins


def dummy_cell():
    """Edge dummy with every terminal on VSS."""
    sheet = Sheet("core_dummy")
    width = fet_width(DUMMY_FINGERS)
    draw_fet(sheet, DIFF_X, DUMMY_FINGERS, -0.06, FINGER_W + 0.06, lane_top=LANE_TOP)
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
    sheet = SHEET["nominal"]
    sheet_ohm = parallel(*(sheet[name] for name in ("met3", "met4", "met5")))
    drop, inner = 0.0, 0.0
    for k, x in enumerate(positions):
        carried = (len(positions) - k) * CELL_CURRENT
        drop += carried * sheet_ohm * (x - inner) / width
        inner = x
    return drop, sheet_ohm * positions[-1] / width


# ---------------------------------------------------------------- hand counts
def gate_count(values):
    """Unit cell's gate wiring in series with Rg, in ohm."""
    count = fet_gate_count(UNIT_FINGERS, FINGER_W, GATE_L, values)
    count["lane"] = (SHEET[values]["met1"] / 2 * (RG_BOTTOM - GATE_ENDS[0]["strap"][1])
                     / UNIT_LANE)
    return count


def source_count(values):
    """Unit cell's source path from the fingers to the strap, in ohm."""
    strips = UNIT_FINGERS // 2 + 1
    via1 = Sheet.fit(VIA1, 1.1 - 0.085)
    head, _ = generic_head_count(RS_W, RS_ROWS, values)
    count = {"body": RS_SHEET * RS_L / (STRIPES * RS_W), "heads": 2 * head / STRIPES}
    count.update(fet_strip_count(UNIT_FINGERS, FINGER_W, values))
    count["strip met1"] = SHEET[values]["met1"] * (FINGER_W / 2 + 2.0) / 0.32 / strips
    count["strip via1"] = CONTACT[values]["via1"] / via1 / strips
    return count


def gate_bus_count(length):
    """Gate bus end to end, and in series with the array fed at its centre."""
    width = GATE_BUS[1] - GATE_BUS[0]
    sheet = parallel(*(SHEET["nominal"][name] for name in ("met2", "met3", "met4")))
    end_to_end = sheet * length / width
    return end_to_end, end_to_end / 2 / 3


def report(edge):
    for values in VALUES:
        gate = gate_count(values)
        wiring = sum(gate.values())
        print(f"unit gate ({values}): Rg {RG:.1f} ohm plus "
              + ", ".join(f"{k} {v:.2f}" for k, v in gate.items())
              + f" ohm, {wiring:.2f} ohm of wiring ({100 * wiring / RG:.1f}% of Rg), "
              f"{RG + wiring:.1f} ohm in all")
    for values in VALUES:
        source = source_count(values)
        print(f"unit source ({values}): "
              + ", ".join(f"{k} {v:.2f}" for k, v in source.items())
              + f" ohm, {sum(source.values()):.2f} ohm in all")
    head, cuts = generic_head_count(RS_W, RS_ROWS)
    body_stripe = RS_SHEET * RS_L / RS_W
    print(f"Rs heads: {cuts} contacts, {head:.2f} ohm a head on a {body_stripe:.1f} ohm "
          f"stripe ({100 * 2 * head / body_stripe:.0f}% of the body for both heads)")
    end_to_end, centre = gate_bus_count(2 * edge)
    print(f"gate bus: met2+met3+met4, {end_to_end:.2f} ohm end to end, "
          f"{centre:.2f} ohm in series with the array fed at the centre")


def density(total_ma, condition):
    """Drain and source paths at a DC supply current shared by the cells.

    The drain leaves at both ends of its bus, so each half carries the
    current of eight cells. Within a cell the drain strips share the cell's
    current, and each strip's met1 carries it all at its top.
    """
    cell = total_ma / (2 * CELLS_HALF)
    half = total_ma / 2
    strips = UNIT_FINGERS // 2 + 1
    strip = cell / strips
    bus = DRAIN_BUS[1] - DRAIN_BUS[0]
    check = Density("pa_core", condition)
    check.wire("drain bus, a half", (MET3, MET4), bus, half, half * RMS_FACTOR)
    check.vias("drain via3, a cell", VIA3, DRAWN["drain via3 a cell"], cell)
    check.vias("drain via2, a cell", VIA2, DRAWN["drain via2 a cell"], cell)
    check.vias("drain via1, a strip", VIA1, DRAWN["drain via1 a strip"], strip)
    check.wire("drain strip", (MET1,), 0.32, strip, strip * RMS_FACTOR)
    check.vias("drain mcon, a strip", MCON, Sheet.fit(MCON, FINGER_W - 0.06), strip)
    check.wire("VSS strap, a half", (MET3, MET4, MET5), STRAP[1] - STRAP[0],
               half, half * RMS_FACTOR)
    check.vias("VSS via4, a cell", VIA4, DRAWN["strap via4 a cell"], cell)
    check.vias("VSS via3, a cell", VIA3, DRAWN["strap via3 a cell"], cell)
    check.vias("source via2, a cell", VIA2, DRAWN["source via2 a cell"], cell)
    check.vias("source via1, a strip", VIA1, Sheet.fit(VIA1, 1.1 - 0.085), strip)
    check.wire("source strip", (MET1,), 0.32, strip, strip * RMS_FACTOR)
    return check.report()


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
        top.cuts(LICON, -edge + 0.12, y0 + 0.06, edge - 0.12, y1 - 0.06)
    top.rect(HVI, -edge - 0.185, TAP_BOT[0] - 0.185, edge + 0.185,
             TAP_TOP[1] + 0.185)

    # drain bus on met3 and met4
    for layer in (MET3, MET4):
        top.rect(layer, -edge, DRAIN_BUS[0], edge, DRAIN_BUS[1])
    drain_mid = DIFF_X + fet_width(UNIT_FINGERS) / 2
    for k in range(CELLS_HALF):
        for sign in (1, -1):
            x = sign * (start + k * COLUMN + drain_mid)
            DRAWN["drain via3 a cell"] = top.cuts(VIA3, x - 9.0, DRAIN_BUS[0] + 0.2,
                                                  x + 9.0, DRAIN_BUS[1] - 0.2)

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
        DRAWN["strap via3 a cell"] = top.cuts(VIA3, x - 2.5, STRAP[0] + 1.0,
                                              x + 2.5, STRAP[1] - 4.0)
        DRAWN["strap via4 a cell"] = top.cuts(VIA4, x - 2.5, STRAP[0] + 1.0,
                                              x + 2.5, STRAP[1] - 4.0)

    # ports
    # The drain leaves at both ends of its bus, so neither half carries
    # more than eight cells' current.
    for sign in (1, -1):
        top.label(MET3, "DRAIN", sign * (edge - 1.0), (DRAIN_BUS[0] + DRAIN_BUS[1]) / 2)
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
    over = density(RATED_MA, f"{RATED_MA:.0f} mA DC at the rated drive, ff_cold")
    over += density(MISMATCH_MA, f"{MISMATCH_MA:.0f} mA DC at the rated drive into 3:1 or 6:1")
    density(BEYOND_MA, f"{BEYOND_MA:.1f} mA DC at 6 dBm into 6:1, beyond the rating, stated")
    if over:
        sys.exit(f"pa_core: {over} entries over half the tech LEF current density")


if __name__ == "__main__":
    main()
