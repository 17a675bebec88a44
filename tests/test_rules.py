# ===========================================================================
# test_rules.py  known answers for the layout rule scripts
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


def draw(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def run(script, *words):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / script), *map(str, words)],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    violations = [line for line in done.stdout.splitlines() if line.startswith("violation ")]
    return done.returncode, figures, violations


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

TIE = (0, 0, 1, 10)


def tie_and_nplus(nplus, *extra):
    shapes = {ACTIV: [TIE, nplus], PSD: [TIE], NWELL: []}
    for layer, box in extra:
        shapes[layer].append(box)
    return shapes


def test_lub_legal_at_10_um(tmp_path):
    code, figures, violations = run("rule_lub.py", draw(tmp_path, tie_and_nplus((9, 4, 11, 6))))
    assert code == 0
    assert float(figures["lub_worst_distance"]) == pytest.approx(10.0, abs=0.01)
    assert figures["lub_violations"] == "0"
    assert not violations


def test_lub_fails_at_25_um(tmp_path):
    code, figures, violations = run("rule_lub.py", draw(tmp_path, tie_and_nplus((24, 4, 26, 6))), "top")
    assert code == 1
    assert float(figures["lub_worst_distance"]) == pytest.approx(25.0, abs=0.01)
    assert figures["lub_violations"] == "1"
    assert len(violations) == 1 and "at 25.000 5.000" in violations[0]


def test_lub_distance_is_euclidean(tmp_path):
    shapes = {ACTIV: [(0, 0, 1, 1), (6, 9, 10, 13)], PSD: [(0, 0, 1, 1)]}
    code, figures, _ = run("rule_lub.py", draw(tmp_path, shapes))
    assert code == 0
    assert float(figures["lub_worst_distance"]) == pytest.approx(15.0, abs=0.01)


def test_lub_ignores_nwell_activ(tmp_path):
    pmos = (27, 4, 29, 6)
    well = (26.5, 3, 50, 7)
    ntap = (40, 4, 41, 6)
    shapes = tie_and_nplus((24, 4, 26, 6), (ACTIV, pmos), (PSD, pmos), (ACTIV, ntap), (NWELL, well))
    code, figures, _ = run("rule_lub.py", draw(tmp_path, shapes))
    assert code == 1
    assert figures["lub_nplus_areas"] == "1"
    assert figures["lub_substrate_ties"] == "1"
    assert float(figures["lub_worst_distance"]) == pytest.approx(25.0, abs=0.01)


def test_lub_fails_without_tie(tmp_path):
    code, figures, violations = run("rule_lub.py", draw(tmp_path, {ACTIV: [(0, 0, 2, 2)]}))
    assert code == 1
    assert figures["lub_worst_distance"].startswith("none")
    assert figures["lub_violations"] == "1"


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def wide_and_neighbour(layer, wide, neighbour):
    return {layer: [wide, neighbour]}


@pytest.mark.parametrize("space, code", [(0.18, 1), (0.25, 0)])
def test_metal1_wide_line(tmp_path, space, code):
    shapes = wide_and_neighbour(METAL1, (0, 0, 2, 0.5), (0.25, 0.5 + space, 1.75, 0.66 + space))
    found, figures, violations = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert found == code
    assert float(figures["M1.e_min_space"]) == pytest.approx(space, abs=0.001)
    assert figures["M1.e_violations"] == str(code)
    assert len(violations) == code
    assert figures["M2.e_min_space"].startswith("none")


def test_metal1_short_run_is_exempt(tmp_path):
    shapes = wide_and_neighbour(METAL1, (0, 0, 2, 0.5), (0.6, 0.68, 1.4, 0.84))
    code, figures, violations = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert code == 0
    assert figures["M1.e_wide_lines"] == "1"
    assert figures["M1.e_min_space"].startswith("none")
    assert not violations


def test_metal1_two_wide_lines_give_one_violation(tmp_path):
    shapes = wide_and_neighbour(METAL1, (0, 0, 2, 0.5), (0, 0.68, 2, 1.18))
    code, figures, violations = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert code == 1
    assert figures["M1.e_wide_lines"] == "2"
    assert figures["M1.e_violations"] == "1"
    assert len(violations) == 1 and "at 1.000 0.590" in violations[0]


@pytest.mark.parametrize("space, code", [(0.22, 1), (0.24, 0)])
def test_metal3_wide_line(tmp_path, space, code):
    shapes = wide_and_neighbour(METAL3, (0, 0, 3, 0.5), (0.5, 0.5 + space, 2.5, 0.7 + space))
    found, figures, _ = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert found == code
    assert float(figures["M3.e_min_space"]) == pytest.approx(space, abs=0.001)
    assert figures["M3.e_violations"] == str(code)


def test_metal3_line_at_the_width_limit_is_not_wide(tmp_path):
    shapes = wide_and_neighbour(METAL3, (0, 0, 3, 0.39), (0.5, 0.61, 2.5, 0.81))
    code, figures, _ = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert code == 0
    assert figures["M3.e_wide_lines"] == "0"


@pytest.mark.parametrize("space, code", [(0.5, 1), (0.6, 0)])
def test_metal2_plate(tmp_path, space, code):
    shapes = wide_and_neighbour(METAL2, (0, 0, 12, 12), (0.5, 12 + space, 11.5, 12.5 + space))
    found, figures, violations = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert found == code
    assert float(figures["M2.f_min_space"]) == pytest.approx(space, abs=0.001)
    assert figures["M2.f_violations"] == str(code)
    assert figures["M2.e_violations"] == "0"
    assert len(violations) == code


@pytest.mark.parametrize("space, code", [(4.0, 1), (5.0, 0)])
def test_topmetal2_wide_line(tmp_path, space, code):
    shapes = wide_and_neighbour(TOPMETAL2, (0, 0, 60, 6), (2, 6 + space, 58, 8 + space))
    found, figures, _ = run("rule_wide_metal.py", draw(tmp_path, shapes))
    assert found == code
    assert float(figures["TM2.bR_min_space"]) == pytest.approx(space, abs=0.001)
    assert figures["TM2.bR_violations"] == str(code)


# ---------------------------------------------------------------------------
# Inputs that cannot be read
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["rule_lub.py", "rule_wide_metal.py"])
def test_missing_gds_fails(tmp_path, script):
    code, figures, _ = run(script, tmp_path / "absent.gds")
    assert code == 2
    assert not figures


@pytest.mark.parametrize("script", ["rule_lub.py", "rule_wide_metal.py"])
def test_garbage_gds_fails(tmp_path, script):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, figures, _ = run(script, path)
    assert code == 2
    assert not figures


@pytest.mark.parametrize("script", ["rule_lub.py", "rule_wide_metal.py"])
def test_missing_top_cell_fails(tmp_path, script):
    code, figures, _ = run(script, draw(tmp_path, {METAL1: [(0, 0, 1, 1)]}), "comparator_core")
    assert code == 2
    assert not figures
