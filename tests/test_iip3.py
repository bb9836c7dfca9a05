"""Tests of the two-tone IIP3 arithmetic."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import iip3  # noqa: E402

LOW = 8.15e9
HIGH = 8.25e9
LOAD = 50.0


def amplitude_for(dbm_level):
    """Peak amplitude of a sine that puts this power into 50 ohm."""
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (dbm_level / 10))


def record(lines, stop=61e-9, start=0.0, jitter=True, seed=1):
    """A waveform of the given (frequency, amplitude) lines on an uneven time grid, as the simulator writes it."""
    generator = np.random.default_rng(seed)
    step = 0.5e-12
    count = int((stop - start) / step)
    time = start + np.arange(count + 1) * step
    if jitter:
        time[1:-1] += generator.uniform(-0.2, 0.2, count - 1) * step
    value = np.zeros_like(time)
    for number, (frequency, amplitude) in enumerate(lines):
        value += amplitude * np.cos(2 * math.pi * frequency * time + 0.7 * number)
    return time, value


def write(path, time, value, names=True):
    with open(path, "w") as handle:
        if names:
            handle.write("time v(rf_out)\n")
        for t, v in zip(time, value):
            handle.write(f" {t:.15e}  {v:.15e}\n")
    return path


def test_common_period_is_20_ns():
    print("checking the common period of 8.15 and 8.25 GHz")
    assert iip3.common_period(LOW, HIGH) == pytest.approx(20e-9)


def test_known_spectrum():
    print("two tones at -15 dBm with IM3 40 dB down, from -30 dBm in")
    fund, im3 = -15.0, -55.0
    time, value = record([(LOW, amplitude_for(fund)), (HIGH, amplitude_for(fund)),
                          (2 * LOW - HIGH, amplitude_for(im3)), (2 * HIGH - LOW, amplitude_for(im3))])
    result = iip3.figures(time, value, pin_dbm=-30.0)
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert result["fund_low_dbm"] == pytest.approx(fund, abs=0.01)
    assert result["im3_high_dbm"] == pytest.approx(im3, abs=0.01)
    assert result["gain_db"] == pytest.approx(15.0, abs=0.01)
    assert result["periods"] == 3


def test_cubic_amplifier():
    print("memoryless cubic amplifier against its textbook intercept")
    source_ohms = 50.0
    gain, cubic = 4.0, -0.8
    # Matched input: the port voltage is half the source EMF
    intercept_volts = math.sqrt(4 / 3 * abs(gain / cubic))
    expected = 10 * math.log10(intercept_volts ** 2 / (2 * source_ohms) / 1e-3)
    source_volts = 2 * 0.01
    time, port = record([(LOW, source_volts / 2), (HIGH, source_volts / 2)], stop=45e-9)
    output = gain * port + cubic * port ** 3
    result = iip3.figures(time, output, pin_dbm=iip3.available_dbm(source_volts, source_ohms))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_start_up_transient_is_left_out():
    print("a decaying start-up ahead of the last whole periods")
    fund, im3 = -20.0, -70.0
    time, value = record([(LOW, amplitude_for(fund)), (HIGH, amplitude_for(fund)),
                          (2 * LOW - HIGH, amplitude_for(im3)), (2 * HIGH - LOW, amplitude_for(im3))],
                         start=0.0, stop=47e-9)
    value = value + 0.3 * np.exp(-time / 1e-9) * np.cos(2 * math.pi * 8.05e9 * time)
    result = iip3.figures(time, value, pin_dbm=-30.0, periods=1)
    assert result["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(-50.0, -56.0), (-56.0, -50.0)])
def test_worst_sideband(lower, upper):
    print(f"IM3 at {lower} dBm below and {upper} dBm above")
    fund = -15.0
    time, value = record([(LOW, amplitude_for(fund)), (HIGH, amplitude_for(fund)),
                          (2 * LOW - HIGH, amplitude_for(lower)), (2 * HIGH - LOW, amplitude_for(upper))])
    result = iip3.figures(time, value, pin_dbm=-30.0)
    worst = -30.0 + (fund - max(lower, upper)) / 2
    assert result["iip3_dbm"] == pytest.approx(worst, abs=0.02)
    assert result["iip3_lower_dbm"] == pytest.approx(-30.0 + (fund - lower) / 2, abs=0.02)
    assert result["iip3_upper_dbm"] == pytest.approx(-30.0 + (fund - upper) / 2, abs=0.02)


def test_file_round_trip(tmp_path, capsys):
    print("the command reads a wrdata file and prints the figures")
    fund, im3 = -15.0, -55.0
    time, value = record([(LOW, amplitude_for(fund)), (HIGH, amplitude_for(fund)),
                          (2 * LOW - HIGH, amplitude_for(im3)), (2 * HIGH - LOW, amplitude_for(im3))],
                         stop=21e-9)
    path = write(tmp_path / "twotone.txt", time, value)
    assert iip3.main(["--table", str(path), "--pin-dbm", "-30"]) == 0
    printed = capsys.readouterr().out
    line = next(line for line in printed.splitlines() if line.startswith("iip3_dbm = "))
    assert float(line.split("=")[1]) == pytest.approx(-10.0, abs=0.02)


def test_source_volts_give_available_power():
    print("a 20 mV EMF from 50 ohm is -30 dBm available")
    assert iip3.available_dbm(0.02, 50.0) == pytest.approx(-30.0, abs=0.001)


def test_missing_file(tmp_path, capsys):
    print("a missing file fails")
    assert iip3.main(["--table", str(tmp_path / "none.txt"), "--pin-dbm", "-30"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_empty_file(tmp_path, capsys):
    print("an empty file fails")
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert iip3.main(["--table", str(path), "--pin-dbm", "-30"]) == 1
    assert "fewer than two rows" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("time v(rf_out)\n0 0.1\n1e-9 abc\n", "not numeric"),
    ("0 0.1\n1e-9\n", "two are needed"),
    ("0 0.1\n1e-9 nan\n2e-9 0.2\n", "nan or inf"),
    ("0 0.1\n2e-9 0.2\n1e-9 0.3\n", "time does not rise"),
])
def test_garbled_file(tmp_path, capsys, text, message):
    print(f"a garbled file fails with '{message}'")
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    assert iip3.main(["--table", str(path), "--pin-dbm", "-30"]) == 1
    assert message in capsys.readouterr().err


def test_record_shorter_than_a_period(tmp_path, capsys):
    print("a record under one common period fails")
    time, value = record([(LOW, 0.1), (HIGH, 0.1)], stop=15e-9)
    path = write(tmp_path / "short.txt", time, value)
    assert iip3.main(["--table", str(path), "--pin-dbm", "-30"]) == 1
    assert "shorter than one common period" in capsys.readouterr().err
