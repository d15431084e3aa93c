#!/usr/bin/env python3
# ------------------------------------------------------------------
# pa_feedback.py  Layout of the drain-gate Rf-Cf pair
# ------------------------------------------------------------------
import math
import pathlib
import sys

import gdstk

from devices import (CONTACT, MCON, MET1, MET2, MET3, MET4, MET5, SHEET, VIA1, VIA2,
                     VIA3, VIA4, Density, Sheet, draw_head_stack, draw_high_po,
                     draw_mim, draw_plate_strap, draw_substrate_tap, high_po_head_count,
                     mim_plate_count, mim_reactance, parallel, print_counts,
                     spread_count)

OUTPUT = pathlib.Path("build/gds/pa_feedback.gds")

# ---------------------------------------------------------------- devices
RF_W, RF_L      = 5.73, 15.5   # res_high_po stripe, 950 ohm at tt, one a half
RF_HEAD         = 2.08
RF              = 475.0
CF_SIDE         = 54.8         # cap_mim_m3_1, 6 pF a half

# ---------------------------------------------------------------- floorplan
# Heights in um from the bottom edge of the plates. The GATE strap runs
# along the bottom edge, which faces the core's gate bus, and the DRAIN
# strap along the top edge on met5, the layer on which it can later cross
# the bus.
PLATE_X         = 1.0          # inner plate edge from the centre line
GATE_STRAP      = (-6.6, -1.6)
RF_X            = PLATE_X + CF_SIDE / 2 - RF_W / 2
RF_BOTTOM       = CF_SIDE + 1.8
RF_TOP          = RF_BOTTOM + 2 * RF_HEAD + RF_L
DRAIN_STRAP     = (RF_TOP - 2.105, RF_TOP + 4.0)
PLATE_RIGHT     = PLATE_X + CF_SIDE + 1.4      # bottom plate met3 edge

# ---------------------------------------------------------------- rated currents
# Peak RF current through Rf from a linear AC run of the whole amplifier
# at 900 MHz: 3.5 mA at 13 dBm out (ss_hot) and 6.9 mA at the rated 5.5 dBm
# available (ss_cold), taken as 7 mA. Cf blocks DC, so every entry is rms.
RF_PEAK_13DBM_MA = 3.5
RF_PEAK_RATED_MA = 7.0

DRAWN = {}


# ---------------------------------------------------------------- cells
def half_cell():
    """One Rf stripe over one Cf plate, the inner plate edge at PLATE_X."""
    sheet = Sheet("feedback_half")
    top, strip, vias = draw_mim(sheet, PLATE_X, 0, CF_SIDE, CF_SIDE)
    DRAWN["plate via3 a half"] = vias

    # mid: lower head up to met4 and down onto the top plate
    _, lower, upper = draw_high_po(sheet, RF_X, RF_BOTTOM, RF_W, RF_L)
    mid = draw_head_stack(sheet, lower, (MET2, MET3, MET4))
    sheet.rect(MET4, lower[0], top[3] - 0.5, lower[2], lower[3])

    # DRAIN: upper head up to met5 under the strap
    drain = draw_head_stack(sheet, upper, (MET2, MET3, MET4))
    riser = (upper[0], DRAIN_STRAP[0], upper[2], DRAIN_STRAP[1])
    sheet.rect(MET4, *riser)
    drain.update(draw_head_stack(sheet, riser, (MET5,)))
    for via in (VIA1, VIA2, VIA3):
        DRAWN[via] = min(mid[via], drain[via])
    DRAWN[VIA4] = drain[VIA4]
    return sheet.cell, top, strip


# ---------------------------------------------------------------- hand counts
def wiring_count(values):
    """Rf and Cf wiring in series from DRAIN to GATE, in ohm.

    DRAIN is taken as fed at the centre of its strap and GATE as leaving
    the centre of its strap. The two halves are in parallel.
    """
    sheet, contact = SHEET[values], CONTACT[values]
    head_vias = (sum(contact[name] / DRAWN[via] for name, via in
                     (("via1", VIA1), ("via2", VIA2), ("via3", VIA3))) * 2
                 + contact["via4"] / DRAWN[VIA4])
    stack = parallel(sheet["met3"], sheet["met4"])
    drain_run = RF_X + RF_W / 2
    return {"Rf heads": high_po_head_count(RF_W, 2, values),
            "head vias": head_vias / 2,
            "DRAIN strap": sheet["met5"] * drain_run / (DRAIN_STRAP[1] - DRAIN_STRAP[0]) / 2,
            "plate via3": mim_plate_count(CF_SIDE, CF_SIDE, values) / 2,
            "plates": (spread_count(sheet["met4"], CF_SIDE, CF_SIDE)
                       + spread_count(sheet["met3"], CF_SIDE, CF_SIDE)) / 2,
            "GATE strap": spread_count(stack, CF_SIDE, GATE_STRAP[1] - GATE_STRAP[0]) / 2}


def density(peak_ma, condition):
    """RF current through each half's stripe, heads and plate.

    The vias carry rms current only, so it is held against the kit's
    average figure.
    """
    rms = peak_ma / math.sqrt(2)
    half = rms / 2
    check = Density("pa_feedback", f"{rms:.2f} mA rms through Rf {condition}, no DC")
    check.wire("DRAIN strap, a half", (MET5,), DRAIN_STRAP[1] - DRAIN_STRAP[0], 0, half)
    check.wire("Rf head", (MET1,), RF_W - 0.04, 0, half)
    check.vias("Rf head mcon, rms", MCON, Sheet.count(MCON, 0.08, 0.09, RF_W - 0.08, 2.07),
               half)
    for name, via in (("via1", VIA1), ("via2", VIA2), ("via3", VIA3), ("via4", VIA4)):
        check.vias(f"head {name}, rms", via, DRAWN[via], half)
    check.vias("plate via3, a half, rms", VIA3, DRAWN["plate via3 a half"], half)
    check.wire("GATE strap, a half", (MET3, MET4), GATE_STRAP[1] - GATE_STRAP[0], 0, half)
    return check.report()


# ---------------------------------------------------------------- top
def main():
    library = gdstk.Library("pa_feedback", unit=1e-6, precision=1e-9)
    top = Sheet("pa_feedback")
    half, plate_top, strip = half_cell()

    # halves mirrored about the centre line
    top.cell.add(gdstk.Reference(half))
    top.cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # mid: both top plates joined across the centre
    top.rect(MET4, -plate_top[0] - 1.0, plate_top[1], plate_top[0] + 1.0, plate_top[3])

    # GATE strap on met3 and met4, a drop to each bottom plate
    draw_plate_strap(top, GATE_STRAP, PLATE_X, PLATE_RIGHT, strip)

    # DRAIN strap on met5 across both stripes
    drain_edge = RF_X + RF_W - 0.02
    top.rect(MET5, -drain_edge, DRAIN_STRAP[0], drain_edge, DRAIN_STRAP[1])

    # substrate tap between the stripes
    draw_substrate_tap(top, -0.3, RF_BOTTOM, 0.3, RF_TOP)

    # ports
    top.label(MET5, "DRAIN", 0, (DRAIN_STRAP[0] + DRAIN_STRAP[1]) / 2)
    top.label(MET3, "GATE", 0, (GATE_STRAP[0] + GATE_STRAP[1]) / 2)
    top.label(MET1, "VSS", 0, (RF_BOTTOM + RF_TOP) / 2)

    library.add(top.cell, half)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)

    # report
    width = 2 * PLATE_RIGHT
    height = DRAIN_STRAP[1] - GATE_STRAP[0]
    print(f"pa_feedback: {width:.1f} x {height:.1f} um, written to {OUTPUT}")
    print(f"Cf: two plates of {CF_SIDE} um, {DRAWN['plate via3 a half']} via3 over each "
          f"top plate, {mim_reactance(CF_SIDE, CF_SIDE, 2):.2f} ohm at 900 MHz; Rf {RF:.0f} ohm of two stripes")
    print_counts("Rf and Cf wiring", wiring_count)
    density(RF_PEAK_13DBM_MA, "at 13 dBm out")
    over = density(RF_PEAK_RATED_MA, "at the rated drive")
    if over:
        sys.exit(f"pa_feedback: {over} entries over half the tech LEF current density")


if __name__ == "__main__":
    main()
