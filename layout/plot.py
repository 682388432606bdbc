import os

import pya

LAYOUT = "build/layout/ota.gds"
IMAGE = "doc/ota_layout.png"

# LAYERS, bottom up: GDS number, colour
COLOURS = [
    ((31, 0), 0xd8d8a0), ((1, 0), 0x30b030), ((14, 0), 0xe0c080), ((5, 0), 0xd02020),
    ((8, 0), 0x2050e0), ((10, 0), 0x909090), ((30, 0), 0xe07020), ((67, 0), 0x9040c0), ((126, 0), 0x20a0a0),
]

view = pya.LayoutView()
view.load_layout(LAYOUT, "sg13g2")
view.clear_layers()
for (number, datatype), colour in COLOURS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
extent = view.active_cellview().cell.dbbox()
view.save_image_with_options(IMAGE, 600, round(600 * extent.height() / extent.width()), 0, 0, 0, pya.DBox(), False)
print(f"{IMAGE}: {os.path.getsize(IMAGE) // 1024} KB")
