"""Tests of the tight-tolerance record"""

import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import model_bench  # noqa: E402
import tight_record  # noqa: E402


def write_run(folder, envs, gains, cpu_s, code=2):
    folder.mkdir()
    lines = [f"code = {code}", f"best_code = {code}", f"gain_db = {gains[code]}",
             f"best_gain_db = {gains[code]}", "error_db = 0"]
    lines += [f"gain_code{index}_db = {value}" for index, value in enumerate(gains)]
    lines += [f"env_code{index}_v = {value}" for index, value in enumerate(envs)]
    (folder / "post.log").write_text("calibrate_post: reading calibrate.txt\n" + "\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"No. of Data Rows : 100\n\ncpu_s = {cpu_s}\n")
    return folder


ENVS = [0.29, 0.32, 0.33, 0.30, 0.27, 0.24, 0.22, 0.20]
GAINS = [13.2, 14.8, 15.1, 13.8, 11.9, 10.1, 8.4, 6.9]


def test_runs_are_compared(tmp_path):
    relaxed = tight_record.read_run(write_run(tmp_path / "relaxed", ENVS, GAINS, 400.0))
    moved = list(ENVS)
    moved[1] = 0.3224
    gains = list(GAINS)
    gains[5] = 10.0
    tight = tight_record.read_run(write_run(tmp_path / "tight", moved, gains, 1000.0))
    assert tight_record.best_step_mv(relaxed) == pytest.approx(10.0)
    assert tight_record.best_step_mv(tight) == pytest.approx(7.6)
    difference = tight_record.compare(relaxed, tight)
    print(difference)
    assert difference["step_mv"] == pytest.approx(2.4)
    assert difference["env_mv"] == pytest.approx(2.4)
    assert difference["gain_db"] == pytest.approx(0.1)
    assert difference["cpu_ratio"] == pytest.approx(2.5)
    assert "| CPU, s | 400 | 1000 |" in tight_record.table("High band, ss_hot", relaxed, tight)


def test_best_step_in_either_order():
    envs = {f"env_code{code}_v": 0.2 for code in range(8)}
    envs.update({"env_code3_v": 0.31, "env_code6_v": 0.30})
    assert tight_record.best_step_mv(envs) == pytest.approx(10.0)
    envs.update({"env_code3_v": 0.30, "env_code6_v": 0.31})
    assert tight_record.best_step_mv(envs) == pytest.approx(10.0)
    envs.update({"env_code3_v": 0.30, "env_code6_v": 0.28})
    assert tight_record.best_step_mv(envs) == pytest.approx(20.0)


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        tight_record.read_run(tmp_path / "none")
    folder = write_run(tmp_path / "garbled", ENVS, GAINS, 400.0)
    (folder / "run.log").write_text("cpu_s = \n")
    with pytest.raises(model_bench.BenchError):
        tight_record.read_run(folder)
    (folder / "run.log").write_text("cpu_s = 400\n")
    (folder / "post.log").write_text("code = 2\n")
    with pytest.raises(model_bench.BenchError):
        tight_record.read_run(folder)
