#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plot.py: PNG view of the drawn cdac
# ----------------------------------------------------------------------------------------------
"""Render build/layout/cdac.gds to doc/cdac_layout.png with KLayout's layout view.

    $PYTHON_EXE layout/plot.py [--gds build/layout/cdac.gds] [--out doc/cdac_layout.png]
"""

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Layers shown, bottom up, with their colours
LAYERS = [
    ((68, 20), 0x3060ff, "met1 tracks"),
    ((69, 20), 0xd000d0, "met2 buses and floors"),
    ((70, 20), 0x00b0b0, "met3 bottom plates"),
    ((89, 44), 0x909090, "capm"),
    ((71, 20), 0xe0a000, "met4 top-plate sheets"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--gds", default=str(ROOT / "build/layout/cdac.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/cdac_layout.png"))
    parser.add_argument("--size", type=int, default=900, help="width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 3 if layer == 71 else 5
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.size * box.height() / box.width())
    view.save_image(args.out, args.size, height)
    print(f"plot: {args.out} ({args.size} x {height} px)")


if __name__ == "__main__":
    main()
