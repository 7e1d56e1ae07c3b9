"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a drawn GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_REACH_UM = 20.0

# the tie reach is a polygon inscribed in the 20 um circle, so it falls short of the circle
# by at most 20 * (1 - cos(pi / 128)) um, about 6 nm, on the strict side
REACH_VERTICES = 128

# figure, layers, then (width above which a line is wide, least space, run above which it applies) in um
WIDE_SPACE_RULES = [
    (
        "m1_wide_space_violations",
        [("Metal1", (8, 0))],
        [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)],
    ),
    (
        "metal2_5_wide_space_violations",
        [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))],
        [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)],
    ),
    # TopMetal2 under IND stays in, although the kit's deck leaves it out of the wide part
    (
        "topmetal2_wide_space_violations",
        [("TopMetal2", (134, 0))],
        [(5.0, 5.0, 50.0)],
    ),
]


class RuleError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"no cell named {top_name} in {path}")
    return layout, top


def to_dbu(layout, value):
    return round(value / layout.dbu)


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    # vertices rounded toward the centre, so the polygon stays inside the circle
    points = []
    for step in range(REACH_VERTICES):
        angle = 2 * math.pi * step / REACH_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, top, lines):
    activ = flat_region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("no active area (Activ 1/0) in the top cell")

    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    digisub = flat_region(layout, top, DIGISUB)

    # substrate and active areas as the kit's deck derives them
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - flat_region(layout, top, PWELL_BLOCK) - nwell - digisub_edge
    nactiv = activ - (psd + flat_region(layout, top, NSD_BLOCK))
    ties = ((activ & psd) & pwell).merged()
    nplus = (nactiv & pwell).merged()

    # the kit's deck flags an N+ area only when none of it is within reach, but here every
    # part must be, so an area that is partly too far counts too
    reach = ties.minkowski_sum(circle(to_dbu(layout, LU_B_REACH_UM))).merged()
    far = nplus - reach
    violations = nplus.interacting(far).count()

    lines.append(f"Activ: {activ.count()} areas, {nplus.count()} N+ outside NWell, {ties.count()} substrate ties")
    return violations


def wide_space(layout, top, layer_name, layer, limits, lines):
    metal = flat_region(layout, top, layer)
    markers = db.Region()
    wide_counts = []
    for width, space, run in limits:
        # opening by half the width keeps only the parts wider than the width
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        wide_counts.append(f"{wide.count()} wider than {width:g} um")

        # shielding stays off, because with it on the edge of a wide line hides that line's
        # own copy in the wide layer and two wide lines side by side pass unseen
        # (the kit's main deck reports no such pair). The run is the projection of one facing
        # edge onto the other, edge by edge, so a run made of several edges (a jog) is not
        # added up.
        least_run = to_dbu(layout, run) + 1
        pairs = metal.separation_check(
            wide, to_dbu(layout, space), False, db.Region.Euclidian, None, least_run, None, False
        )
        markers += pairs.polygons()

    markers.merge()
    lines.append(f"{layer_name}: {metal.count()} shapes, {', '.join(wide_counts)}, {markers.count()} too close")
    return markers.count()


def measure(path, top_name):
    layout, top = load_top(path, top_name)
    lines = []
    figures = {"lu_b_violations": latchup(layout, top, lines)}
    for figure, layers, limits in WIDE_SPACE_RULES:
        figures[figure] = sum(
            wide_space(layout, top, name, layer, limits, lines) for name, layer in layers
        )
    return figures, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", required=True, help="top cell name")
    args = parser.parse_args()

    try:
        figures, lines = measure(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
