"""Own check of the kit's latch-up rule LU.b and its wide-metal spacing rules on a GDS."""
import argparse
import bisect
import sys
from pathlib import Path

import gdstk

# GDS layers of the kit (sg13g2.map)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_REACH = 20.0  # LU.b, um from any N+ Activ in PWell to a substrate tie

# (rule, layer, wider than, parallel run above, least space), all in um
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6),
    )
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

PRECISION = 1e-4


class Unreadable(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a damaged stream
        raise Unreadable(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if top:
        tops = [cell for cell in library.cells if cell.name == top]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"{path}: expected one top cell, found {names}")
    return tops[0]


def merged(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def subtract(a, b):
    if not a or not b:
        return a
    return gdstk.boolean(a, b, "not", precision=PRECISION)


def intersect(a, b):
    if not a or not b:
        return []
    return gdstk.boolean(a, b, "and", precision=PRECISION)


def where(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"


# LATCH-UP

def check_latchup(cell):
    activ, psd, nwell = merged(cell, ACTIV), merged(cell, PSD), merged(cell, NWELL)
    nplus = subtract(subtract(activ, psd), nwell)
    if not nplus:
        return []
    ties = subtract(intersect(activ, psd), nwell)
    if not ties:
        return [f"LU.b: N+ Activ at {where(p)} and no substrate tie in the layout" for p in nplus]
    reach = gdstk.offset(ties, LATCHUP_REACH, join="round", tolerance=0.002, precision=PRECISION)
    far = subtract(nplus, reach)
    return [f"LU.b: N+ Activ at {where(p)} is more than {LATCHUP_REACH} um from a substrate tie"
            for p in far if p.area() > PRECISION ** 2]


# WIDE-METAL SPACING

def edges(polygons):
    """Axis-parallel edges with their outward side: (axis, level, low, high, outward sign).
    axis 'h' edges lie at y = level from x = low to high, 'v' edges at x = level."""
    found = []
    for polygon in polygons:
        points = polygon.points
        turning = _signed_area(points)
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(y1 - y0) < PRECISION and abs(x1 - x0) >= PRECISION:
                # counter-clockwise: an edge running in +x has the outside below it
                outward = -1 if (x1 > x0) == (turning > 0) else 1
                found.append(("h", y0, min(x0, x1), max(x0, x1), outward))
            elif abs(x1 - x0) < PRECISION and abs(y1 - y0) >= PRECISION:
                outward = 1 if (y1 > y0) == (turning > 0) else -1
                found.append(("v", x0, min(y0, y1), max(y0, y1), outward))
            elif abs(x1 - x0) >= PRECISION or abs(y1 - y0) >= PRECISION:
                raise Unreadable(f"edge ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) is not "
                                 "horizontal or vertical; this check handles Manhattan shapes only")
    return found


def _signed_area(points):
    total = 0.0
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        total += x0 * y1 - x1 * y0
    return total / 2


def wide_part(polygons, width):
    """The parts of the shapes wider than width (an opening by width / 2)."""
    inner = gdstk.offset(polygons, -width / 2, join="miter", precision=PRECISION)
    if not inner:
        return []
    return gdstk.offset(inner, width / 2, join="miter", precision=PRECISION)


def check_spacing(cell):
    violations = []
    shapes = {name: merged(cell, layer) for name, layer in METAL.items()}
    for rule, name, width, run, space in SPACING:
        metal = shapes[name]
        if not metal:
            continue
        wide = wide_part(metal, width)
        if not wide:
            continue
        others = {"h": [], "v": []}
        for edge in edges(metal):
            others[edge[0]].append(edge)
        for axis in others:
            others[axis].sort(key=lambda edge: edge[1])
        for axis, level, low, high, outward in edges(wide):
            candidates = others[axis]
            levels = [edge[1] for edge in candidates]
            if outward > 0:
                start = bisect.bisect_right(levels, level + PRECISION)
                stop = bisect.bisect_left(levels, level + space - PRECISION)
            else:
                start = bisect.bisect_right(levels, level - space + PRECISION)
                stop = bisect.bisect_left(levels, level - PRECISION)
            for _, other_level, other_low, other_high, other_outward in candidates[start:stop]:
                if other_outward != -outward:
                    continue
                overlap = min(high, other_high) - max(low, other_low)
                if overlap <= run + PRECISION:
                    continue
                gap = abs(other_level - level)
                at = (f"x = {level:.3f} to {other_level:.3f}, y {max(low, other_low):.3f} to "
                      f"{min(high, other_high):.3f}" if axis == "v" else
                      f"y = {level:.3f} to {other_level:.3f}, x {max(low, other_low):.3f} to "
                      f"{min(high, other_high):.3f}")
                violations.append(f"{rule}: {name} space {gap:.3f} um (at least {space}) beside a "
                                  f"shape wider than {width} um over {overlap:.3f} um, {at}")
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top-level cell)")
    args = parser.parse_args()
    try:
        cell = load(args.gds, args.top)
        violations = check_latchup(cell) + check_spacing(cell)
    except Unreadable as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    rules = "LU.b, " + ", ".join(rule for rule, *_ in SPACING)
    if violations:
        print(f"rule_check: {cell.name}: {len(violations)} violations ({rules})")
        return 1
    print(f"rule_check: {cell.name}: clean ({rules})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
