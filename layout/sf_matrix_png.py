# ------------------------------------------------------------------------------
# sf_matrix_png.py
# Generates doc/sf_matrix_layout.png from the built GDS
# ------------------------------------------------------------------------------

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/sf_matrix.gds"
PNG = "doc/sf_matrix_layout.png"

# ---------------------------------------------------------------- layers shown
LAYERS = [
    ("nwell",  64, 20, 0x80c0ff),
    ("diff",   65, 20, 0x40a040),
    ("poly",   66, 20, 0xd04040),
    ("met1",   68, 20, 0x4060ff),
    ("met2",   69, 20, 0xc060c0),
    ("met3",   70, 20, 0xe0a020),
    ("capm",   89, 44, 0x20c0c0),
    ("met4",   71, 20, 0x606060),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, False)
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 900)
