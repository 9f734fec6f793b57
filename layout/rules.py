#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules on a drawn layout."""

import argparse
import sys
from bisect import bisect_left, bisect_right

import gdstk
import numpy

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Layer, width that makes a line wide, space beside it, run above which the space holds
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.60, 10.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal2", (10, 0), 10.0, 0.60, 10.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 10.0, 0.60, 10.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 10.0, 0.60, 10.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 10.0, 0.60, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]
TIE_REACH_UM = 20.0

# Coordinates are on a 1 nm grid, so anything closer than this is equal
EPSILON = 1e-4


class LayoutError(Exception):
    """The layout can't be read or measured."""


def read_layout(path, cell_name=None):
    """Flattened polygons of the top cell, by (layer, datatype)."""
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises bare errors for missing and garbled files
        raise LayoutError(f"can't read {path}: {error}") from error
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            names = ", ".join(sorted(cell.name for cell in cells)) or "none"
            raise LayoutError(f"{path} has {len(cells)} top cells ({names}); name one with --cell")
    shapes = {}
    for polygon in cells[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path} holds no shapes in {cells[0].name}")
    return cells[0].name, shapes


def merged(shapes, layer):
    return gdstk.boolean(shapes.get(layer, []), [], "or")


def distance_to_polygons(point, polygons):
    """Euclidean distance from a point to the nearest of some polygons, 0 inside one."""
    best = float("inf")
    for polygon in polygons:
        if polygon.contain(point):
            return 0.0
        points = polygon.points
        starts, ends = points, numpy.roll(points, -1, axis=0)
        edges = ends - starts
        lengths = numpy.maximum((edges ** 2).sum(axis=1), 1e-18)
        share = numpy.clip(((point - starts) * edges).sum(axis=1) / lengths, 0.0, 1.0)
        nearest = starts + share[:, None] * edges
        best = min(best, float(numpy.sqrt(((nearest - point) ** 2).sum(axis=1)).min()))
    return best


def check_latchup(shapes):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.

    Returns the N+ area count, the farthest N+ corner's distance from a tie, and the violations
    as (x, y, distance) of the farthest corner of each uncovered piece.
    """
    activ = merged(shapes, ACTIV)
    psd = merged(shapes, PSD)
    nwell = merged(shapes, NWELL)
    contacts = merged(shapes, CONT)
    outside_well = gdstk.boolean(activ, nwell, "not")
    n_plus = gdstk.boolean(outside_well, psd, "not")
    # a tie is p+ Activ outside a well with at least one contact on it
    centres = [tuple(contact.points.mean(axis=0)) for contact in contacts]
    ties = [polygon for polygon in gdstk.boolean(outside_well, psd, "and")
            if centres and any(gdstk.inside(centres, [polygon]))]
    if not n_plus:
        return 0, 0.0, []
    if not ties:
        return len(n_plus), float("inf"), [(*polygon.points[0], float("inf")) for polygon in n_plus]

    reach = gdstk.offset(ties, TIE_REACH_UM, join="round", tolerance=0.001)
    uncovered = gdstk.boolean(n_plus, reach, "not")
    farthest = max(distance_to_polygons(point, ties) for polygon in n_plus for point in polygon.points)
    violations = []
    for piece in uncovered:
        distances = [distance_to_polygons(point, ties) for point in piece.points]
        worst = int(numpy.argmax(distances))
        violations.append((float(piece.points[worst][0]), float(piece.points[worst][1]), distances[worst]))
    return len(n_plus), farthest, violations


def edges_of(polygons):
    """Axis-parallel edges as (orientation, outward sign, position, low, high)."""
    edges = []
    for polygon in polygons:
        points = numpy.round(polygon.points, 4)
        clockwise = _signed_area(points) < 0
        for start, end in zip(points, numpy.roll(points, -1, axis=0)):
            (x0, y0), (x1, y1) = start, end
            if abs(x0 - x1) < EPSILON and abs(y0 - y1) < EPSILON:
                continue
            if abs(y0 - y1) < EPSILON:
                # horizontal; interior on the left of travel for counter-clockwise polygons
                outward = -1 if x1 > x0 else 1
                if clockwise:
                    outward = -outward
                edges.append(("h", outward, float(y0), float(min(x0, x1)), float(max(x0, x1))))
            elif abs(x0 - x1) < EPSILON:
                outward = 1 if y1 > y0 else -1
                if clockwise:
                    outward = -outward
                edges.append(("v", outward, float(x0), float(min(y0, y1)), float(max(y0, y1))))
            else:
                raise LayoutError(f"a diagonal edge from ({x0}, {y0}) to ({x1}, {y1}) can't be measured")
    return edges


def _signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float((x * numpy.roll(y, -1) - numpy.roll(x, -1) * y).sum())


def check_wide_space(shapes, layer, width, space, run):
    """Space beside lines wider than width, where the facing run is longer than run.

    Returns the violations as (x, y, gap, run) at the middle of each gap.
    """
    metal = merged(shapes, layer)
    if not metal:
        return []
    # the wide parts are what survives an opening by a square just over the width
    half = width / 2 + EPSILON
    wide = gdstk.offset(gdstk.offset(metal, -half, join="miter"), half, join="miter")
    if not wide:
        return []

    # index the metal's edges by orientation and facing side
    index = {}
    for orientation, outward, position, low, high in edges_of(metal):
        index.setdefault((orientation, outward), []).append((position, low, high))
    for key in index:
        index[key].sort()
    positions = {key: [edge[0] for edge in edges] for key, edges in index.items()}

    violations = []
    for orientation, outward, position, low, high in edges_of(wide):
        # facing edges look back at this one, within the space on its outward side
        key = (orientation, -outward)
        if key not in index:
            continue
        if outward > 0:
            first, last = bisect_right(positions[key], position + EPSILON), bisect_left(positions[key], position + space - EPSILON)
        else:
            first, last = bisect_right(positions[key], position - space + EPSILON), bisect_left(positions[key], position - EPSILON)
        for other, other_low, other_high in index[key][first:last]:
            overlap_low, overlap_high = max(low, other_low), min(high, other_high)
            if overlap_high - overlap_low <= run + EPSILON:
                continue
            gap = abs(other - position)
            near, far = sorted((position, other))
            if orientation == "h":
                box = gdstk.rectangle((overlap_low, near), (overlap_high, far))
                middle = ((overlap_low + overlap_high) / 2, (near + far) / 2)
            else:
                box = gdstk.rectangle((near, overlap_low), (far, overlap_high))
                middle = ((near + far) / 2, (overlap_low + overlap_high) / 2)
            # only a gap free of metal counts as space
            if gdstk.boolean(box, metal, "and"):
                continue
            violations.append((middle[0], middle[1], gap, overlap_high - overlap_low))
    return violations


def check(path, cell_name=None):
    """Run both rules and print them; returns the number of violations."""
    name, shapes = read_layout(path, cell_name)
    print(f"rules: {path}, cell {name}")
    failures = 0

    print("rules: LU.b, N+ outside a well within 20 um of a substrate tie")
    count, farthest, violations = check_latchup(shapes)
    print(f"  {count} N+ areas, farthest corner {farthest:.2f} um from a tie")
    for x, y, distance in violations:
        print(f"  fail LU.b: N+ at ({x:.3f}, {y:.3f}) lies {distance:.2f} um from the nearest tie")
    failures += len(violations)

    for layer_name, layer, width, space, run in WIDE_RULES:
        violations = check_wide_space(shapes, layer, width, space, run)
        closest = min((gap for _, _, gap, _ in violations), default=None)
        status = "pass" if not violations else f"{len(violations)} violations, closest {closest:.3f} um"
        print(f"rules: {layer_name} wider than {width} um, {space} um over a run above {run} um: {status}")
        for x, y, gap, length in violations:
            print(f"  fail {layer_name}: {gap:.3f} um beside a wide line over {length:.2f} um at ({x:.3f}, {y:.3f})")
        failures += len(violations)
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("--cell", help="the cell to measure, by default the only top cell")
    arguments = parser.parse_args()
    try:
        failures = check(arguments.layout, arguments.cell)
    except LayoutError as error:
        print(f"rules: error: {error}")
        return 1
    print(f"rules: {'FAIL' if failures else 'PASS'}, {failures} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
