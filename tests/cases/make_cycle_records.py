#!/usr/bin/env python3
# ===========================================================================
# make_cycle_records.py  writes the whole-cycle test records
# ===========================================================================
"""Writes cycles_from_a.dat, cycles_from_b.dat and half_cycle.dat beside
this script. Run it again only to change those records.

PHASE is high in phase A and crosses 0.6 V exactly on each listed edge.
VDDIO draws a 5 mA pulse after each entry into A, 90 ns long counting half
of each 10 ns ramp, so 450 pC a cycle. Every other column is constant.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

NS = 1e-9
US = 1e-6
HIGH = 1.2
PULSE = 5e-3

# pulse corners after an entry into A, as (delay, current)
PULSE_SHAPE = ((1 * NS, 0.0), (11 * NS, PULSE), (91 * NS, PULSE), (101 * NS, 0.0))

CONSTANT = {"vout": 1.2, "iload": 500e-6, "vddio": 3.0, "vdd": 1.2, "ivdd": 10e-6}
NAMES = ("time", "vout", "iload", "vddio", "ivddio", "vdd", "ivdd", "phase")


def record(first_level, edges, stop):
    """Rows of a record whose PHASE starts at first_level and toggles at each edge."""
    points = {0.0: (first_level, 0.0), stop: (None, 0.0)}
    level = first_level
    for edge in edges:
        points[edge - 0.5 * NS] = (level, 0.0)
        level = HIGH - level
        points[edge + 0.5 * NS] = (level, 0.0)
        if level == HIGH:
            for delay, current in PULSE_SHAPE:
                points[edge + delay] = (level, current)
    points[stop] = (level, 0.0)

    rows = []
    for moment in sorted(points):
        phase, ivddio = points[moment]
        values = dict(CONSTANT, time=moment, ivddio=ivddio, phase=phase)
        rows.append(" ".join(f"{values[name]:.9g}" for name in NAMES))
    return rows


def write(name, rows):
    (HERE / name).write_text(" ".join(NAMES) + "\n" + "\n".join(rows) + "\n")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

edges = [moment * US for moment in (1, 2, 3, 4, 5, 6)]
write("cycles_from_a.dat", record(HIGH, edges, 6.5 * US))
write("cycles_from_b.dat", record(0.0, edges, 6.5 * US))
write("half_cycle.dat", record(0.0, edges[:2], 2.5 * US))
