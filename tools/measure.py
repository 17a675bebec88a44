#!/usr/bin/env python3
# ===========================================================================
# measure.py  window, efficiency and supply-current measurements
# ===========================================================================
"""Measurements on ngspice wrdata files, used by the benches.

Each command reads one file written with ``set wr_singlescale`` and
``set wr_vecnames`` and prints figures as ``name = value``. Anything that
cannot be measured raises MeasureError, and the command exits non-zero.
"""

import argparse
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def load(path):
    """Columns of a wrdata file as {name: [values]}, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    if names[0].lower() != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line must name time and each vector once")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = columns.pop(names[0])
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no vector {name}; there are {', '.join(columns)}")
    return columns[name]


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

def crossings(time, values, level, direction=0):
    """Times at which values cross level, linearly interpolated: rising only
    for direction 1, falling only for -1, either way for 0."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        rising, falling = before < 0 <= after, before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def extremes(time, values, start, stop):
    """Lowest and highest value over [start, stop], end points interpolated."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = [value for moment, value in zip(time, values) if start <= moment <= stop]
    inside += [interpolate(time, values, start), interpolate(time, values, stop)]
    return min(inside), max(inside)


def interpolate(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment:g} s lies after the run")


def mean(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    points = [(start, interpolate(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def product(first, second):
    return [a * b for a, b in zip(first, second)]


# ---------------------------------------------------------------------------
# Bench measurements
# ---------------------------------------------------------------------------

def regulation(columns, span, level):
    """Lowest and highest VOUT over the last span seconds, which must hold a transition."""
    time = column(columns, "time")
    stop = time[-1]
    start = stop - span
    transitions = [moment for moment in crossings(time, column(columns, "phase"), level) if start <= moment <= stop]
    if not transitions:
        raise MeasureError(f"no transition in the last {span * 1e6:g} us, so the window says nothing of regulation")
    low, high = extremes(time, column(columns, "vout"), start, stop)
    return {"vout_min": low, "vout_max": high, "transitions": len(transitions)}


def transitions_between(columns, level, start):
    time = column(columns, "time")
    found = [moment for moment in crossings(time, column(columns, "phase"), level) if moment >= start]
    return found


def cycle_window(columns, level, start):
    """First PHASE edge after start, the last edge of the same direction, and
    the whole cycles between them.

    Only entries into phase A draw charge from VDDIO, so a window bounded by
    edges of opposite directions counts half an entry too many or too few.
    """
    time = column(columns, "time")
    phase = column(columns, "phase")
    rising = [moment for moment in crossings(time, phase, level, 1) if moment >= start]
    falling = [moment for moment in crossings(time, phase, level, -1) if moment >= start]
    if not rising and not falling:
        raise MeasureError(f"no PHASE edge after {start * 1e6:g} us, so no whole cycle")
    same = rising if min(rising + falling) in rising else falling
    if len(same) < 2:
        raise MeasureError(f"{len(rising) + len(falling)} PHASE edges after {start * 1e6:g} us "
                           "hold no whole cycle (two edges of the same direction)")
    return same[0], same[-1], len(same) - 1


def efficiency(columns, level, start, extra_watts):
    """Output over input power over the whole cycles after start."""
    begin, end, cycles = cycle_window(columns, level, start)
    time = column(columns, "time")
    output = mean(time, product(column(columns, "vout"), column(columns, "iload")), begin, end)
    supply = mean(time, product(column(columns, "vddio"), column(columns, "ivddio")), begin, end)
    supply += mean(time, product(column(columns, "vdd"), column(columns, "ivdd")), begin, end)
    supply += extra_watts
    if supply <= 0 or output <= 0:
        raise MeasureError(f"input {supply:g} W and output {output:g} W cannot make an efficiency")
    return {"efficiency_pct": 100 * output / supply, "p_out_uw": output * 1e6, "p_in_uw": supply * 1e6,
            "cycles": cycles, "window_us": (end - begin) * 1e6}


def cycle_supply(columns, level, start):
    """Supply current from both rails averaged over the whole cycles after
    start, and the mean time between PHASE edges."""
    begin, end, cycles = cycle_window(columns, level, start)
    time = column(columns, "time")
    total = [a + b for a, b in zip(column(columns, "ivddio"), column(columns, "ivdd"))]
    return {"iq_analog_ua": mean(time, total, begin, end) * 1e6,
            "ivddio_ua": mean(time, column(columns, "ivddio"), begin, end) * 1e6,
            "ivdd_ua": mean(time, column(columns, "ivdd"), begin, end) * 1e6,
            "trip_period_us": (end - begin) / (2 * cycles) * 1e6, "cycles": cycles}


def average_supply(columns, start):
    time = column(columns, "time")
    if start >= time[-1]:
        raise MeasureError(f"the run ends before {start * 1e6:g} us")
    ivddio = mean(time, column(columns, "ivddio"), start, time[-1])
    ivdd = mean(time, column(columns, "ivdd"), start, time[-1])
    return {"ishdn_analog_ua": (ivddio + ivdd) * 1e6, "ivddio_ua": ivddio * 1e6, "ivdd_ua": ivdd * 1e6}


def wakeup(columns, level, enable_at):
    """Enable to READY, then VOUT's extremes from READY to the end of the run."""
    time = column(columns, "time")
    rising = [moment for moment in crossings(time, column(columns, "ready"), level) if moment > enable_at]
    if not rising:
        raise MeasureError("READY never rose")
    ready_at = rising[0]
    low, high = extremes(time, column(columns, "vout"), ready_at, time[-1])
    return {"t_ready_us": (ready_at - enable_at) * 1e6, "vout_min_ready": low, "vout_max_ready": high}


def stress(columns, devices, rail=None):
    """Largest |VGS|, |VGD| and |VDS| over the listed devices (name: drain gate source),
    and the highest value of the rail that bounds every other device."""
    worst = {"hv_vgs_max": 0.0, "hv_vgd_max": 0.0, "hv_vds_max": 0.0}
    if rail:
        worst["rail_max"] = max(column(columns, rail))
    for device in devices:
        name, nodes = device.split(":")
        drain, gate, source = (column(columns, node) if node != "0" else None for node in nodes.split(","))
        zero = [0.0] * len(columns["time"])
        drain, gate, source = (node if node is not None else zero for node in (drain, gate, source))
        worst["hv_vgs_max"] = max(worst["hv_vgs_max"], max(abs(g - s) for g, s in zip(gate, source)))
        worst["hv_vgd_max"] = max(worst["hv_vgd_max"], max(abs(g - d) for g, d in zip(gate, drain)))
        worst["hv_vds_max"] = max(worst["hv_vds_max"], max(abs(d - s) for d, s in zip(drain, source)))
    return worst


def plate_low(columns, plate):
    """Lowest value of a capacitor plate over the run, and when it falls."""
    time = column(columns, "time")
    values = column(columns, plate)
    lowest = min(range(len(values)), key=values.__getitem__)
    return {f"{plate}_min": values[lowest], f"{plate}_min_at_us": time[lowest] * 1e6}


def reverse_drive(columns, device, held_open=None, level=0.6):
    """Largest gate-to-drain voltage of an NMOS held open while its gate and drain lie below its source.

    The gate alone then keeps the switch off, so any channel comes from the
    drain pulled under the gate, and the switch conducts backwards. With the
    gate above the source the switch is still closed, as in the driver's
    delay after PHASE turns, and a drain microvolts under the source means
    nothing. held_open names a logic vector that is high while the switch is
    meant to be open, which leaves out the turn-on of a switch whose drain
    starts below its source."""
    name, _, nodes = device.partition(":")
    names = nodes.split(",")
    if not name or len(names) != 3:
        raise MeasureError(f"{device}: a reverse device is NAME:DRAIN,GATE,SOURCE")
    drain, gate, source = (column(columns, node) for node in names)
    time = column(columns, "time")
    if held_open:
        opened = [value > level for value in column(columns, held_open)]
    else:
        opened = [True] * len(time)
    worst = None
    for moment, low, control, high, is_open in zip(time, drain, gate, source, opened):
        if is_open and low < high and control < high and (worst is None or control - low > worst[0]):
            worst = (control - low, moment)
    if worst is None:
        raise MeasureError(f"{name}: never held open with {names[0]} and {names[1]} below {names[2]}")
    return {f"{name}_reverse_vgs_max": worst[0], f"{name}_reverse_at_us": worst[1] * 1e6}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["regulation", "efficiency", "quiescent", "shutdown", "wakeup", "stress"])
    parser.add_argument("file")
    parser.add_argument("--span", type=float, default=2e-6, help="window at the end of the run, s")
    parser.add_argument("--level", type=float, default=0.6, help="logic threshold of phase and ready, V")
    parser.add_argument("--start", type=float, default=0.0, help="ignore transitions before this time, s")
    parser.add_argument("--extra-watts", type=float, default=0.0, help="power drawn outside the simulated deck")
    parser.add_argument("--device", action="append", default=[], help="NAME:DRAIN,GATE,SOURCE for stress")
    parser.add_argument("--rail", help="supply vector whose maximum bounds the other devices, for stress")
    parser.add_argument("--plate", action="append", default=[], help="vector whose minimum stress prints")
    parser.add_argument("--reverse", action="append", default=[],
                        help="NMOS as NAME:DRAIN,GATE,SOURCE whose backward gate drive stress prints")
    parser.add_argument("--held-open", help="logic vector that is high while the --reverse switches are open")
    args = parser.parse_args(argv)
    try:
        columns = load(args.file)
        if args.what == "regulation":
            figures = regulation(columns, args.span, args.level)
        elif args.what == "efficiency":
            figures = efficiency(columns, args.level, args.start, args.extra_watts)
        elif args.what == "quiescent":
            figures = cycle_supply(columns, args.level, args.start)
        elif args.what == "shutdown":
            figures = average_supply(columns, args.start)
        elif args.what == "wakeup":
            figures = wakeup(columns, args.level, args.start)
        else:
            if not args.device:
                raise MeasureError("stress needs at least one --device")
            figures = stress(columns, args.device, args.rail)
            for plate in args.plate:
                figures.update(plate_low(columns, plate))
            for device in args.reverse:
                figures.update(reverse_drive(columns, device, args.held_open, args.level))
    except MeasureError as error:
        print(f"measure.py {args.what}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
