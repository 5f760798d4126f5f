"""PNG of a GDS for the docs: wells and capacitor plates as outlines, devices and metals filled.

    $PYTHON_EXE layout/png.py IN.gds OUT.png [WIDTH_PX]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer: (colour, dither pattern: 1 outline, 0 solid, 2 and up stipples)
COLOURS = {(64, 20): (0x909090, 1), (65, 20): (0x30a030, 0), (65, 44): (0x207020, 0),
           (66, 20): (0xd03030, 0), (68, 20): (0x3050e0, 2), (69, 20): (0xd0a020, 2),
           (70, 20): (0x20b0b0, 3), (89, 44): (0x404040, 1), (71, 20): (0xa040c0, 1)}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (l, d), (c, dither) in COLOURS.items():
    p = lay.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = c
    p.frame_color = c
    p.dither_pattern = dither
    p.transparent = False
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
