"""dtm_core layout picture"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 800
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Keep the layers that show the floor plan
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (65, 44)}

print(f"dtm_core_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(props)
view.max_hier()

# Hide every layer the floor plan does not need
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    visible = (node.source_layer, node.source_datatype) in shown
    if node.visible != visible:
        node.visible = visible
        view.set_layer_properties(it, node)
    it.next()

layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
height = int(width * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
print(f"dtm_core_png: wrote {png} ({width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um)")
