#!/usr/bin/env python3
# =============================================================================
# slice_bench.py  Runs a whole-macro deck that reaches into the slice
# =============================================================================
"""Usage: python3 scripts/slice_bench.py benches/access.sp

Called by signoff with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set,
or by hand with the same three variables.
"""

import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_env import signoff_environment, spiceinit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SLICE = "core"
ACCESS_MODEL = "sg13_lv_nmos"

# A storage node or an access device of one cell, named as in the schematic:
# bit, column, row and the part (xl.xax, xr.xax, q or qb).
REFERENCE = re.compile(r"xmem\.xcore(\d+)\.xcol(\d+)\.x(\d+)\.(xl\.xax|xr\.xax|qb|q)\b")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ECHOED = re.compile(r'^echo\s+"(\w+)\s*=', re.IGNORECASE)
# A measure's line goes on with its trig and targ or from and to times.
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)",
                    re.IGNORECASE)
FAILURE = re.compile(r"error|fatal|no such|failed|aborted|too small|not available",
                     re.IGNORECASE)

Device = namedtuple("Device", "path model nets")
Subckt = namedtuple("Subckt", "ports elements")


class BenchError(Exception):
    """The bench could not run, or its netlist or output could not be read."""


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Every .subckt of the text by name. As in ngspice, the first of two
    definitions of one name is kept."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"unexpected .subckt: {line}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], Subckt(ports, []))
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends with no .subckt")
            subckts.setdefault(*current)
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].elements.append(words)
    if current is not None:
        raise BenchError(f".subckt {current[0]} has no .ends")
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    """Leaf devices of subckt NAME with their paths and nets named as ngspice
    names them (xcol1.x2.xl.xax, xcol1.x2.q)."""
    if name not in subckts:
        raise BenchError(f"the netlist has no .subckt {name}")
    ports, elements = subckts[name]
    mapping = dict(zip(ports, nets)) if nets is not None else {port: port for port in ports}
    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise BenchError(f"instance with no nets: {' '.join(words)}")
        model = positional[-1]
        inner = [mapping.get(net, net if net == "0" else prefix + net)
                 for net in positional[1:-1]]
        path = prefix + words[0]
        if model in subckts:
            if len(inner) != len(subckts[model].ports):
                raise BenchError(f"{path}: {len(inner)} nets for the "
                                 f"{len(subckts[model].ports)} ports of {model}")
            devices += flatten(subckts, model, path + ".", inner)
        else:
            devices.append(Device(path, model, inner))
    return devices


# -----------------------------------------------------------------------------
# Cells of the slice
# -----------------------------------------------------------------------------

def access_device(devices, wordline, bitline):
    """The one access NMOS with its gate on WORDLINE and its channel on
    BITLINE, and the storage node at the other end of its channel."""
    found = [device for device in devices
             if device.model == ACCESS_MODEL and len(device.nets) == 4
             and device.nets[1] == wordline and bitline in (device.nets[0], device.nets[2])]
    if len(found) != 1:
        raise BenchError(f"{len(found)} access devices on {wordline} and {bitline}, "
                         "where one was expected")
    drain, _, source, _ = found[0].nets
    storage = source if drain == bitline else drain
    if storage == bitline:
        raise BenchError(f"{found[0].path} has both ends on {bitline}")
    return found[0].path, storage


def resolve(text, devices):
    """TEXT with each cell's access devices and storage nodes, named as in the
    schematic, renamed as in the netlist of the slice. The q side of a cell
    is on bl of its column and the qb side on blb."""
    def rename(match):
        bit, column, row, part = match.groups()
        side = "bl" if part in ("xl.xax", "q") else "blb"
        path, storage = access_device(devices, f"wl{row}", f"{side}{column}")
        return f"xmem.xcore{bit}.{path if part.endswith('xax') else storage}"

    return REFERENCE.sub(rename, text)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def run_deck(deck, header, netlist, subckts):
    """The deck around signoff's header and netlist. The deck's include of a
    block that the netlist holds is dropped, as signoff drops it from a
    plain deck."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("the deck has no title line")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = ROOT / match.group(1)
            if path.stem.lower() in subckts:
                continue
            if not path.is_file():
                raise BenchError(f"{path} not found")
            line = f".include {path}"
        out.append(line)
    devices = flatten(subckts, SLICE)
    return resolve("\n".join(out) + "\n", devices)



def figures(log, deck):
    """The log's "name = number" lines, after checking that ngspice reported
    no failure and that every figure that the deck echoes is there."""
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    found = [(match.group(1), match.group(2))
             for match in map(FIGURE.match, log.splitlines()) if match]
    names = {name for name, _ in found}
    for line in deck.splitlines():
        match = ECHOED.match(line.strip())
        if match and match.group(1) not in names:
            raise BenchError(f"no number for {match.group(1)} in the log")
    return found


def main(argv):
    if len(argv) != 1:
        raise BenchError("usage: slice_bench.py DECK")
    env = signoff_environment(BenchError)
    deck_path = ROOT / argv[0]
    if not deck_path.is_file():
        raise BenchError(f"{deck_path} not found")
    deck = deck_path.read_text()
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    subckts = read_subckts(netlist.read_text())

    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spiceinit(BenchError))
    (folder / "run.sp").write_text(run_deck(deck, header, netlist, subckts))
    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    for name, value in figures((folder / "run.log").read_text(errors="replace"), deck):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.exit(f"slice_bench: {error}")
