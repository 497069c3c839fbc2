"""Writes doc/figures/input_stage_layout.png from build/layout/input_stage.gds."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYERS = [
    ("NWell", 31, 0, "#c8c8ff"),
    ("Activ", 1, 0, "#30b030"),
    ("GatPoly", 5, 0, "#e03030"),
    ("Metal1", 8, 0, "#4060ff"),
    ("Metal2", 10, 0, "#b0a000"),
    ("Metal3", 30, 0, "#c000c0"),
    ("Metal4", 50, 0, "#00a0a0"),
]
BAR_UM = 20
WIDTH = 1200


def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"],
                              capture_output=True, text=True, check=True, timeout=30).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "commit unknown"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def note(view, start, end, text, style):
    mark = lay.Annotation()
    mark.p1, mark.p2 = start, end
    mark.style = style
    mark.fmt = text
    view.insert_annotation(mark)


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

box = view.active_cellview().cell.dbbox()
if box.empty():
    sys.exit(f"plot_layout.py: {gds} holds no shape")

# the scale bar sits under the block and the title over it, both as rulers of the view
below = db.DPoint(box.left, box.bottom - 0.06 * box.height())
note(view, below, below + db.DVector(BAR_UM, 0), f"{BAR_UM} um", lay.Annotation.StyleRuler)
above = db.DPoint(box.left, box.top + 0.06 * box.height())
title = f"input_stage layout, {box.width():.1f} um by {box.height():.1f} um, {commit()}"
note(view, above, above, title, lay.Annotation.StyleLine)

frame = box.enlarged(0.04 * box.width(), 0.12 * box.height())
height = round(WIDTH * frame.height() / frame.width())
view.zoom_box(frame)
view.save_image_with_options(png, WIDTH, height, 0, 2, 0.4, frame, False)
print(f"layout figure: {png}")
