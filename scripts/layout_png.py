import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "biquad_core.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")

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


def main(argv):
    width = int(argv[1]) if len(argv) > 1 else 800
    if not os.path.exists(GDS):
        sys.exit(f"no layout at {GDS}, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, False)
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
    view.zoom_fit()

    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(PNG, width, height, 0, 2, 0, db.DBox(), False)
    print(f"{PNG}: {width} x {height}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv)
