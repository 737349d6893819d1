#!/usr/bin/env python3
# =============================================================================
# plot_layout.py  PNG view of a GDS, one colour a layer
# =============================================================================

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# Layers drawn, bottom first
# -----------------------------------------------------------------------------

# name, layer, datatype, colour, KLayout dither pattern (0 solid, 1 hollow)
LAYERS = [
    ("NWell",   31, 0, 0x9ec3e6, 1),
    ("pSD",     14, 0, 0xd9b38c, 1),
    ("Activ",    1, 0, 0x3cb043, 0),
    ("GatPoly",  5, 0, 0xe03c31, 0),
    ("Cont",     6, 0, 0x202020, 0),
    ("Metal1",   8, 0, 0x2f6fdf, 5),
    ("Via1",    19, 0, 0x101010, 0),
    ("Metal2",  10, 0, 0xb04fc8, 9),
    ("Via2",    29, 0, 0x101010, 0),
    ("Metal3",  30, 0, 0xe0a020, 13),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1600,
                        help="image height in pixels")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"plot_layout: {args.gds}: {error}", file=sys.stderr)
        return 2
    box = layout.top_cells()[0].dbbox()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, number, datatype, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.3")

    margin = 0.02 * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = args.height
    width = int(round(height * frame.width() / frame.height()))
    view.save_image_with_options(args.png, width, height, 0, 1, 0, frame,
                                 False)
    print(f"plot_layout: {args.png}, {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
