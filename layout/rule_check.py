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
# LU.d1 lets a substrate tie's Activ end at most 6 um beyond its Cont, so no part of it farther along is a tie
TIE_REACH_UM = 6.0
TIE_STEP_UM = 0.5

# SG13G2 Layout Rules, M1.e and M1.f (section 5.16), Mn.e and Mn.f (5.17), TM2.bR (5.25):
# (layer, line wider than, parallel run over, minimum space), um
WIDE_METAL = [(METAL1, 0.3, 1.0, 0.22), (METAL1, 10.0, 10.0, 0.6)]
for metal in ((10, 0), (30, 0), (50, 0), (67, 0)):
    WIDE_METAL += [(metal, 0.39, 1.0, 0.24), (metal, 10.0, 10.0, 0.6)]
WIDE_METAL.append((TOP_METAL2, 5.0, 50.0, 5.0))

CIRCLE_POINTS = 512
STEP_POINTS = 64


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


def grown(shapes, distance, count=CIRCLE_POINTS):
    """The shapes grown by a distance in every direction, with round corners."""
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / count)),
                       round(distance * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return shapes.minkowski_sum(db.Polygon(points)).merged()


def along(start, within, distance, step):
    """The part of a region reached from a start inside it by paths of at most the given length."""
    reached = start & within
    steps = max(1, math.ceil(distance / step))
    for _ in range(steps):
        # keep only what stays joined to the reached part, so that no step jumps a gap between shapes;
        # a coarse circle is used because the fine one makes each step's outline grow many times over
        reached = (grown(reached, distance / steps, STEP_POINTS) & within).interacting(reached).merged()
    return reached


def lu_b(layout, top):
    """Pieces of N+ Activ in the substrate lying beyond 20 um of a substrate tie."""
    dbu = layout.dbu
    activ, psd, well = region(layout, top, ACTIV), region(layout, top, PSD), region(layout, top, NWELL)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - well
    if n_plus.is_empty():
        return db.Region()

    # tie: P+ Activ in the substrate, out to the stated reach along it from its own contacts
    p_plus = (activ & psd) - well
    contacts = region(layout, top, CONT) & p_plus
    if contacts.is_empty():
        return n_plus
    ties = along(contacts, p_plus, round(TIE_REACH_UM / dbu), round(TIE_STEP_UM / dbu))
    return n_plus - grown(ties, round(LU_B_UM / dbu))


def direction(edge):
    step = math.gcd(edge.dx(), edge.dy())
    return edge.dx() // step, edge.dy() // step


def span_clip(unit, low, high, reach):
    """The strip between two lines across the direction, at distances low and high along it."""
    normal = (-unit[1], unit[0])
    corners = [(low, -reach), (high, -reach), (high, reach), (low, reach)]
    return db.Region(db.Polygon([db.Point(round(unit[0] * t + normal[0] * s), round(unit[1] * t + normal[1] * s))
                                 for t, s in corners]))


def close_runs(metal, wide, space, run):
    """Gaps to neighbouring metal beside a wide line's sides, where the neighbour runs farther than the limit."""
    found = db.Region()
    reach = 2 * (metal.bbox().width() + metal.bbox().height()) + 1
    for line in wide.each():
        sides = {}
        for edge in line.each_edge():
            sides.setdefault(direction(edge), []).append(edge)
        for key, edges in sides.items():
            length = math.hypot(*key)
            unit = (key[0] / length, key[1] / length)
            outward = db.Edge(0, 0, round(-unit[1] * space), round(unit[0] * space))

            # band beside the side; only metal with a gap between it and the side is a neighbour,
            # so bumps and branches of the line itself are left out
            band = db.Edges(edges).extended_out(space).merged()
            gap = band - metal
            near = band & metal & gap.minkowski_sum(outward)
            for piece in band.interacting(near).each():
                beside = near & db.Region(piece)
                for neighbour in metal.interacting(beside).each():
                    hits = beside & db.Region(neighbour)
                    positions = [unit[0] * point.x + unit[1] * point.y
                                 for polygon in hits.each() for point in polygon.each_point_hull()]
                    if not positions or max(positions) - min(positions) <= run:
                        continue
                    clip = span_clip(unit, min(positions), max(positions), reach)
                    between = (db.Region(piece) & clip) - metal
                    found += between if not between.is_empty() else hits
    return found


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
        markers = close_runs(metal, wide, round(space / dbu), round(run / dbu))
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
