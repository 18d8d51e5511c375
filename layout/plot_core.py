"""Picture of a drawn block for the datasheet."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELL = sys.argv[1] if len(sys.argv) > 1 else "gilbert_core"
LAYOUT = Path(f"build/layout/{CELL}.gds")
PICTURE = Path(f"doc/img/{CELL}.png")
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HEIGHT = 800

# PCell text and marker layers only clutter a small picture
HIDDEN = {(63, 0), (51, 0), (52, 0), (26, 0), (40, 0), (128, 0), (1, 20), (7, 21)}

if not LAYOUT.exists():
    sys.exit(f"missing {LAYOUT}: run the layout script first")

view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
if view.active_cellview().layout().cell(CELL) is None:
    sys.exit(f"no cell {CELL} in {LAYOUT}")
view.active_cellview().cell_name = CELL
view.load_layer_props(str(PROPERTIES))
view.max_hier_levels = 20
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
outline = view.active_cellview().cell.dbbox()
width = round(HEIGHT * outline.width() / outline.height())
view.resize(width, HEIGHT)
view.zoom_fit()

PICTURE.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PICTURE), width, HEIGHT, 0, 0, 0, view.box(), False)
print(f"wrote {PICTURE}: {PICTURE.stat().st_size // 1024} KB")
