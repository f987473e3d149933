#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# resistor_marks.py   EXTBlock and nSD over poly resistors in Magic GDS
# ---------------------------------------------------------------------------
"""Adds the marks that Magic leaves out of the GDS of IHP SG13G2 poly
resistors. Every poly resistor body (PolyRes) gets EXTBlock over its whole
poly, and every rhigh body gets nSD equal to the pSD around it. Magic writes
rppd and rhigh with the same layers, so rhigh is told apart by the name of
the cell that holds the body (Magic names its generated cells after the
device). A layout script that keeps its rhigh bodies in their generator
cells for that reason asks for --flatten, which flattens the one top cell
once every cell is marked."""

import argparse
import re
import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# Rppd.d and Rhi.e ask for 0.18 um of EXTBlock around the resistor's poly,
# and EXTB.b for 0.31 um between EXTBlock shapes, so closer ones are merged.
EXTBLOCK_ENCLOSURE_UM = 0.18
EXTBLOCK_SPACE_UM     = 0.31


class MarkError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarkError("cannot read %s: %s" % (path, error))
    if layout.cells() == 0:
        raise MarkError("%s holds no cell" % path)
    return layout


def cell_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def mark(layout, rhigh_cells):
    """Adds the marks cell by cell and returns (rppd-like bodies, rhigh bodies)."""
    pattern = re.compile(rhigh_cells)
    enclosure = int(round(EXTBLOCK_ENCLOSURE_UM / layout.dbu))
    half_space = int(round(EXTBLOCK_SPACE_UM / layout.dbu / 2))
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    counts = [0, 0]

    for cell in layout.each_cell():
        bodies = cell_region(layout, cell, POLYRES).merged()
        if bodies.is_empty():
            continue

        # resistor poly, heads included
        poly = (cell_region(layout, cell, GATPOLY) + bodies).merged()
        poly = poly.interacting(bodies)
        marks = poly.sized(enclosure) + cell_region(layout, cell, EXTBLOCK)
        marks = marks.merged().sized(half_space).sized(-half_space)
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(marks)

        # rhigh: nSD exactly over its pSD (Rhi.b)
        if pattern.search(cell.name):
            implant = cell_region(layout, cell, PSD).merged().interacting(bodies)
            if implant.is_empty():
                raise MarkError("rhigh cell %s has no pSD over its body" % cell.name)

            # A guard ring within 0.31 um shares the body's pSD, and nSD over
            # its taps would counter-dope them.
            if not implant.interacting(cell_region(layout, cell, ACTIV)).is_empty():
                raise MarkError("rhigh cell %s shares its pSD with diffusion; draw it with guard 0"
                                % cell.name)
            merged = (implant + cell_region(layout, cell, NSD)).merged()
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(merged)
            counts[1] += bodies.count()
        else:
            counts[0] += bodies.count()
    return counts


def flatten(layout):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarkError("%d top cells, so none is flattened" % len(tops))
    tops[0].flatten(True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("output", help="GDS with the marks added")
    parser.add_argument("--rhigh-cells", default=r"^rhigh",
                        help="regular expression for the names of cells that hold rhigh bodies")
    parser.add_argument("--flatten", action="store_true", help="flatten the top cell after marking")
    arguments = parser.parse_args(argv)
    try:
        layout = read_layout(arguments.source)
        rppd, rhigh = mark(layout, arguments.rhigh_cells)
        if arguments.flatten:
            flatten(layout)
        layout.write(arguments.output)
    except MarkError as error:
        print("resistor_marks: %s" % error, file=sys.stderr)
        return 1
    print("resistor_marks: %d rppd or rsil bodies, %d rhigh bodies marked in %s"
          % (rppd, rhigh, arguments.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
