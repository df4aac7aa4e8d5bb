#!/usr/bin/env python3
"""Activ fill of the routed block"""

import argparse
import sys

import klayout.db as db

# Kit layers (layer, datatype)
ACTIV = (1, 0)
ACTIV_FILLER = (1, 22)
ACTIV_NOFILL = (1, 23)
GATPOLY = (5, 0)
CONT = (6, 0)
TRANS = (26, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL_BLOCK = (46, 21)

# Kit filler rules in um (AFil.a and a1, AFil.b, AFil.c, AFil.c1, AFil.d, AFil.e, AFil.i)
SQUARES = (5.0, 2.0)
SPACE = 0.42
TO_GATPOLY_CONT = 1.1
TO_ACTIV = 0.42
TO_WELL_EDGE = 1.0
TO_TRANS = 1.0
TO_PWELL_BLOCK_EDGE = 1.5


def layer_region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def edge_band(region, distance, dbu):
    """The band within distance of a region's outline, on both sides."""
    grow = int(round(distance / dbu))
    return region.sized(grow) - region.sized(-grow)


def fill_region(layout, top):
    """Where an Activ filler may go: the layout's extent less every keep-out of the kit's rules."""
    dbu = layout.dbu
    extent = db.Region(top.bbox()).sized(-int(round(SPACE / dbu)))

    def around(spec, distance):
        return layer_region(layout, top, spec).sized(int(round(distance / dbu)))

    keep_out = (around(ACTIV, TO_ACTIV) + around(GATPOLY, TO_GATPOLY_CONT) + around(CONT, TO_GATPOLY_CONT)
                + around(TRANS, TO_TRANS) + layer_region(layout, top, ACTIV_NOFILL)
                + edge_band(layer_region(layout, top, NWELL), TO_WELL_EDGE, dbu)
                + edge_band(layer_region(layout, top, NBULAY), TO_WELL_EDGE, dbu)
                + edge_band(layer_region(layout, top, PWELL_BLOCK), TO_PWELL_BLOCK_EDGE, dbu))
    return extent - keep_out


def squares(layout, top, allowed, size):
    """Whole squares on a grid from the layout's corner that lie inside the allowed region."""
    dbu = layout.dbu
    side = int(round(size / dbu))
    space = int(round(SPACE / dbu))
    box = top.bbox()
    grid = db.Region()
    for x in range(box.left + space, box.right - side + 1, side + space):
        for y in range(box.bottom + space, box.top - side + 1, side + space):
            grid.insert(db.Box(x, y, x + side, y + side))
    return grid.inside(allowed)


def density(layout, top, specs):
    area = top.bbox().area()
    region = db.Region()
    for spec in specs:
        region += layer_region(layout, top, spec)
    region.merge()
    return region.area() / area


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to fill in place")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    before = density(layout, top, (ACTIV, ACTIV_FILLER))

    # Place the squares on Activ:filler in the top cell
    print(f"activ fill: {arguments.gds}", flush=True)
    allowed = fill_region(layout, top)
    fills = db.Region()
    for size in SQUARES:
        placed = squares(layout, top, allowed, size)
        fills += placed
        allowed -= placed.sized(int(round(SPACE / layout.dbu)))
    if fills.is_empty():
        print("activ fill: no room for a filler", flush=True)
        sys.exit(1)
    top.shapes(layout.layer(*ACTIV_FILLER)).insert(fills)
    after = density(layout, top, (ACTIV, ACTIV_FILLER))
    print(f"activ fill: {fills.count()} squares, Activ density {100 * before:.1f} % to {100 * after:.1f} %",
          flush=True)
    layout.write(arguments.gds)


if __name__ == "__main__":
    main()
