"""Tests of the worst-code pick of the two-tone bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import twotone_post  # noqa: E402

LOW = 8.15e9
HIGH = 8.25e9


def amplitude_for(level_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def write_code(folder, code, iip3_dbm, pin_dbm=-30.0, gain_db=15.0):
    """A two-tone record whose IIP3 is iip3_dbm."""
    fund = pin_dbm + gain_db
    im3 = fund - 2 * (iip3_dbm - pin_dbm)
    time = np.arange(0, 25e-9, 1e-12)
    value = sum(amplitude_for(level) * np.cos(2 * math.pi * frequency * time + phase)
                for frequency, level, phase in ((LOW, fund, 0.1), (HIGH, fund, 0.2),
                                                (2 * LOW - HIGH, im3, 0.3), (2 * HIGH - LOW, im3, 0.4)))
    path = folder / f"twotone_c{code}.txt"
    np.savetxt(path, np.column_stack([time, value]), header="time rf_out", comments="")
    return path


def test_worst_code_in_either_order(tmp_path):
    print("two codes, the worse one written first and then last")
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_code(first, 3, -14.0)
    write_code(first, 4, -9.0)
    write_code(second, 3, -9.0)
    write_code(second, 4, -14.0)
    code, result = twotone_post.worst(twotone_post.run_folder(first, -30.0))
    assert code == 3 and result["iip3_dbm"] == pytest.approx(-14.0, abs=0.05)
    code, result = twotone_post.worst(twotone_post.run_folder(second, -30.0))
    assert code == 4 and result["iip3_dbm"] == pytest.approx(-14.0, abs=0.05)


def test_input_power_moves_iip3_one_for_one(tmp_path):
    print("the same record read against -30 and -25 dBm in")
    write_code(tmp_path, 4, -11.0)
    _, at_30 = twotone_post.worst(twotone_post.run_folder(tmp_path, -30.0))
    _, at_25 = twotone_post.worst(twotone_post.run_folder(tmp_path, -25.0))
    assert at_25["iip3_dbm"] - at_30["iip3_dbm"] == pytest.approx(5.0, abs=0.01)


def test_empty_folder_fails(tmp_path):
    print("a folder with no code's record")
    assert twotone_post.main(["--pin-dbm", "-30", "--folder", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    print("a record with a word where a number should be")
    (tmp_path / "twotone_c4.txt").write_text("time rf_out\n0 0.1\n1e-12 abc\n")
    assert twotone_post.main(["--pin-dbm", "-30", "--folder", str(tmp_path)]) == 1


def test_main_prints_worst(tmp_path, capsys):
    print("the printed figures name the worst code")
    write_code(tmp_path, 2, -12.0)
    write_code(tmp_path, 5, -16.0)
    assert twotone_post.main(["--pin-dbm", "-30", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert printed["code"] == "5"
    assert float(printed["iip3_dbm"]) == pytest.approx(-16.0, abs=0.05)
