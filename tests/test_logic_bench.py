# ===========================================================================
# test_logic_bench.py  log and netlist parsing of the logic bench
# ===========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402


# ---------------------------------------------------------------------------
# Model bench summary
# ---------------------------------------------------------------------------

def test_scenario_summary():
    text = "wake-up: READY 1186.0 ns after EN\nlogic_tb: scenario wake_0, 2369 checks, 3 failures\n"
    assert logic_bench.scenario_result(text, "wake_0") == (2369, 3)


@pytest.mark.parametrize("text", [
    "",
    "logic_tb: scenario wake_0, 2369 checks\n",
    "logic_tb: scenario wake_0, 10 checks, 0 failures\nlogic_tb: scenario wake_0, 10 checks, 0 failures\n",
    "logic_tb: scenario wake_0, 0 checks, 0 failures\n",
    "logic_tb: scenario clock_stop, 10 checks, 0 failures\n",
])
def test_scenario_summary_rejected(text):
    with pytest.raises(BenchError):
        logic_bench.scenario_result(text, "wake_0")


# ---------------------------------------------------------------------------
# Reset test summary
# ---------------------------------------------------------------------------

def reset_log(counts, total=None):
    lines = [f"reset_tb: case case {index}, {samples} samples, {unknowns} unknowns, {uncleared} not cleared"
             for index, (samples, unknowns, uncleared) in enumerate(counts)]
    sums = total or [sum(column) for column in zip(*counts)]
    lines.append(f"reset_tb: {len(counts)} cases, 2 setup failures, {sums[0]} samples, {sums[1]} unknowns, "
                 f"{sums[2]} not cleared")
    return "\n".join(lines) + "\n"


def test_reset_summary():
    counts = [(800, 0, 0)] * (logic_bench.RESET_CASES - 2) + [(1628, 7, 0), (1628, 0, 5)]
    assert logic_bench.reset_result(reset_log(counts)) == {
        "samples": 800 * (logic_bench.RESET_CASES - 2) + 2 * 1628, "unknowns": 7, "uncleared": 5, "setup": 2}


def test_reset_summary_missing_case():
    counts = [(800, 0, 0)] * (logic_bench.RESET_CASES - 1)
    with pytest.raises(BenchError):
        logic_bench.reset_result(reset_log(counts))


def test_reset_summary_case_without_samples():
    counts = [(800, 0, 0)] * (logic_bench.RESET_CASES - 1) + [(0, 0, 0)]
    with pytest.raises(BenchError):
        logic_bench.reset_result(reset_log(counts))


def test_reset_summary_that_does_not_add_up():
    counts = [(800, 0, 0)] * logic_bench.RESET_CASES
    total = [800 * logic_bench.RESET_CASES, 0, 1]
    with pytest.raises(BenchError):
        logic_bench.reset_result(reset_log(counts, total))


def test_reset_summary_missing():
    counts = [(800, 0, 0)] * logic_bench.RESET_CASES
    text = reset_log(counts).rsplit("reset_tb: 11 cases", 1)[0]
    with pytest.raises(BenchError):
        logic_bench.reset_result(text)


# ---------------------------------------------------------------------------
# Storage nodes of the mapped netlist
# ---------------------------------------------------------------------------

NETLIST = r"""
module controller(clkd, en, dec);
  sg13g2_dfrbpq_1 awake_reg (
    .CLK(clkd),
    .D(sync_first),
    .Q(awake),
    .RESET_B(en)
  );
  sg13g2_dlygate4sd1_1 _07_ (
    .A(awake),
    .X(_08_)
  );
  sg13g2_lgcp_1 u_wake_clock_gate (
    .CLK(clkd),
    .GATE(_03_),
    .GCLK(wake_clock)
  );
  sg13g2_dfrbpq_1 \wake_count[0]_reg  (
    .CLK(wake_clock),
    .D(_32_),
    .Q(\wake_count[0] ),
    .RESET_B(en)
  );
endmodule
"""


def test_storage_nodes():
    assert logic_bench.storage_nodes(NETLIST) == [
        ["awake"], ["u_wake_clock_gate", "int_fwire_int_GATE"], ["\\wake_count[0]"]]


def test_state_include_ends_escaped_names():
    text = logic_bench.state_include(logic_bench.storage_nodes(NETLIST))
    assert "`define STATE_BITS 3\n" in text
    assert ("`define STATE(dut) {dut.awake, dut.u_wake_clock_gate.int_fwire_int_GATE, "
            "dut.\\wake_count[0] }") in text


def test_storage_nodes_without_a_clock_gate():
    with pytest.raises(BenchError):
        logic_bench.storage_nodes(NETLIST.replace("sg13g2_lgcp_1", "sg13g2_buf_1"))


def test_storage_nodes_without_flip_flops():
    text = NETLIST.replace("sg13g2_dfrbpq_1", "sg13g2_inv_1")
    with pytest.raises(BenchError):
        logic_bench.storage_nodes(text)
