#!/usr/bin/env python3
"""Two-tone IIP3 from the output waveform."""

import argparse
import math
import os
import sys

import numpy as np

import wrdata
from wrdata import DataError

TONE_LOW = 8.15e9
TONE_HIGH = 8.25e9


def read_waveform(path):
    """Time and value columns of a wrdata file, with or without a name row."""
    rows = wrdata.read(path, columns=2, scale="time")[1]
    return rows[:, 0], rows[:, 1]


def common_period(low, high):
    """Shortest time holding whole cycles of both tones and of every mixing product."""
    step = math.gcd(round(low), round(high))
    if step <= 0:
        raise DataError("tone frequencies must be positive")
    return 1.0 / step


def spectrum_lines(time, value, frequencies, period, periods=None):
    """Amplitude of each frequency over the last whole common periods."""
    span = time[-1] - time[0]
    available = int(math.floor(span / period * (1 + 1e-9)))
    if available < 1:
        raise DataError(
            f"the record is {span * 1e9:.3f} ns long, shorter than one common period of {period * 1e9:.3f} ns")
    count = available if periods is None else periods
    if count > available:
        raise DataError(f"{count} common periods asked for, the record holds {available}")
    stop = time[-1]
    start = stop - count * period

    # Resample the last whole periods onto a uniform grid
    # The record is coherent, so every tone and product sits on its own bin
    # and no window is applied: a window would only spread each line over
    # its neighbours, which lie one 50 MHz bin apart.
    inside = np.count_nonzero(time >= start)
    points = max(inside, int(math.ceil(16 * max(frequencies) * count * period)))
    grid = start + np.arange(points) * (count * period / points)
    samples = np.interp(grid, time, value)
    transform = np.fft.rfft(samples)
    resolution = 1.0 / (count * period)
    amplitudes = {}
    for frequency in frequencies:
        index = int(round(frequency / resolution))
        if abs(index * resolution - frequency) > 1e-6 * resolution:
            raise DataError(f"{frequency / 1e9:.4f} GHz does not fall on a bin of the record")
        amplitudes[frequency] = 2 * abs(transform[index]) / points
    return amplitudes, count


def dbm(amplitude, load_ohms):
    """Power of a sine of this peak amplitude into the load."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * load_ohms) / 1e-3)


def figures(time, value, pin_dbm, low=TONE_LOW, high=TONE_HIGH, load_ohms=50.0, periods=None):
    """IIP3 of each sideband and the worst of the two."""
    if not low < high:
        raise DataError("the low tone must lie below the high tone")
    lower_product = 2 * low - high
    upper_product = 2 * high - low
    period = common_period(low, high)
    amplitudes, count = spectrum_lines(time, value, (lower_product, low, high, upper_product), period, periods)

    # Levels at the load
    fund_low = dbm(amplitudes[low], load_ohms)
    fund_high = dbm(amplitudes[high], load_ohms)
    im3_low = dbm(amplitudes[lower_product], load_ohms)
    im3_high = dbm(amplitudes[upper_product], load_ohms)
    if not math.isfinite(fund_low) or not math.isfinite(fund_high):
        raise DataError("a fundamental is missing from the output")
    if not math.isfinite(im3_low) or not math.isfinite(im3_high):
        raise DataError("an IM3 product is exactly zero, so IIP3 is undefined")

    # Input-referred intercept of each sideband against its nearer tone
    iip3_low = pin_dbm + (fund_low - im3_low) / 2
    iip3_high = pin_dbm + (fund_high - im3_high) / 2
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_lower_dbm": iip3_low,
        "iip3_upper_dbm": iip3_high,
        "pin_dbm": pin_dbm,
        "fund_low_dbm": fund_low,
        "fund_high_dbm": fund_high,
        "im3_low_dbm": im3_low,
        "im3_high_dbm": im3_high,
        "gain_db": (fund_low + fund_high) / 2 - pin_dbm,
        "periods": count,
    }


def available_dbm(source_volts, source_ohms):
    """Available power of a source of this open-circuit peak amplitude."""
    return 10 * math.log10(source_volts ** 2 / (8 * source_ohms) / 1e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    level = parser.add_mutually_exclusive_group(required=True)
    level.add_argument("--pin-dbm", type=float, help="available power of each tone")
    level.add_argument("--source-volts", type=float, help="open-circuit peak amplitude of each tone")
    parser.add_argument("--source-ohms", type=float, default=50.0)
    parser.add_argument("--load-ohms", type=float, default=50.0)
    parser.add_argument("--low-ghz", type=float, default=TONE_LOW / 1e9)
    parser.add_argument("--high-ghz", type=float, default=TONE_HIGH / 1e9)
    parser.add_argument("--periods", type=int, default=None, help="default: every whole common period")
    parser.add_argument("--table", default=None, help="default: twotone.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "twotone.txt")
    pin = args.pin_dbm if args.pin_dbm is not None else available_dbm(args.source_volts, args.source_ohms)
    try:
        print(f"iip3: reading {path}", file=sys.stderr)
        time, value = read_waveform(path)
        result = figures(time, value, pin, args.low_ghz * 1e9, args.high_ghz * 1e9, args.load_ohms, args.periods)
    except DataError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(f"iip3: {result['periods']} common periods of "
          f"{common_period(args.low_ghz * 1e9, args.high_ghz * 1e9) * 1e9:g} ns", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
