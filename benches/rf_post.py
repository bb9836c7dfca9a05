#!/usr/bin/env python3
"""RF figures over the codes within 1 dB of the best at the band-centre tone."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import DataError

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
WITHIN_DB = 1.0
BANDS = {
    "high": {"centre": 8.2e9, "low": 6.0e9, "high": 10.4e9},
    "low": {"centre": 4.4e9, "low": 3.25e9, "high": 5.6e9},
}
STABILITY_RANGE = (0.1e9, 20e9)
ABOVE_LOW_END = 1e9
TOLERANCE = 1e-6


def read_table(path, columns):
    """Rows of a swept table with the given number of columns."""
    return wrdata.read(path, columns=columns, scale="frequency", min_rows=1)[1]


def complex_columns(rows, first):
    return rows[:, first] + 1j * rows[:, first + 1]


def at_frequency(frequency, values, target):
    """The value at target, which must be one of the simulated points."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > TOLERANCE * target:
        raise DataError(f"no point at {target / 1e9:g} GHz")
    return values[index]


def in_range(frequency, low, high):
    chosen = (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))
    if not chosen.any():
        raise DataError(f"no point from {low / 1e9:g} to {high / 1e9:g} GHz")
    return chosen


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor mu (load side)."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(inoise):
    """IEEE NF from the input-referred noise density (V/sqrt(Hz)) of an amplifier
    driven from a noiseless 50 ohm source, so the source counts at 290 K."""
    return 10 * np.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * R_SOURCE))


def tone_gains(folder, band):
    """Gain in dB of each code at the band-centre tone."""
    gains = {}
    for code in range(8):
        rows = read_table(folder / f"{band}_c{code}_tone.txt", 3)
        s21 = at_frequency(rows[:, 0], complex_columns(rows, 1), BANDS[band]["centre"])
        gains[code] = 20 * math.log10(abs(s21))
    return gains


def selected_codes(gains):
    best = max(gains.values())
    return sorted(code for code, gain in gains.items() if gain >= best - WITHIN_DB)


def code_figures(folder, band, code):
    """Figures of one code from its forward, reverse and noise sweeps."""
    limits = BANDS[band]
    forward = read_table(folder / f"{band}_c{code}_fwd.txt", 5)
    reverse = read_table(folder / f"{band}_c{code}_rev.txt", 5)
    noise = read_table(folder / f"{band}_c{code}_noise.txt", 2)
    frequency = forward[:, 0]
    if reverse.shape != forward.shape or np.any(np.abs(reverse[:, 0] - frequency) > TOLERANCE * frequency):
        raise DataError(f"code {code}: forward and reverse sweeps differ in frequency")
    s11, s21 = complex_columns(forward, 1), complex_columns(forward, 3)
    s12, s22 = complex_columns(reverse, 1), complex_columns(reverse, 3)

    band_points = in_range(frequency, limits["low"], limits["high"])
    stable_points = in_range(frequency, *STABILITY_RANGE)
    if frequency[0] > STABILITY_RANGE[0] * (1 + TOLERANCE) or frequency[-1] < STABILITY_RANGE[1] * (1 - TOLERANCE):
        raise DataError(f"code {code}: the sweep does not cover 0.1 to 20 GHz")

    noise_frequency = noise[:, 0]
    if noise_frequency[0] > limits["low"] * (1 + TOLERANCE) or noise_frequency[-1] < limits["high"] * (1 - TOLERANCE):
        raise DataError(f"code {code}: the noise sweep does not cover the band")
    nf = noise_figure_db(noise[:, 1])
    noise_points = in_range(noise_frequency, limits["low"], limits["high"])

    # Lowest mu, where it falls, and the lowest above the DC-blocked low end
    mu = mu_factor(s11, s12, s21, s22)
    lowest = int(np.flatnonzero(stable_points)[np.argmin(mu[stable_points])])
    above = in_range(frequency, ABOVE_LOW_END, STABILITY_RANGE[1])

    return {
        "s21_db": 20 * math.log10(abs(at_frequency(frequency, s21, limits["centre"]))),
        "s11_max_db": float(np.max(20 * np.log10(np.abs(s11[band_points])))),
        "nf_max_db": float(np.max(nf[noise_points])),
        "nf_center_db": float(at_frequency(noise_frequency, nf, limits["centre"])),
        "mu_min": float(mu[lowest]),
        "mu_min_ghz": float(frequency[lowest] / 1e9),
        "mu_min_above_1ghz": float(np.min(mu[above])),
    }


def worst(per_code):
    """Worst figure over the codes, and the code that gave the lowest S21."""
    if not per_code:
        raise DataError("no code to judge")
    codes = sorted(per_code)
    result = {
        "s21_db": min(per_code[code]["s21_db"] for code in codes),
        "s11_max_db": max(per_code[code]["s11_max_db"] for code in codes),
        "nf_max_db": max(per_code[code]["nf_max_db"] for code in codes),
        "nf_center_db": max(per_code[code]["nf_center_db"] for code in codes),
        "mu_min": min(per_code[code]["mu_min"] for code in codes),
        "mu_min_above_1ghz": min(per_code[code]["mu_min_above_1ghz"] for code in codes),
    }
    least_stable = min(codes, key=lambda code: per_code[code]["mu_min"])
    result["mu_min_ghz"] = per_code[least_stable]["mu_min_ghz"]
    result["code"] = min(codes, key=lambda code: per_code[code]["s21_db"])
    return result


def find_band(folder):
    found = [band for band in BANDS if (folder / f"{band}_c0_tone.txt").is_file()]
    if len(found) != 1:
        raise DataError(f"{folder}: expected the tone sweep of exactly one band, found {found or 'none'}")
    return found[0]


def run(folder):
    folder = Path(folder)
    band = find_band(folder)
    gains = tone_gains(folder, band)
    codes = selected_codes(gains)
    print(f"{band} band, tone gains: " + ", ".join(f"{code}: {gain:.2f} dB" for code, gain in gains.items()),
          file=sys.stderr)
    print(f"judging codes {codes}", file=sys.stderr)
    swept = {int(match.group(1)) for path in folder.glob(f"{band}_c*_fwd.txt")
             if (match := re.fullmatch(rf"{band}_c(\d)_fwd\.txt", path.name))}
    if set(codes) - swept:
        raise DataError(f"codes {sorted(set(codes) - swept)} are within {WITHIN_DB} dB but were not swept")
    per_code = {code: code_figures(folder, band, code) for code in codes}
    return worst(per_code)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rf_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder)
    except DataError as error:
        print(f"rf_post: {error}", file=sys.stderr)
        return 1
    for name in ("s21_db", "s11_max_db", "nf_max_db", "nf_center_db", "mu_min", "mu_min_ghz", "mu_min_above_1ghz"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"code = {figures['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
