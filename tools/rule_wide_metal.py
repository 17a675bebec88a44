#!/usr/bin/env python3
# ===========================================================================
# rule_wide_metal.py  spacing beside wide metal lines of a layout
# ===========================================================================
"""Wide-line spacing rules of IHP SG13G2 (M1.e to M5.e, M1.f to M5.f and
TM2.bR): the space beside a line wider than a limit, over a parallel run
longer than a limit, is at least the rule's value.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_input import RuleError, flat, load  # noqa: E402

# name      layer      title        width   run     space
RULES = [
    ("M1.e",   (8, 0),    "Metal1",     0.30,   1.0,   0.22),
    ("M2.e",   (10, 0),   "Metal2",     0.39,   1.0,   0.24),
    ("M3.e",   (30, 0),   "Metal3",     0.39,   1.0,   0.24),
    ("M4.e",   (50, 0),   "Metal4",     0.39,   1.0,   0.24),
    ("M5.e",   (67, 0),   "Metal5",     0.39,   1.0,   0.24),
    ("M1.f",   (8, 0),    "Metal1",    10.00,  10.0,   0.60),
    ("M2.f",   (10, 0),   "Metal2",    10.00,  10.0,   0.60),
    ("M3.f",   (30, 0),   "Metal3",    10.00,  10.0,   0.60),
    ("M4.f",   (50, 0),   "Metal4",    10.00,  10.0,   0.60),
    ("M5.f",   (67, 0),   "Metal5",    10.00,  10.0,   0.60),
    ("TM2.bR", (134, 0),  "TopMetal2",  5.00,  50.0,   5.00),
]


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------

def check(metal, rule, dbu):
    name, _, title, width, run, space = rule
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return [f"{name}_wide_lines = 0",
                f"{name}_min_space = none (no {title} line wider than {width:g} um)",
                f"{name}_violations = 0"], 0

    # Shielding is off because with it a neighbour that is wide itself hides
    # its own edge, and the space between two wide lines goes unseen.
    search = 2 * space
    pairs = metal.separation_check(wide, round(search / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    markers = db.Region()
    for pair in pairs.each():
        if pair.distance() < round(space / dbu):
            markers.insert(pair.polygon(1))

    lines = [f"{name}_wide_lines = {wide.count()}"]
    if distances:
        lines.append(f"{name}_min_space = {min(distances) * dbu:.3f}")
    else:
        lines.append(f"{name}_min_space = none (no space below {search:g} um "
                     f"over a run above {run:g} um)")
    found = list(markers.merged().each())
    lines.append(f"{name}_violations = {len(found)}")
    for marker in found:
        box = marker.bbox().to_dtype(dbu)
        gap = min(pair.distance() for pair in pairs.each()
                  if pair.polygon(1).bbox().overlaps(marker.bbox()))
        lines.append(f"violation {name} at {box.center().x:.3f} {box.center().y:.3f}: "
                     f"space {gap * dbu:.3f} um beside a {title} line wider than {width:g} um, "
                     f"rule {space:g} um")
    return lines, len(found)


def measure(path, top_name):
    layout, top = load(path, top_name)
    lines, violations = [], 0
    for rule in RULES:
        found, count = check(flat(layout, top, rule[1]), rule, layout.dbu)
        lines += found
        violations += count
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="spacing beside wide metal lines")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    arguments = parser.parse_args(argv)
    try:
        lines, violations = measure(arguments.gds, arguments.top)
    except Exception as error:
        print(f"rule_wide_metal: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
