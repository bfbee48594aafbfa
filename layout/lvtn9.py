"""SKY130 lvtn.9: spacing from LVTN to HVTP."""

import argparse
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

LVTN = ("LVTN", 125, 44)
HVTP = ("HVTP", 78, 44)
SEARCH_UM = Fraction(5)

VIOLATION = 1
NO_MEASURE = 2


class NoMeasure(Exception):
    pass


def load_top(path):
    if not os.path.exists(path):
        raise NoMeasure(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise NoMeasure(f"{path}: cannot read layout: {error}")

    tops = layout.top_cells()
    if not tops:
        raise NoMeasure(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise NoMeasure(f"{path}: {len(tops)} top cells, expected one: {names}")

    top = tops[0]
    if top.bbox().empty():
        raise NoMeasure(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def flat_region(layout, top, layer):
    name, number, datatype = layer
    index = layout.find_layer(number, datatype)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise NoMeasure(f"no {name} ({number}/{datatype}) shapes under {top.name}, nothing to measure")
    return region.merged()


def point_distance2(point, edge):
    # Squared distance as a fraction (numerator, denominator) in whole numbers.
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length2 = dx * dx + dy * dy
    along = px * dx + py * dy
    if length2 == 0 or along <= 0:
        return px * px + py * py, 1
    if along >= length2:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return qx * qx + qy * qy, 1
    across = px * dy - py * dx
    return across * across, length2


def edge_distance2(first, second):
    # Exact, because EdgePair.distance rounds to whole database units and 379.8 would read as 380.
    # Crossing edges need no case here: they only occur where the shapes overlap.
    best = None
    for here, there in ((first, second), (second, first)):
        for end in (here.p1, here.p2):
            found = point_distance2(end, there)
            if best is None or found[0] * best[1] < best[0] * found[1]:
                best = found
    return best


def closest_on_edge(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return Fraction(edge.p1.x), Fraction(edge.p1.y)
    t = Fraction((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy, length2)
    t = min(max(t, Fraction(0)), Fraction(1))
    return edge.p1.x + t * dx, edge.p1.y + t * dy


def midpoint(first, second, distance2):
    for here, there in ((first, second), (second, first)):
        for end in (here.p1, here.p2):
            if point_distance2(end, there) == distance2:
                x, y = closest_on_edge(end, there)
                return (end.x + x) / 2, (end.y + y) / 2


def nearest_pair(lvtn, hvtp, start, window):
    # The search widens from twice the limit because a 5 um search over a large array takes minutes.
    reach = start
    while True:
        # One unit past the reach so that a pair at exactly that distance is measured.
        pairs = lvtn.separation_check(hvtp, reach + 1, True, db.Metrics.Euclidian, None, None, None, False)
        if not pairs.is_empty():
            break
        if reach >= window:
            return None
        reach = min(2 * reach, window)

    # Exact minimum
    rough = min(pair.distance() for pair in pairs.each())
    best = None
    for pair in pairs.with_distance(0, rough + 2, False).each():
        distance2 = edge_distance2(pair.first, pair.second)
        if best is None or distance2[0] * best[0][1] < best[0][0] * distance2[1]:
            best = distance2, pair.first, pair.second

    distance2, first, second = best
    return Fraction(*distance2), midpoint(first, second, distance2)


def um_text(value_um, places=4):
    text = f"{float(value_um):.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def floor_sqrt_text(distance2_um, places=4):
    # Truncated, not rounded, so a failing distance never prints as the limit.
    scale = 10 ** places
    whole = math.isqrt(math.floor(distance2_um * scale * scale))
    return um_text(Fraction(whole, scale), places)


def check(path, min_um):
    # Layout and layers
    layout, top = load_top(path)
    dbu = Fraction(str(layout.dbu))
    lvtn = flat_region(layout, top, LVTN)
    hvtp = flat_region(layout, top, HVTP)

    # Search window
    window = math.ceil(SEARCH_UM / dbu)
    if min_um / dbu >= window:
        raise NoMeasure(f"--min {um_text(min_um)} must be below the {um_text(SEARCH_UM)} um search window")

    # separation_check reports nothing where the layers overlap or one encloses the other.
    overlap = lvtn & hvtp
    if not overlap.is_empty():
        centre = overlap.bbox().center()
        print(f"lvtn9 min_um = 0 at ({um_text(centre.x * dbu)}, {um_text(centre.y * dbu)})")
        print(f"lvtn9 FAIL: LVTN overlaps HVTP under {top.name}")
        return VIOLATION

    best = nearest_pair(lvtn, hvtp, math.ceil(2 * min_um / dbu), window)

    # No pair inside the search window means every pair is farther than 5 um, which meets the rule.
    if best is None:
        print(f"lvtn9 min_um = > {um_text(SEARCH_UM)}")
        print(f"lvtn9 PASS: no LVTN/HVTP pair within {um_text(SEARCH_UM)} um")
        return 0

    # Closest pair
    distance2, (x, y) = best
    x, y = x * dbu, y * dbu
    distance_text = floor_sqrt_text(distance2 * dbu * dbu)
    print(f"lvtn9 min_um = {distance_text} at ({um_text(x)}, {um_text(y)})")

    if distance2 == 0:
        print(f"lvtn9 FAIL: LVTN touches HVTP under {top.name}")
        return VIOLATION
    if distance2 * dbu * dbu < min_um * min_um:
        print(f"lvtn9 FAIL: LVTN to HVTP spacing {distance_text} um is below {um_text(min_um)} um")
        return VIOLATION
    print("lvtn9 PASS")
    return 0


def positive_um(text):
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"not a distance in um: {text}")
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be above 0: {text}")
    return value


def main():
    parser = argparse.ArgumentParser(description="Check SKY130 lvtn.9, LVTN to HVTP spacing, on a GDS file.")
    parser.add_argument("gds", help="GDS file with a single top cell")
    parser.add_argument("--min", type=positive_um, default=Fraction("0.38"), help="least spacing in um (default 0.38)")
    args = parser.parse_args()

    try:
        return check(args.gds, args.min)
    except NoMeasure as error:
        print(f"lvtn9 FAIL: {error}")
        return NO_MEASURE


if __name__ == "__main__":
    sys.exit(main())
