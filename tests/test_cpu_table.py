"""Tests of the CPU table of a signoff output folder"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_table  # noqa: E402


def write_run(root, relative, text):
    folder = root / relative
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def rows_of(text):
    """{bench: cells} of the markdown table."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Bench"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def test_corners_samples_and_totals(tmp_path):
    write_run(tmp_path, "spec/calibrate_high/tt", "gain_db = 17.6\ncpu_s = 10.0\n")
    write_run(tmp_path, "spec/calibrate_high/ss_hot", "cpu_s = 30.5\n")
    write_run(tmp_path, "spec/calibrate_high/tt_sample_1", "cpu_s = 12\n")
    write_run(tmp_path, "spec/calibrate_high/tt_sample_2", "cpu_s = 14\n")
    write_run(tmp_path, "spec/rf_high/tt", "cpu_s = 5\n")
    text = cpu_table.table(tmp_path)
    rows = rows_of(text)
    assert rows["calibrate_high"] == ["10", "30", "2, 13 mean", "66"]
    assert rows["rf_high"] == ["5", "", "", "5"]
    assert rows["All benches"][-1] == "72"
    assert "| Bench | tt | ss_hot | Samples | Total |" in text


@pytest.mark.parametrize("small, large", [("blk_a", "blk_b"), ("blk_b", "blk_a")])
def test_largest_bench_first_in_either_order(tmp_path, small, large):
    write_run(tmp_path, f"spec/{small}/tt", "cpu_s = 3\n")
    write_run(tmp_path, f"spec/{large}/tt", "cpu_s = 40\n")
    benches = list(rows_of(cpu_table.table(tmp_path)))
    assert benches == [large, small, "All benches"]


def test_last_cpu_line_counts(tmp_path):
    write_run(tmp_path, "spec/blk_detector/tt", "cpu_s = 1\nmore\ncpu_s = 250\n")
    assert rows_of(cpu_table.table(tmp_path))["blk_detector"][-1] == "250"


def test_run_without_cpu_is_listed_not_summed(tmp_path):
    write_run(tmp_path, "spec/model/tt", "error_high_db = 0.02\n")
    write_run(tmp_path, "spec/rf_low/tt", "cpu_s = 20\n")
    text = cpu_table.table(tmp_path)
    assert rows_of(text)["All benches"][-1] == "20"
    assert "printed no cpu_s, left out of the sums (1): model/tt" in text


def test_faults_and_before_column(tmp_path):
    now, before = tmp_path / "now", tmp_path / "before"
    write_run(now, "spec/rf_high/tt", "cpu_s = 8\n")
    write_run(now, "faults/cin_width_typo/spec/rf_high/ss_hot", "cpu_s = 9\n")
    write_run(before, "spec/rf_high/tt", "cpu_s = 16\n")
    text = cpu_table.table(now, before)
    assert rows_of(text)["rf_high"] == ["8", "", "8", "16"]
    assert "faults: rf_high 9 s, 9 s in all" in text


@pytest.mark.parametrize("line", ["cpu_s = fast", "cpu_s = -4"])
def test_garbled_cpu_fails(tmp_path, line):
    write_run(tmp_path, "spec/rf_high/tt", line + "\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path)
    assert cpu_table.main([str(tmp_path)]) == 1


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.table(tmp_path / "absent")
    write_run(tmp_path, "faults/one/spec/rf_high/tt", "cpu_s = 1\n")
    with pytest.raises(cpu_table.TableError, match="no spec folder"):
        cpu_table.table(tmp_path)


def test_command_bench_without_cpu_is_named(tmp_path):
    write_run(tmp_path, "spec/rf_high/tt", "cpu_s = 12\n")
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("error_high_db = 0.02\n")
    text = cpu_table.table(tmp_path)
    assert rows_of(text)["model"] == ["", "", "none printed"]
    assert "(1): model/tt" in text


def test_before_column_names_benches_that_printed_nothing(tmp_path):
    now, before = tmp_path / "now", tmp_path / "before"
    write_run(now, "spec/blk_bias/tt", "cpu_s = 2\n")
    write_run(now, "spec/rf_high/tt", "cpu_s = 8\n")
    write_run(before, "spec/blk_bias/tt", "vb_sink_v = 0.8\n")
    write_run(before, "spec/rf_high/tt", "cpu_s = 16\n")
    write_run(now, "spec/blk_new/tt", "cpu_s = 0\n")
    rows = rows_of(cpu_table.table(now, before))
    assert rows["blk_bias"][-1] == "none printed"
    assert rows["blk_new"][-1] == "not run"
    assert rows["All benches"][-2:] == ["10", "16"]
