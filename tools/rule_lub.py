#!/usr/bin/env python3
# ===========================================================================
# rule_lub.py  latch-up tie distance of a layout
# ===========================================================================
"""LU.b of IHP SG13G2: every part of an N+ area in the p-well lies within
20 um of a substrate tie.

The layers follow the kit's own derivation. N+ is Activ without pSD or
nSD.block, a substrate tie is Activ under pSD, and the p-well is everything
outside NWell and PWell.block.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_input import RuleError, flat, load  # noqa: E402

LIMIT      = 20.0
DISC_SIDES = 256

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)


# ---------------------------------------------------------------------------
# Reach of the ties
# ---------------------------------------------------------------------------

def disc(radius):
    # The vertices sit on the circle, so the reach errs short, by less than
    # 0.01 % of the radius with 256 sides.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disc(radius)).merged()


def worst_distance(nplus, ties):
    low, high = 0, (nplus + ties).bbox().perimeter()
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------

def measure(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    psd = flat(layout, top, PSD)

    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    areas = list(nplus.each())
    lines = [f"lub_nplus_areas = {len(areas)}", f"lub_substrate_ties = {ties.count()}"]

    if not areas:
        lines.append("lub_worst_distance = none (no N+ area in the p-well)")
        far = db.Region()
    elif ties.is_empty():
        lines.append("lub_worst_distance = none (no substrate tie)")
        # A copy, because a region tested for interaction with itself
        # yields nothing.
        far = nplus.dup()
    else:
        lines.append(f"lub_worst_distance = {worst_distance(nplus, ties) * dbu:.3f}")
        far = nplus - reach(ties, round(LIMIT / dbu))

    violating = list(nplus.interacting(far).each())
    lines.append(f"lub_violations = {len(violating)}")
    for area in violating:
        box = area.bbox().to_dtype(dbu)
        lines.append(f"violation LU.b at {box.center().x:.3f} {box.center().y:.3f}: N+ area "
                     f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} "
                     f"reaches beyond {LIMIT:g} um of a substrate tie")
    return lines, len(violating)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b substrate tie distance")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        lines, violations = measure(arguments.gds, arguments.top)
    except Exception as error:
        print(f"rule_lub: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
