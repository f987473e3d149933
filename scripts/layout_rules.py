#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py   latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------
"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on the
flattened top cell of each GDS file and prints `FILE.lu_b_violations = N` and
`FILE.metal_space_violations = N`, each violation with its place. The exit
status is 1 on a violation and 2 on a layout that cannot be read.

Layer numbers and the meaning of N+ active, well and substrate tie follow the
layer definitions and general derivations of the kit's KLayout DRC deck. The
rules are those of the SG13G2 layout rules, sections 5.16 (Metal1), 5.17
(Metal(n=2-5)), 5.25 (TopMetal2) and 7.2 (Latch-up)."""

import argparse
import math
import os
import sys

import klayout.db as db


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ---------------------------------------------------------------------------
# rules (um)
# ---------------------------------------------------------------------------
LU_B_DISTANCE = 20.0

# name, layer, line wider than, parallel run above, minimum space
WIDE_SPACING = [
    ("M1.e",   (8, 0),    0.30,  1.0, 0.22),
    ("M1.f",   (8, 0),   10.0,  10.0, 0.60),
    ("M2.e",   (10, 0),   0.39,  1.0, 0.24),
    ("M2.f",   (10, 0),  10.0,  10.0, 0.60),
    ("M3.e",   (30, 0),   0.39,  1.0, 0.24),
    ("M3.f",   (30, 0),  10.0,  10.0, 0.60),
    ("M4.e",   (50, 0),   0.39,  1.0, 0.24),
    ("M4.f",   (50, 0),  10.0,  10.0, 0.60),
    ("M5.e",   (67, 0),   0.39,  1.0, 0.24),
    ("M5.f",   (67, 0),  10.0,  10.0, 0.60),
    ("TM2.bR", (134, 0),  5.0,  50.0, 5.00),
]

# polygon corners of the tie reach, a multiple of 8 so that it is exact on axes and diagonals
CIRCLE_POINTS = 128


# ---------------------------------------------------------------------------
# input
# ---------------------------------------------------------------------------
def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError("no layout at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("%s cannot be read: %s" % (path, str(error).splitlines()[0]))
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError("%s has no cell %s" % (path, top_name))
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise LayoutError("%s needs --top, its top cells are: %s" % (path, names))
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError("%s: cell %s holds no shapes" % (path, top.name))
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def box_text(layout, box):
    box = box.to_dtype(layout.dbu)
    return "%.3f,%.3f .. %.3f,%.3f um" % (box.left, box.bottom, box.right, box.top)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def circle(radius):
    """Polygon with its corners on the circle, so the reach errs short by at
    most radius * (1 - cos(pi / CIRCLE_POINTS)), 6 nm at 20 um."""
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def lu_b(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    outside_wells = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) - outside_wells
    ties = (activ & psd) - outside_wells
    if n_active.is_empty():
        return []
    if ties.is_empty():
        raise LayoutError("N+ active lies in the substrate but no substrate tie is drawn")

    # Every part of an N+ area is held to the distance, as the rule reads, so a
    # long area with a tie at one end fails where its far end is out of reach.
    reach = ties.minkowski_sum(circle(to_dbu(layout, LU_B_DISTANCE)))
    far = n_active - reach
    return ["LU.b N+ active beyond %g um of a substrate tie at %s" % (LU_B_DISTANCE, box_text(layout, piece.bbox()))
            for piece in far.each_merged()]


# ---------------------------------------------------------------------------
# wide-metal spacing
# ---------------------------------------------------------------------------
def wide_spacing(layout, top):
    found = []
    for name, layer, width, run, space in WIDE_SPACING:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue

        # TM2.bR is not checked within inductors
        lines = metal - region(layout, top, IND) if name == "TM2.bR" else metal

        # a line wider than `width` survives an opening by half of it
        half = to_dbu(layout, width / 2)
        wide = lines.sized(-half).sized(half)

        # The check runs unshielded, because a wide line's own edges would
        # otherwise shield it from a wide neighbour.
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
                                       to_dbu(layout, run) + 1, None, False)

        # two wide lines face each other twice, once from each side
        seen = set()
        for pair in pairs.each():
            key = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                            for edge in (pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            found.append("%s space %.3f um below %g um at %s"
                         % (name, pair.distance() * layout.dbu, space, box_text(layout, pair.bbox())))
    return found


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of SG13G2 layouts")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        stem = os.path.splitext(os.path.basename(path))[0]
        try:
            layout, top = load(path, args.top)
            checks = [("lu_b_violations", lu_b(layout, top)),
                      ("metal_space_violations", wide_spacing(layout, top))]
        except LayoutError as error:
            print("error: %s" % error, file=sys.stderr)
            status = 2
            continue
        for figure, violations in checks:
            print("%s.%s = %d" % (stem, figure, len(violations)))
            for text in violations:
                print("  %s: %s" % (stem, text))
            if violations:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
