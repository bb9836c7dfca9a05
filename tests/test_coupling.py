"""Tests of the coupling symmetry figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import coupling  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "coupling_blocks.spice"


def figures_of(text, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return coupling.report(coupling.read_subcircuits(path))


def test_known_case():
    figures = coupling.report(coupling.read_subcircuits(CASE))
    assert figures["gate_coupling_difference_ff"] == pytest.approx(0.12, abs=1e-9)
    assert figures["held_env_coupling_difference_ff"] == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("onto_gp, onto_gn", [("0.30f", "0.52f"), ("0.52f", "0.30f")])
def test_worst_in_either_order(tmp_path, onto_gp, onto_gn):
    text = CASE.read_text().replace("C2 gp thr_bal 0.30f", f"C2 gp thr_bal {onto_gp}")
    text = text.replace("C3 gn thr_clk 0.42f", f"C3 gn thr_clk {onto_gn}")
    figures = figures_of(text, tmp_path)
    assert figures["gate_coupling_difference_ff"] == pytest.approx(0.22, abs=1e-9)


def test_held_heavier_or_env_heavier(tmp_path):
    heavier_env = CASE.read_text().replace("Cw0 env gnd 8.06e-15", "Cw0 env gnd 8.5e-15")
    assert figures_of(heavier_env, tmp_path)["held_env_coupling_difference_ff"] == pytest.approx(0.5, abs=1e-9)
    heavier_held = CASE.read_text().replace("Cw0 env gnd 8.06e-15", "Cw0 env gnd 7.0e-15")
    assert figures_of(heavier_held, tmp_path)["held_env_coupling_difference_ff"] == pytest.approx(1.0, abs=1e-9)


def test_units_scale():
    assert coupling.parse_value("0.21f") == pytest.approx(2.1e-16)
    assert coupling.parse_value("2.1e-16") == pytest.approx(2.1e-16)
    assert coupling.parse_value("1p") == pytest.approx(1e-12)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(coupling.NetlistError):
        figures_of(CASE.read_text().replace("C3 gn thr_clk 0.42f", "C3 gn thr_clk 0.4x2f"), tmp_path)


def test_schematic_without_parasitics_fails(tmp_path):
    text = CASE.read_text()
    start, end = text.index(".subckt cal_comparator"), text.index(".ends cal_comparator")
    comparator = "\n".join(line for line in text[start:end].splitlines() if not line.startswith("C"))
    with pytest.raises(coupling.NetlistError):
        figures_of(text[:start] + comparator + "\n" + text[end:], tmp_path)


def test_missing_block_fails(tmp_path):
    text = CASE.read_text()
    start = text.index(".subckt cal_detector")
    with pytest.raises(coupling.NetlistError):
        figures_of(text[:start], tmp_path)


def test_missing_file_and_empty_input_fail(tmp_path):
    assert coupling.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    (tmp_path / "empty.spice").write_text("")
    assert coupling.main(["--netlist", str(tmp_path / "empty.spice")]) == 1


def test_prints_figures(capsys):
    assert coupling.main(["--netlist", str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "gate_coupling_difference_ff = 0.1200" in out
    assert "held_env_coupling_difference_ff = 0.0600" in out
    assert "cpu_s = " in out
