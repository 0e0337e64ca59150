# ------------------------------------------------------------------
# gastack_core_png.py   draws build/layout/gastack_core.gds as a PNG
# ------------------------------------------------------------------
"""Usage, from the project root: klayout -zz -r layout/gastack_core_png.py

Writes doc/gastack_core_layout.png; -rd gds=... and -rd png=... choose
other files.
"""

import klayout.lay as lay

gds = globals().get("gds", "build/layout/gastack_core.gds")
png = globals().get("png", "doc/gastack_core_layout.png")

# Layers shown, bottom up: (GDS layer, datatype, colour)
SHOWN = [
    (64, 18, 0x808080),  # deep n-well
    (64, 20, 0x4060c0),  # n-well
    (65, 20, 0x20a020),  # diffusion
    (66, 20, 0xd03030),  # poly
    (68, 20, 0x3080e0),  # met1
    (69, 20, 0xe0a020),  # met2
    (70, 20, 0x40c0c0),  # met3
    (89, 44, 0xc040c0),  # MIM
    (71, 20, 0x8060e0),  # met4
    (72, 20, 0xe06060),  # met5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for layer, datatype, colour in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if layer >= 68 else 1
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
view.save_image(png, 900, 600)
