import argparse
import math
import os
import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LUB_LIMIT_UM = 20.0
DISC_POINTS = 512   # vertices on both axes, and within 1 nm of the circle out to 50 um

# layer name, GDS layer, and per rule: width above which a line is wide, run above which the space
# is checked, least space
WIDE_METAL_RULES = [
    ("metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return round(value / layout.dbu)


# LU.B

def disc(radius):
    angles = [2 * math.pi * k / DISC_POINTS for k in range(DISC_POINTS)]
    points = [db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in angles]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties

    # Each tie edge swept by a disc is a band along the edge plus a disc at either end. Building
    # that directly is far quicker than a Minkowski sum with a ring-shaped tie.
    grown = ties + ties.edges().extended(0, 0, radius, radius, False)
    circle = disc(radius)
    for polygon in ties.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            grown.insert(circle.moved(corner.x, corner.y))
    return nplus - grown


def latchup(path):
    layout, top = load(path)
    if layout.find_layer(*ACTIV) is None:
        raise RuleError(f"{path}: no Activ layer {ACTIV[0]}/{ACTIV[1]}")
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        raise RuleError(f"{path}: no N+ active outside NWell, nothing to measure")
    if ties.is_empty():
        raise RuleError(f"{path}: N+ active but no substrate tie (Activ with pSD outside NWell)")

    # Bisect on the radius at which the grown ties first cover every N+ point. Growing by a disc
    # rather than by sizing keeps the distance Euclidean.
    box = nplus.bbox() + ties.bbox()
    low, high = -1, math.ceil(math.hypot(box.width(), box.height())) + 1
    if not beyond(nplus, ties, high).is_empty():
        raise RuleError(f"{path}: bisection bound {high * layout.dbu:.3f} um does not cover the N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * layout.dbu
    spot = next(beyond(nplus, ties, low).each()).bbox().center()
    far = nplus.interacting(beyond(nplus, ties, um(layout, LUB_LIMIT_UM)))

    print(f"lub_nplus_shapes = {nplus.count()}")
    print(f"lub_tie_shapes = {ties.count()}")
    print(f"lub_worst_um = {worst:.3f}")
    print(f"lub_worst_at_um = {spot.x * layout.dbu:.3f} {spot.y * layout.dbu:.3f}")
    print(f"lub_far_shapes = {far.count()}")
    if worst > LUB_LIMIT_UM:
        print(f"LU.b FAIL: N+ active at ({spot.x * layout.dbu:.3f}, {spot.y * layout.dbu:.3f}) um lies "
              f"{worst:.3f} um from the nearest substrate tie, above {LUB_LIMIT_UM:g} um", file=sys.stderr)
        return 1
    return 0


# WIDE METAL SPACING

def wide_spaces(metal, width, run, space):
    half = width // 2
    wide = metal.sized(-half).sized(half)
    # The wide part lies on the metal and shares its edges, and those coincident edges can shield
    # a real neighbour. Check unshielded: a pair seen through a third line is farther apart than
    # the pairs it passes, so the least space is unchanged.
    return metal.separation_check(wide, 2 * space, False, db.Region.Projection, None, run + 1, None, False)


def wide_metal(path):
    layout, top = load(path)
    present = [name for name, layer, _ in WIDE_METAL_RULES if layout.find_layer(*layer) is not None]
    if not present:
        raise RuleError(f"{path}: none of the metal layers Metal1 to Metal5 or TopMetal2")

    total = 0
    for name, layer, rules in WIDE_METAL_RULES:
        metal = region(layout, top, layer)
        margin = None
        markers = db.Region()
        for width, run, space in rules:
            space_dbu = um(layout, space)
            for pair in wide_spaces(metal, um(layout, width), um(layout, run), space_dbu).each():
                distance = pair.distance()
                if margin is None or distance - space_dbu < margin:
                    margin = distance - space_dbu
                if distance < space_dbu:
                    markers.insert(pair.simple_polygon(0))
        violations = markers.merged().count()
        total += violations
        # spaces are searched out to twice the rule, and a layer with nothing that close prints none
        shown = "none" if margin is None else f"{margin * layout.dbu:.3f}"
        print(f"wide_{name}_margin_um = {shown}")
        print(f"wide_{name}_violations = {violations}")
        for marker in markers.merged().each():
            box = marker.bbox().to_dtype(layout.dbu)
            print(f"wide-metal FAIL: {name} space beside a wide line at ({box.left:.3f}, {box.bottom:.3f}; "
                  f"{box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)

    print(f"wide_metal_violations = {total}")
    return 1 if total else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rule", choices=["lub", "wide-metal"])
    parser.add_argument("gds")
    args = parser.parse_args()
    check = latchup if args.rule == "lub" else wide_metal
    try:
        return check(args.gds)
    except RuleError as error:
        print(f"{args.rule} FAIL: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
