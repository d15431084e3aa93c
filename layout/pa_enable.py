#!/usr/bin/env python3
# ------------------------------------------------------------------
# pa_enable.py  Layout of the enable block as GDS
# ------------------------------------------------------------------
import pathlib
import sys
from functools import partial

import gdstk

from devices import (CONTACT, HVI, LI, LICON, MCON, MET1, MET2, MET3, NSDM,
                     NWELL, PSDM, SHEET, TAP, VALUES, VIA1, VIA2, Density, Sheet,
                     draw_fet, fet_width, print_counts)

OUTPUT = pathlib.Path("build/gds/pa_enable.gds")

# ---------------------------------------------------------------- devices
# kind, fingers, finger width and gate length of each schematic device
DEVICES = {
    "shift_n":  ("nfet", 1, 2.0,  0.5),
    "shift_p":  ("pfet", 1, 0.42, 6.0),
    "inv1_n":   ("nfet", 1, 1.0,  0.5),
    "inv1_p":   ("pfet", 1, 2.0,  0.5),
    "inv2_n":   ("nfet", 2, 2.0,  0.5),
    "inv2_p":   ("pfet", 2, 4.0,  0.5),
    "clamp_a":  ("nfet", 1, 2.0,  0.5),
    "clamp_b":  ("nfet", 2, 5.0,  0.5),
    "clamp_i":  ("nfet", 2, 5.0,  0.5),
    "sw_fol":   ("pfet", 8, 10.0, 0.5),
    "sw_unit":  ("pfet", 2, 10.0, 0.5),
    "sw_amp":   ("pfet", 1, 10.0, 0.5),
}
RD_UNITS        = 12       # RD switch units; REF is one more of the same
UNIT_PITCH      = 2.9
NFET_GAP        = 1.3      # diffusion to diffusion, HVNTM spacing

# ---------------------------------------------------------------- floorplan
# The pfets stand on a row edge at y = 0 with their drains up, and the nfets
# hang mirrored from a row edge below with their drains down, so each pair's
# gate straps face each other across the two tap strips.
P_EDGE          = 0.0
N_EDGE          = -4.6
VDD_BAR         = (-2.5, -1.05)              # met1 over the n-tap
VSS_BAR         = (N_EDGE + 1.0, N_EDGE + 1.65)
N_TAP           = (-1.34, -1.05)
P_TAP           = (N_EDGE + 1.0, N_EDGE + 1.29)
WELL_BOTTOM     = -1.75
JOG             = (-2.6, -1.9)               # met2 between columns
P_STRAP         = (P_EDGE - 1.17, P_EDGE - 0.11)    # pfet ends sit 0.05 um further out
N_STRAP         = (N_EDGE + 0.06, N_EDGE + 1.12)
DRAIN_BAR       = (1.0, 2.0)                 # beyond the drain end
PORT_REACH      = (2.0, 4.0)
COLUMN_GAP      = 0.6      # column edge to its output riser
RISER_W         = 0.6
VRD_RISER       = 2.0

# ---------------------------------------------------------------- currents
RD_MA           = 0.6      # 12 x IREF through the RD switch
REF_MA          = 0.05
FOL_MA          = 0.5      # follower sink
AMP_MA          = 0.03     # bias resistor feed
BLOCK_MA        = RD_MA + REF_MA + FOL_MA + AMP_MA


class Fet:
    """A placed device, with its strips and lane in the top cell's x."""

    def __init__(self, top, cells, name, x0):
        kind, fingers, finger_w, gate_l = DEVICES[name]
        self.kind, self.finger_w = kind, finger_w
        self.width = fet_width(fingers, gate_l)
        self.x0 = x0
        if name not in cells:
            sheet = Sheet(f"enable_{name}")
            reach = VDD_BAR[0] + 0.1 if kind == "pfet" else -(VSS_BAR[1] - N_EDGE - 0.05)
            spans = draw_fet(sheet, 0, fingers, reach, finger_w + DRAIN_BAR[1],
                             finger_w=finger_w, gate_l=gate_l, kind=kind)
            cells[name] = (sheet.cell, spans)
        cell, (sources, drains, lane) = cells[name]
        if kind == "pfet":
            top.cell.add(gdstk.Reference(cell, (x0, P_EDGE)))
        else:
            top.cell.add(gdstk.Reference(cell, (x0, N_EDGE), x_reflection=True))
        self.sources = [(x0 + a, x0 + b) for a, b in sources]
        self.drains = [(x0 + a, x0 + b) for a, b in drains]
        self.lane = (x0 + lane[0], x0 + lane[1])

    def outer(self, span):
        """A y span beyond the drain end, given as distances from it."""
        if self.kind == "pfet":
            edge = P_EDGE + self.finger_w
            return edge + span[0], edge + span[1]
        edge = N_EDGE - self.finger_w
        return edge - span[1], edge - span[0]

    def drain_bar(self, top, drains=None, left=None, right=None):
        """met2 bar over the drain strips; returns it and its via1 a strip."""
        drains = self.drains if drains is None else drains
        y0, y1 = self.outer(DRAIN_BAR)
        x0 = self.x0 if left is None else left
        x1 = self.right() if right is None else right
        top.rect(MET2, x0, y0, x1, y1)
        vias = 0
        for d0, d1 in drains:
            vias = top.cuts(VIA1, d0 + 0.085, y0 + 0.1, d1 - 0.085, y1 - 0.1)
        return (x0, y0, x1, y1), vias

    def right(self):
        return self.x0 + self.width


# ---------------------------------------------------------------- pieces
def draw_tap(top, x0, x1, span, implant):
    top.rect(TAP, x0, span[0], x1, span[1])
    top.rect(implant, x0 - 0.125, span[0] - 0.125, x1 + 0.125, span[1] + 0.125)
    top.rect(LI, x0, span[0] + 0.06, x1, span[1] - 0.06)
    top.cuts(LICON, x0 + 0.12, span[0] + 0.06, x1 - 0.12, span[1] - 0.06)
    top.cuts(MCON, x0 + 0.12, span[0] + 0.06, x1 - 0.12, span[1] - 0.06)


def gate_trunk(top, lane):
    """met2 down a column's lanes, joining its pfet and nfet gates."""
    top.rect(MET2, lane[0], N_STRAP[0], lane[1], P_STRAP[1])


def riser(top, x, bars, jog_to):
    """met3 output of a column, onto its drain bars and the next gate."""
    lows = [bar[1] for bar in bars]
    highs = [bar[3] for bar in bars]
    top.rect(MET3, x, min(lows), x + RISER_W, max(highs))
    for bar in bars:
        top.cuts(VIA2, x + 0.05, bar[1] + 0.1, x + RISER_W - 0.05, bar[3] - 0.1)
    top.rect(MET2, x, JOG[0], jog_to, JOG[1])
    top.cuts(VIA2, x + 0.05, JOG[0] + 0.05, x + RISER_W - 0.05, JOG[1] - 0.05)


# ---------------------------------------------------------------- hand counts
def strip_contacts(fingers, finger_w, values, contact):
    """Contacts of a fet's drain and source strips, in ohm."""
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    licons = Sheet.fit(LICON, finger_w - 0.16)
    mcons = Sheet.fit(MCON, finger_w - 0.15)
    table = CONTACT[values]
    return {"drain contacts": table[contact] / licons / drains,
            "source contacts": table[contact] / licons / sources,
            "strip mcons": table["mcon"] / mcons * (1 / drains + 1 / sources)}


def bar_drops(loads, feed, ohm_um):
    """Drop in mV at each load on a bar fed at one point.

    Two loads on the same side of the feed share the bar up to the nearer
    of them.
    """
    drops = {}
    for name, (x, ma) in loads.items():
        side = [(abs(xq - feed), mq) for xq, mq in loads.values()
                if (xq - feed) * (x - feed) > 0]
        drops[name] = sum(mq * ohm_um * min(abs(x - feed), d) for d, mq in side)
    return drops


def matching_count(layout, values):
    """RD switch's drop above REF's from the wiring alone, in mV.

    VDD enters its bar at the block's left edge, and VRD leaves its bar at
    the centre, over REF's drain strip.
    """
    sheet, contact = SHEET[values], CONTACT[values]
    unit_ma = RD_MA / RD_UNITS
    rd = [name for name in layout["units"] if name != "ref"]
    loads = {name: (x, unit_ma) for name, x in layout["units"].items()}
    loads["fol"] = (layout["fol"], FOL_MA)
    loads["amp"] = (layout["amp"], AMP_MA)
    vdd = bar_drops(loads, layout["left"], sheet["met1"] / (VDD_BAR[1] - VDD_BAR[0]))
    vrd = bar_drops({name: loads[name] for name in rd}, layout["units"]["ref"],
                    sheet["met2"] / layout["vrd_bar"])
    riser_w, riser_l = layout["vrd_riser"]
    return {
        "VDD bar": sum(vdd[name] for name in rd) / len(rd) - vdd["ref"],
        "VRD bar": sum(vrd.values()) / len(rd),
        "RD via1": unit_ma * contact["via1"] / layout["rd_vias"],
        "VRD riser": RD_MA * sheet["met2"] * riser_l / riser_w,
        "REF strip": -REF_MA * sheet["met1"] * layout["ref_strip"] / 0.32,
    }


def main():
    library = gdstk.Library("pa_enable", unit=1e-6, precision=1e-9)
    top = Sheet("pa_enable")
    cells = {}
    left = -1.5

    # ------------------------------------------------------------ logic columns
    # level shifter, then the two 3.3 V inverters, each output on a met3 riser
    x = left + 2.5
    pairs = []
    for name in ("shift", "inv1", "inv2"):
        pfet = Fet(top, cells, f"{name}_p", x)
        nfet = Fet(top, cells, f"{name}_n", x)
        edge = max(pfet.right(), nfet.right()) + COLUMN_GAP
        bars = [pfet.drain_bar(top, right=edge + RISER_W)[0],
                nfet.drain_bar(top, right=edge + RISER_W)[0]]
        x = edge + RISER_W + 1.3
        riser(top, edge, bars, jog_to=x - 0.35)
        pairs.append((pfet, nfet))
    for pfet, _ in pairs[1:]:
        gate_trunk(top, pfet.lane)
    logic_right = edge + RISER_W

    # shifter gates: EN from the left edge, the pfet load tied to VSS
    shift_p, shift_n = pairs[0]
    top.rect(MET2, left, N_STRAP[0], shift_n.lane[1], N_STRAP[1])
    stub = (shift_p.x0 + 3.0, shift_p.x0 + 3.6)
    top.rect(MET2, stub[0], VSS_BAR[0] + 0.05, stub[1], P_STRAP[1])
    top.cuts(VIA1, stub[0] + 0.05, VSS_BAR[0] + 0.1, stub[1] - 0.05, VSS_BAR[1] - 0.1)

    # ------------------------------------------------------------ switch row
    # The REF unit stands at the centre of the RD units, so a gradient along
    # the row moves both switches' drops alike.
    fol = Fet(top, cells, "sw_fol", logic_right + 1.3)
    x = fol.right() + UNIT_PITCH - fet_width(2)
    units = []
    for k in range(RD_UNITS + 1):
        units.append(Fet(top, cells, "sw_unit", x))
        x += UNIT_PITCH
    ref = units.pop(RD_UNITS // 2)
    amp = Fet(top, cells, "sw_amp", x)
    switch_right = amp.right()
    top.rect(MET2, fol.lane[0], P_STRAP[0], switch_right, P_STRAP[1])

    # drains
    # VRD leaves its bar at the centre on met2, straight over REF's drain
    # strip, which rises on met1 to VREF with no via.
    fol_bar, fol_vias = fol.drain_bar(top)
    amp_bar, _ = amp.drain_bar(top)
    rd_drains = [fet.drains[0] for fet in units]
    vrd_bar, rd_vias = units[0].drain_bar(top, rd_drains, rd_drains[0][0], rd_drains[-1][1])
    d0, d1 = ref.drains[0]
    centre = (d0 + d1) / 2
    port_y = ref.outer(PORT_REACH)[1]
    top.rect(MET1, d0, vrd_bar[3], d1, port_y)
    top.rect(MET2, centre - VRD_RISER / 2, vrd_bar[1], centre + VRD_RISER / 2, port_y)

    # ------------------------------------------------------------ clamp row
    clamps = {}
    x = fol.x0
    for name in ("clamp_a", "clamp_b", "clamp_i"):
        clamps[name] = Fet(top, cells, name, x)
        x = clamps[name].right() + NFET_GAP
    top.rect(MET2, fol.lane[0], N_STRAP[0], clamps["clamp_i"].right(), N_STRAP[1])
    gate_trunk(top, fol.lane)
    clamp_bars = {name: fet.drain_bar(top)[0] for name, fet in clamps.items()}

    # ------------------------------------------------------------ wells and taps
    right = switch_right + 1.5
    top.rect(MET1, left, VDD_BAR[0], right, VDD_BAR[1])
    top.rect(MET1, left, VSS_BAR[0], right, VSS_BAR[1])
    well = (left + 0.4, WELL_BOTTOM, right - 0.4, P_EDGE + 11.0)
    top.rect(NWELL, *well)
    draw_tap(top, well[0] + 0.45, well[2] - 0.45, N_TAP, NSDM)
    draw_tap(top, left + 0.3, right - 0.3, P_TAP, PSDM)
    bottom = min(bar[1] for bar in clamp_bars.values()) - 0.5
    ceiling = port_y + 0.5
    top.rect(HVI, left, bottom, right, ceiling)

    # ------------------------------------------------------------ ports
    top.label(MET1, "VDD", left + 0.5, sum(VDD_BAR) / 2)
    top.label(MET1, "VSS", left + 0.5, sum(VSS_BAR) / 2)
    top.label(MET2, "EN", left + 0.5, sum(N_STRAP) / 2)
    top.label(MET2, "VRD", centre, port_y - 0.3)
    top.label(MET1, "VREF", centre, port_y - 0.3)
    ports = [("VFOL", fol_bar), ("VAMP", amp_bar), ("A", clamp_bars["clamp_a"]),
             ("VBIAS", clamp_bars["clamp_b"]), ("IREF", clamp_bars["clamp_i"])]
    for name, bar in ports:
        top.label(MET2, name, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)

    library.add(top.cell, *(cell for cell, _ in cells.values()))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"pa_enable: {right - left:.1f} x {ceiling - bottom:.1f} um, written to {OUTPUT}")

    # ------------------------------------------------------------ counts
    for title, name in (("RD and REF switch unit", "sw_unit"), ("follower switch", "sw_fol")):
        _, fingers, finger_w, _ = DEVICES[name]
        print_counts(title, partial(strip_contacts, fingers, finger_w, contact="pdiff"))
    layout = {
        "left": left,
        "units": {**{f"rd{k + 1}": fet.x0 + fet.width / 2 for k, fet in enumerate(units)},
                  "ref": centre},
        "fol": fol.x0 + fol.width / 2,
        "amp": amp.x0 + amp.width / 2,
        "vrd_bar": vrd_bar[3] - vrd_bar[1],
        "rd_vias": rd_vias,
        "vrd_riser": (VRD_RISER, port_y - vrd_bar[3]),
        "ref_strip": port_y - vrd_bar[3],
    }
    for values in VALUES:
        parts = matching_count(layout, values)
        error = sum(parts.values())
        print(f"RD drop above REF ({values}): "
              + ", ".join(f"{k} {v:.3f}" for k, v in parts.items())
              + f" mV, {error:.3f} mV in all, {100 * error / 600:.3f}% of the 0.6 V on RD")

    # ------------------------------------------------------------ current density
    unit_ma = RD_MA / RD_UNITS
    fol_ma = FOL_MA / len(fol.drains)
    mcons = Sheet.fit(MCON, DEVICES["sw_unit"][2] - 0.15)
    check = Density("pa_enable", f"{RD_MA} mA in RD and {FOL_MA} mA in the follower switch, DC")
    check.wire("VDD bar, block feed", (MET1,), VDD_BAR[1] - VDD_BAR[0], BLOCK_MA, BLOCK_MA)
    check.wire("VRD bar, a half", (MET2,), layout["vrd_bar"], RD_MA / 2, RD_MA / 2)
    check.wire("VRD riser", (MET2,), VRD_RISER, RD_MA, RD_MA)
    check.vias("RD unit drain via1", VIA1, rd_vias, unit_ma)
    check.wire("RD unit drain strip", (MET1,), 0.32, unit_ma, unit_ma)
    check.vias("RD unit drain mcon", MCON, mcons, unit_ma)
    check.wire("RD unit source strip", (MET1,), 0.32, unit_ma / 2, unit_ma / 2)
    check.wire("VFOL bar", (MET2,), fol_bar[3] - fol_bar[1], FOL_MA, FOL_MA)
    check.vias("follower drain via1", VIA1, fol_vias, fol_ma)
    check.wire("follower drain strip", (MET1,), 0.32, fol_ma, fol_ma)
    check.vias("follower drain mcon", MCON, mcons, fol_ma)
    check.wire("follower source strip", (MET1,), 0.32, fol_ma, fol_ma)
    over = check.report()
    if over:
        sys.exit(f"pa_enable: {over} entries over half the tech LEF current density")


if __name__ == "__main__":
    main()
