"""Tests of the RF figures over codes."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import rf_post  # noqa: E402

K_T0_R = 4 * 1.380649e-23 * 290 * 50
FREQUENCY = np.linspace(0.1e9, 20e9, 399)
NOISE_FREQUENCY = np.linspace(6e9, 10.4e9, 45)


def inoise_for(nf_db):
    return math.sqrt(K_T0_R * (10 ** (nf_db / 10) - 1))


def write_rows(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_code(folder, code, gain_db, s11_peak=0.1, s22=0.2, nf_db=2.0, nf_edge_db=None, tone_only=False,
               s22_dips=None):
    """Write one code's tone, forward, reverse and noise tables for the high band."""
    s21 = 10 ** (gain_db / 20)
    write_rows(folder / f"high_c{code}_tone.txt", ["frequency", "real(s21)", "imag(s21)"],
               [np.array([8.2e9]), np.array([0.0]), np.array([s21])])
    if tone_only:
        return
    s11 = np.full(FREQUENCY.shape, 0.05)
    s11[np.argmin(np.abs(FREQUENCY - 9e9))] = s11_peak
    s11[np.argmin(np.abs(FREQUENCY - 5e9))] = 0.9
    zeros = np.zeros(FREQUENCY.shape)
    s22_values = np.full(FREQUENCY.shape, s22)
    for frequency, value in (s22_dips or {}).items():
        s22_values[np.argmin(np.abs(FREQUENCY - frequency))] = value
    write_rows(folder / f"high_c{code}_fwd.txt", ["frequency", "real(s11)", "imag(s11)", "real(s21)", "imag(s21)"],
               [FREQUENCY, zeros, s11, np.full(FREQUENCY.shape, -s21), zeros])
    write_rows(folder / f"high_c{code}_rev.txt", ["frequency", "real(s12)", "imag(s12)", "real(s22)", "imag(s22)"],
               [FREQUENCY, zeros, zeros, s22_values, zeros])
    inoise = np.full(NOISE_FREQUENCY.shape, inoise_for(nf_db))
    if nf_edge_db is not None:
        inoise[-1] = inoise_for(nf_edge_db)
    write_rows(folder / f"high_c{code}_noise.txt", ["frequency", "inoise_spectrum"], [NOISE_FREQUENCY, inoise])


def test_noise_figure_of_a_source_alone_is_3db():
    print("checking the IEEE NF of an input noise equal to the source's")
    assert rf_post.noise_figure_db(np.array([math.sqrt(K_T0_R)]))[0] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert rf_post.noise_figure_db(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)


def test_mu_of_known_networks():
    print("checking mu of a matched thru, a 3 dB pad and a unilateral stage")
    assert rf_post.mu_factor(0, 1, 1, 0) == pytest.approx(1.0)
    pad = 10 ** (-3 / 20)
    assert rf_post.mu_factor(0, pad, pad, 0) == pytest.approx(1 / pad ** 2)
    # A unilateral stage has mu = 1/|S22|, not 1/|S11|
    assert rf_post.mu_factor(0.6, 0, 3.0, 0.2) == pytest.approx(5.0)
    assert rf_post.mu_factor(0.2, 0, 3.0, 0.6) == pytest.approx(1 / 0.6)


def test_selection_within_1db():
    print("checking the codes within 1 dB of the best")
    gains = {0: 9.0, 1: 12.0, 2: 15.0, 3: 15.8, 4: 16.0, 5: 15.1, 6: 14.99, 7: 10.0}
    assert rf_post.selected_codes(gains) == [2, 3, 4, 5]


@pytest.mark.parametrize("low_code", [3, 4])
def test_worst_over_codes_in_both_orders(tmp_path, low_code):
    print(f"checking the worst figures with code {low_code} the weaker one")
    high_code = 7 - low_code
    for code in range(8):
        write_code(tmp_path, code, 5.0, tone_only=True)
    write_code(tmp_path, low_code, 15.2, s11_peak=0.3, s22=0.5, nf_db=2.5, nf_edge_db=4.0)
    write_code(tmp_path, high_code, 16.0, s11_peak=0.2, s22=0.2, nf_db=2.0, nf_edge_db=4.5)
    figures = rf_post.run(tmp_path)
    assert figures["code"] == low_code
    assert figures["s21_db"] == pytest.approx(15.2, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(4.5, abs=1e-6)
    assert figures["nf_center_db"] == pytest.approx(2.5, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("low_end_code", [3, 4])
def test_mu_frequency_and_lowest_above_1ghz(tmp_path, low_end_code):
    print(f"checking where mu is lowest, with code {low_end_code} the least stable at 0.1 GHz")
    other_code = 7 - low_end_code
    for code in range(8):
        write_code(tmp_path, code, 5.0, tone_only=True)
    # A unilateral stage has mu = 1/|S22|
    write_code(tmp_path, low_end_code, 16.0, s22_dips={0.1e9: 0.9, 12e9: 0.5})
    write_code(tmp_path, other_code, 15.9, s22_dips={0.1e9: 0.6, 5.05e9: 0.7})
    figures = rf_post.run(tmp_path)
    assert figures["mu_min"] == pytest.approx(1 / 0.9, abs=1e-6)
    assert figures["mu_min_ghz"] == pytest.approx(0.1, abs=1e-6)
    assert figures["mu_min_above_1ghz"] == pytest.approx(1 / 0.7, abs=1e-6)


def test_a_code_within_1db_without_a_sweep_fails(tmp_path):
    print("checking that a code within 1 dB but never swept is an error")
    for code in range(8):
        write_code(tmp_path, code, 5.0, tone_only=True)
    write_code(tmp_path, 3, 15.5)
    write_code(tmp_path, 4, 16.0, tone_only=True)
    with pytest.raises(rf_post.DataError, match=r"\[4\]"):
        rf_post.run(tmp_path)


def test_missing_and_garbled_input_fail(tmp_path):
    print("checking missing and garbled tables")
    for code in range(8):
        write_code(tmp_path, code, 5.0, tone_only=True)
    write_code(tmp_path, 2, 16.0)
    (tmp_path / "high_c2_noise.txt").unlink()
    with pytest.raises(rf_post.DataError, match="no such file"):
        rf_post.run(tmp_path)
    write_code(tmp_path, 2, 16.0)
    text = (tmp_path / "high_c2_fwd.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "high_c2_fwd.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(rf_post.DataError, match="unreadable"):
        rf_post.run(tmp_path)
    (tmp_path / "high_c5_tone.txt").unlink()
    with pytest.raises(rf_post.DataError, match="no such file"):
        rf_post.tone_gains(tmp_path, "high")


def test_command_exit_codes(tmp_path):
    print("checking the command's exit codes")
    script = BENCHES / "rf_post.py"
    empty = subprocess.run([sys.executable, script], env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert empty.returncode == 2 and "SIGNOFF_DIR" in empty.stderr
    nothing = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)},
                             capture_output=True, text=True)
    assert nothing.returncode == 1 and "exactly one band" in nothing.stderr
    for code in range(8):
        write_code(tmp_path, code, 5.0, tone_only=True)
    write_code(tmp_path, 6, 16.0, nf_db=3.0)
    good = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "nf_center_db = 3.0000" in good.stdout and "code = 6" in good.stdout
