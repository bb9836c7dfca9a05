#!/usr/bin/env python3
"""CPU of every run in a signoff output folder, per bench and corner."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")


class TableError(Exception):
    pass


def run_cpu(log):
    """cpu_s of one run log, the last one printed, or None where it printed none."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = CPU_LINE.match(line)
        if match:
            try:
                found = float(match.group(1))
            except ValueError:
                raise TableError(f"{log}: cpu_s is not a number: {match.group(1)!r}") from None
            if found < 0:
                raise TableError(f"{log}: cpu_s is negative: {found}")
    return found


def collect(folder):
    """{group: {bench: [(corner, sample, cpu or None)]}} for every run.log below
    folder, and every command.log of a command bench.

    group is the first folder below the output folder (spec, or a fault's folder),
    and each run sits in GROUP/.../BENCH/CORNER or BENCH/CORNER_sample_N.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder")
    runs = {}
    logs = sorted(folder.rglob("run.log")) + sorted(folder.rglob("command.log"))
    for log in logs:
        parts = log.relative_to(folder).parts
        if len(parts) < 4:
            continue
        group, bench, run = parts[0], parts[-3], parts[-2]
        match = SAMPLE.match(run)
        corner, sample = (match.group("corner"), int(match.group("number"))) if match else (run, 0)
        runs.setdefault(group, {}).setdefault(bench, []).append((corner, sample, run_cpu(log)))
    if not runs:
        raise TableError(f"{folder}: no run.log or command.log in any BENCH/CORNER folder")
    return runs


def corner_order(names):
    known = [name for name in CORNERS if name in names]
    return known + sorted(set(names) - set(known))


def bench_rows(benches):
    """Rows of (bench, {corner: cpu}, samples, sample_total, total, missing) from one group."""
    rows = []
    for bench, runs in benches.items():
        nominal, samples, missing = {}, [], []
        for corner, sample, cpu in runs:
            if cpu is None:
                missing.append(f"{bench}/{corner}" + (f" sample {sample}" if sample else ""))
            elif sample:
                samples.append(cpu)
            else:
                nominal[corner] = cpu
        total = sum(nominal.values()) + sum(samples)
        rows.append((bench, nominal, samples, total, missing, bool(nominal or samples)))
    rows.sort(key=lambda row: -row[3])
    return rows


def number(value):
    return f"{value:.0f}"


def table(folder, before=None):
    """Markdown table of the spec group, and a line for every other group."""
    runs = collect(folder)
    if "spec" not in runs:
        raise TableError(f"{folder}: no spec folder, so no run of the rows")
    rows = bench_rows(runs["spec"])
    earlier = {}
    if before is not None:
        old = collect(before)
        if "spec" not in old:
            raise TableError(f"{before}: no spec folder, so no run of the rows")
        earlier = {row[0]: number(row[3]) if row[5] else "none printed" for row in bench_rows(old["spec"])}
    corners = corner_order({corner for row in rows for corner in row[1]})

    header = ["Bench", *corners, "Samples", "Total"] + (["Before"] if before is not None else [])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    missing = []
    for bench, nominal, samples, total, gaps, printed in rows:
        cells = [bench] + [number(nominal[c]) if c in nominal else "" for c in corners]
        cells.append(f"{len(samples)}, {number(sum(samples) / len(samples))} mean" if samples else "")
        cells.append(number(total) if printed else "none printed")
        if before is not None:
            cells.append(earlier.get(bench, "not run"))
        lines.append("| " + " | ".join(cells) + " |")
        missing += gaps
    grand = sum(row[3] for row in rows)
    last = ["All benches"] + [""] * (len(corners) + 1) + [number(grand)]
    if before is not None:
        last.append(number(sum(row[3] for row in bench_rows(old["spec"]))))
    lines.append("| " + " | ".join(last) + " |")

    for group in sorted(set(runs) - {"spec"}):
        group_rows = bench_rows(runs[group])
        lines.append("")
        lines.append(f"{group}: " + ", ".join(f"{row[0]} {number(row[3]) + ' s' if row[5] else 'none printed'}"
                                             for row in group_rows)
                     + f", {number(sum(row[3] for row in group_rows))} s in all")
        missing += [f"{group}: {gap}" for row in group_rows for gap in row[4]]
    if missing:
        lines.append("")
        lines.append(f"Runs that printed no cpu_s, left out of the sums ({len(missing)}): " + ", ".join(missing))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/uwb_lna")
    parser.add_argument("--before", help="an earlier output folder, whose totals go in a last column")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)
    print(f"cpu_table: reading {args.folder}", file=sys.stderr)
    try:
        text = table(args.folder, args.before)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
