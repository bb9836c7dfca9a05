#!/usr/bin/env python3
"""Gain model against frequency"""

import argparse
import csv
import math
import re
import sys
import tempfile
from pathlib import Path

from model_bench import BenchError, run_icarus, wrapper_text

SWEEPS = {1: (5.0, 11.5), 0: (3.0, 6.0)}
STEP_GHZ = 0.025
POINT_LINE = re.compile(r"^point band=(\d) code=(\d) freq=([-+.\deE]+) db=([-+.\deE]+)\s*$")


def sweep_bench(parameter_file):
    """Icarus bench that steps freq_ghz over each band's sweep for every code."""
    loops = []
    for band, (start, stop) in SWEEPS.items():
        count = int(round((stop - start) / STEP_GHZ))
        loops.append(f"""    band = {band};
    for (int c = 0; c < 8; c++)
      for (int i = 0; i <= {count}; i++) begin
        code = c;
        freq_ghz = {start} + i * {STEP_GHZ};
        #1 $display("point band=%0d code=%0d freq=%.4f db=%.6f", band, code, freq_ghz, gain_db);
      end""")
    return wrapper_text("model_sweep", parameter_file, "\n".join(loops))


def expected_points():
    return sum(8 * (int(round((stop - start) / STEP_GHZ)) + 1) for start, stop in SWEEPS.values())


def read_points(text):
    points = []
    for line in text.splitlines():
        match = POINT_LINE.match(line)
        if match:
            band, code, freq, gain = match.groups()
            points.append((int(band), int(code), float(freq), float(gain)))
    if len(points) != expected_points():
        raise BenchError(f"model printed {len(points)} points, {expected_points()} expected")
    if not all(math.isfinite(point[3]) for point in points):
        raise BenchError("model gain is not finite")
    return points


def sweep(parameter_file, folder):
    """Run the sweep with one parameter file; (band, code, freq_ghz, gain_db) rows."""
    parameter_file = Path(parameter_file).resolve()
    if not parameter_file.is_file():
        raise BenchError(f"{parameter_file}: no such file")
    return read_points(run_icarus("model_sweep", sweep_bench(parameter_file), folder))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("parameters", nargs="+", help="parameter files, one a corner, named CORNER.svh")
    arguments = parser.parse_args()

    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for parameter_file in arguments.parameters:
            corner = Path(parameter_file).stem
            print(f"sweeping {corner}", flush=True)
            for band, code, freq, gain in sweep(parameter_file, Path(folder)):
                rows.append((corner, "high" if band else "low", code, freq, gain))

    # Write the table
    with open(arguments.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "code", "freq_ghz", "gain_db"])
        writer.writerows(rows)
    print(f"wrote {len(rows)} rows to {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as problem:
        print(f"model sweep failed: {problem}", file=sys.stderr)
        sys.exit(1)
