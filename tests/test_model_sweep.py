"""Tests of the model sweep"""

import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import model_bench  # noqa: E402
import model_sweep  # noqa: E402
from test_model_bench import resonant_parameters  # noqa: E402


def test_sweep_peaks_at_the_tank_resonance(tmp_path):
    parameter_file = tmp_path / "tt.svh"
    parameter_file.write_text(model_bench.parameter_text(resonant_parameters(), "pytest"))
    points = model_sweep.sweep(parameter_file, tmp_path)
    assert len(points) == model_sweep.expected_points()
    print("points", len(points))

    # Peak of 20 dB at 8.2 GHz in the high band, 14 dB at 4.4 GHz in the low band
    for band, centre, peak_db in ((1, 8.2, 20.0), (0, 4.4, 13.98)):
        curve = [(freq, gain) for point_band, code, freq, gain in points if point_band == band and code == 0]
        best_freq, best_gain = max(curve, key=lambda point: point[1])
        assert best_freq == pytest.approx(centre, abs=0.03)
        assert best_gain == pytest.approx(peak_db, abs=0.02)


def test_short_or_garbled_sweep_fails():
    text = "point band=1 code=0 freq=8.2000 db=20.0\n"
    with pytest.raises(model_bench.BenchError):
        model_sweep.read_points(text)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_sweep.sweep(tmp_path / "none.svh", tmp_path)
