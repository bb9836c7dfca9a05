"""Tests of the low band's range record"""

import math
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import low_range  # noqa: E402
import model_bench  # noqa: E402
from test_model_bench import L_TANK, W_LOW, resonant_parameters  # noqa: E402

LSB = 200e-15
BAND = 1.5e-12


def low_parameters(offset_codes):
    """A lossless low-band tank that resonates at 4.4 GHz at code offset_codes, with 100 ohm of R_Q."""
    parameters = resonant_parameters()
    parameters.update({"c_bit0_low": LSB, "c_bit1_low": 2 * LSB, "c_bit2_low": 4 * LSB, "c_band_low": BAND})
    parameters["c_off_low"] = 1 / (W_LOW ** 2 * L_TANK) - BAND - offset_codes * LSB
    return parameters


def run_with(parameters, folder):
    parameter_file = folder / "corner.svh"
    parameter_file.write_text(model_bench.parameter_text(parameters, "pytest"))
    return low_range.low_range(parameter_file, folder)


def detuned_db(codes):
    """Gain below the peak of the test tank, detuned by a number of LSBs."""
    g = 0.01
    b = W_LOW * LSB * codes
    return 10 * math.log10(1 + (b / g) ** 2)


def test_peak_inside_the_range_loses_nothing(tmp_path):
    gains, verdict = run_with(low_parameters(3.0), tmp_path)
    print(verdict)
    assert verdict["best"] == 3
    assert verdict["peak"] == 3
    assert verdict["inside"]
    assert verdict["loss_db"] == pytest.approx(0.0, abs=1e-6)
    assert gains[2] - gains[3] == pytest.approx(-detuned_db(1.0), abs=0.01)


def test_peak_below_code_0_is_lost(tmp_path):
    gains, verdict = run_with(low_parameters(-2.0), tmp_path)
    print(verdict)
    assert verdict["best"] == 0
    assert verdict["peak"] == -2
    assert not verdict["inside"]
    assert verdict["loss_db"] == pytest.approx(detuned_db(2.0), abs=0.01)
    assert gains[-1] - gains[0] == pytest.approx(detuned_db(2.0) - detuned_db(1.0), abs=0.01)


def test_peak_above_code_7_is_lost(tmp_path):
    gains, verdict = run_with(low_parameters(9.0), tmp_path)
    print(verdict)
    assert verdict["best"] == 7
    assert verdict["peak"] == 9
    assert verdict["loss_db"] == pytest.approx(detuned_db(2.0), abs=0.01)


def test_best_is_taken_in_either_order():
    gains = {code: -10.0 for code in low_range.VIRTUAL_CODES}
    gains.update({2: 12.0, 5: 12.5})
    assert low_range.judge(gains)["best"] == 5
    gains.update({2: 12.5, 5: 12.0})
    assert low_range.judge(gains)["best"] == 2


@pytest.mark.parametrize("text", ["", "low code=0 db=1.0\n",
                                  "".join(f"low code={code} db=1.0\n" for code in low_range.VIRTUAL_CODES)
                                  + "low code=0 db=2.0\n",
                                  "".join(f"low code={code} db=nan\n" for code in low_range.VIRTUAL_CODES)])
def test_short_or_garbled_output_fails(text):
    with pytest.raises(model_bench.BenchError):
        low_range.read_gains(text)


def test_missing_or_incomplete_parameter_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        low_range.read_parameters(tmp_path / "none.svh")
    partial = tmp_path / "partial.svh"
    partial.write_text("// header\n.c_band_low(1.5e-12)\n")
    with pytest.raises(model_bench.BenchError):
        low_range.read_parameters(partial)
