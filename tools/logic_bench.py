#!/usr/bin/env python3
# ===========================================================================
# logic_bench.py  controller logic bench and reset test
# ===========================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MAPPED = "build/synth/controller_mapped.v"
LIBRARIES = ["-l", str(KIT / "sg13g2_udp.v"), "-l", str(KIT / "sg13g2_stdcell.v")]

MODEL_SOURCES = ["tb/logic_tb.sv", "tb/controller_checks.sv", "model/akane_pump_model.sv",
                 "rtl/controller.sv"]
RESET_SOURCES = ["tb/reset_tb.sv", MAPPED]

SCENARIOS = ("wake_0", "wake_500u", "en_toggle", "late_supply", "dead_output", "load_steps",
             "clock_stop")
RESET_CASES = 11

SCENARIO_LINE = re.compile(r"^logic_tb: scenario (\S+), (\d+) checks, (\d+) failures$", re.M)
CASE_LINE = re.compile(r"^reset_tb: case (.+), (\d+) samples, (\d+) unknowns, (\d+) not cleared$",
                       re.M)
TOTAL_LINE = re.compile(r"^reset_tb: (\d+) cases, (\d+) setup failures, (\d+) samples, "
                        r"(\d+) unknowns, (\d+) not cleared$", re.M)

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]+)\s*\)")
SEQUENTIAL = re.compile(r"sg13g2_(dfrbp|dlh|dll|sdf)\w*")
CLOCK_GATE = re.compile(r"sg13g2_s?lgcp_\w+")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

def scenario_result(text, name):
    """Checks and failures of one model bench run."""
    found = SCENARIO_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"scenario {name}: {len(found)} summary lines, expected one")
    scenario, checks, failures = found[0]
    if scenario != name:
        raise BenchError(f"scenario {name}: summary names {scenario}")
    if int(checks) == 0:
        raise BenchError(f"scenario {name}: no checks were evaluated")
    return int(checks), int(failures)


def reset_result(text):
    """Samples, unknowns, uncleared samples and setup failures of the reset test."""
    cases = CASE_LINE.findall(text)
    totals = TOTAL_LINE.findall(text)
    if len(totals) != 1:
        raise BenchError(f"reset test: {len(totals)} summary lines, expected one")
    count, setup, samples, unknowns, uncleared = (int(value) for value in totals[0])
    if count != RESET_CASES or len(cases) != RESET_CASES:
        raise BenchError(f"reset test: {len(cases)} case lines and a count of {count}, "
                         f"expected {RESET_CASES}")
    for name, case_samples, _, _ in cases:
        if int(case_samples) == 0:
            raise BenchError(f"reset test: case {name} took no samples")
    sums = [sum(int(case[column]) for case in cases) for column in (1, 2, 3)]
    if sums != [samples, unknowns, uncleared]:
        raise BenchError("reset test: the case lines do not add up to the summary")
    return {"samples": samples, "unknowns": unknowns, "uncleared": uncleared, "setup": setup}


def storage_nodes(text):
    """Hierarchical paths, as lists of names, of the flip-flops' and latches'
    Q nets and of each clock gate's latch, in the order of the netlist."""
    nodes = []
    gates = 0
    for cell, name, pins in INSTANCE.findall(text):
        if CLOCK_GATE.fullmatch(cell):
            nodes.append([name, "int_fwire_int_GATE"])
            gates += 1
        elif SEQUENTIAL.fullmatch(cell):
            connections = dict(PIN.findall(pins))
            if "Q" not in connections:
                raise BenchError(f"{cell} {name} has no Q connection")
            nodes.append([connections["Q"]])
    if gates == 0 or len(nodes) == gates:
        raise BenchError(f"netlist holds {len(nodes) - gates} flip-flops and {gates} clock gates")
    return nodes


def state_include(nodes):
    """Macros for reset_tb.sv: the storage nodes of one instance as a vector."""
    # An escaped identifier ends at white space, so each one gets a blank
    paths = [".".join(name + " " if name.startswith("\\") else name for name in node)
             for node in nodes]
    lines = [f"// {index:3d}  {path}" for index, path in enumerate(reversed(paths))]
    lines.append(f"`define STATE_BITS {len(paths)}")
    lines.append("`define STATE(dut) {" + ", ".join(f"dut.{path}" for path in paths) + "}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Build and runs
# ---------------------------------------------------------------------------

def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def mapped_netlist(folder):
    if subprocess.run(["make", "-q", MAPPED], cwd=ROOT, stdout=subprocess.DEVNULL,
                      stderr=subprocess.DEVNULL).returncode != 0:
        run(["make", "--no-print-directory", MAPPED], folder / "synth.log")
    if not (ROOT / MAPPED).is_file():
        raise BenchError(f"no {MAPPED}")


def compile_bench(folder, top, sources, options=()):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", *options, "-o", str(image), "-s", top, *sources, *LIBRARIES],
        folder / f"{top}.compile.log")
    return image


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        mapped_netlist(folder)
        nodes = storage_nodes((ROOT / MAPPED).read_text())
        (folder / "reset_state.svh").write_text(state_include(nodes))
        model_image = compile_bench(folder, "logic_tb", MODEL_SOURCES)
        reset_image = compile_bench(folder, "reset_tb", RESET_SOURCES, ["-I", str(folder)])

        checks = failures = 0
        for name in SCENARIOS:
            text = run(["vvp", "-n", str(model_image), f"+scenario={name}"],
                       folder / f"logic_{name}.log")
            scenario_checks, scenario_failures = scenario_result(text, name)
            print(f"{name}: {scenario_checks} checks, {scenario_failures} failures")
            checks += scenario_checks
            failures += scenario_failures

        reset = reset_result(run(["vvp", "-n", str(reset_image)], folder / "reset.log"))
        print(f"reset test: {reset['samples']} output samples, {reset['unknowns']} unknown, "
              f"{reset['uncleared']} not cleared, {reset['setup']} setup failures")
    except (BenchError, OSError) as error:
        print(f"logic_bench.py: failed: {error}", file=sys.stderr)
        return 1

    # Reset samples at a known but uncleared level, and reset cases that missed
    # their setup, count as failures
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures + reset['uncleared'] + reset['setup']}")
    print(f"reset_unknowns = {reset['unknowns']}")
    print(f"checks = {checks + reset['samples']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
