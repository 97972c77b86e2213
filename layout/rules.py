#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE_UM = 20.0

# Grow the ties by a 512-sided polygon, not a square, which reaches 41 % too far along the
# diagonals. Its flats fall short of the circle by under 1 nm out to 40 um.
DISC_SIDES = 512

# layer, (width above, run above, space), narrowest rule first
WIDE_METAL = {
    "Metal1": ((8, 0), ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6))),
    "Metal2": ((10, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "Metal3": ((30, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "Metal4": ((50, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "Metal5": ((67, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "TopMetal2": ((134, 0), ((5.0, 50.0, 5.0),)),
}


class RuleError(Exception):
    pass


def progress(text):
    print(f"# rules: {text}", file=sys.stderr, flush=True)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def substrate_ties(layout, top):
    """P+ diffusion outside the N-well that carries a contact."""
    ptype = region(layout, top, ACTIV) & region(layout, top, PSD)
    ties = ptype - region(layout, top, NWELL)
    return ties.interacting(region(layout, top, CONT))


def nplus_outside_well(layout, top):
    activ = region(layout, top, ACTIV)
    return activ - region(layout, top, PSD) - region(layout, top, NWELL)


def disc(radius_dbu):
    """Regular polygon with its corners on the circle of the radius, in database units."""
    points = []
    for side in range(DISC_SIDES):
        angle = 2 * math.pi * side / DISC_SIDES
        points.append(db.Point(round(radius_dbu * math.cos(angle)),
                               round(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, distance_dbu):
    """N+ that lies farther than the distance from every tie."""
    reach = ties.minkowski_sum(disc(distance_dbu)).merged()
    return nplus - reach


def tie_distance(layout, top, limit_um=TIE_DISTANCE_UM):
    """Violating N+ pieces and the farthest N+ point from a tie, in um."""
    nplus = nplus_outside_well(layout, top)
    if nplus.is_empty():
        return 0, 0.0
    ties = substrate_ties(layout, top)
    if ties.is_empty():
        return nplus.count(), float("inf")
    violations = uncovered(nplus, ties, to_dbu(layout, limit_um)).count()

    # bisect the radius that first covers every N+ point
    low, high = 0, to_dbu(layout, limit_um)
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * layout.dbu


def wide_spacing(layout, top, layer, rules):
    """Edge pairs closer than the space beside a line wider than the width over the run."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return 0
    count = 0
    for width, run, space in rules:
        half = to_dbu(layout, width) // 2
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection, None,
                                  to_dbu(layout, run) + 1, None)
        wide_edges = wide.edges()
        near_wide = [pair for pair in pairs.each()
                     if not db.Edges([pair.first, pair.second]).interacting(wide_edges).is_empty()]
        count += len(near_wide)
    return count


def measure(path):
    layout, top = load(path)
    progress(f"read {path}, top cell {top.name}")
    figures = {}
    violations, worst = tie_distance(layout, top)
    figures["lu_b_violations"] = violations
    figures["lu_b_worst_um"] = worst
    progress(f"LU.b: {violations} N+ pieces beyond {TIE_DISTANCE_UM:g} um, farthest {worst:.2f} um")
    total = 0
    for name, (layer, rules) in WIDE_METAL.items():
        found = wide_spacing(layout, top, layer, rules)
        progress(f"{name}: {found} wide-line spacing violations")
        total += found
    figures["wide_space_violations"] = total
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing on a GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            # leave out a distance with no tie to measure from, so its row fails as missing
            if value == float("inf"):
                continue
            value = f"{value:.3f}"
        print(f"{name} = {value}", flush=True)
    clean = figures["lu_b_violations"] == 0 and figures["wide_space_violations"] == 0
    print("rules: clean" if clean else "rules: violations found", file=sys.stderr)
    return 0 if clean else 2


if __name__ == "__main__":
    sys.exit(main())
