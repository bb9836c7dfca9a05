"""Coupling symmetry of the calibration's matched nodes, from extracted netlists."""
import argparse
import os
import re
import resource
import sys
from collections import defaultdict

# Matched node pairs and the mirror partners of the nets around them
# A net not listed is its own partner (supplies, tail, clock phases).
COMPARATOR_MIRROR = {
    "inp": "inn", "gp": "gn", "dp": "dn", "outp": "outn",
    "clear_n": "set_n", "thr_bal": "thr_clk",
}
COMPARATOR_NODES = [("gp", "gn"), ("inp", "inn")]
SAMPLE_HOLD_MIRROR = {"held": "env"}
SAMPLE_HOLD_NODES = [("held", "env")]

# Blocks whose ground coupling adds to env at the top level
# The filter MIM that matches the hold MIM is drawn in cal_detector, so the
# hold MIM's own plate fringe onto gnd is balanced there.
ENV_GROUND_BLOCKS = ["cal_sample_hold", "cal_detector"]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class NetlistError(Exception):
    pass


def parse_value(text):
    """Read a SPICE capacitance such as 2.1e-16 or 0.21f, in farads."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnuma]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subcircuits(path):
    """Return {name: (pins, [(a, b, farads)])} for every subcircuit in the file."""
    cells = {}
    name = None
    with open(path) as handle:
        lines = handle.read().splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[name] = (pins, [])
        elif key == ".ends":
            name = None
        elif name and key.startswith("c") and not key.startswith(".") and len(words) >= 4:
            cells[name][1].append((words[1], words[2], parse_value(words[3])))
    return cells


def coupling(capacitors):
    """Sum the capacitance between each pair of nets, both ways round."""
    table = defaultdict(float)
    for a, b, farads in capacitors:
        if a == b:
            continue
        table[(a, b)] += farads
        table[(b, a)] += farads
    return table


def partner(net, mirror):
    for left, right in mirror.items():
        if net == left:
            return right
        if net == right:
            return left
    return net


def node_differences(table, first, second, mirror):
    """Coupling onto first minus that onto second, from each other net and its mirror partner."""
    nets = {b for (a, b) in table if a in (first, second)}
    rows = []
    for net in sorted(nets):
        if net in (first, second):
            continue
        mirrored = partner(net, mirror)
        onto_first = table.get((first, net), 0.0)
        onto_second = table.get((second, mirrored), 0.0)
        rows.append((net, mirrored, onto_first, onto_second, onto_first - onto_second))
    return rows


def check_nodes(cells, cell, nodes):
    if cell not in cells:
        raise NetlistError(f"{cell} is not in the netlist")
    capacitors = cells[cell][1]
    if not capacitors:
        raise NetlistError(f"{cell} carries no capacitors; it is not an extracted netlist")
    table = coupling(capacitors)
    for first, second in nodes:
        for node in (first, second):
            if not any(a == node for (a, b) in table):
                raise NetlistError(f"{cell} has no coupling onto {node}; its net is not named in the layout")
    return table


def report(cells):
    """Print each difference and return the figures, in fF."""
    figures = {}

    # comparator gate and input nodes
    table = check_nodes(cells, "cal_comparator", COMPARATOR_NODES)
    worst = 0.0
    for first, second in COMPARATOR_NODES:
        for net, mirrored, a, b, difference in node_differences(table, first, second, COMPARATOR_MIRROR):
            print(f"cal_comparator {first}-{second} from {net}/{mirrored}: "
                  f"{a * 1e15:.4f} fF, {b * 1e15:.4f} fF, difference {difference * 1e15:+.4f} fF")
            worst = max(worst, abs(difference))
    figures["gate_coupling_difference_ff"] = worst * 1e15

    # held against env, ground summed over the blocks that hold env
    table = check_nodes(cells, "cal_sample_hold", SAMPLE_HOLD_NODES)
    worst = 0.0
    for net, mirrored, a, b, difference in node_differences(table, "held", "env", SAMPLE_HOLD_MIRROR):
        if net == "gnd":
            continue
        print(f"cal_sample_hold held-env from {net}/{mirrored}: "
              f"{a * 1e15:.4f} fF, {b * 1e15:.4f} fF, difference {difference * 1e15:+.4f} fF")
        worst = max(worst, abs(difference))
    held_ground = table.get(("held", "gnd"), 0.0)
    env_ground = 0.0
    for cell in ENV_GROUND_BLOCKS:
        if cell not in cells or not cells[cell][1]:
            raise NetlistError(f"{cell} is not extracted in the netlist, so env's ground coupling is unknown")
        pins = cells[cell][0]
        if "env" not in pins:
            raise NetlistError(f"{cell} has no pin env")
        env_ground += coupling(cells[cell][1]).get(("env", "gnd"), 0.0)
    difference = held_ground - env_ground
    print(f"held-env from gnd over {', '.join(ENV_GROUND_BLOCKS)}: "
          f"{held_ground * 1e15:.4f} fF, {env_ground * 1e15:.4f} fF, difference {difference * 1e15:+.4f} fF")
    worst = max(worst, abs(difference))
    figures["held_env_coupling_difference_ff"] = worst * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=None, help="default: $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        figures = report(read_subcircuits(path))
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # CPU time of this process
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
