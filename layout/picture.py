# ------------------------------------------------------------------
# picture.py  Layout pictures of the macro and its leaves
# ------------------------------------------------------------------
# Run with `klayout -zz -r layout/picture.py` after `make layout`. Writes
# doc/pipadrive_layout.png (the macro), doc/pa_core_layout.png and
# doc/leaves_layout.png, the other four leaves side by side at one scale.
import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
LEAVES = ["pa_input", "pa_feedback", "pa_bias", "pa_enable"]
GAP = 20.0
WIDTH = 1800

# drawing layers only; marker, implant and label layers hide the devices
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def leaves_layout():
    """One layout holding every leaf's top cell in a row, bottoms aligned."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    x = 0.0
    for name in LEAVES:
        source = pya.Layout()
        source.read(f"build/gds/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(pya.DCellInstArray(cell.cell_index(),
                                      pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    path = "build/gds/leaves.gds"
    layout.write(path)
    return path


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width() * 1.05)
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}, {WIDTH} x {height}")


if not os.path.exists("build/gds/pipadrive.gds"):
    raise SystemExit("picture: the macro's GDS is missing; run make layout first")
picture("build/gds/pipadrive.gds", "doc/pipadrive_layout.png")
picture("build/gds/pa_core.gds", "doc/pa_core_layout.png")
if all(os.path.exists(f"build/gds/{name}.gds") for name in LEAVES):
    picture(leaves_layout(), "doc/leaves_layout.png")
else:
    raise SystemExit("picture: a leaf's GDS is missing; run make layout first")
