# ------------------------------------------------------------------
# picture.py  Generates doc/pa_core_layout.png from the core GDS
# ------------------------------------------------------------------
# Run with `klayout -zz -r layout/picture.py` after `make layout`.
import os

import pya

GDS = "build/gds/pa_core.gds"
PNG = "doc/pa_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1800

# drawing layers only; marker, implant and label layers hide the devices
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (72, 20)}

view = pya.LayoutView()
view.load_layout(GDS, 0)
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
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG}, {WIDTH} x {height}")
