#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py   PNG picture of a GDS top cell
# ---------------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds PICTURE.png [--width PIXELS] [--layers FILE.lyp]

Draws every layer of the top cell with the kit's layer colours, as KLayout
shows them. Fails when the GDS is missing, empty or has more than one top cell.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, png, width, layers):
    if not os.path.isfile(gds):
        raise SystemExit("plot_layout: no such GDS: %s" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SystemExit("plot_layout: cannot read %s: %s" % (gds, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("plot_layout: %s has %d top cells, expected one" % (gds, len(tops)))
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit("plot_layout: %s is empty" % gds)

    view = lay.LayoutView()
    view.load_layout(gds, True)
    if layers:
        view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--layers", default=None,
                        help="layer properties; default: the kit's under PDK_ROOT")
    args = parser.parse_args(argv)
    layers = args.layers
    if layers is None and os.environ.get("PDK_ROOT"):
        candidate = os.path.join(os.environ["PDK_ROOT"], KIT_LAYERS)
        if os.path.isfile(candidate):
            layers = candidate
    plot(args.gds, args.png, args.width, layers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
