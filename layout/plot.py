import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = [
    ("65/20", 0x00cc66), ("65/44", 0x66aa00), ("66/20", 0xdd2222), ("86/20", 0xbb8800),
    ("67/20", 0x9966ff), ("68/20", 0x3366ff), ("69/20", 0xff66cc), ("70/20", 0x00bbbb),
    ("71/20", 0xff9900), ("89/44", 0x884400),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for source, colour in COLOURS:
    props = lay.LayerPropertiesNode()
    props.source = source + "@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
width = 480
view.save_image_with_options(png, width, round(width * extent.height() / extent.width()), 0, 0, 0, db.DBox(), False)
