# Layout picture

import os

import pya

GDS = "build/layout/pulse_core.gds"
PNG = "doc/pulse_core_layout.png"
WIDTH = 800
HIDDEN = ("TEXT", "HeatTrans", "HeatRes")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")

# Hide texts, pins and marker layers
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.name.startswith(HIDDEN) or properties.name.endswith((".text", ".label", ".pin")):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

# Save it a few hundred pixels wide
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image(PNG, WIDTH, height)
print(f"layout_png: wrote {PNG}, {WIDTH} x {height} pixels")
