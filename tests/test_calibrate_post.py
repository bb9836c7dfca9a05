"""Tests of the calibration run figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibrate_post  # noqa: E402

TONE = 8.2e9
PIN_DBM = -30.0
REFERENCE = math.sqrt(2 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))
VDD_LOGIC = 1.2


def make_table(gains, order, final, step_ns=30.0, tail_ns=30.0, dt=4e-12, final_stretch_ns=0.0, transient_db=0.0,
               glitches=()):
    """A search that visits codes in order, each for step_ns, then holds final.

    final_stretch_ns puts final on the bank while busy is still high, with its
    gain transient_db short, as in the bank's switching transient. glitches
    lists (code, time_ns, length_ns) stretches that the bits pass through.
    """
    span = step_ns * len(order) + final_stretch_ns + tail_ns + 10.0
    time = np.arange(0, span * 1e-9, dt)
    code = np.full(time.shape, 4)
    busy = np.zeros(time.shape)
    compare = np.zeros(time.shape)
    shortfall = np.zeros(time.shape)
    start = 10e-9
    for index, value in enumerate(order):
        chosen = (time >= start + index * step_ns * 1e-9) & (time < start + (index + 1) * step_ns * 1e-9)
        code[chosen] = value
        busy[chosen] = VDD_LOGIC
        pulse = (time >= start + (index + 0.7) * step_ns * 1e-9) & (time < start + (index + 0.8) * step_ns * 1e-9)
        compare[pulse] = VDD_LOGIC
    end_steps = start + len(order) * step_ns * 1e-9
    stretch = (time >= end_steps) & (time < end_steps + final_stretch_ns * 1e-9)
    busy[stretch] = VDD_LOGIC
    shortfall[stretch] = transient_db
    code[time >= end_steps] = final
    for value, at_ns, length_ns in glitches:
        code[(time >= at_ns * 1e-9) & (time < (at_ns + length_ns) * 1e-9)] = value
    gain = np.array([gains[value] for value in code]) - shortfall
    amplitude = REFERENCE * 10 ** (gain / 20)
    table = {
        "time": time,
        "rf_out": amplitude * np.sin(2 * math.pi * TONE * time + 0.3) + 0.01,
        "code2": VDD_LOGIC * ((code >> 2) & 1),
        "code1": VDD_LOGIC * ((code >> 1) & 1),
        "code0": VDD_LOGIC * (code & 1),
        "busy": busy,
        "env": 0.3 + 0.015 * gain,
        "held": np.full(time.shape, 0.3),
        "compare": compare,
        "i_vcc": np.full(time.shape, -12e-3),
        "i_vdd_logic": np.full(time.shape, -0.2e-3),
    }
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    header = " ".join(name if name != "time" else "time" for name in names)
    np.savetxt(path, rows, header=header, comments="")


GAINS = {0: 9.0, 1: 11.0, 2: 13.0, 3: 15.5, 4: 15.0, 5: 13.5, 6: 11.5, 7: 10.0}
ORDER = [4, 0, 1, 2, 3, 5, 6, 7]


def test_known_gains_and_error():
    result = calibrate_post.figures(make_table(GAINS, ORDER, final=4), TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert result["best_gain_db"] == pytest.approx(15.5, abs=0.02)
    assert result["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert result["error_db"] == pytest.approx(0.5, abs=0.02)
    assert result["spread_db"] == pytest.approx(6.5, abs=0.02)
    assert result["code"] == 4 and result["best_code"] == 3
    assert result["slope_mv_per_db"] == pytest.approx(15.0, rel=0.01)
    assert result["env_code3_v"] - result["env_code4_v"] == pytest.approx(0.015 * 0.5, abs=1e-4)
    assert result["power_mw"] == pytest.approx(1.5 * 12 + 1.2 * 0.2, rel=1e-6)


def test_best_found_in_either_order():
    swapped = dict(GAINS)
    swapped[3], swapped[5] = GAINS[5], GAINS[3]
    first = calibrate_post.figures(make_table(GAINS, ORDER, final=3), TONE, PIN_DBM, VDD_LOGIC, 1.5)
    second = calibrate_post.figures(make_table(swapped, ORDER, final=3), TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert first["best_code"] == 3 and first["error_db"] == pytest.approx(0.0, abs=0.02)
    assert second["best_code"] == 5 and second["error_db"] == pytest.approx(2.0, abs=0.02)


SEARCH_ORDER = [4, 5, 6, 7, 0, 1, 2, 3]


@pytest.mark.parametrize("best", [4, 1])
def test_short_final_stretch_of_the_best_code(best):
    print(f"checking a 10 ns transient stretch of the calibrated best code {best} at the end of busy")
    gains = dict(GAINS)
    gains[3], gains[best] = gains[best], gains[3]
    table = make_table(gains, SEARCH_ORDER, final=best, final_stretch_ns=10.0, transient_db=0.7)
    result = calibrate_post.figures(table, TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert result["best_code"] == best and result["code"] == best
    assert result["error_db"] == pytest.approx(0.0, abs=1e-9)
    assert result[f"gain_code{best}_db"] == pytest.approx(15.5, abs=0.02)
    assert result["gain_db"] == pytest.approx(15.5, abs=0.02)


@pytest.mark.parametrize("final, best", [(4, 6), (6, 4)])
def test_short_final_stretch_of_another_code(final, best):
    print(f"checking a transient stretch of calibrated code {final} with code {best} the best")
    gains = {value: 10.0 + value / 10 for value in range(8)}
    gains[best], gains[final] = 16.0, 15.4
    table = make_table(gains, SEARCH_ORDER, final=final, final_stretch_ns=10.0, transient_db=1.5)
    result = calibrate_post.figures(table, TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert result["best_code"] == best and result["code"] == final
    assert result["error_db"] == pytest.approx(0.6, abs=0.02)
    assert result[f"gain_code{final}_db"] == pytest.approx(15.4, abs=0.02)


def test_passing_codes_while_bits_switch_are_skipped():
    print("checking that a 1 ns stretch of a code that the bits pass through is not its step")
    gains = dict(GAINS)
    gains[7] = 16.5
    table = make_table(gains, SEARCH_ORDER, final=7, glitches=[(7, 69.5, 1.0)])
    result = calibrate_post.figures(table, TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert result["best_code"] == 7 and result["gain_code7_db"] == pytest.approx(16.5, abs=0.02)


def test_unsettled_end_fails():
    print("checking that a calibrated gain still moving at the end is an error")
    table = make_table(GAINS, SEARCH_ORDER, final=3)
    late = table["time"] > table["time"][-1] - 41 / TONE
    table["rf_out"][late] *= 10 ** (0.3 / 20)
    with pytest.raises(calibrate_post.DataError, match="moves"):
        calibrate_post.figures(table, TONE, PIN_DBM, VDD_LOGIC, 1.5)


def test_factor_of_two_in_amplitude_moves_gain_by_six_db():
    doubled = {value: gain + 20 * math.log10(2) for value, gain in GAINS.items()}
    result = calibrate_post.figures(make_table(doubled, ORDER, final=4), TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert result["gain_db"] == pytest.approx(15.0 + 6.02, abs=0.02)


def test_file_round_trip(tmp_path):
    path = tmp_path / "calibrate.txt"
    write(path, make_table(GAINS, ORDER, final=4))
    result = calibrate_post.figures(calibrate_post.read_table(path), TONE, PIN_DBM, VDD_LOGIC, 1.5)
    assert result["gain_db"] == pytest.approx(15.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(calibrate_post.DataError):
        calibrate_post.read_table(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "calibrate.txt"
    path.write_text("time rf_out\n1 2\n3 x\n")
    with pytest.raises(calibrate_post.DataError):
        calibrate_post.read_table(path)


def test_missing_column_fails(tmp_path):
    table = make_table(GAINS, ORDER, final=4)
    del table["held"]
    path = tmp_path / "calibrate.txt"
    write(path, table)
    with pytest.raises(calibrate_post.DataError, match="held"):
        calibrate_post.read_table(path)


def test_search_that_never_ends_fails():
    table = make_table(GAINS, ORDER, final=4)
    table["busy"][:] = VDD_LOGIC
    with pytest.raises(calibrate_post.DataError):
        calibrate_post.figures(table, TONE, PIN_DBM, VDD_LOGIC, 1.5)


def test_search_missing_codes_fails():
    with pytest.raises(calibrate_post.DataError, match="eight"):
        calibrate_post.figures(make_table(GAINS, ORDER[:6], final=4), TONE, PIN_DBM, VDD_LOGIC, 1.5)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "calibrate.txt", make_table(GAINS, ORDER, final=4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    assert calibrate_post.main(["--tone-ghz", "8.2", "--pin-dbm", "-30"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["error_db"]) == pytest.approx(0.5, abs=0.02)


def test_main_fails_on_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    assert calibrate_post.main(["--tone-ghz", "8.2", "--pin-dbm", "-30"]) == 1
