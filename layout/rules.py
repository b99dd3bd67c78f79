#!/usr/bin/env python3
"""Two of the kit's rules, measured on Orcip's drawn blocks: LU.b and the wide-line spacings.

LU.b is measured part by part: every part of every N+ area outside NWell must lie within
20 um of a substrate tie, whatever the rest of that area does. Usage: rules.py GDS [GDS ...];
the exit code is 1 on any violation or on a file that can't be read.
"""

import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# (metals, width above, run above, space) in um
WIDE_SPACINGS = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The layout can't be measured."""


def load(path):
    """The top cell's shapes, flattened: (layout, top cell)."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius, dbu, sides=64):
    """A polygon inscribed in a circle of radius um, so that reach by it never exceeds radius."""
    units = radius / dbu
    points = [db.Point(int(units * math.cos(2 * math.pi * k / sides)), int(units * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def latchup(layout, cell):
    """Parts of N+ areas outside NWell that lie farther than 20 um from every substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return []
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(TIE_REACH_UM, layout.dbu), False))
    far = nplus - reach
    return [box for box in (polygon.bbox() for polygon in far.each())]


def wide_spacing(layout, cell, metal, width, run, space):
    """Places where metal lies closer than space to a part of a line wider than width, over a
    parallel run longer than run."""
    shapes = region(layout, cell, METALS[metal])
    if shapes.is_empty():
        return []
    half = int(round(width / layout.dbu / 2)) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return []
    close = shapes.space_check(int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
                               int(round(run / layout.dbu)) + 1, None)
    found = []
    for pair in close.each():
        sides = db.Region()
        for edge in (pair.first, pair.second):
            sides.insert(db.Box(edge.bbox()).enlarged(1, 1))
        if not sides.interacting(wide).is_empty():
            found.append(pair.bbox())
    return found


def check(path):
    """{rule: [boxes in um]} for one GDS."""
    layout, cell = load(path)
    scale = layout.dbu
    results = {"LU.b": latchup(layout, cell)}
    for metals, width, run, space in WIDE_SPACINGS:
        for metal in metals:
            name = f"{metal}.wide{width:g}"
            results[name] = wide_spacing(layout, cell, metal, width, run, space)
    return {rule: [tuple(round(value * scale, 3) for value in (box.left, box.bottom, box.right, box.top)) for box in boxes]
            for rule, boxes in results.items()}


def main(argv):
    if len(argv) < 2:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in argv[1:]:
        try:
            results = check(path)
        except RuleError as error:
            print(f"rules: error: {error}")
            failed = True
            continue
        for rule, places in results.items():
            if places:
                failed = True
                print(f"rules: {os.path.basename(path)}: {rule}: {len(places)} violations, first at {places[0]}")
        print(f"rules: {os.path.basename(path)}: {sum(map(len, results.values()))} violations in {len(results)} rules")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
