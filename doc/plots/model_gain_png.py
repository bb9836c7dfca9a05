#!/usr/bin/env python3
"""Plot of the model's gain against frequency"""

import argparse
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
BANDS = [("high", 8.2, "High band (band = 1)"), ("low", 4.4, "Low band (band = 0)")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("png")
    arguments = parser.parse_args()

    # Read the sweep
    curves = defaultdict(lambda: ([], []))
    with open(arguments.table, newline="") as handle:
        for row in csv.DictReader(handle):
            frequency, gain = curves[(row["corner"], row["band"], int(row["code"]))]
            frequency.append(float(row["freq_ghz"]))
            gain.append(float(row["gain_db"]))
    corners = [corner for corner in CORNERS if any(key[0] == corner for key in curves)]
    if not corners:
        sys.exit(f"{arguments.table}: no corner to plot")

    # Draw one panel per band and corner
    figure, axes = plt.subplots(2, len(corners), figsize=(2.6 * len(corners), 5.0), sharey="row", squeeze=False)
    colours = plt.cm.viridis([code / 7 for code in range(8)])
    for row_index, (band, centre, title) in enumerate(BANDS):
        for column, corner in enumerate(corners):
            axis = axes[row_index][column]
            for code in range(8):
                frequency, gain = curves[(corner, band, code)]
                axis.plot(frequency, gain, color=colours[code], linewidth=1, label=f"code {code}")
            axis.axvline(centre, color="grey", linewidth=0.6, linestyle=":")
            axis.set_title(f"{title}, {corner}", fontsize=7)
            axis.tick_params(labelsize=6)
            axis.grid(alpha=0.3)
            if row_index == 1:
                axis.set_xlabel("Frequency (GHz)", fontsize=7)
            if column == 0:
                axis.set_ylabel("Model gain (dB)", fontsize=7)
    axes[0][0].legend(fontsize=5, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=56, metadata={"Comment": f"doc/plots/model_gain_png.py from {arguments.table}"})
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
