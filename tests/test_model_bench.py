# ===========================================================================
# test_model_bench.py  known answers for the model bench's measurements
# ===========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_bench  # noqa: E402
from supply_bench import BenchError  # noqa: E402


def record(ready_at, transitions, stop, vout=lambda moment: 1.2, step=10e-9):
    """A model trace: READY rises at ready_at, PHASE toggles at each
    transition, and the charge counters rise at 1 uA and 2 uA."""
    columns = {name: [] for name in ("time", "vout", "phase", "ready", "iload", "q_vddio", "q_vdd")}
    moment = 0.0
    while moment <= stop + step / 2:
        columns["time"].append(moment)
        columns["vout"].append(vout(moment))
        columns["phase"].append(sum(1 for edge in transitions if edge <= moment) % 2)
        columns["ready"].append(1.0 if moment >= ready_at else 0.0)
        columns["iload"].append(100e-6)
        columns["q_vddio"].append(1e-6 * moment)
        columns["q_vdd"].append(2e-6 * moment)
        moment += step
    return columns


# ---------------------------------------------------------------------------
# Regulation window
# ---------------------------------------------------------------------------

def test_window_follows_ready_and_the_next_transition():
    columns = record(1e-6, [0.5e-6, 3.2e-6, 3.6e-6], 5e-6)
    start, stop = model_bench.regulation_window(columns)
    assert stop == pytest.approx(3.7e-6, abs=20e-9)
    assert start == pytest.approx(1.7e-6, abs=20e-9)


def test_window_needs_a_transition_after_settling():
    columns = record(1e-6, [0.5e-6, 2.5e-6], 5e-6)
    with pytest.raises(BenchError):
        model_bench.regulation_window(columns)


def test_window_needs_ready():
    columns = record(10e-6, [0.5e-6, 3.2e-6], 5e-6)
    with pytest.raises(BenchError):
        model_bench.regulation_window(columns)


def test_window_must_close_inside_the_record():
    columns = record(1e-6, [0.5e-6, 3.2e-6], 3.5e-6)
    with pytest.raises(BenchError):
        model_bench.regulation_window(columns)


# ---------------------------------------------------------------------------
# Supply figures
# ---------------------------------------------------------------------------

def test_supply_figures_known_powers():
    # 1 uA from 3 V and 2 uA from 1.2 V is 5.4 uW in; 1.2 V at 100 uA is 120 uW out
    columns = record(1e-6, [6e-6, 7e-6, 8e-6, 9e-6], 10e-6)
    figures = model_bench.supply_figures(columns, 5e-6, {"vddio": 3.0, "vdd": 1.2})
    assert figures["i_vddio_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["i_vdd_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["p_in_uw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["p_out_uw"] == pytest.approx(120.0, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(100 * 120 / 5.4, rel=1e-6)
    assert figures["cycles"] == 1


# PHASE starts low and rises at the first transition. Rows: transitions (us),
# whole cycles after 5 us, mean VDDIO current (uA).
ENTRIES = [
    ((6, 7, 8, 9), 1, 2 / 2.0),
    ((5.5, 6, 7, 8), 1, 2 / 1.5),
    ((6, 7, 8, 9, 9.5), 2, 4 / 3.5),
    ((2, 6, 7, 8, 9), 1, 2 / 2.0),
]


@pytest.mark.parametrize("transitions, cycles, current", ENTRIES)
def test_supply_figures_count_each_entry_into_a_once(transitions, cycles, current):
    # 2 pC from VDDIO 0.2 us into each phase A
    edges = [moment * 1e-6 for moment in transitions]
    columns = record(1e-6, edges, 10e-6)
    charges = [edge + 0.2e-6 for edge in edges[::2]]
    columns["q_vddio"] = [2e-12 * sum(1 for charge in charges if charge <= moment) for moment in columns["time"]]
    figures = model_bench.supply_figures(columns, 5e-6, {"vddio": 3.0, "vdd": 1.2})
    assert figures["cycles"] == cycles
    assert figures["i_vddio_ua"] == pytest.approx(current, rel=1e-3)


def test_supply_figures_average_between_transitions_only():
    columns = record(1e-6, [6e-6, 7e-6, 9e-6], 10e-6, vout=lambda moment: 1.0 if moment < 6e-6 else 1.3)
    figures = model_bench.supply_figures(columns, 5e-6, {"vddio": 3.0, "vdd": 1.2})
    assert figures["vout_mean"] == pytest.approx(1.3, abs=1e-3)


def test_supply_figures_need_a_whole_cycle():
    columns = record(1e-6, [6e-6, 7e-6], 10e-6)
    with pytest.raises(measure.MeasureError, match="no whole cycle"):
        model_bench.supply_figures(columns, 5e-6, {"vddio": 3.0, "vdd": 1.2})


# ---------------------------------------------------------------------------
# Block bench figures and extracted net names
# ---------------------------------------------------------------------------

def test_figures_take_the_last_value_printed():
    log = "r_s1_ohm = 40.0\nother = 1\nr_s1_ohm = 37.5\n"
    assert model_bench.figures_of(log, ("r_s1_ohm",), "deck") == {"r_s1_ohm": 37.5}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(BenchError):
        model_bench.figures_of("r_s2_ohm = 20\n", ("r_s1_ohm",), "deck")
    with pytest.raises(BenchError):
        model_bench.figures_of("r_s1_ohm = nonsense\n", ("r_s1_ohm",), "deck")


def test_inner_nets_of_an_extracted_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator_core DEC\nX0 DEC xlatch_decb VSS VSS sg13_lv_nmos\n.ends\n")
    lines = model_bench.flattened([".ic v(xdut.xlatch.decb)=0", ".ic v(xstage.top)=1"], netlist)
    assert lines == [".ic v(xdut.xlatch_decb)=0", ".ic v(xstage.top)=1"]


# ---------------------------------------------------------------------------
# Record bins
# ---------------------------------------------------------------------------

def test_bins_cover_every_sample_once():
    time_axis = [0.0, 10e-9, 20e-9, 60e-9, 61e-9, 200e-9]
    assert list(model_bench.bins(time_axis, 50e-9)) == [(0, 3), (3, 5), (5, 6)]


def test_bins_of_an_empty_record():
    assert list(model_bench.bins([], 50e-9)) == []
