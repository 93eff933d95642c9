#!/usr/bin/env python3
"""Two IHP SG13G2 layout rules measured on a GDS: LU.b and the spacing beside wide metal lines.

A substrate tie is p+ Activ in the p-substrate that carries a Cont: an uncontacted p+ area (the
ring of the kit's npn13G2 cell) ties nothing.
Prints name = number lines and exits 1 on any violation, 2 when the layout cannot be judged.
A worst spacing of inf means that no neighbour of a wide line lies within twice the limit.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer and datatype, as in the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

LATCHUP_UM = 20.0

# name, metal, wider than, run above, space (um)
WIDE_RULES = [("m1_wide", "m1", 0.3, 1.0, 0.22), ("m1_wide10", "m1", 10.0, 10.0, 0.6)]
for metal in ("m2", "m3", "m4", "m5"):
    WIDE_RULES += [(f"{metal}_wide", metal, 0.39, 1.0, 0.24), (f"{metal}_wide10", metal, 10.0, 10.0, 0.6)]
WIDE_RULES += [("tm2_wide", "tm2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no cells")
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} needs --top, its top cells are: {names}")
        top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        shapes = db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    layers = {name: region(layer) for name, layer in METALS.items()}
    for name, layer in [("activ", ACTIV), ("cont", CONT), ("nsd_block", NSD_BLOCK), ("psd", PSD), ("ind", IND),
                        ("nwell", NWELL), ("pwell_block", PWELL_BLOCK)]:
        layers[name] = region(layer)
    return layout.dbu, layers


def circle(radius):
    # vertices on the axes and rounded inwards, so the polygon lies inside
    # the circle and misses it by less than 2 database units
    sides = 4 * max(16, math.ceil(math.pi / math.acos(1.0 - 0.25 / radius) / 4))
    angles = [2 * math.pi * k / sides for k in range(sides)]
    return db.Polygon([db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle)))
                       for angle in angles])


def convex_corners(polygon):
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for points in contours:
        for k, point in enumerate(points):
            before, after = points[k - 1], points[(k + 1) % len(points)]
            # contours run clockwise around the inside
            if (point.x - before.x) * (after.y - point.y) - (point.y - before.y) * (after.x - point.x) < 0:
                yield point


def beyond(nplus, ties, radius):
    """Parts of nplus farther than radius from every tie."""
    # a tie grown by a disk is the tie with its edges swept to both sides and a
    # disk on each convex corner (minkowski_sum with a fine disk is far slower).
    # sizing a manhattan tie along x alone and along y alone sweeps its edges
    # and fills each corner up to a chord of the disk, so few disks are merged
    manhattan = ties.rectilinear()
    rest = nplus - manhattan.sized(radius, 0) - manhattan.sized(0, radius)
    # slanted edges round outwards, so they are swept one unit less
    rest -= ties.non_rectilinear().edges().extended(0, 0, radius - 1, radius - 1, False)
    if rest.is_empty():
        return rest
    disk = circle(radius)
    disks = db.Region()
    disks.merged_semantics = False
    for polygon in ties.each():
        for point in convex_corners(polygon):
            disks.insert(disk.moved(point.x, point.y))
    return rest - disks.interacting(rest)


def latchup(layers, dbu):
    substrate = layers["activ"].bbox().enlarged(1, 1)
    pwell = db.Region(substrate) - layers["nwell"] - layers["pwell_block"]
    nplus = (layers["activ"] - layers["psd"] - layers["nsd_block"]) & pwell
    # contacted ties only
    ties = (layers["activ"] & layers["psd"] & pwell).interacting(layers["cont"])

    if nplus.is_empty():
        return 0, 0, 0.0
    if ties.is_empty():
        return nplus.count(), nplus.count(), math.inf

    limit = round(LATCHUP_UM / dbu)
    violations = nplus.interacting(beyond(nplus, ties, limit)).count()

    # smallest radius that covers every part of nplus
    low, high = 0, limit
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return nplus.count(), violations, high * dbu


def wide_space(metal, exclude, dbu, width_um, run_um, limit_um):
    half = round(width_um / dbu / 2)
    run = round(run_um / dbu)
    limit = round(limit_um / dbu)
    wide = (metal - exclude).sized(-half).sized(half)
    if wide.is_empty():
        return 0, math.inf

    # spaces and notches over a long run, shielded by all metal
    pairs = metal.space_check(2 * limit, False, db.Metrics.Projection, None, run + 1, None)
    border = wide.edges() & pairs.polygons()

    # projection metrics trim both edges to their common run, so the wide
    # line's border along the gap is the run beside the wide part
    distances = []
    markers = db.Region()
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        wide_run = max((edge.length() for edge in (border & gap).merged().each()), default=0)
        if wide_run > run:
            distances.append(pair.distance())
            if pair.distance() < limit:
                markers += gap
    return markers.merged().count(), min(distances, default=math.inf) * dbu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        dbu, layers = load(args.gds, args.top)
        if layers["activ"].is_empty():
            raise LayoutError(f"{args.gds} has no Activ shapes, so LU.b cannot be judged")
        if all(layers[metal].is_empty() for metal in METALS):
            raise LayoutError(f"{args.gds} has no metal shapes, so wide-line spacing cannot be judged")
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    areas, violations, worst = latchup(layers, dbu)
    results = [("lub_nplus_areas", areas), ("lub_violations", violations), ("lub_worst_um", worst)]
    for name, metal, width, run, limit in WIDE_RULES:
        exclude = layers["ind"] if metal == "tm2" else db.Region()
        count, closest = wide_space(layers[metal], exclude, dbu, width, run, limit)
        results += [(f"{name}_space_violations", count), (f"{name}_space_worst_um", closest)]

    for name, value in results:
        print(f"{name} = {round(value, 3) if isinstance(value, float) else value}")
    failed = sum(value for name, value in results if name.endswith("_violations"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
