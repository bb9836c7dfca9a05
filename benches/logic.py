#!/usr/bin/env python3
"""Peak search testbench and reset test in Icarus"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/peak_search.sv", "model/uwb_lna_model.sv", "model/cal_frontend_model.sv"]
BENCH = "benches/logic/peak_search_tb.sv"
RESET_BENCH = "benches/logic/peak_search_reset_tb.sv"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


class LogicError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{name} printed {len(values)} times, expected once")
    return int(values[0])


def run(command, what):
    print(f"{what}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise LogicError(f"{what} failed with exit code {result.returncode}")
    return result.stdout + result.stderr


def corner_of(params):
    corner = Path(params).stem
    if corner not in CORNERS:
        raise LogicError(f"{params}: file name is not one of the corners {', '.join(CORNERS)}")
    return corner


def run_bench(params, work, extra=()):
    corner = corner_of(params)
    image = work / f"peak_search_tb_{corner}.vvp"
    run(["iverilog", "-g2012", f'-DLNA_PARAMS="{params}"', f'-DCORNER="{corner}"',
         "-o", str(image), *SOURCES, BENCH], f"compile {corner}")
    return run(["vvp", "-n", str(image), *extra], f"run {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="model parameter files, one for each corner")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Check every parameter file first
        for params in args.params:
            corner_of(params)
            if not Path(params).is_file():
                raise LogicError(f"{params}: missing")

        # Run the testbench at each corner's parameters
        failures = 0
        failed = []
        for params in args.params:
            log = run_bench(params, work)
            sys.stdout.write("".join(line + "\n" for line in log.splitlines()
                                     if line.startswith(("case", "  FAIL"))))
            count = figure(log, "failures")
            failures += count
            names = re.search(r"^failed_cases =(.*)$", log, re.MULTILINE)
            if names is None:
                raise LogicError("failed_cases not printed")
            failed += [f"{corner_of(params)}:{name}" for name in names.group(1).split()]
            print(f"{corner_of(params)}: {count} failed checks", flush=True)

        # Run the reset test
        image = work / "peak_search_reset_tb.vvp"
        run(["iverilog", "-g2012", "-o", str(image), SOURCES[0], RESET_BENCH], "compile reset test")
        unknown = figure(run(["vvp", "-n", str(image)], "run reset test"), "unknown_outputs")
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")

    # CPU of this bench and of the simulators that it ran
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
