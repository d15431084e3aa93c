#!/usr/bin/env python3
# ------------------------------------------------------------------
# floorplan.py  Floorplan and pin map of the drawn macro
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from lef import METALS, AbstractError, abstract, subckt_ports  # noqa: E402

LEAVES = {
    "pa_core":     ("#d9e4f2", "pa_core: 16 cells, replica at the centre"),
    "pa_feedback": ("#f2e0c9", "pa_feedback: Rf-Cf halves"),
    "pa_input":    ("#e2f0d9", "pa_input: Rin, Cin halves"),
    "pa_bias":     ("#ece0f0", "pa_bias (mirrored)"),
    "pa_enable":   ("#f6f0c8", "pa_enable"),
}
WIRING = {
    (72, 20): ("#c8a000", "met5"),
    (71, 20): ("#8a8acb", "met4"),
    (70, 20): ("#7fb2a8", "met3"),
}


def read(gds, cell_name):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        sys.exit(f"floorplan: {gds} holds no cell {cell_name}")
    return library, cells[cell_name]


def leaf_boxes(top):
    boxes = []
    for reference in top.references:
        name = reference.cell.name
        if name not in LEAVES:
            sys.exit(f"floorplan: unexpected cell {name} in {top.name}")
        boxes.append((name, reference.bounding_box()))
    missing = set(LEAVES) - {name for name, _ in boxes}
    if missing:
        sys.exit(f"floorplan: {top.name} places no {', '.join(sorted(missing))}")
    return boxes


def ports(library, cell):
    """Pin rectangles as the LEF abstract gives them."""
    try:
        _, pins, _, scale = abstract(library, cell,
                                     subckt_ports(Path(f"netlist/{cell}.spice"), cell))
    except AbstractError as error:
        sys.exit(f"floorplan: {error}")
    return [(port, METALS[layer], [value / scale for value in box])
            for port, shapes in pins.items() for layer, boxes in shapes for box in boxes]


def draw(library, top, png):
    (x0, y0), (x1, y1) = top.bounding_box()
    fig, axis = plt.subplots(figsize=(9.0, 9.0 * (y1 - y0) / (x1 - x0) + 0.9))
    axis.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, lw=1.2, color="k"))

    # leaves
    for name, ((a, b), (c, d)) in leaf_boxes(top):
        colour, text = LEAVES[name]
        axis.add_patch(Rectangle((a, b), c - a, d - b, color=colour, ec="#555555", lw=0.6))
        axis.text((a + c) / 2, (b + d) / 2, text, ha="center", va="center", fontsize=7)

    # the top cell's own wiring
    for (layer, datatype), (colour, _) in WIRING.items():
        for shape in top.get_polygons(layer=layer, datatype=datatype, depth=0):
            (a, b), (c, d) = shape.bounding_box()
            axis.add_patch(Rectangle((a, b), c - a, d - b, color=colour, alpha=0.45, lw=0))

    # ports
    for name, layer, (a, b, c, d) in ports(library, top.name):
        axis.add_patch(Rectangle((a, b), c - a, d - b, color="#c00000", lw=0))
        above = d >= y1 - 1e-3
        axis.annotate(f"{name}\n{layer}", ((a + c) / 2, d if above else b),
                      xytext=(0, 8 if above else -8), textcoords="offset points",
                      ha="center", va="bottom" if above else "top", fontsize=8,
                      color="#c00000", fontweight="bold")

    axis.set_xlim(x0 - 15, x1 + 15)
    axis.set_ylim(y0 - 35, y1 + 35)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    handles = [Rectangle((0, 0), 1, 1, color=colour, alpha=0.45) for colour, _ in WIRING.values()]
    axis.legend(handles, [f"top cell {name}" for _, name in WIRING.values()],
                loc="upper left", fontsize=7, frameon=False)
    axis.set_title(f"pipadrive macro, {x1 - x0:.1f} x {y1 - y0:.1f} um, "
                   "ports in red at the edge", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/pipadrive.gds")
    parser.add_argument("--cell", default="pipadrive")
    parser.add_argument("--output", default="doc/pipadrive_floorplan.png")
    options = parser.parse_args()
    if not Path(options.gds).exists():
        sys.exit(f"floorplan: no {options.gds}; run make layout first")
    draw(*read(options.gds, options.cell), options.output)


if __name__ == "__main__":
    main()
