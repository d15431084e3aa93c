#!/usr/bin/env python3
# ------------------------------------------------------------------
# lef.py  LEF abstract of a drawn macro from its GDS
# ------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

import gdstk
import numpy as np

from devices import LI, MET1, MET2, MET3, MET4, MET5

# ---------------------------------------------------------------- layers
# Names as in the kit's technology LEF, keyed by GDS layer number.
METALS = {LI[0]: "li1", MET1[0]: "met1", MET2[0]: "met2", MET3[0]: "met3",
          MET4[0]: "met4", MET5[0]: "met5"}
DRAWING = 20
TEXT    = 5

# ---------------------------------------------------------------- pins
PINS = {
    "VDD":   ("INOUT",  "POWER"),
    "VSS":   ("INOUT",  "GROUND"),
    "RFIN":  ("INPUT",  "SIGNAL"),
    "DRAIN": ("OUTPUT", "SIGNAL"),
    "IREF":  ("INPUT",  "ANALOG"),
    "EN":    ("INPUT",  "SIGNAL"),
}
OTHER_PIN = ("INOUT", "SIGNAL")


class AbstractError(Exception):
    pass


def subckt_ports(netlist, cell):
    """Port names of one subcircuit, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise AbstractError(f"{netlist} holds no .subckt {cell}")


# ---------------------------------------------------------------- geometry
# Coordinates are whole database units from here on, so that edges compare
# exactly.

def to_units(polygon, scale):
    return [(round(x * scale), round(y * scale)) for x, y in polygon.points]


def box_of(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def rectangles(outlines):
    """Cut rectilinear outlines into rectangles, band by band.

    Even-odd filling is used, so the keyhole edges of a polygon with a hole
    cancel.
    """
    verticals = []
    for points in outlines:
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if x0 == x1 and y0 != y1:
                verticals.append((x0, min(y0, y1), max(y0, y1)))
            elif y0 != y1:
                raise AbstractError(f"edge {x0, y0} to {x1, y1} is not rectilinear")
    levels = sorted({y for _, low, high in verticals for y in (low, high)})
    if not levels:
        return []

    done = []
    open_boxes = {}
    for bottom, top in zip(levels, levels[1:]):
        crossings = sorted(x for x, low, high in verticals if low <= bottom and high >= top)
        spans = []
        for left, right in zip(crossings[0::2], crossings[1::2]):
            if spans and spans[-1][1] == left:
                spans[-1][1] = right
            elif left < right:
                spans.append([left, right])

        # extend boxes whose span goes on
        still_open = {}
        for left, right in spans:
            start = open_boxes.pop((left, right), bottom)
            still_open[(left, right)] = start
        done += [(left, start, right, bottom) for (left, right), start in open_boxes.items()]
        open_boxes = still_open
    done += [(left, start, right, levels[-1]) for (left, right), start in open_boxes.items()]
    return sorted(done, key=lambda box: (box[1], box[0]))


def edge_distance(box, frame):
    return min(box[0] - frame[0], box[1] - frame[1], frame[2] - box[2], frame[3] - box[3])


# ---------------------------------------------------------------- abstract

def abstract(library, cell, ports):
    """Frame, pins and obstructions of a cell, in database units."""
    cells = {each.name: each for each in library.cells}
    if cell not in cells:
        raise AbstractError(f"the GDS holds no cell {cell}")
    top = cells[cell]
    scale = round(library.unit / library.precision)

    # used metals and frame
    shapes = top.get_polygons()
    if not shapes:
        raise AbstractError(f"cell {cell} holds no shapes")
    corners = np.concatenate([shape.points for shape in shapes])
    low = np.round(corners.min(axis=0) * scale).astype(int)
    high = np.round(corners.max(axis=0) * scale).astype(int)
    frame = (int(low[0]), int(low[1]), int(high[0]), int(high[1]))
    used = sorted({shape.layer for shape in shapes
                   if shape.layer in METALS and shape.datatype == DRAWING})

    # port shapes under the top cell's own labels
    problems = []
    pins = {port: [] for port in ports}
    labelled = set()
    owner = {}
    for label in top.labels:
        if label.text not in pins or label.layer not in METALS or label.texttype != TEXT:
            continue
        labelled.add(label.text)
        where = f"{label.text} at {label.origin[0]:.3f} {label.origin[1]:.3f} on {METALS[label.layer]}"
        under = [shape for shape in top.polygons
                 if shape.layer == label.layer and shape.datatype == DRAWING
                 and shape.contain(label.origin)]
        if not under:
            problems.append(f"label {where} has no metal under it in {cell} itself")
        # the pin is the smallest shape under its label, not the strap it ends
        under = sorted(under, key=lambda shape: shape.area())[:1]
        for shape in under:
            points = to_units(shape, scale)
            inset = edge_distance(box_of(points), frame)
            if inset > 0:
                problems.append(f"label {where} lies on metal {inset / scale:.3f} um "
                                f"inside the cell's edge")
                continue
            key = (label.layer, tuple(points))
            if owner.setdefault(key, label.text) != label.text:
                problems.append(f"label {where} lies on metal labelled {owner[key]} too")
            elif (label.layer, points) not in pins[label.text]:
                pins[label.text].append((label.layer, points))
    for port in ports:
        if port not in labelled:
            problems.append(f"port {port} has no label on metal in {cell} itself")
    if problems:
        raise AbstractError("\n".join(problems))

    # obstructions: the frame less the pins of each used metal
    x0, y0, x1, y1 = frame
    obstructions = {}
    for layer in used:
        keep = [gdstk.Polygon(points) for port in ports
                for pin_layer, points in pins[port] if pin_layer == layer]
        rest = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), keep, "not")
        outlines = [[(round(x), round(y)) for x, y in polygon.points] for polygon in rest]
        obstructions[layer] = rectangles(outlines)

    pins = {port: [(layer, rectangles([points])) for layer, points in found]
            for port, found in pins.items()}
    return frame, pins, obstructions, scale


def write_lef(path, cell, source, frame, pins, obstructions, scale):
    digits = len(str(scale)) - 1

    def number(value):
        return f"{value / scale:.{digits}f}"

    def rect(box):
        return "RECT " + " ".join(number(value) for value in box) + " ;"

    x0, y0, x1, y1 = frame
    lines = [
        "# ------------------------------------------------------------------",
        f"# {path.name}  Abstract of {cell}, generated by layout/lef.py",
        "# ------------------------------------------------------------------",
        f"# Written from {source}; edit the layout, not this file.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} ;",
        f"  ORIGIN {number(-x0)} {number(-y0)} ;",
        f"  SIZE {number(x1 - x0)} BY {number(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, shapes in pins.items():
        direction, use = PINS.get(port, OTHER_PIN)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer, boxes in shapes:
            lines += ["    PORT", f"      LAYER {METALS[layer]} ;"]
            lines += [f"        {rect(box)}" for box in boxes]
            lines += ["    END"]
        lines += [f"  END {port}"]
    if obstructions:
        lines += ["  OBS"]
        for layer, boxes in obstructions.items():
            lines += [f"    LAYER {METALS[layer]} ;"]
            lines += [f"      {rect(box)}" for box in boxes]
        lines += ["  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn macro.")
    parser.add_argument("gds", nargs="?", default="build/gds/pipadrive.gds")
    parser.add_argument("cell", nargs="?", help="top cell (default: the GDS file's name)")
    parser.add_argument("--ports", nargs="+", help="port names (default: the cell's .subckt in netlist/)")
    parser.add_argument("--output", help="LEF file (default: build/lef/CELL.lef)")
    options = parser.parse_args()

    gds = pathlib.Path(options.gds)
    cell = options.cell or gds.stem
    output = pathlib.Path(options.output or f"build/lef/{cell}.lef")
    try:
        if not gds.is_file():
            raise AbstractError(f"{gds} is missing; make layout builds it")
        ports = options.ports or subckt_ports(pathlib.Path(f"netlist/{cell}.spice"), cell)
        library = gdstk.read_gds(gds)
        frame, pins, obstructions, scale = abstract(library, cell, ports)
    except AbstractError as error:
        sys.exit("\n".join(f"lef.py: {cell}: {line}" for line in str(error).splitlines()))

    write_lef(output, cell, gds, frame, pins, obstructions, scale)
    width = (frame[2] - frame[0]) / scale
    height = (frame[3] - frame[1]) / scale
    count = sum(len(boxes) for boxes in obstructions.values())
    print(f"{cell}: {width:.3f} x {height:.3f} um, {len(pins)} pins, "
          f"{count} obstructions on {len(obstructions)} layers, written to {output}")


if __name__ == "__main__":
    main()
