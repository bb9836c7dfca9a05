#!/usr/bin/env python3
"""Worst IIP3 over the codes that the two-tone bench ran."""

import argparse
import os
import re
import sys
from pathlib import Path

import iip3


def worst(results):
    """The code whose IIP3 is lowest, with its figures."""
    if not results:
        raise iip3.DataError("no code was run")
    code = min(results, key=lambda value: results[value]["iip3_dbm"])
    return code, results[code]


def run_folder(folder, pin_dbm):
    """IIP3 of every twotone_cN.txt in the folder."""
    results = {}
    for path in sorted(Path(folder).glob("twotone_c*.txt")):
        match = re.fullmatch(r"twotone_c([0-7])\.txt", path.name)
        if not match:
            raise iip3.DataError(f"{path}: not a code's file")
        print(f"twotone_post: reading {path}", file=sys.stderr)
        time, value = iip3.read_waveform(path)
        results[int(match[1])] = iip3.figures(time, value, pin_dbm)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone")
    parser.add_argument("--folder", default=None, help="default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        code, result = worst(run_folder(folder, args.pin_dbm))
    except iip3.DataError as error:
        print(f"twotone_post: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {result['iip3_dbm']:.6g}")
    print(f"gain_db = {result['gain_db']:.6g}")
    print(f"im3_high_dbm = {result['im3_high_dbm']:.6g}")
    print(f"im3_low_dbm = {result['im3_low_dbm']:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
