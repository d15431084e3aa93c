#!/usr/bin/env python3
# ------------------------------------------------------------------
# pa_input.py  Layout of the input resistor and coupling capacitor
# ------------------------------------------------------------------
import math
import pathlib
import sys

import gdstk

from devices import (CONTACT, MCON, MET1, MET2, MET3, MET4, SHEET, VIA1, VIA2, VIA3,
                     Density, Sheet, draw_head_stack, draw_high_po, draw_mim,
                     draw_plate_strap, draw_substrate_tap, high_po_head_count,
                     mim_plate_count, mim_reactance, parallel, print_counts,
                     spread_count)

OUTPUT = pathlib.Path("build/gds/pa_input.gds")

# ---------------------------------------------------------------- devices
RIN_W, RIN_L    = 5.73, 1.04   # res_high_po stripe, 6.93 ohm for 19 at tt
RIN_STRIPES     = 19
RIN_HEAD        = 2.08
CIN_SIDE        = 79.2         # cap_mim_m3_1 half, 12.5 pF

# ---------------------------------------------------------------- floorplan
# Heights in um from the bottom edge of the plates. The GATE strap runs
# along the bottom edge, which faces the core's gate bus.
PLATE_X         = 1.0          # inner plate edge from the centre line
GATE_STRAP      = (-6.6, -1.6)
RIN_BOTTOM      = CIN_SIDE + 1.8
RIN_TOP         = RIN_BOTTOM + 2 * RIN_HEAD + RIN_L
RFIN_STRAP      = (RIN_TOP - 2.105, RIN_TOP + 4.0)
PLATE_RIGHT     = PLATE_X + CIN_SIDE + 1.4     # bottom plate met3 edge

# ---------------------------------------------------------------- rated currents
# Peak RF current into RFIN from a linear AC run of the whole amplifier at
# 900 MHz, scaled to 13 dBm out (worst at ff_hot) and to the rated 5.5 dBm
# available (ff_cold). Cin blocks DC, so every entry is rms.
INPUT_PEAK_13DBM_MA = 13.2
INPUT_PEAK_RATED_MA = 24.1

DRAWN = {}


# ---------------------------------------------------------------- cells
def half_cell():
    """One Cin half, its inner edge at PLATE_X."""
    sheet = Sheet("input_cin")
    top, strip, vias = draw_mim(sheet, PLATE_X, 0, CIN_SIDE, CIN_SIDE)
    DRAWN["plate via3 a half"] = vias
    return sheet.cell, top, strip


# ---------------------------------------------------------------- hand counts
def wiring_count(values):
    """Rin and Cin wiring in series from RFIN to GATE, in ohm.

    RFIN is taken as fed at the centre of its strap, and GATE as leaving
    the centre of its strap, so each strap is two halves in parallel.
    """
    sheet, contact = SHEET[values], CONTACT[values]
    half_row = DRAWN["rin span"] / 2
    stack = parallel(sheet["met3"], sheet["met4"])
    head_vias = sum(contact[name] / DRAWN[f"{name} a head"] for name in ("via1", "via2", "via3"))
    plate = CIN_SIDE
    gate_half = spread_count(stack, plate, GATE_STRAP[1] - GATE_STRAP[0])
    return {"Rin heads": high_po_head_count(RIN_W, RIN_STRIPES, values),
            "head vias": 2 * head_vias,
            "RFIN strap": spread_count(stack, half_row, RFIN_STRAP[1] - RFIN_STRAP[0]) / 2,
            "plate via3": mim_plate_count(plate, plate, values) / 2,
            "plates": (spread_count(sheet["met4"], plate, plate)
                       + spread_count(sheet["met3"], plate, plate)) / 2,
            "GATE strap": gate_half / 2}


def density(peak_ma, condition):
    """RF current through every path of the leaf.

    Each stripe carries a seventeenth of the input current and each plate
    half of it. The vias carry rms current only, so it is held against the
    kit's average figure.
    """
    rms = peak_ma / math.sqrt(2)
    check = Density("pa_input", f"{rms:.1f} mA rms into RFIN {condition}, no DC")
    stripe = rms / RIN_STRIPES
    half = rms / 2
    check.wire("RFIN strap, a half", (MET3, MET4), RFIN_STRAP[1] - RFIN_STRAP[0], 0, half)
    check.wire("Rin head", (MET1,), RIN_W - 0.04, 0, stripe)
    check.vias("Rin head mcon, a stripe, rms", MCON, DRAWN["mcon a stripe"], stripe)
    for name, layer in (("via1", VIA1), ("via2", VIA2), ("via3", VIA3)):
        check.vias(f"head {name}, a stripe, rms", layer,
                   DRAWN[f"{name} a head"] // RIN_STRIPES, stripe)
    check.vias("plate via3, a half, rms", VIA3, DRAWN["plate via3 a half"], half)
    check.wire("GATE strap, a half", (MET3, MET4), GATE_STRAP[1] - GATE_STRAP[0], 0, half)
    return check.report()


# ---------------------------------------------------------------- top
def main():
    library = gdstk.Library("pa_input", unit=1e-6, precision=1e-9)
    top = Sheet("pa_input")
    half, plate_top, strip = half_cell()

    # Cin halves, mirrored about the centre line
    top.cell.add(gdstk.Reference(half))
    top.cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # GATE strap on met3 and met4, a drop to each bottom plate
    draw_plate_strap(top, GATE_STRAP, PLATE_X, PLATE_RIGHT, strip)

    # Rin, seventeen stripes centred on the line
    span = RIN_STRIPES * RIN_W + (RIN_STRIPES - 1) * 0.48
    DRAWN["rin span"] = span
    _, lower, upper = draw_high_po(top, -span / 2, RIN_BOTTOM, RIN_W, RIN_L, RIN_STRIPES)
    DRAWN["mcon a stripe"] = Sheet.count(MCON, 0.08, 0.09, RIN_W - 0.08, 2.07)

    # rin: lower heads up to met4 and down onto both top plates
    rin = draw_head_stack(top, lower, (MET2, MET3, MET4))
    top.rect(MET4, -plate_top[2], plate_top[3] - 0.5, plate_top[2], lower[3])

    # RFIN: upper heads up to a met3 and met4 strap
    rfin = draw_head_stack(top, upper, (MET2, MET3))
    top.rect(MET3, upper[0], RFIN_STRAP[0], upper[2], RFIN_STRAP[1])
    top.rect(MET4, upper[0], RFIN_STRAP[0], upper[2], RFIN_STRAP[1])
    rfin[VIA3] = top.cuts(VIA3, upper[0] + 0.1, RFIN_STRAP[0] + 0.1, upper[2] - 0.1,
                          RFIN_STRAP[1] - 0.1)
    for name, layer in (("via1", VIA1), ("via2", VIA2), ("via3", VIA3)):
        DRAWN[f"{name} a head"] = min(rin[layer], rfin[layer])

    # substrate tap beside the stripes
    tap_x = span / 2 + 1.5
    draw_substrate_tap(top, tap_x, RIN_BOTTOM, tap_x + 0.6, RIN_TOP)

    # ports
    top.label(MET4, "RFIN", 0, RFIN_STRAP[1] - 1.0)
    top.label(MET3, "GATE", 0, (GATE_STRAP[0] + GATE_STRAP[1]) / 2)
    top.label(MET1, "VSS", tap_x + 0.3, (RIN_BOTTOM + RIN_TOP) / 2)

    library.add(top.cell, half)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)

    # report
    width = 2 * PLATE_RIGHT
    height = RFIN_STRAP[1] - GATE_STRAP[0]
    print(f"pa_input: {width:.1f} x {height:.1f} um, written to {OUTPUT}")
    print(f"Cin: two plates of {CIN_SIDE} um, {DRAWN['plate via3 a half']} via3 over each "
          f"top plate, {mim_reactance(CIN_SIDE, CIN_SIDE, 2):.2f} ohm at 900 MHz")
    print_counts("Rin and Cin wiring", wiring_count)
    density(INPUT_PEAK_13DBM_MA, "at 13 dBm out")
    over = density(INPUT_PEAK_RATED_MA, "at the rated drive, ff_cold")
    if over:
        sys.exit(f"pa_input: {over} entries over half the tech LEF current density")


if __name__ == "__main__":
    main()
