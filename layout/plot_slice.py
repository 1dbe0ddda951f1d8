import sys

import klayout.lay as lay

# COLOURS
LAYERS = [
    ("64/20", 0xc8c8c8, 0),   # nwell, outline only
    ("65/20", 0x2e8b57, 1),   # diff
    ("65/44", 0x7fbf7f, 1),   # tap
    ("66/20", 0xd03030, 1),   # poly
    ("67/20", 0x8a5cc8, 1),   # li1
    ("68/20", 0x3070d0, 1),   # met1
    ("69/20", 0xd0a020, 1),   # met2
    ("70/20", 0x40b0b0, 1),   # met3
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for source, colour, filled in LAYERS:
    layer = lay.LayerProperties()
    layer.source = source
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = 5 if filled else 1
    layer.transparent = True
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(sys.argv[3]) if len(sys.argv) > 3 else 640, int(sys.argv[4]) if len(sys.argv) > 4 else 1300)
