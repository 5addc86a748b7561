"""Generates doc/keet_cb.png from build/layout/keet_cb.gds."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour and dither pattern, drawn bottom first
LAYERS = [
    ((31, 0), 0xc0c0ff, 2),   # NWell
    ((1, 0), 0x40c040, 1),    # Activ
    ((14, 0), 0xd0a000, 2),   # pSD
    ((5, 0), 0xff4040, 1),    # GatPoly
    ((8, 0), 0x4060ff, 1),    # Metal1
    ((10, 0), 0xc040c0, 1),   # Metal2
    ((30, 0), 0x20c0c0, 1),   # Metal3
    ((50, 0), 0xe08020, 1),   # Metal4
]


def main(gds="build/layout/keet_cb.gds", png="doc/keet_cb.png", width="1200"):
    width = int(width)
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png}, {Path(png).stat().st_size} bytes")


if __name__ == "__main__":
    main(*sys.argv[1:])
