"""Writes doc/figures/input_stage_layout.png from build/layout/input_stage.gds."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("NWell", 31, 0, "#c8c8ff"),
    ("Activ", 1, 0, "#30b030"),
    ("GatPoly", 5, 0, "#e03030"),
    ("Metal1", 8, 0, "#4060ff"),
    ("Metal2", 10, 0, "#b0a000"),
    ("Metal3", 30, 0, "#c000c0"),
    ("Metal4", 50, 0, "#00a0a0"),
]

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
view.max_hier()
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0 if name == "NWell" else 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(png, 900, 900, 0, 0, 0, db.DBox(), False)
