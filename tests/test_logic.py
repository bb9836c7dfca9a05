# Tests of the logic bench runner
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def params(folder, corner, text=""):
    path = folder / f"{corner}.svh"
    path.write_text(text)
    return str(path)


def test_figure_reads_the_one_value():
    assert logic.figure("checks = 83\nfailures = 3\n", "failures") == 3
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_figure_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("checks = 83\n", "failures")


def test_figure_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("failures = 0\nfailures = 2\n", "failures")


def test_figure_garbled_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("failures = two\n", "failures")


def test_missing_params_file_fails(workdir, capsys):
    assert logic.main([str(workdir / "tt.svh")]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_corner_name_fails(workdir, capsys):
    assert logic.main([params(workdir, "typical")]) == 1
    assert "not one of the corners" in capsys.readouterr().err


@needs_icarus
def test_failed_compile_fails(workdir, capsys):
    assert logic.main([params(workdir, "tt", ".no_such_parameter(1.0),\n")]) == 1
    assert "compile tt failed" in capsys.readouterr().err


@needs_icarus
def test_default_parameters_print_both_figures(workdir, capsys):
    assert logic.main([params(workdir, "tt")]) == 0
    out = capsys.readouterr().out
    assert logic.figure(out, "unknown_outputs") == 0
    failures = logic.figure(out, "failures")
    assert failures == out.count("  FAIL tt ")
