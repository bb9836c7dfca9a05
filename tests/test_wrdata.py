"""Tests of the wrdata reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wrdata  # noqa: E402

# Written as ngspice writes it, with wr_vecnames and wr_singlescale
KNOWN = """ time            v(rf_out)       xdut.env        i(vcc)
 0.00000000e+00  1.00000000e-03  2.50000000e-01 -1.07763089e-02
 2.00000000e-14 -2.01767303e-09  2.50000000e-01 -1.07763084e-02
 4.00000000e-14  3.50000000e+00 -4.00000000e-01  0.00000000e+00
"""


def write(path, text):
    path.write_text(text)
    return path


def test_known_table(tmp_path):
    print("reading a table of known names and values")
    names, rows = wrdata.read(write(tmp_path / "known.txt", KNOWN), scale="time")
    assert names == ["time", "rf_out", "xdut_env", "vcc"]
    assert rows.shape == (3, 4)
    assert rows[0, 1] == pytest.approx(1e-3, rel=1e-12)
    assert rows[1, 1] == pytest.approx(-2.01767303e-09, rel=1e-12)
    assert rows[2, 2] == pytest.approx(-0.4, rel=1e-12)
    assert rows[1, 3] == pytest.approx(-1.07763084e-02, rel=1e-12)
    assert np.all(np.diff(rows[:, 0]) > 0)


def test_table_without_name_row(tmp_path):
    print("reading a table with no name row")
    names, rows = wrdata.read(write(tmp_path / "bare.txt", "0 0.1\n1e-9 -0.2\n"), columns=2)
    assert names == []
    assert rows.tolist() == [[0.0, 0.1], [1e-9, -0.2]]


def test_single_row_where_allowed(tmp_path):
    print("one row of data where the caller allows it")
    path = write(tmp_path / "tone.txt", " frequency real(s21) imag(s21)\n 8.2e9 3.0 -4.0\n")
    names, rows = wrdata.read(path, columns=3, min_rows=1)
    assert rows.tolist() == [[8.2e9, 3.0, -4.0]]
    with pytest.raises(wrdata.DataError, match="fewer than two rows"):
        wrdata.read(path, columns=3)


def test_missing_file(tmp_path):
    print("a missing file fails")
    with pytest.raises(wrdata.DataError, match="no such file"):
        wrdata.read(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "\n\n", " time v(rf_out)\n"])
def test_empty_table(tmp_path, text):
    print(f"a table with no data fails: {text!r}")
    with pytest.raises(wrdata.DataError, match="fewer than"):
        wrdata.read(write(tmp_path / "empty.txt", text), min_rows=1)


@pytest.mark.parametrize("line, message", [
    (" 4.0e-14  3.5e+00  x.5e-01 0\n", "not numeric"),
    (" 4.0e-14  3.5e+00  2.5e-01\n", "has three columns, four are needed"),
    (" 4.0e-14\n", "has one column, four are needed"),
    (" 4.0e-14  3.5e+00  2.5e-01 0 7\n", "has five columns, four are needed"),
    (" 4.0e-14  nan  2.5e-01 0\n", "nan or inf"),
])
def test_garbled_or_short_row(tmp_path, line, message):
    print(f"a garbled last row fails with '{message}'")
    text = KNOWN.splitlines(keepends=True)[:-1] + [line]
    with pytest.raises(wrdata.DataError, match=message):
        wrdata.read(write(tmp_path / "garbled.txt", "".join(text)))


def test_wrong_column_count(tmp_path):
    print("a table of four columns read as two fails, and so does a short name row")
    path = write(tmp_path / "known.txt", KNOWN)
    with pytest.raises(wrdata.DataError, match="four columns, two are expected"):
        wrdata.read(path, columns=2)
    rows = "".join(KNOWN.splitlines(keepends=True)[1:])
    with pytest.raises(wrdata.DataError, match="three columns, four are expected"):
        wrdata.read(write(tmp_path / "names.txt", " time v(rf_out) env\n" + rows), columns=4)
    with pytest.raises(wrdata.DataError, match="row 1 has four columns, two are needed"):
        wrdata.read(write(tmp_path / "bare.txt", rows), columns=2)


def test_required_names(tmp_path):
    print("a required name missing from the name row fails")
    path = write(tmp_path / "known.txt", KNOWN)
    wrdata.read(path, required=("time", "rf_out", "xdut_env"))
    with pytest.raises(wrdata.DataError, match="missing columns held, busy"):
        wrdata.read(path, required=("rf_out", "held", "busy"))


@pytest.mark.parametrize("times", ["0 2e-9 1e-9", "0 1e-9 1e-9"])
def test_scale_must_rise(tmp_path, times):
    print(f"a scale that does not rise fails: {times}")
    text = "".join(f"{time} 0.1\n" for time in times.split())
    with pytest.raises(wrdata.DataError, match="time does not rise"):
        wrdata.read(write(tmp_path / "fall.txt", text), columns=2, scale="time")
