import sys

import klayout.lay as lay

cell = sys.argv[1]
source = f"build/gds/{cell}.gds"
target = sys.argv[2] if len(sys.argv) > 2 else f"doc/{cell}_layout.png"

# LAYERS
# GDS layer, fill colour and dither pattern, drawn from the bottom up
layers = [
    ((64, 20), 0x8c8c8c, 1),   # nwell
    ((65, 20), 0x2e8b57, 0),   # diff
    ((66, 20), 0xc0392b, 0),   # poly
    ((67, 20), 0xa569bd, 5),   # li
    ((68, 20), 0x2874a6, 5),   # met1
    ((69, 20), 0xd4ac0d, 9),   # met2
    ((70, 20), 0x17a589, 9),   # met3
    ((71, 20), 0xba4a00, 13),  # met4
    ((89, 44), 0x6c3483, 13),  # capm
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(source)
view.max_hier()
for (layer, datatype), colour, dither in layers:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(target, 1200, 800)
