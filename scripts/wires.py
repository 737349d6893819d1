#!/usr/bin/env python3
# =============================================================================
# wires.py  Wire capacitance and coupling of the extracted slice
# =============================================================================
"""Usage: python3 scripts/wires.py NETLIST [--cell core] [--group AGGRESSOR:A,B | =A,B] ...

A group AGGRESSOR:A,B compares the coupling of AGGRESSOR to A and to B, and
=A,B the wire capacitance of A and of B. Balance is 100 (first - second) /
the larger, in per cent.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$")

GROUPS = [
    "=bl0,blb0",
    "=bl1,blb1",
    "=dl,dlb",
    "csel0:bl0,blb0",
    "csel0_b:bl0,blb0",
    "csel1:bl1,blb1",
    "csel1_b:bl1,blb1",
    "sae:xio_o0,xio_o1",
    "sae:xio_x0,xio_x1",
    "sae:dl,dlb",
    "xio_tail:xio_x0,xio_x1",
    "xio_tail:dl,dlb",
    "=xio_o0,xio_o1",
    "=xio_x0,xio_x1",
]


class WireError(Exception):
    """The netlist or a group could not be read."""


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise WireError(f"not a capacitance: {text}")
    value = float(match.group(1)) * UNITS.get(match.group(2), 1.0)
    if value < 0:
        raise WireError(f"negative capacitance: {text}")
    return value


def read_wires(text, cell):
    """Coupling in farads by net pair (sorted names) from the Cw lines of
    .subckt CELL, and the set of nets named on its ports and lines."""
    coupling = defaultdict(float)
    nets = set()
    inside = found = False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.strip().lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and inside:
            raise WireError(f"line {number}: .subckt {cell} has no .ends")
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if found:
                raise WireError(f"two definitions of .subckt {cell}")
            inside = found = True
            nets.update(word for word in words[2:] if "=" not in word)
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("cw"):
            if len(words) != 4:
                raise WireError(f"line {number}: a Cw line needs two nets and a value: {raw}")
            first, second = words[1], words[2]
            if first == second:
                raise WireError(f"line {number}: both ends on {first}")
            coupling[tuple(sorted((first, second)))] += farads(words[3])
            nets.update((first, second))
        elif inside and not words[0].startswith((".", "+")):
            nets.update(word for word in words[1:] if "=" not in word)
    if not found:
        raise WireError(f"the netlist has no .subckt {cell}")
    if inside:
        raise WireError(f".subckt {cell} has no .ends")
    if not coupling:
        raise WireError(f".subckt {cell} has no Cw lines")
    return dict(coupling), nets


def totals(coupling):
    """Wire capacitance of each net, the sum of its Cw lines."""
    sums = defaultdict(float)
    for (first, second), value in coupling.items():
        sums[first] += value
        sums[second] += value
    return dict(sums)


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

def balance(first, second):
    """100 (first - second) / the larger of the two, in per cent."""
    larger = max(first, second)
    return 0.0 if larger == 0 else 100.0 * (first - second) / larger


def parse_group(text):
    aggressor, separator, victims = text.lower().partition(":")
    if text.startswith("="):
        aggressor, victims = "", text[1:].lower()
    elif not separator or not aggressor:
        raise WireError(f"group {text}: expected AGGRESSOR:A,B or =A,B")
    pair = victims.split(",")
    if len(pair) != 2 or not all(pair) or pair[0] == pair[1]:
        raise WireError(f"group {text}: expected two different nets")
    return aggressor, pair[0], pair[1]


def measure(group, coupling, sums, nets):
    """Label, first and second value and balance of one group, in farads.
    The pair's own coupling is given with a comparison of wire capacitance."""
    aggressor, first, second = group
    for net in (aggressor, first, second):
        if net and net not in nets:
            raise WireError(f"no net {net} in the netlist")

    def between(one, other):
        return coupling.get(tuple(sorted((one, other))), 0.0)

    if aggressor:
        values = between(aggressor, first), between(aggressor, second)
        return f"{aggressor} to {first}, {second}", values, None
    values = sums.get(first, 0.0), sums.get(second, 0.0)
    return f"{first}, {second} wire", values, between(first, second)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(coupling, nets, groups):
    sums = totals(coupling)
    lines = ["Wire capacitance per net", "", f"{'net':<24} {'fF':>9}"]
    for net in sorted(sums):
        lines.append(f"{net:<24} {sums[net] * 1e15:9.3f}")

    lines += ["", "Coupling and balance", "",
              f"{'group':<32} {'first fF':>9} {'second fF':>9} {'balance %':>9} {'pair fF':>9}"]
    for group in groups:
        label, (first, second), pair = measure(group, coupling, sums, nets)
        own = "" if pair is None else f"{pair * 1e15:9.3f}"
        lines.append(f"{label:<32} {first * 1e15:9.3f} {second * 1e15:9.3f} "
                     f"{balance(first, second):9.1f} {own:>9}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Wire capacitance of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default="core")
    parser.add_argument("--group", action="append",
                        help="AGGRESSOR:A,B or =A,B, in place of the default groups")
    args = parser.parse_args(argv)

    if not args.netlist.is_file():
        raise WireError(f"{args.netlist} not found")
    groups = [parse_group(text) for text in (args.group or GROUPS)]
    coupling, nets = read_wires(args.netlist.read_text(errors="replace"), args.cell.lower())
    sys.stdout.write(report(coupling, nets, groups))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WireError as error:
        sys.exit(f"wires: {error}")
