#!/usr/bin/env python3
"""Latch-up and wide-metal rules of a drawn GDS"""

import argparse
import math
import os
import re
import sys

import klayout.db as kdb
import numpy as np

# GDS layers, from the kit's KLayout layer properties (sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-metal spacing: layer, width above which a line is wide, parallel run above which the space holds, space (um)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    *[(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(name, 10.0, 10.0, 0.60) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Sampling step of the N+ areas for the tie distance (um)
STEP = 0.05

# Printed when N+ has no substrate tie at all, so that any limit fails
NO_TIE_UM = 1.0e6


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file at {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS file ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def sample_points(polygon, step):
    """Vertices, points along the edges and a grid inside one polygon, in dbu."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for edge in polygon.each_edge():
        count = max(1, int(math.ceil(edge.length() / step)))
        for i in range(1, count):
            points.append((edge.p1.x + (edge.p2.x - edge.p1.x) * i / count,
                           edge.p1.y + (edge.p2.y - edge.p1.y) * i / count))
    box = polygon.bbox()
    for x in np.arange(box.left + step / 2, box.right, step):
        for y in np.arange(box.bottom + step / 2, box.top, step):
            if polygon.inside(kdb.Point(int(round(x)), int(round(y)))):
                points.append((x, y))
    return np.array(points, dtype=float)


def nearest(points, segments):
    """Distance from every point to the nearest segment, both in dbu."""
    start = segments[:, 0:2]
    span = segments[:, 2:4] - start
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-12)
    best = np.full(len(points), np.inf)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096, None, :]
        t = np.clip(((chunk - start) * span).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[:, :, None] * span
        distance = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
        best[first:first + 4096] = distance
    return best


def tie_distance(layout, top):
    """Worst distance (um) from any part of N+ outside an n-well to a contacted substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return NO_TIE_UM
    segments = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges()], dtype=float)
    worst = 0.0
    for polygon in nplus.each():
        points = sample_points(polygon, STEP / dbu)
        worst = max(worst, float(nearest(points, segments).max()))
    return worst * dbu


def wide_violations(layout, top):
    """Count of places where a wide line is closer to its neighbour than its rule allows."""
    dbu = layout.dbu
    found = {}
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[name])
        half = int(round(width / 2 / dbu))
        wide_edges = metal.sized(-half).sized(half).edges()
        pairs = metal.space_check(int(round(space / dbu)), False, kdb.Metrics.Projection,
                                  None, int(round(run / dbu)) + 1, None)
        places = found.setdefault(name, set())
        count = 0
        for pair in pairs.each():
            if any(not (kdb.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
                places.add(tuple(sorted((str(pair.first), str(pair.second)))))
                count += 1
        print(f"{name} wider than {width} um over a run above {run} um, space {space} um: "
              f"{count} edge pairs")
    return sum(len(places) for places in found.values())


def check_netlist(path, cell):
    if not os.path.isfile(path):
        raise RuleError(f"no netlist at {path}")
    with open(path) as netlist:
        text = netlist.read()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise RuleError(f"{path} has no subcircuit {cell}, the GDS's top cell")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the LU.b tie distance and the wide-metal spacing of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="extracted netlist that must hold the GDS's top cell")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.gds}")
        layout, top = load(args.gds)
        if args.netlist:
            check_netlist(args.netlist, top.name)
        print(f"measuring the tie distance of {top.name}")
        distance = tie_distance(layout, top)
        print(f"measuring the wide-metal spacing of {top.name}")
        violations = wide_violations(layout, top)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    print(f"tie_distance_um = {distance:.3f}")
    print(f"wide_metal_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
