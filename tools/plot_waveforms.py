#!/usr/bin/env python3
# ===========================================================================
# plot_waveforms.py  datasheet curves from bench waveform files
# ===========================================================================
"""Draws the datasheet's wake-up and ripple curves from the wrdata files that
the wakeup and regulation benches leave in their run folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


# ---------------------------------------------------------------------------
# Title
# ---------------------------------------------------------------------------

def netlist_source(run):
    """What a signoff sim folder simulated, from the netlists it kept.

    signoff names a schematic CELL.schematic.spice and an extracted layout
    CELL.spice."""
    if not (Path(run) / "netlists").is_dir():
        raise measure.MeasureError(f"{run}: no netlists folder of a signoff sim run")
    extracted = sorted(path.stem for path in Path(run).glob("netlists/*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if not extracted:
        return "whole circuit, schematic"
    return f"whole circuit, schematic blocks with extracted {', '.join(extracted)}"


def title(label, run):
    if not run:
        return label
    return f"{label}\nrun {run}\n{netlist_source(run)}"


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def wakeup(source, target, label):
    columns = measure.load(source)
    time = [moment * 1e6 for moment in columns["time"]]
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    # VOUT on top, so that READY low does not hide it at 0 V
    axis.plot(time, columns["vout"], label="VOUT", zorder=3)
    axis.plot(time, columns["ready"], label="READY")
    axis.axhspan(1.10, 1.30, color="0.9", label="window")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(label, fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def ripple(source, target, label, span):
    columns = measure.load(source)
    stop = columns["time"][-1]
    pairs = [(moment, vout, phase) for moment, vout, phase in zip(columns["time"], columns["vout"], columns["phase"])
             if moment >= stop - span]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.6), dpi=100, sharex=True, height_ratios=[3, 1])
    top.plot([pair[0] * 1e6 for pair in pairs], [pair[1] for pair in pairs])
    top.set_ylabel("VOUT (V)")
    top.set_title(label, fontsize=9)
    bottom.plot([pair[0] * 1e6 for pair in pairs], [pair[2] for pair in pairs], color="C1")
    bottom.set_ylabel("PHASE (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["wakeup", "ripple"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--label", default="")
    parser.add_argument("--run", default="", help="signoff sim folder that wrote the source")
    parser.add_argument("--span", type=float, default=2e-6)
    args = parser.parse_args(argv)
    try:
        if args.kind == "wakeup":
            wakeup(args.source, args.target, title(args.label, args.run))
        else:
            ripple(args.source, args.target, title(args.label, args.run), args.span)
    except measure.MeasureError as error:
        print(f"plot_waveforms.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
