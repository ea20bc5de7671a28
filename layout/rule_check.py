#!/usr/bin/env python3
"""Counts LU.b and wide-metal spacing violations in a GDS, written from the SG13G2 layout rules."""

import argparse
import math
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
TOP_METAL2 = (134, 0)

# SG13G2 Layout Rules, section 7.2.2
LU_B_UM = 20.0

# SG13G2 Layout Rules, M1.e and M1.f (section 5.16), Mn.e and Mn.f (5.17), TM2.bR (5.25):
# (layer, line wider than, parallel run over, minimum space), um
WIDE_METAL = [(METAL1, 0.3, 1.0, 0.22), (METAL1, 10.0, 10.0, 0.6)]
for metal in ((10, 0), (30, 0), (50, 0), (67, 0)):
    WIDE_METAL += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_METAL.append((TOP_METAL2, 5.0, 50.0, 5.0))

CIRCLE_POINTS = 512


class CheckError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def grown(shapes, distance):
    """The shapes grown by a distance in every direction, with round corners."""
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return shapes.minkowski_sum(db.Polygon(points)).merged()


def lu_b(layout, top):
    """Pieces of N+ Activ in the substrate lying beyond 20 um of every contacted P+ substrate tie."""
    dbu = layout.dbu
    activ, psd, well = region(layout, top, ACTIV), region(layout, top, PSD), region(layout, top, NWELL)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - well
    ties = (activ & psd) - well
    ties = ties.interacting(region(layout, top, CONT))
    if n_plus.is_empty():
        return db.Region()
    if ties.is_empty():
        return n_plus
    return n_plus - grown(ties, round(LU_B_UM / dbu))


def wide_metal(layout, top):
    """Places where a line wider than the rule's width runs closer than its space beside other metal."""
    dbu = layout.dbu
    found = db.Region()
    for layer, width, run, space in WIDE_METAL:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        sides = wide.edges() & metal.edges()
        pairs = sides.separation_check(metal.edges(), round(space / dbu), False, db.Metrics.Projection,
                                       None, round(run / dbu) + 1, None)
        markers = pairs.polygons(1)
        if layer == TOP_METAL2:
            markers = markers.not_inside(region(layout, top, IND))
        found += markers
    return found.merged()


def same_cell(netlist, name):
    """Under signoff the extracted netlist is given too, and must define the cell that the GDS holds."""
    try:
        text = open(netlist, errors="replace").read()
    except OSError as error:
        raise CheckError(f"{netlist} can't be read: {error}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I):
        raise CheckError(f"{netlist} defines no {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell; needed when the file holds several")
    parser.add_argument("--netlist", help="extracted netlist that must define the top cell")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
        if args.netlist:
            same_cell(args.netlist, top.name)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_violations = {lu_b(layout, top).count()}")
    print(f"wide_metal_violations = {wide_metal(layout, top).count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
