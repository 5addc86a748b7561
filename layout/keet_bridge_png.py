# KEET bridge picture
# Generates doc/keet_bridge.png from build/layout/keet_bridge.gds.

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

root = pathlib.Path(__file__).resolve().parent.parent
source = root / "build" / "layout" / "keet_bridge.gds"
target = root / "doc" / "keet_bridge.png"
if not source.exists():
    sys.exit(f"missing {source}; run make layout first")

# load the layout with every level shown
print(f"reading {source}")
view = lay.LayoutView()
view.load_layout(str(source), True)
view.max_hier()

# hide the implant and marker layers
hidden = {(14, 0), (7, 0), (111, 0), (28, 0), (52, 0), (189, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

# draw the whole cell
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(target), 600, 880)
print(f"wrote {target} ({target.stat().st_size} bytes)")
