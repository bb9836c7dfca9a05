#!/usr/bin/env python3
"""Datasheet curves from a signoff run"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import rf_post  # noqa: E402
import wrdata  # noqa: E402

BANDS = {"high": ("rf_high", "High band, 6 to 10.4 GHz"), "low": ("rf_low", "Low band, 3.25 to 5.6 GHz")}
CORNER_STYLES = {"tt": "-", "ss_hot": "--", "ss_cold": "-.", "ff_hot": ":", "ff_cold": (0, (5, 1, 1, 1))}
DPI = 100


def calibrated_code(run, band, corner):
    """The code that the whole-circuit calibration kept at this corner."""
    text = (run / f"calibrate_{band}" / corner / "post.log").read_text()
    return int(model_bench.read_figures(text, ["code"])["code"])


def rf_curves(run, band, corners, output):
    """S21, S11 and NF against frequency at the code that calibration kept."""
    bench, title = BANDS[band]
    limits = rf_post.BANDS[band]
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.0))
    for corner in corners:
        folder = run / bench / corner
        code = calibrated_code(run, band, corner)
        _, forward = wrdata.read(folder / f"{band}_c{code}_fwd.txt", columns=5, scale="frequency")
        _, noise = wrdata.read(folder / f"{band}_c{code}_noise.txt", columns=2, scale="frequency")
        frequency = forward[:, 0] / 1e9
        shown = (frequency >= 2.0) & (frequency <= 12.0)
        label = f"{corner}, code {code}"
        style = CORNER_STYLES.get(corner, "-")
        s11 = np.hypot(forward[:, 1], forward[:, 2])
        s21 = np.hypot(forward[:, 3], forward[:, 4])
        axes[0].plot(frequency[shown], 20 * np.log10(s21[shown]), linestyle=style, label=label)
        axes[1].plot(frequency[shown], 20 * np.log10(s11[shown]), linestyle=style, label=label)
        axes[2].plot(noise[:, 0] / 1e9, rf_post.noise_figure_db(noise[:, 1]), linestyle=style, label=label)
        print(f"datasheet_png: {band} band, {corner}, code {code}")

    # Mark the band and the limits
    for axis, name in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)")):
        axis.axvspan(limits["low"] / 1e9, limits["high"] / 1e9, color="0.92")
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    axes[1].axhline(-6, color="red", linewidth=0.8)
    axes[2].axhline(5, color="red", linewidth=0.8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"{title}, code kept by calibration at the {limits['centre'] / 1e9:g} GHz tone", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def model_gains(run, corner):
    text = (run / "model" / corner / "command.log").read_text()
    names = [f"{kind}_{band}_code{code}_db" for kind in ("s21", "model") for band in BANDS for code in range(8)]
    return model_bench.read_figures(text, names)


def gain_against_code(run, corners, output):
    """Gain at both band centres against code: transistors against the model."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0))
    codes = list(range(8))
    for axis, band in zip(axes, BANDS):
        for corner in corners:
            figures = model_gains(run, corner)
            style = CORNER_STYLES.get(corner, "-")
            transistors = [figures[f"s21_{band}_code{code}_db"] for code in codes]
            model = [figures[f"model_{band}_code{code}_db"] for code in codes]
            line, = axis.plot(codes, transistors, linestyle=style, marker="o", markersize=3,
                              label=f"{corner}, transistors")
            axis.plot(codes, model, linestyle="none", marker="x", color=line.get_color(), label=f"{corner}, model")
        centre = rf_post.BANDS[band]["centre"] / 1e9
        axis.set_title(f"S21 at {centre:g} GHz", fontsize=9)
        axis.set_xlabel("Code")
        axis.set_ylabel("S21 (dB)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_png: gain against code at {', '.join(corners)}")


def calibration_run(run, corner, output):
    """Code, env and held against time in one whole-circuit calibration."""
    path = run / "calibrate_high" / corner / "calibrate.txt"
    names, rows = wrdata.read(path, required=("time", "code2", "code1", "code0", "busy", "env", "held"),
                              scale="time")
    table = dict(zip(names, rows.T))
    time = table["time"] * 1e9
    threshold = table["busy"].max() / 2
    code = sum(weight * (table[name] > threshold) for weight, name in ((4, "code2"), (2, "code1"), (1, "code0")))
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    axes[0].step(time, code, where="post", linewidth=1.0, label="code")
    axes[0].plot(time, 7 * (table["busy"] > threshold), linewidth=0.6, color="0.5", label="busy")
    axes[0].set_ylabel("Code")
    axes[0].set_yticks(range(8))
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].plot(time, table["env"], linewidth=0.8, label="env")
    axes[1].plot(time, table["held"], linewidth=0.8, label="held")
    axes[1].set_ylabel("Level (V)")
    axes[1].set_xlabel("Time (ns)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Calibration at 8.2 GHz, {corner}, whole circuit on transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_png: calibration run at {corner}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/uwb_lna/spec")
    parser.add_argument("--worst", default="ss_hot", help="the corner drawn beside tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    corners = ["tt", arguments.worst]
    try:
        for band in BANDS:
            rf_curves(arguments.run, band, corners, arguments.out / f"rf_{band}.png")
        gain_against_code(arguments.run, corners, arguments.out / "gain_code.png")
        calibration_run(arguments.run, "tt", arguments.out / "calibration.png")
    except (OSError, wrdata.DataError, model_bench.BenchError) as error:
        print(f"datasheet_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
