# KEET controller picture
# Generates doc/keet_conv.png from the routed GDS of make flow.

import os
import pathlib
import sys

import klayout.lay as lay

root = pathlib.Path(__file__).resolve().parent.parent
work = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else root / "build" / "flow")
source = work / "results" / "ihp-sg13g2" / "keet_conv" / "base" / "6_final.gds"
target = root / "doc" / "keet_conv.png"
if not source.exists():
    sys.exit(f"missing {source}; run make flow first")
if "FLOW_HOME" not in os.environ:
    sys.exit("FLOW_HOME is not set")
layer_properties = pathlib.Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

# load the layout with the kit's colours and every level shown
print(f"reading {source}")
view = lay.LayoutView()
view.load_layout(str(source), str(layer_properties), True)
view.max_hier()

# hide the boundary, well and implant layers
hidden = {(189, 4), (31, 0), (14, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

# draw the whole block
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(target), 640, 646)
print(f"wrote {target} ({target.stat().st_size} bytes)")
