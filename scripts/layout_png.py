#!/usr/bin/env python3
"""doc/layout.png: the drawn cells side by side at one scale, from the GDS files that `make layout` writes."""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("biquad_core", "rectifier")
PNG = os.path.join(ROOT, "doc", "layout.png")
GAP = 20.0  # um between the cells

# SKY130 GDS layer, datatype and colour, drawn bottom first
LAYERS = [
    ((64, 20), 0xc8e6c9),  # nwell
    ((65, 20), 0x2e7d32),  # diffusion and tap
    ((66, 20), 0xd32f2f),  # poly
    ((68, 20), 0x1565c0),  # met1
    ((69, 20), 0x8e24aa),  # met2
    ((70, 20), 0x00838f),  # met3
    ((89, 44), 0xfbc02d),  # capm
    ((71, 20), 0xef6c00),  # met4
    ((72, 20), 0x616161),  # met5
]


def side_by_side(paths):
    """One layout holding every cell, left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("layout_png")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout


def main(argv):
    width = int(argv[1]) if len(argv) > 1 else 900
    paths = [os.path.join(ROOT, "build", "layout", f"{cell}.gds") for cell in CELLS]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        sys.exit(f"no layout at {', '.join(missing)}, run make layout first")

    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "cells.gds")
        layout = side_by_side(paths)
        layout.write(merged)
        box = layout.top_cell().dbbox().enlarged(2.0, 2.0)

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        index = view.load_layout(merged, False)
        view.clear_layers()
        for (layer, datatype), colour in LAYERS:
            props = lay.LayerPropertiesNode()
            props.source = f"{layer}/{datatype}@{index + 1}"
            props.fill_color = 0xff000000 | colour
            props.frame_color = 0xff000000 | colour
            props.dither_pattern = 0
            props.transparent = False
            view.insert_layer(view.end_layers(), props)
        view.max_hier()

        height = int(width * box.height() / box.width())
        view.save_image_with_options(PNG, width, height, 0, 2, 0, box, False)
    print(f"{PNG}: {width} x {height}, {os.path.getsize(PNG) // 1024} kB, cells {', '.join(CELLS)}")


if __name__ == "__main__":
    main(sys.argv)
