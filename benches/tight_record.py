#!/usr/bin/env python3
"""Calibration runs at two tolerances, side by side"""

import argparse
import sys
from pathlib import Path

from model_bench import BenchError, read_figures

CODES = range(8)
FIGURES = (["code", "best_code", "gain_db", "best_gain_db", "error_db"]
           + [f"gain_code{code}_db" for code in CODES] + [f"env_code{code}_v" for code in CODES])


def read_run(folder):
    """Figures of one calibrate run folder: post.log's, and cpu_s from run.log."""
    folder = Path(folder)
    for name in ("post.log", "run.log"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder}: no {name}")
    figures = read_figures((folder / "post.log").read_text(), FIGURES)
    figures.update(read_figures((folder / "run.log").read_text(), ["cpu_s"]))
    return figures


def best_step_mv(figures):
    """env of the best code over the next best, in mV."""
    ranked = sorted(CODES, key=lambda code: figures[f"env_code{code}_v"], reverse=True)
    return 1e3 * (figures[f"env_code{ranked[0]}_v"] - figures[f"env_code{ranked[1]}_v"])


def compare(relaxed, tight):
    """Largest differences of the tight run against the relaxed one."""
    return {
        "gain_db": max(abs(tight[f"gain_code{code}_db"] - relaxed[f"gain_code{code}_db"]) for code in CODES),
        "env_mv": 1e3 * max(abs(tight[f"env_code{code}_v"] - relaxed[f"env_code{code}_v"]) for code in CODES),
        "step_mv": abs(best_step_mv(tight) - best_step_mv(relaxed)),
        "cpu_ratio": tight["cpu_s"] / relaxed["cpu_s"],
    }


def table(title, relaxed, tight):
    """Markdown table of one band's two runs."""
    rows = [f"| {title} | reltol 2e-3 | reltol 1e-4 |", "|---|---|---|"]
    for name, label, scale, digits in (("code", "Calibrated code", 1, 0), ("best_code", "Best code", 1, 0),
                                       ("error_db", "Error, dB", 1, 3), ("cpu_s", "CPU, s", 1, 0)):
        rows.append(f"| {label} | {relaxed[name] * scale:.{digits}f} | {tight[name] * scale:.{digits}f} |")
    rows.append(f"| env step between the two best codes, mV | {best_step_mv(relaxed):.2f} | {best_step_mv(tight):.2f} |")
    for code in CODES:
        rows.append(f"| Code {code}: gain, dB / env, V | {relaxed[f'gain_code{code}_db']:.2f} / "
                    f"{relaxed[f'env_code{code}_v']:.4f} | {tight[f'gain_code{code}_db']:.2f} / "
                    f"{tight[f'env_code{code}_v']:.4f} |")
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="Markdown file to write")
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("TITLE", "RELAXED_FOLDER", "TIGHT_FOLDER"))
    arguments = parser.parse_args()

    parts = []
    for title, relaxed_folder, tight_folder in arguments.run:
        relaxed, tight = read_run(relaxed_folder), read_run(tight_folder)
        difference = compare(relaxed, tight)
        print(f"{title}: gain moved {difference['gain_db']:.3f} dB, env {difference['env_mv']:.2f} mV, "
              f"best step {difference['step_mv']:.2f} mV, CPU x{difference['cpu_ratio']:.2f}", flush=True)
        parts.append(table(title, relaxed, tight))
        parts.append(f"\nLargest change at the tight tolerance: {difference['gain_db']:.3f} dB of a code's gain, "
                     f"{difference['env_mv']:.2f} mV of a code's env, {difference['step_mv']:.2f} mV of the env "
                     f"step between the two best codes, at {difference['cpu_ratio']:.1f} times the CPU.\n")
    Path(arguments.out).write_text("\n".join(parts))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as problem:
        print(f"tight record failed: {problem}", file=sys.stderr)
        sys.exit(1)
