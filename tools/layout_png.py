#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py - layout picture of a GDS top cell
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, png, width=1000, height=500, layers=None):
    """Draw the top cell of gds, every level flattened, into png."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no GDS at {gds}")

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise ValueError(f"{gds}: top cell {tops[0].name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if layers:
        view.load_layer_props(layers)
    view.max_hier()

    # A margin of a tenth keeps the port labels at the edges readable.
    extent = tops[0].dbbox()
    view.zoom_box(extent.enlarged(0.05 * extent.width(), 0.05 * extent.height()))

    # Monochrome would lose the layers, so the picture keeps the colours
    # and stays small through a modest size instead.
    view.save_image(png, width, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=500)
    parser.add_argument("--layers", default=KIT_LAYERS if os.path.isfile(KIT_LAYERS) else None,
                        help="KLayout layer properties (default: the kit's)")
    args = parser.parse_args(argv)

    try:
        render(args.gds, args.png, args.width, args.height, args.layers)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
