#!/usr/bin/env python3
"""Calibration run figures from the whole-circuit transient."""

import argparse
import math
import os
import sys

import numpy as np

import wrdata
from wrdata import DataError

REQUIRED = ("time", "rf_out", "code2", "code1", "code0", "busy", "env", "held", "compare", "i_vcc", "i_vdd_logic")
WINDOW_PERIODS = 41
SETTLED_DB = 0.05


def read_table(path):
    """Columns of the calibration record by name."""
    names, rows = wrdata.read(path, required=REQUIRED, scale="time")
    return dict(zip(names, rows.T))


def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of the tone at frequency between start and stop, by a least-squares fit with an offset."""
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 20:
        raise DataError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns holds {chosen.sum()} points, too few for a fit")
    t, v = time[chosen], value[chosen]
    phase = 2 * math.pi * frequency * t
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(t)])
    weights = np.gradient(t)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None] ** 0.5, v * weights ** 0.5, rcond=None)
    return float(math.hypot(solution[0], solution[1]))


def steps(table, threshold):
    """(code, start, stop) for every stretch of constant code while busy is high."""
    bits = [(table[name] > threshold).astype(int) for name in ("code2", "code1", "code0")]
    code = 4 * bits[0] + 2 * bits[1] + bits[2]
    busy = table["busy"] > threshold
    found = []
    time = table["time"]
    begin = None
    for index in range(len(time)):
        if busy[index] and begin is None:
            begin = index
        elif begin is not None and (not busy[index] or code[index] != code[begin]):
            found.append((int(code[begin]), time[begin], time[index]))
            begin = index if busy[index] else None
    if begin is not None:
        found.append((int(code[begin]), time[begin], time[-1]))
    return found, code, busy


def search_steps(found, window):
    """The search step of each code: its first stretch that is long enough to settle.

    Shorter stretches are the codes that the bits pass through while they switch,
    and a later stretch of the same code is the best code applied at the end of
    the search, which is still inside the bank's switching transient.
    """
    chosen = {}
    for value, start, stop in found:
        if value not in chosen and stop - start >= 1.5 * window:
            chosen[value] = (start, stop)
    return chosen


def figures(table, frequency, pin_dbm, vdd_logic, vcc):
    """Every figure of one calibration run, from its table."""
    threshold = vdd_logic / 2
    time = table["time"]
    window = WINDOW_PERIODS / frequency
    found, code, busy = steps(table, threshold)
    if not found:
        raise DataError("busy never rose, so no search was seen")
    falls = np.flatnonzero(busy[:-1] & ~busy[1:])
    if len(falls) == 0:
        raise DataError("busy never fell, so the search did not end")
    end_search = time[falls[-1] + 1]
    if time[-1] - end_search < window * 2:
        raise DataError("the run stops too soon after the search to measure the calibrated gain")

    # Gain of every code in the last settled window of its own search step
    reference = math.sqrt(2 * 50 * 10 ** (pin_dbm / 10) / 1000)
    gains, levels = {}, {}
    for value, (start, stop) in search_steps(found, window).items():
        amplitude = tone_amplitude(time, table["rf_out"], frequency, stop - window, stop)
        gains[value] = 20 * math.log10(amplitude / reference)
        inside = (time >= stop - window) & (time < stop)
        levels[value] = float(np.mean(table["env"][inside]))
    if len(gains) < 8:
        raise DataError(f"only codes {sorted(gains)} were seen long enough to measure; a search steps all eight")

    # Calibrated code and its gain in the settled end of the run
    final_code = int(code[-1])
    if np.any(code[time >= end_search] != final_code):
        raise DataError("the code moved after busy fell")
    amplitude = tone_amplitude(time, table["rf_out"], frequency, time[-1] - window, time[-1])
    previous = tone_amplitude(time, table["rf_out"], frequency, time[-1] - 2 * window, time[-1] - window)
    gain = 20 * math.log10(amplitude / reference)
    if abs(gain - 20 * math.log10(previous / reference)) > SETTLED_DB:
        raise DataError(f"the calibrated gain moves by more than {SETTLED_DB} dB between the last two windows")
    best_code = max(gains, key=gains.get)
    worst_code = min(gains, key=gains.get)

    # Detector slope between the best and worst codes
    spread = gains[best_code] - gains[worst_code]
    slope = (levels[best_code] - levels[worst_code]) * 1000 / spread if spread > 0 else float("nan")

    # Held node step at each compare
    rises = np.flatnonzero((table["compare"][:-1] <= threshold) & (table["compare"][1:] > threshold))
    kicks = []
    for index in rises:
        before = float(np.interp(time[index] - 0.2e-9, time, table["held"]))
        after = float(np.interp(time[index] + 2e-9, time, table["held"]))
        kicks.append(abs(after - before))

    # Supply power after the search
    settled = time >= time[-1] - window
    power = np.mean(vcc * np.abs(table["i_vcc"][settled]) + vdd_logic * np.abs(table["i_vdd_logic"][settled]))
    return {
        "gain_db": gain,
        "best_gain_db": gains[best_code],
        "error_db": gains[best_code] - gains[final_code],
        "settled_error_db": gains[best_code] - gain,
        "spread_db": spread,
        "code": final_code,
        "best_code": best_code,
        "power_mw": power * 1000,
        "slope_mv_per_db": slope,
        "held_kick_mv": max(kicks) * 1000 if kicks else float("nan"),
        "search_ns": (end_search - found[0][1]) * 1e9,
        "sim_ns": time[-1] * 1e9,
        "time_points": len(time),
        **{f"gain_code{value}_db": gains[value] for value in sorted(gains)},
        **{f"env_code{value}_v": levels[value] for value in sorted(levels)},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone-ghz", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True)
    parser.add_argument("--table", default=None, help="default: calibrate.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.table or os.path.join(folder, "calibrate.txt")
    try:
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
        vcc = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("calibrate_post: SIGNOFF_VDD and SIGNOFF_VDD_LOGIC must give the supplies", file=sys.stderr)
        return 2
    try:
        print(f"calibrate_post: reading {path}", file=sys.stderr)
        result = figures(read_table(path), args.tone_ghz * 1e9, args.pin_dbm, vdd_logic, vcc)
    except DataError as error:
        print(f"calibrate_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
