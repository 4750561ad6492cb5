#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

LATCHUP_DISTANCE_UM = 20.0

# wide-line spacing rules of the kit (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): a line
# wider than width_um needs space_um to any metal of its layer where the two
# run in parallel for more than run_um
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", (8, 0), 10.0, 0.6, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("M2.f", "Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("M3.f", "Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("M4.f", "Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("M5.f", "Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

# sides of the polygon that stands for a circle in the tie distance
CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable layout {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} needs exactly one top cell, has {names}")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    # inscribed, so that the grown region never reaches beyond the true distance
    points = [
        db.Point(
            math.floor(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
            math.floor(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)),
        )
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(circle(radius))
    reach.merge()
    return nplus - reach


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    limit = round(LATCHUP_DISTANCE_UM / dbu)
    far = uncovered(nplus, ties, limit)

    worst_um = 0.0
    if not nplus.is_empty():
        if ties.is_empty():
            worst_um = math.inf
        else:
            # bisect for the largest distance from any N+ point to its nearest tie
            low = 0
            high = max(nplus.bbox().width(), nplus.bbox().height()) + max(
                ties.bbox().width(), ties.bbox().height()
            ) + limit
            if uncovered(nplus, ties, high).is_empty():
                while high - low > round(0.01 / dbu):
                    middle = (low + high) // 2
                    if uncovered(nplus, ties, middle).is_empty():
                        high = middle
                    else:
                        low = middle
                worst_um = high * dbu
            else:
                worst_um = math.inf

    places = [
        f"({polygon.bbox().center().x * dbu:.2f}, {polygon.bbox().center().y * dbu:.2f})"
        for polygon in far.each()
    ]
    return {
        "nplus_areas": nplus.count(),
        "ties": ties.count(),
        "worst_um": worst_um,
        "violations": far.count(),
        "places": places,
    }


def wide_lines(layout, top):
    dbu = layout.dbu
    results = []
    for rule, name, layer, width_um, space_um, run_um in WIDE_LINE_RULES:
        metal = region(layout, top, layer)
        half = round(width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide,
            round(space_um / dbu),
            False,
            db.Region.Projection,
            None,
            round(run_um / dbu) + 1,
            None,
        )
        places = [
            f"({pair.bbox().center().x * dbu:.2f}, {pair.bbox().center().y * dbu:.2f})"
            for pair in pairs.each()
        ]
        results.append(
            {
                "rule": rule,
                "layer": name,
                "wide_lines": wide.count(),
                "violations": pairs.count(),
                "places": places,
            }
        )
    return results


def check(path, top_name=None):
    layout, top = load(path, top_name)
    return {"top": top.name, "latchup": latchup(layout, top), "wide": wide_lines(layout, top)}


def report(result):
    lines = [f"cell {result['top']}"]
    latch = result["latchup"]
    worst = "none" if latch["nplus_areas"] == 0 else f"{latch['worst_um']:.2f}"
    lines.append(
        f"LU.b: n_plus_areas = {latch['nplus_areas']}, substrate_ties = {latch['ties']}, "
        f"worst_tie_distance_um = {worst}, limit_um = {LATCHUP_DISTANCE_UM:g}, "
        f"violations = {latch['violations']}"
    )
    for place in latch["places"][:5]:
        lines.append(f"  LU.b: N+ beyond {LATCHUP_DISTANCE_UM:g} um of a substrate tie at {place}")
    for rule in result["wide"]:
        lines.append(
            f"{rule['rule']}: {rule['layer']} wide_lines = {rule['wide_lines']}, "
            f"violations = {rule['violations']}"
        )
        for place in rule["places"][:5]:
            lines.append(f"  {rule['rule']}: too close to a wide line at {place}")
    return "\n".join(lines)


def failures(result):
    count = result["latchup"]["violations"]
    return count + sum(rule["violations"] for rule in result["wide"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check a GDS for latch-up tie distance (LU.b) and wide-line spacing."
    )
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        result = check(args.gds, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(report(result))
    count = failures(result)
    print(f"violations = {count}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
