# ------------------------------------------------------------------
# devices.py  Layers and device drawings shared by the layout scripts
# ------------------------------------------------------------------
import math
import os
import pathlib
import re

import gdstk

GRID = 0.005

# ---------------------------------------------------------------- layers
DIFF            = (65, 20)
TAP             = (65, 44)
NWELL           = (64, 20)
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
CAPM            = (89, 44)
NSDM            = (93, 44)
PSDM            = (94, 20)
NPC             = (95, 20)
HVNTM           = (125, 20)
NATIVE          = (125, 44)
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

# ---------------------------------------------------------------- wiring resistance
# Sheet resistance in ohm/sq and contact resistance in ohm a cut, from the
# ngspice extraction style of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech:
# its lrhc variant (low), the default (nominal) and its hrhc variant (high).
# Magic extracts with the nominal values at every corner.
SHEET = {
    "low":     {"poly": 42.2, "li": 10.5, "met1": 0.105, "met2": 0.105,
                "met3": 0.038, "met4": 0.038, "met5": 0.021},
    "nominal": {"poly": 48.2, "li": 12.8, "met1": 0.125, "met2": 0.125,
                "met3": 0.047, "met4": 0.047, "met5": 0.029},
    "high":    {"poly": 55.8, "li": 17.0, "met1": 0.145, "met2": 0.145,
                "met3": 0.056, "met4": 0.056, "met5": 0.036},
}
CONTACT = {
    "low":     {"poly": 52.0, "diff": 95.0, "pdiff": 345.0, "mcon": 1.6,
                "via1": 2.0, "via2": 0.5, "via3": 0.5, "via4": 0.012},
    "nominal": {"poly": 152.0, "diff": 185.0, "pdiff": 585.0, "mcon": 9.3,
                "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38},
    "high":    {"poly": 252.0, "diff": 280.0, "pdiff": 840.0, "mcon": 23.0,
                "via1": 15.0, "via2": 8.0, "via3": 8.0, "via4": 0.891},
}
VALUES = ("low", "nominal", "high")


def snap(value):
    return round(value / GRID) * GRID


def parallel(*values):
    return 1 / sum(1 / v for v in values)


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
        """Fill a box with as many cuts as fit, centred; returns the count."""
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
        return nx * ny

    @staticmethod
    def fit(layer, length):
        """Cuts that cuts() places along one side of a box."""
        size, space = CUTS[layer]
        return int((length - size) / (size + space) + 1e-6) + 1

    @staticmethod
    def count(layer, x0, y0, x1, y1):
        """Cuts that cuts() places in a box."""
        return Sheet.fit(layer, x1 - x0) * Sheet.fit(layer, y1 - y0)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)),
                                  layer=layer[0], texttype=LABEL[layer]))


# ---------------------------------------------------------------- transistor
SD_W = 0.29     # contacted source or drain strip


def fet_width(fingers, gate_l=0.5):
    return fingers * (gate_l + SD_W) + SD_W


def gate_ends(finger_w, kind="nfet"):
    """Default geometry of both finger ends of a fet.

    The drain strips cross the top end, so it has one contact row and a
    narrow strap to keep gate-drain capacitance down; the bottom end,
    crossed by the source strips, has two rows. Per end: li bar, mcon rows
    of the pads, NPC and met2 strap, and the poly contact rows.
    A pfet's ends sit 0.05 um further out, because a poly contact must be
    0.235 um from P+ diffusion (licon.9).
    """
    shift = 0.05 if kind == "pfet" else 0.0
    top = {"li": (finger_w + 0.19, finger_w + 0.44), "mcon": (finger_w + 0.19,),
           "npc": (finger_w + 0.09, finger_w + 0.46),
           "strap": (finger_w + 0.05, finger_w + 0.55), "rows": (finger_w + 0.19,)}
    bottom = {"li": (-0.75, -0.19), "mcon": (-0.36, -0.75),
              "npc": (-0.80, -0.09), "strap": (-1.12, -0.06), "rows": (-0.36, -0.70)}
    if shift:
        top = {k: tuple(v + shift for v in values) for k, values in top.items()}
        bottom = {k: tuple(v - shift for v in values) for k, values in bottom.items()}
    return top, bottom


def draw_fet(sheet, x0, fingers, source_to, drain_to, lane_width=0.4,
             finger_w=5.0, gate_l=0.5, kind="nfet", lane_top=None):
    """Thick-oxide fet with shared strips, gates strapped at both ends.

    kind is "nfet" (nfet_g5v0d10v5), "native" (nfet_05v0_nvt) or "pfet"
    (pfet_g5v0d10v5, whose n-well and tap the caller draws). Source strips
    run down to source_to and drain strips up to drain_to. Every finger is
    contacted at both ends, and each end's li bar is tapped by met1 pads
    between the strips that cross it, which rise on via1 to a met2 strap.
    The gate lane, met1 and met2 left of the diffusion, joins both straps
    and runs on met1 up to lane_top. Returns the x spans of the source
    strips, the drain strips and the gate lane.
    """
    pitch = gate_l + SD_W
    width = fet_width(fingers, gate_l)
    ends = gate_ends(finger_w, kind)
    top_end, bottom_end = ends
    if lane_top is None:
        lane_top = top_end["strap"][1]
    sheet.rect(DIFF, x0, 0, x0 + width, finger_w)
    implant = PSDM if kind == "pfet" else NSDM
    sheet.rect(implant, x0 - 0.125, -0.125, x0 + width + 0.125, finger_w + 0.125)
    if kind != "pfet":
        sheet.rect(HVNTM, x0 - 0.185, -0.185, x0 + width + 0.185, finger_w + 0.185)
    lane = (x0 - 0.35 - lane_width, x0 - 0.35)

    # gate fingers, contacts at each end
    gates = [x0 + j * pitch + SD_W for j in range(fingers)]
    contact_x = (gate_l - 0.17) / 2
    for gx in gates:
        sheet.rect(POLY, gx, bottom_end["rows"][-1] - 0.08, gx + gate_l,
                   top_end["rows"][0] + 0.25)
        for y in top_end["rows"] + bottom_end["rows"]:
            sheet.rect(LICON, gx + contact_x, y, gx + contact_x + 0.17, y + 0.17)
        if kind == "native":
            sheet.rect(NATIVE, gx - 0.18, -0.18, gx + gate_l + 0.18, finger_w + 0.18)
    last = gates[-1] + gate_l - 0.165
    for end in ends:
        sheet.rect(NPC, gates[0] + 0.065, end["npc"][0], last + 0.1, end["npc"][1])
        sheet.rect(LI, x0 - 0.8, end["li"][0], x0 + width - 0.06, end["li"][1])
        for y in end["mcon"]:
            sheet.rect(MCON, x0 - 0.64, y, x0 - 0.47, y + 0.17)

    # source and drain strips
    # Each strip stops 0.17 um short of the gate pads at the end it does
    # not leave from, or less where the strip's mcon column reaches further
    # (a finger longer than 5 um) and needs its 0.03 um of met1. The licon
    # column keeps 0.08 um of li at its ends (li.5), which a 2 um finger
    # would otherwise lose.
    size, space = CUTS[MCON]
    column = Sheet.fit(MCON, finger_w - 0.06)
    first_mcon = snap(0.03 + (finger_w - 0.06 - (column - 1) * (size + space) - size) / 2)
    last_mcon = first_mcon + (column - 1) * (size + space) + size
    source_top = max(finger_w - 0.04, last_mcon + 0.03)
    drain_bottom = min(0.045, first_mcon - 0.03)
    sources, drains = [], []
    for i in range(fingers + 1):
        sx = x0 + i * pitch
        sheet.rect(LI, sx + 0.06, 0, sx + 0.23, finger_w)
        sheet.cuts(LICON, sx + 0.06, 0.08, sx + 0.23, finger_w - 0.08)
        sheet.cuts(MCON, sx + 0.06, 0.03, sx + 0.23, finger_w - 0.03)
        strip = (sx - 0.015, sx + 0.305)
        if i % 2 == 0:
            sheet.rect(MET1, strip[0], source_to, strip[1], source_top)
            sources.append(strip)
        else:
            sheet.rect(MET1, strip[0], drain_bottom, strip[1], drain_to)
            drains.append(strip)

    # gate pads between the strips
    # Each pad is as narrow as its via, midway between the strips that cross
    # its end, and the li bar carries each contact pair 0.4 um to it. Pads
    # reaching out over the contacts doubled the gate-drain wiring
    # capacitance.
    for parity, end in enumerate(ends):
        pad_low, pad_high = end["li"][0] - 0.06, end["li"][1] + 0.06
        for i in range(parity, fingers + 1, 2):
            sx = x0 + i * pitch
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
    sheet.rect(MET1, lane[0], bottom_end["li"][0] - 0.06, lane[1], lane_top)
    sheet.rect(MET2, lane[0], bottom_end["strap"][0], lane[1], top_end["strap"][1])
    return sources, drains, lane


def fet_gate_count(fingers, finger_w=5.0, gate_l=0.5, values="nominal"):
    """A fet's gate wiring from its straps into the fingers, in ohm.

    Each finger end is its poly contacts, 0.4 um of li bar to the pad and
    the pad's mcons, shared by the two fingers beside it. Poly fed from
    both ends is a twelfth of its end-to-end value.
    """
    sheet, contact = SHEET[values], CONTACT[values]
    ends = []
    for end in gate_ends(finger_w):
        li = sheet["li"] * 0.4 / (end["li"][1] - end["li"][0])
        ends.append(contact["poly"] / len(end["rows"]) + li
                    + 2 * contact["mcon"] / len(end["mcon"]))
    span = fet_width(fingers, gate_l)
    straps = parallel(*(sheet["met2"] * span / (e["strap"][1] - e["strap"][0]) / 3
                        for e in gate_ends(finger_w)))
    return {"finger ends": parallel(*ends) / fingers,
            "finger poly": sheet["poly"] * finger_w / gate_l / 12 / fingers,
            "straps": straps}


def fet_strip_count(fingers, finger_w=5.0, values="nominal", contact="diff"):
    """Source (or drain) strips of a fet in parallel, contacts only, in ohm."""
    strips = fingers // 2 + 1
    per_strip = Sheet.fit(LICON, finger_w - 0.12)
    return {"diffusion contacts": CONTACT[values][contact] / per_strip / strips,
            "strip mcons": CONTACT[values]["mcon"] / per_strip / strips}


# ---------------------------------------------------------------- res_high_po
HIGH_PO_HEAD = 2.08     # contact slot length; the kit's model holds the head
HIGH_PO_GAP = 0.48


def draw_high_po(sheet, x0, y0, w, l, stripes=1, gap=HIGH_PO_GAP):
    """res_high_po stripes side by side, heads joined on met1.

    The body lies between y0 + HIGH_PO_HEAD and that plus l. Returns the
    span and the met1 boxes of the bottom and top heads.
    """
    length = 2 * HIGH_PO_HEAD + l
    span = stripes * w + (stripes - 1) * gap
    slots = int((w - 2 * 0.285 - 0.19) / 0.71 + 1e-6) + 1
    slot_left = (w - (slots - 1) * 0.71 - 0.19) / 2
    sheet.rect(RPM, x0 - 0.2, y0 - 0.2, x0 + span + 0.2, y0 + length + 0.2)
    sheet.rect(PSDM, x0 - 0.11, y0 - 0.11, x0 + span + 0.11, y0 + length + 0.11)
    top = y0 + length
    for k in range(stripes):
        sx = x0 + k * (w + gap)
        sheet.rect(POLY, sx, y0, sx + w, top)
        sheet.rect(NPC, sx - 0.095, y0 - 0.095, sx + w + 0.095, top + 0.095)
        sheet.rect(POLYRES, sx, y0 + HIGH_PO_HEAD, sx + w, y0 + HIGH_PO_HEAD + l)
        # slot contacts, as the kit draws them on this resistor
        for slot in range(slots):
            cx = sx + slot_left + slot * 0.71
            sheet.rect(LICON, cx, y0 + 0.08, cx + 0.19, y0 + 2.08)
            sheet.rect(LICON, cx, top - 2.08, cx + 0.19, top - 0.08)
        sheet.rect(LI, sx, y0, sx + w, y0 + 2.16)
        sheet.rect(LI, sx, top - 2.16, sx + w, top)
        sheet.cuts(MCON, sx + 0.08, y0 + 0.09, sx + w - 0.08, y0 + 2.07)
        sheet.cuts(MCON, sx + 0.08, top - 2.07, sx + w - 0.08, top - 0.09)
    bottom = (x0 + 0.02, y0 + 0.06, x0 + span - 0.02, y0 + 2.105)
    upper = (x0 + 0.02, top - 2.105, x0 + span - 0.02, top - 0.06)
    sheet.rect(MET1, *bottom)
    sheet.rect(MET1, *upper)
    return span, bottom, upper


def high_po_head_count(w, stripes=1, values="nominal"):
    """Wiring of both heads of parallel res_high_po stripes, in ohm.

    The kit's model holds the slot contacts and head poly, so only the
    mcons onto the li of each head count.
    """
    mcons = Sheet.fit(MCON, w - 0.16) * Sheet.fit(MCON, 1.98)
    li = SHEET[values]["li"] * 1.0 / w
    return 2 * (CONTACT[values]["mcon"] / mcons + li) / stripes


# ---------------------------------------------------------------- res_generic_po
GENERIC_BODY_GAP = 0.2          # first contact row to the body


def generic_head(rows):
    """Length of a res_generic_po head with this many contact rows."""
    return GENERIC_BODY_GAP + (rows - 1) * 0.34 + 0.25


def draw_generic_po(sheet, x0, y0, w, l, rows, stripes=1, gap=0.21):
    """res_generic_po stripes side by side, heads joined on met1.

    Heads are short and contacted up to 0.2 um from the body, since every
    square of head poly adds 48 ohm. Returns the span and the met1 boxes of
    the bottom and top heads.
    """
    head = generic_head(rows)
    length = 2 * head + l
    span = stripes * w + (stripes - 1) * gap
    for k in range(stripes):
        sx = x0 + k * (w + gap)
        sheet.rect(POLY, sx, y0, sx + w, y0 + length)
        sheet.rect(POLYRES, sx, y0 + head, sx + w, y0 + head + l)
        for lo, hi, metal in ((y0, y0 + head - 0.12, y0 + 0.05),
                              (y0 + length - head + 0.12, y0 + length,
                               y0 + length - head + 0.05)):
            sheet.cuts(LICON, sx + 0.2, lo + 0.08, sx + w - 0.2, hi - 0.08)
            sheet.rect(NPC, sx + 0.1, lo - 0.02, sx + w - 0.1, hi + 0.02)
            sheet.rect(LI, sx, lo, sx + w, hi)
            sheet.cuts(MCON, sx + 0.08, max(lo, metal + 0.03), sx + w - 0.08,
                       min(hi, metal + head - 0.13))
    boxes = [(x0 + 0.02, metal, x0 + span - 0.02, metal + head - 0.1)
             for metal in (y0 + 0.05, y0 + length - head + 0.05)]
    for box in boxes:
        sheet.rect(MET1, *box)
    return span, boxes[0], boxes[1]


def generic_head_count(w, rows, values="nominal"):
    """One head of one res_generic_po stripe, in ohm, and its contacts.

    Poly runs from the body to the first contact row, and each row of
    contacts hangs on the poly between it and the next, so the head is a
    ladder. Its far rows carry little, because a row's poly step is a fifth
    of the row's own contact resistance.
    """
    sheet, contact = SHEET[values], CONTACT[values]
    columns = Sheet.fit(LICON, w - 0.4)
    fitted = Sheet.fit(LICON, generic_head(rows) - 0.12 - 0.16)
    step = sum(CUTS[LICON])
    row = contact["poly"] / columns
    ladder = row
    for _ in range(fitted - 1):
        ladder = parallel(row, sheet["poly"] * step / w + ladder)
    return sheet["poly"] * GENERIC_BODY_GAP / w + ladder, columns * fitted


# ---------------------------------------------------------------- MIM
def draw_mim(sheet, x0, y0, w, l):
    """cap_mim_m3_1 with its top plate fed by a via3 array over its area.

    The plate is w by l from (x0, y0). The met3 bottom plate reaches 0.2 um
    past it and 1.4 um to the right, where a via3 column lifts it to a met4
    strip. Returns the met4 boxes of the top plate and of the bottom plate's
    strip, and the via3 count over the top plate.
    """
    sheet.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + w + 1.4, y0 + l + 0.2)
    sheet.rect(CAPM, x0, y0, x0 + w, y0 + l)
    top = (x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    sheet.rect(MET4, *top)
    vias = sheet.cuts(VIA3, x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3)
    strip = (x0 + w + 0.6, y0 - 0.2, x0 + w + 1.4, y0 + l + 0.2)
    sheet.rect(MET4, *strip)
    sheet.cuts(VIA3, strip[0] + 0.1, strip[1] + 0.1, strip[2] - 0.1, strip[3] - 0.1)
    return top, strip, vias


def draw_plate_strap(sheet, strap, plate_x, plate_right, strip):
    """A met3 and met4 strap under two MIMs mirrored about x = 0.

    Each MIM's plate starts plate_x from the centre line and its met3
    bottom plate ends at plate_right; strip is the right MIM's met4 strip
    from draw_mim. A drop joins the strap to each bottom plate.
    """
    y0, y1 = strap
    sheet.rect(MET3, -plate_right, y0, plate_right, y1)
    sheet.rect(MET4, -plate_right, y0, plate_right, y1)
    sheet.cuts(VIA3, -plate_right + 0.3, y0 + 0.3, plate_right - 0.3, y1 - 0.3)
    for sign in (1, -1):
        sheet.rect(MET3, sign * (plate_x - 0.2), y1, sign * plate_right, -0.2)
        sheet.rect(MET4, sign * strip[0], y1, sign * strip[2], -0.2)


def mim_reactance(w, l, plates=1, frequency=900e6):
    """Reactance of parallel cap_mim_m3_1 plates, in ohm, from the kit's
    area and perimeter figures (2.0 fF/um2 and 0.19 fF/um)."""
    capacitance = plates * (2.0e-15 * w * l + 0.19e-15 * 2 * (w + l))
    return 1 / (2 * math.pi * frequency * capacitance)


def mim_plate_count(w, l, values="nominal"):
    """Top plate's via3 array over the whole plate, in ohm."""
    vias = Sheet.count(VIA3, 0, 0, w - 0.6, l - 0.6)
    return CONTACT[values]["via3"] / vias


# ---------------------------------------------------------------- current density
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
WIRES = {MCON: "mcon", MET1: "met1", VIA1: "via", MET2: "met2", VIA2: "via2",
         MET3: "met3", VIA3: "via3", MET4: "met4", VIA4: "via4", MET5: "met5"}


def current_limits():
    """DC (mA/um or mA a via) and rms (mA/um) figures of the kit's tech LEF."""
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF
    text = path.read_text()
    limits = {}
    for block in re.finditer(r"^LAYER (\S+)(.*?)^END \1", text, re.MULTILINE | re.DOTALL):
        name, body = block.group(1), block.group(2)
        dc = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", body)
        rms = re.search(r"ACCURRENTDENSITY RMS ([\d.]+)", body)
        if dc:
            limits[name] = (float(dc.group(1)), float(rms.group(1)) if rms else None)
    missing = [name for name in WIRES.values() if name not in limits]
    if missing:
        raise SystemExit(f"no current density for {', '.join(missing)} in {path}")
    return limits


class Density:
    """Worst current density of wide nets and via arrays against the kit.

    Each entry gives the DC and rms current through one cross-section: a
    wire of one width on each of its parallel layers, which share the
    current equally, or a via array's count.
    An entry fails over half the tech LEF figure, which holds at Tj 90 C.
    """

    def __init__(self, cell, condition):
        self.cell = cell
        self.condition = condition
        self.limits = current_limits()
        self.rows = []

    def wire(self, name, layers, width, dc_ma, rms_ma):
        for layer in layers:
            share = 1 / len(layers)
            self._add(name, layer, width, dc_ma * share, rms_ma * share, "mA/um")

    def vias(self, name, layer, count, dc_ma):
        self._add(name, layer, count, dc_ma, None, "mA a via")

    def _add(self, name, layer, size, dc_ma, rms_ma, unit):
        dc_limit, rms_limit = self.limits[WIRES[layer]]
        dc = dc_ma / size
        ratio = dc / (dc_limit / 2)
        if rms_ma is not None and rms_limit:
            ratio = max(ratio, rms_ma / size / (rms_limit / 2))
        self.rows.append((name, WIRES[layer], dc,
                          None if rms_ma is None else rms_ma / size, unit, ratio))

    def report(self):
        """Print every entry and return the number over half the figure."""
        print(f"{self.cell} current density, {self.condition}, against half the "
              f"tech LEF figure:")
        over = 0
        for name, layer, dc, rms, unit, ratio in self.rows:
            flag = "  OVER" if ratio > 1 else ""
            over += ratio > 1
            rms_text = "" if rms is None else f", rms {rms:.3f}"
            print(f"  {name:28s} {layer:5s} dc {dc:.3f}{rms_text} {unit}, "
                  f"{100 * ratio:.0f}% of half{flag}")
        return over


def print_counts(title, count):
    """Print a count function's parts at the low, nominal and high values."""
    for values in VALUES:
        parts = count(values)
        print(f"{title} ({values}): "
              + ", ".join(f"{k} {v:.2f}" for k, v in parts.items())
              + f" ohm, {sum(parts.values()):.2f} ohm in all")


# ---------------------------------------------------------------- head stacks and taps
VIA_BELOW = {MET1: MCON, MET2: VIA1, MET3: VIA2, MET4: VIA3, MET5: VIA4}
STACK = [LI, MET1, MET2, MET3, MET4, MET5]
STACK_MARGIN = {MCON: 0.07, VIA1: 0.09, VIA2: 0.09, VIA3: 0.1, VIA4: 0.32}


def stack(sheet, x0, y0, x1, y1, low, high, pads=None):
    """Pads on every metal from low to high with full cut arrays between.

    pads may give some metals a larger box, and each cut array then fills
    the overlap of the pads above and below it. li is left to the cell that
    owns it.
    """
    pads = pads or {}
    span = STACK[STACK.index(low):STACK.index(high) + 1]
    for layer in span:
        if layer != LI:
            sheet.rect(layer, *pads.get(layer, (x0, y0, x1, y1)))
    counts = {}
    for lower, upper in zip(span, span[1:]):
        a = pads.get(lower, (x0, y0, x1, y1))
        b = pads.get(upper, (x0, y0, x1, y1))
        via = VIA_BELOW[upper]
        m = STACK_MARGIN[via]
        counts[via] = sheet.cuts(via, max(a[0], b[0]) + m, max(a[1], b[1]) + m,
                                 min(a[2], b[2]) - m, min(a[3], b[3]) - m)
    return counts


def draw_head_stack(sheet, box, layers):
    """Metals over a head's met1 box, each with a cut array under it.

    Returns the cut count of each via layer.
    """
    x0, y0, x1, y1 = box
    counts = {}
    for metal in layers:
        via = VIA_BELOW[metal]
        margin = 0.32 if via == VIA4 else 0.1
        sheet.rect(metal, x0, y0, x1, y1)
        counts[via] = sheet.cuts(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    return counts


def draw_substrate_tap(sheet, x0, y0, x1, y1):
    """P+ substrate tap up to met1, for the body terminal of poly resistors."""
    sheet.rect(TAP, x0, y0, x1, y1)
    sheet.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.rect(LI, x0, y0, x1, y1)
    sheet.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    sheet.cuts(MCON, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    sheet.rect(MET1, x0, y0, x1, y1)


def spread_count(sheet_ohm, length, width):
    """A strip or plate fed along one edge whose current leaves evenly over it."""
    return sheet_ohm * length / width / 3
