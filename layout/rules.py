#!/usr/bin/env python3
"""The project's own measure of two of the kit's rules on drawn blocks, as figures.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie; the figure is
the largest distance found. Wide-metal spacing: beside a line wider than a layer's limit, over a
parallel run above its limit, the space is at least the rule's; the figure is the least space less
the rule's, over every rule and layer.

    python3 layout/rules.py BLOCK.gds [BLOCK.gds ...]
"""
import argparse
import math
import sys

import numpy as np
import klayout.db as kdb

LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}
LU_B_UM = 20.0
GRID_UM = 0.25

# layer, wider than (um), run above (um), space (um)
WIDE_RULES = [("metal1", 0.30, 1.0, 0.22)]
WIDE_RULES += [(f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [("topmetal2", 5.0, 50.0, 5.0)]
# neighbours farther than this beside a wide line are not searched: a block with none nearer
# prints the search distance less the rule's space, a lower bound of its margin
SEARCH_UM = 10.0


def regions(path):
    """Merged region of each layer, flattened from the top cell, and the database unit."""
    layout = kdb.Layout()
    layout.read(path)
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell with shapes, found {len(tops)}")
    result = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = kdb.Region()
        if index is not None:
            region = kdb.Region(tops[0].begin_shapes_rec(index))
        result[name] = region.merged()
    return result, layout.dbu


def _segment_distance(points, edges):
    """Distance of each point to the nearest of the edges (x1, y1, x2, y2)."""
    best = np.full(len(points), np.inf)
    px, py = points[:, 0:1], points[:, 1:2]
    x1, y1, x2, y2 = (edges[:, k][None, :] for k in range(4))
    for start in range(0, len(points), 2000):
        sx, sy = px[start:start + 2000], py[start:start + 2000]
        dx, dy = x2 - x1, y2 - y1
        length2 = np.maximum(dx * dx + dy * dy, 1e-30)
        t = np.clip(((sx - x1) * dx + (sy - y1) * dy) / length2, 0.0, 1.0)
        distance = np.hypot(sx - (x1 + t * dx), sy - (y1 + t * dy))
        best[start:start + 2000] = distance.min(axis=1)
    return best


def lu_b(layers, dbu):
    """Largest distance (um) from N+ active outside a well to a contacted substrate tie."""
    ties = ((layers["activ"] & layers["psd"]) - layers["nwell"]).interacting(layers["cont"])
    nplus = layers["activ"] - layers["psd"] - layers["nwell"]
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    # the polygons' corners, where the farthest point of a rectangle lies, and a grid inside
    step = int(round(GRID_UM / dbu))
    points = []
    for polygon in nplus.each():
        points += [(p.x, p.y) for p in polygon.each_point_hull()]
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(kdb.Point(x, y)):
                    points.append((x, y))
    tie_polygons = list(ties.each())
    inside = np.array([any(t.inside(kdb.Point(x, y)) for t in tie_polygons) for x, y in points])
    points = np.array(points, dtype=float) * dbu

    edges = np.array([(e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu) for e in ties.edges().each()])
    distance = _segment_distance(points, edges)
    distance[inside] = 0.0
    return float(distance.max())


def wide_spaces(layers, dbu):
    """(layer, wider than, run above, space, least space found or None) for every rule."""
    result = []
    for name, wider, run, space in WIDE_RULES:
        metal = layers[name]
        half = int(math.floor(wider / dbu / 2)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            result.append((name, wider, run, space, None))
            continue
        pairs = metal.space_check(int(round(SEARCH_UM / dbu)), False, kdb.Metrics.Euclidian, None,
                                  int(round(run / dbu)) + 1, None)
        least = None
        for pair in pairs.each():
            touches = kdb.Region(pair.polygon(0)).interacting(wide)
            if touches.is_empty():
                continue
            value = pair.distance() * dbu
            least = value if least is None else min(least, value)
        result.append((name, wider, run, space, least))
    return result


def measure(path):
    layers, dbu = regions(path)
    return lu_b(layers, dbu), wide_spaces(layers, dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    worst_lu, worst_margin = 0.0, math.inf
    for path in args.gds:
        distance, spaces = measure(path)
        block = path.rsplit("/", 1)[-1].removesuffix(".gds")
        if distance == 0.0:
            print(f"{block}: LU.b no N+ active outside a well")
        else:
            print(f"{block}: LU.b largest distance from N+ outside a well to a substrate tie {distance:.3f} um")
        worst_lu = max(worst_lu, distance)
        for name, wider, run, space, least in spaces:
            if least is None:
                margin = SEARCH_UM - space
                text = f"no neighbour within {SEARCH_UM:g} um"
            else:
                margin = least - space
                text = f"least space {least:.3f} um"
            print(f"{block}: {name} wider than {wider:g} um, run above {run:g} um, space {space:g} um: "
                  f"{text}, margin {margin:.3f} um")
            worst_margin = min(worst_margin, margin)
    print(f"lu_b_um = {worst_lu:.3f}")
    print(f"wide_space_margin_um = {worst_margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
