#!/usr/bin/env python3
# Picture of the ring layout for the design notes (klayout module).
import sys
import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern (KLayout's numbering); drawn bottom to top
SHOWN = [
    ("nwell", 64, 20, 0xd0d0d0, 0),
    ("diff", 65, 20, 0x2e9e3e, 0),
    ("tap", 65, 44, 0x1f6f2b, 0),
    ("poly", 66, 20, 0xd02020, 0),
    ("li1", 67, 20, 0x8a4fbf, 1),
    ("met1", 68, 20, 0x2f6fdf, 5),
    ("met2", 69, 20, 0xe08a1c, 9),
    ("met3", 70, 20, 0x18a0a0, 13),
    ("capm", 89, 44, 0x704010, 0),
    ("met4", 71, 20, 0xc030a0, 7),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.load_layout(gds, True)
view.clear_layers()
for name, layer, datatype, colour, dither in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
for layer, datatype in ((68, 5), (69, 5)):
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 820, 720)
