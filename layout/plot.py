#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plot.py: PNG views of drawn layouts
# ----------------------------------------------------------------------------------------------
"""Render GDS files to a PNG with KLayout's layout view: the array alone, or several blocks side
by side in the order given.

    $PYTHON_EXE layout/plot.py [--gds build/layout/cdac.gds] [--out doc/cdac_layout.png]
    $PYTHON_EXE layout/plot.py --blocks --out doc/blocks_layout.png
"""

import argparse
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["tgate", "strongarm", "sr_latch", "clock_buffer", "dac_driver"]
GAP = 4.0                  # um between blocks in the row

# Layers shown, bottom up, with their colours
ARRAY_LAYERS = [
    ((68, 20), 0x3060ff, "met1 tracks"),
    ((69, 20), 0xd000d0, "met2 buses and floors"),
    ((70, 20), 0x00b0b0, "met3 bottom plates"),
    ((89, 44), 0x909090, "capm"),
    ((71, 20), 0xe0a000, "met4 top-plate sheets"),
]
BLOCK_LAYERS = [
    ((64, 18), 0xe8e8a0, "deep n-well"),
    ((64, 20), 0xc8c8c8, "n-well"),
    ((65, 20), 0x20b020, "diffusion"),
    ((65, 44), 0x107010, "tap"),
    ((66, 20), 0xe02020, "poly"),
    ((67, 20), 0x8040c0, "li1"),
    ((68, 20), 0x3060ff, "met1"),
    ((69, 20), 0xd000d0, "met2"),
    ((70, 20), 0x00b0b0, "met3"),
]


def side_by_side(paths, out):
    """One GDS holding every block's top cell in a row, bottoms aligned. Each file is read into
    a layout of its own and copied across, since the files' database units differ (gdstk's 5 nm,
    Magic's 1 nm) and a second read into one layout would rescale the first."""
    layout = db.Layout()
    layout.dbu = 0.001
    tops = []
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        top = next(cell for cell in source.top_cells() if cell.name == Path(path).stem)
        copy = layout.create_cell(top.name)
        copy.copy_tree(top)
        tops.append(copy)
    row = layout.create_cell("blocks")
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    layout.write(str(out))


def render(gds, out, layers, size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, name in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 3 if layer in (71, 69) else 5
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(size * box.height() / box.width())
    view.save_image(str(out), size, height)
    print(f"plot: {out} ({size} x {height} px)")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--gds", default=str(ROOT / "build/layout/cdac.gds"))
    parser.add_argument("--blocks", action="store_true", help="the blocks around the array, side by side")
    parser.add_argument("--out", default=None)
    parser.add_argument("--size", type=int, default=900, help="width in pixels")
    args = parser.parse_args()

    if args.blocks:
        out = args.out or str(ROOT / "doc/blocks_layout.png")
        with tempfile.TemporaryDirectory() as folder:
            row = Path(folder) / "blocks.gds"
            side_by_side([ROOT / f"build/layout/{name}.gds" for name in BLOCKS], row)
            render(row, out, BLOCK_LAYERS, args.size)
    else:
        render(args.gds, args.out or str(ROOT / "doc/cdac_layout.png"), ARRAY_LAYERS, args.size)


if __name__ == "__main__":
    main()
