#!/usr/bin/env python3
"""Low band's trim range from the gain model"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from model_bench import NUMBER, BenchError, run_icarus, wrapper_text

# Codes beyond the bank's ends are made by moving one LSB a step: below code 0
# out of the band branch, above code 7 into bit 0.
CODES = range(8)
VIRTUAL_CODES = range(-3, 11)
PARAMETER_LINE = re.compile(rf"^\.(\w+)\(({NUMBER})\),?\s*$")
GAIN_LINE = re.compile(rf"^low code=(-?\d+) db=({NUMBER})\s*$")


def read_parameters(path):
    """Named values of a parameter file written by the model bench."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = PARAMETER_LINE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("c_bit0_low", "c_band_low"):
        if name not in values or not values[name] > 0:
            raise BenchError(f"{path}: no positive {name}")
    return values


def range_bench(parameter_file, c_bit0, c_band):
    """Icarus bench that prints the low band's gain at 4.4 GHz for every real and virtual code."""
    lines = []
    for virtual in VIRTUAL_CODES:
        code = min(max(virtual, 0), 7)
        error_band = virtual * c_bit0 / c_band if virtual < 0 else 0.0
        error_bit0 = float(virtual - 7) if virtual > 7 else 0.0
        lines.append(f"""    band = 0;
    code = {code};
    freq_ghz = 4.4;
    error_band = {error_band:.9e};
    error_bit0 = {error_bit0:.9e};
    #1 $display("low code=%0d db=%.6f", {virtual}, gain_db);""")
    return wrapper_text("low_range", parameter_file, "\n".join(lines))


def read_gains(text):
    """Gain in dB by virtual code; every code must be printed once, finite."""
    gains = {}
    for line in text.splitlines():
        match = GAIN_LINE.match(line)
        if match:
            code = int(match.group(1))
            if code in gains:
                raise BenchError(f"code {code} printed twice")
            gains[code] = float(match.group(2))
    missing = [code for code in VIRTUAL_CODES if code not in gains]
    if missing:
        raise BenchError(f"model printed no gain for codes {missing}")
    if not all(math.isfinite(value) for value in gains.values()):
        raise BenchError("model gain is not finite")
    return gains


def judge(gains):
    """Best real code, the virtual code of the peak, and the gain lost to the range's end."""
    best = max(CODES, key=lambda code: gains[code])
    peak = max(VIRTUAL_CODES, key=lambda code: gains[code])
    loss = gains[peak] - gains[best]
    return {"best": best, "peak": peak, "loss_db": loss, "inside": 1 <= best <= 6}


def low_range(parameter_file, folder):
    """Judge one corner's parameter file."""
    parameter_file = Path(parameter_file).resolve()
    values = read_parameters(parameter_file)
    bench = range_bench(parameter_file, values["c_bit0_low"], values["c_band_low"])
    gains = read_gains(run_icarus("low_range", bench, Path(folder)))
    return gains, judge(gains)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="Markdown table to write")
    parser.add_argument("parameters", nargs="+", help="parameter files, one a corner, named CORNER.svh")
    arguments = parser.parse_args()

    rows = ["| Corner | Best code | Peak at code | Lost to the range's end | One code inside each end |",
            "|---|---|---|---|---|"]
    with tempfile.TemporaryDirectory() as folder:
        for parameter_file in arguments.parameters:
            corner = Path(parameter_file).stem
            gains, verdict = low_range(parameter_file, folder)
            print(f"{corner}: best code {verdict['best']}, peak at code {verdict['peak']}, "
                  f"{verdict['loss_db']:.3f} dB lost", flush=True)
            rows.append(f"| {corner} | {verdict['best']} | {verdict['peak']} | {verdict['loss_db']:.2f} dB | "
                        f"{'yes' if verdict['inside'] else 'no'} |")
    Path(arguments.out).write_text("\n".join(rows) + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as problem:
        print(f"low range failed: {problem}", file=sys.stderr)
        sys.exit(1)
