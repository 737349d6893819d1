#!/usr/bin/env python3
# =============================================================================
# wires.py  Wire capacitance and coupling of the extracted slice
# =============================================================================
"""Usage: python3 scripts/wires.py NETLIST [--cell core] [--group AGGRESSOR:A,B | =A,B] ...
                                  [--swap A,B] ... [--mirror N]

A group AGGRESSOR:A,B compares the coupling of AGGRESSOR to A and to B, and
=A,B the wire capacitance of A and of B. Balance is 100 (first - second) /
the larger, in per cent. The mirror list gives the N couplings that differ
most from their images with the two halves of the slice swapped.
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


# Halves of the slice that no naming rule below pairs
SWAPS = [("bl0", "blb0"), ("bl1", "blb1"), ("xio_set", "xio_rst"), ("din", "xio_dinb")]
SWAPPED_DIGITS = {"0": "1", "1": "0"}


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
# Mirror image
# -----------------------------------------------------------------------------

def mirror_map(nets, swaps):
    """Each net's image in the other half: the pairs of SWAPS and --swap, a
    net and the same name ending in b (dl, dlb), and two io nets whose names
    differ in one digit, 0 against 1 (xio_o0, xio_o1). A net of no pair is
    its own image."""
    pairs = [pair for pair in swaps if pair[0] in nets or pair[1] in nets]
    pairs += [(net, net + "b") for net in nets if net + "b" in nets]
    for net in nets:
        if not net.startswith("xio_"):
            continue
        for index, character in enumerate(net):
            if character in SWAPPED_DIGITS:
                image = net[:index] + SWAPPED_DIGITS[character] + net[index + 1:]
                if character == "0" and image in nets:
                    pairs.append((net, image))
    image = {}
    for first, second in pairs:
        for net, other in ((first, second), (second, first)):
            if net not in nets:
                raise WireError(f"no net {net} in the netlist for its image {other}")
            if image.get(net, other) != other:
                raise WireError(f"{net} pairs with both {image[net]} and {other}")
            image[net] = other
    return image


def mirror_differences(coupling, image):
    """(coupling, value, its image, value) for every coupling whose image
    differs, in farads, the largest difference first."""
    rows = []
    for key, value in coupling.items():
        other = tuple(sorted(image.get(net, net) for net in key))
        if other == key or (other in coupling and other < key):
            continue
        rows.append((key, value, other, coupling.get(other, 0.0)))
    rows.sort(key=lambda row: (-abs(row[1] - row[3]), row[0]))
    return rows


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(coupling, nets, groups, image, count):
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

    lines += ["", "Mirror differences", "",
              f"{'coupling':<32} {'fF':>9} {'image':<32} {'fF':>9} {'difference':>10}"]
    for key, value, other, other_value in mirror_differences(coupling, image)[:count]:
        lines.append(f"{'-'.join(key):<32} {value * 1e15:9.3f} {'-'.join(other):<32} "
                     f"{other_value * 1e15:9.3f} {(value - other_value) * 1e15:10.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Wire capacitance of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default="core")
    parser.add_argument("--group", action="append",
                        help="AGGRESSOR:A,B or =A,B, in place of the default groups")
    parser.add_argument("--swap", action="append", default=[],
                        help="A,B: two more nets that are each other's image")
    parser.add_argument("--mirror", type=int, default=20, metavar="N",
                        help="mirror differences listed")
    args = parser.parse_args(argv)

    if not args.netlist.is_file():
        raise WireError(f"{args.netlist} not found")
    groups = [parse_group(text) for text in (args.group or GROUPS)]
    swaps = list(SWAPS)
    for text in args.swap:
        pair = text.lower().split(",")
        if len(pair) != 2 or not all(pair) or pair[0] == pair[1]:
            raise WireError(f"swap {text}: expected two different nets")
        swaps.append(tuple(pair))
    coupling, nets = read_wires(args.netlist.read_text(errors="replace"), args.cell.lower())
    image = mirror_map(nets, swaps)
    sys.stdout.write(report(coupling, nets, groups, image, args.mirror))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WireError as error:
        sys.exit(f"wires: {error}")
