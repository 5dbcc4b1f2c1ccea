# Writes doc/cvc_core.png, the drawn core, from the GDS that `make extract` has signoff write of it
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cvc_core/cells/cvc_core/layout.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/cvc_core.png"
width = 1200

# kit layers, bottom up
layers = [
    ("nwell", "64/20", 0xd8d8f0),
    ("diff", "65/20", 0x30a030),
    ("poly", "66/20", 0xd03030),
    ("metal1", "68/20", 0x3050d0),
    ("metal2", "69/20", 0xc040c0),
    ("metal3", "70/20", 0x10a0a0),
    ("mim", "89/44", 0xe0a020),
    ("metal4", "71/20", 0x707020),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()
for name, source, color in layers:
    props = lay.LayerProperties()
    props.name = name
    props.source = source + "@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(png, width, round(width * box.height() / box.width()))
