#!/usr/bin/env python3
# =============================================================================
# input_timing.py  Setup and hold of A, D, EN and WE at the pins
# =============================================================================
"""Called by signoff with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set,
or by hand with the same three variables.

Every search runs in the same transient, one test cycle each, so one ngspice
run moves all sixteen searches one bisection step on.
"""

import math
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_env import signoff_environment, spiceinit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "input_timing.sp"

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

PERIOD = 10.0
FIRST_EDGE = 5.0
EDGE = 0.08
SLEEP_FALL = 1.0
EDGES = 15
WINDOW = 6.0
STEP = 0.01
MAX_STEP = 0.25

# Free moves that set up a test go 1 or 2 ns after CLK falls, after the
# write enable of the cycle before has fallen. Ahead of the enable's first
# test the latches stay open 2 ns longer, so din is 0 whatever the data
# test before it did.
SETTLE = 6.0
DATA_SETTLE = 7.0
LATE_SETTLE = 8.0

# A cycle passes only if its access starts at most PUSHOUT later than the
# settled read or write, so a late capture counts as a failure.
RESOLUTION = 0.01
PUSHOUT = 0.05
SETUP_RANGE = (-0.3, 0.98)
HOLD_RANGE = (-0.5, 0.78)

ADDRESS = ["a0", "a1", "a2", "a3", "a4"]
DATA = [f"d{bit}" for bit in range(8)]
PINS = ["clk", "sleep", "en", "we"] + ADDRESS + DATA
WORDLINES = [f"wl{row}" for row in range(16)]
SAVED = (PINS + ["vdd", "wlen", "wden", "rden", "csel0", "csel1"]
         + [f"din{bit}" for bit in range(8)] + WORDLINES)

# name, pins, kind, data edge, clock edge and what the cycle must do:
# "write" and "read" accesses, "none" for no access. value is the captured
# value of the pins (and of din where the cycle writes).
Test = namedtuple("Test", "name group kind edge clock access value")

TESTS = [
    Test("a_setup_rise",  "a",  "setup", "rise", 3,  "write", 1),
    Test("d_setup_rise",  "d",  "setup", "rise", 3,  "write", 1),
    Test("a_hold_fall",   "a",  "hold",  "fall", 4,  "write", 1),
    Test("d_hold_fall",   "d",  "hold",  "fall", 4,  "write", 1),
    Test("a_hold_rise",   "a",  "hold",  "rise", 5,  "write", 0),
    Test("d_hold_rise",   "d",  "hold",  "rise", 5,  "write", 0),
    Test("a_setup_fall",  "a",  "setup", "fall", 6,  "write", 0),
    Test("d_setup_fall",  "d",  "setup", "fall", 6,  "write", 0),
    Test("en_setup_rise", "en", "setup", "rise", 7,  "write", 1),
    Test("en_hold_fall",  "en", "hold",  "fall", 8,  "write", 0),
    Test("en_hold_rise",  "en", "hold",  "rise", 9,  "none",  0),
    Test("en_setup_fall", "en", "setup", "fall", 10, "none",  0),
    Test("we_setup_rise", "we", "setup", "rise", 11, "write", 1),
    Test("we_hold_fall",  "we", "hold",  "fall", 12, "write", 0),
    Test("we_hold_rise",  "we", "hold",  "rise", 13, "read",  0),
    Test("we_setup_fall", "we", "setup", "fall", 14, "read",  0),
]
GROUPS = {"a": ADDRESS, "d": DATA, "en": ["en"], "we": ["we"]}
INPUTS = ["a", "d", "en", "we"]
READ_REFERENCE = 1
WRITE_REFERENCE = 2


class BenchError(Exception):
    """The bench could not run, or a search could not be judged."""


def edge_time(clock):
    return FIRST_EDGE + PERIOD * clock


def test_move(test, offset):
    """Time at which the test's pins change, from the source's 50 % point."""
    start = edge_time(test.clock)
    return start - offset if test.kind == "setup" else start + offset


def schedule(offsets):
    """Transitions of every pin as (time, value) lists, and the start values,
    for a set of offsets (ns) by test name."""
    moves = {pin: [] for pin in PINS}
    start = {pin: 0 for pin in PINS}
    start["sleep"] = 1
    moves["sleep"].append((SLEEP_FALL, 0))

    # references: idle, read and write of row 0, column 0, with 0x00
    moves["en"].append((edge_time(0) + SETTLE, 1))
    moves["we"].append((edge_time(READ_REFERENCE) + SETTLE, 1))

    # address and data, the same move on every bit
    for test in TESTS[:8]:
        for pin in GROUPS[test.group]:
            value = 1 if test.edge == "rise" else 0
            moves[pin].append((test_move(test, offsets[test.name]), value))

    # enable: writes of 0xff then 0x00, then no access
    moves["en"].append((edge_time(6) + LATE_SETTLE, 0))
    for pin in DATA:
        moves[pin].append((edge_time(6) + LATE_SETTLE + 1, 1))
        moves[pin].append((edge_time(7) + DATA_SETTLE, 0))
    for name in ("en_setup_rise", "en_hold_fall", "en_hold_rise", "en_setup_fall"):
        test = next(test for test in TESTS if test.name == name)
        moves["en"].append((test_move(test, offsets[name]), 1 if test.edge == "rise" else 0))

    # write enable: writes of 0xff then 0x00, then reads
    moves["en"].append((edge_time(10) + SETTLE, 1))
    moves["we"].append((edge_time(10) + SETTLE, 0))
    for pin in DATA:
        moves[pin].append((edge_time(10) + DATA_SETTLE, 1))
        moves[pin].append((edge_time(11) + DATA_SETTLE, 0))
    for name in ("we_setup_rise", "we_hold_fall", "we_hold_rise", "we_setup_fall"):
        test = next(test for test in TESTS if test.name == name)
        moves["we"].append((test_move(test, offsets[name]), 1 if test.edge == "rise" else 0))

    for pin in PINS:
        moves[pin].sort()
        times = [time for time, _ in moves[pin]]
        if any(later - earlier < 2 * EDGE for earlier, later in zip(times, times[1:])):
            raise BenchError(f"{pin}: two moves closer than two edges, offsets out of range")
    return start, moves


def pwl(start, moves, vdd="vdd"):
    """PWL points of a pin, each move centred on its time with 80 ps edges."""
    level = start
    points = [f"0 {{{level}*{vdd}}}"]
    for time, value in moves:
        if value == level:
            continue
        points.append(f"{time - EDGE / 2:.4f}n {{{level}*{vdd}}}")
        points.append(f"{time + EDGE / 2:.4f}n {{{value}*{vdd}}}")
        level = value
    return " ".join(points)


def clock_points():
    points = ["0 0"]
    for clock in range(EDGES):
        rise = edge_time(clock)
        fall = rise + PERIOD / 2
        points += [f"{rise - EDGE / 2:.4f}n 0", f"{rise + EDGE / 2:.4f}n {{vdd}}",
                   f"{fall - EDGE / 2:.4f}n {{vdd}}", f"{fall + EDGE / 2:.4f}n 0"]
    return " ".join(points)


def stop_time():
    return edge_time(EDGES - 1) + WINDOW


def deck(header, netlist, offsets):
    start, moves = schedule(offsets)
    lines = ["Raglan-Wordline input setup and hold", f".include {header}",
             f".include {netlist}", BODY.read_text(), "* pin sources",
             f"vclk clk_s 0 pwl({clock_points()})"]
    for pin in PINS[1:]:
        lines.append(f"v{pin} {pin}_s 0 pwl({pwl(start[pin], moves[pin])})")
    saved = " ".join(f"v({node})" for node in SAVED)
    lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP}n {stop_time():.3f}n 0 {MAX_STEP}n",
              f"wrdata waves.dat {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file with one time scale, by node name."""
    try:
        with open(path) as source:
            names = source.readline().split()
            rows = np.loadtxt(source, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if not names or names[0] != "time":
        raise BenchError(f"{path}: no header line")
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path}: {rows.shape[1] if rows.size else 0} columns "
                         f"against {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: values that are not numbers")
    waves = {"time": rows[:, 0] * 1e9}
    for column, name in enumerate(names[1:], start=1):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        waves[node] = rows[:, column]
    missing = [node for node in SAVED if node not in waves]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    return waves


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards,
    interpolated linearly."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(waves, node, level, rising, start, stop):
    times = crossings(waves["time"], waves[node], level, rising)
    times = times[(times >= start) & (times <= stop)]
    return times[0] if times.size else None


def peak(waves, node, start, stop):
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if not np.any(inside):
        raise BenchError(f"no samples of {node} from {start} to {stop} ns")
    return float(np.max(waves[node][inside]))


def supply(waves):
    vdd = float(np.median(waves["vdd"]))
    if not 0.9 < vdd < 1.5:
        raise BenchError(f"supply of {vdd} V read from the waveforms")
    return vdd


def clock_edge(waves, clock):
    """CLK at the pin crossing 50 % upwards near its edge."""
    vdd = supply(waves)
    nominal = edge_time(clock)
    found = first_crossing(waves, "clk", vdd / 2, True, nominal - 1, nominal + 1)
    if found is None:
        raise BenchError(f"CLK edge {clock} not found at the pin")
    return found


def pin_offset(waves, test, scheduled):
    """Setup or hold of the test's pins at the pins, the largest over the
    bits: each pin's 50 % crossing against CLK's."""
    vdd = supply(waves)
    clock = clock_edge(waves, test.clock)
    offsets = []
    for pin in GROUPS[test.group]:
        found = first_crossing(waves, pin, vdd / 2, test.edge == "rise",
                               scheduled - 0.5, scheduled + 0.5)
        if found is None:
            raise BenchError(f"{pin} does not move near {scheduled:.3f} ns")
        offsets.append(clock - found if test.kind == "setup" else found - clock)
    return max(offsets)


# -----------------------------------------------------------------------------
# Judging a cycle
# -----------------------------------------------------------------------------

def delay(waves, node, clock, rising=True):
    """Delay of node's 50 % crossing after CLK at the pin, or None."""
    vdd = supply(waves)
    start = clock_edge(waves, clock)
    found = first_crossing(waves, node, vdd / 2, rising, start, start + WINDOW)
    return None if found is None else found - start


def references(waves):
    """Delays of the settled read and write to wlen, rden, wden and the word
    line. A reference access that is missing stops the bench."""
    found = {
        "wlen_read": delay(waves, "wlen", READ_REFERENCE),
        "rden": delay(waves, "rden", READ_REFERENCE),
        "wlen_write": delay(waves, "wlen", WRITE_REFERENCE),
        "wden": delay(waves, "wden", WRITE_REFERENCE),
        "wordline": delay(waves, "wl0", WRITE_REFERENCE),
    }
    missing = [name for name, value in found.items() if value is None]
    if missing:
        raise BenchError(f"the settled accesses have no {', '.join(missing)}")
    return found


def data_held(waves, clock, value):
    """din holds value on every bit while wden is up."""
    vdd = supply(waves)
    start = clock_edge(waves, clock)
    rise = first_crossing(waves, "wden", vdd / 2, True, start, start + WINDOW)
    if rise is None:
        return False
    fall = first_crossing(waves, "wden", vdd / 2, False, rise, start + WINDOW + 1)
    if fall is None:
        return False
    inside = (waves["time"] >= rise) & (waves["time"] <= fall)
    for bit in range(8):
        level = waves[f"din{bit}"][inside]
        if value and np.min(level) < 0.7 * vdd:
            return False
        if not value and np.max(level) > 0.3 * vdd:
            return False
    return True


def address_taken(waves, clock, value, reference):
    """Only the word line and column of address 0 or 31 rise, in time."""
    vdd = supply(waves)
    start = clock_edge(waves, clock)
    stop = start + WINDOW
    row = 15 if value else 0
    for other in range(16):
        top = peak(waves, f"wl{other}", start, stop)
        if other == row and top < 0.5 * vdd:
            return False
        if other != row and top > 0.3 * vdd:
            return False
    if peak(waves, f"csel{value}", start, stop) < 0.5 * vdd:
        return False
    if peak(waves, f"csel{1 - value}", start, stop) > 0.3 * vdd:
        return False
    taken = delay(waves, f"wl{row}", clock)
    return taken is not None and taken <= reference + PUSHOUT


def access_taken(waves, clock, access, value, refs):
    """The cycle makes the access that it should, in time, and a write holds
    its data."""
    vdd = supply(waves)
    start = clock_edge(waves, clock)
    stop = start + WINDOW
    wlen, wden, rden = (peak(waves, node, start, stop) for node in ("wlen", "wden", "rden"))
    if access == "none":
        return max(wlen, wden, rden) < 0.3 * vdd
    enable, other = ("wden", rden) if access == "write" else ("rden", wden)
    if other > 0.3 * vdd:
        return False
    taken = delay(waves, enable, clock)
    if taken is None or taken > refs[enable] + PUSHOUT:
        return False
    start_of_access = delay(waves, "wlen", clock)
    if start_of_access is None or start_of_access > refs[f"wlen_{access}"] + PUSHOUT:
        return False
    return access == "read" or data_held(waves, clock, value)


def judge(waves, offsets):
    """Pass or fail of every test, with its offset measured at the pins."""
    refs = references(waves)
    results = {}
    for test in TESTS:
        if test.group == "a":
            passed = address_taken(waves, test.clock, test.value, refs["wordline"])
        elif test.group == "d":
            passed = data_held(waves, test.clock, test.value)
        else:
            passed = access_taken(waves, test.clock, test.access, test.value, refs)
        measured = pin_offset(waves, test, test_move(test, offsets[test.name]))
        results[test.name] = (passed, measured)
    return results


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

class Search:
    """Bisection for the smallest offset that passes. Larger offsets give
    the pins more time, so a pass at x means a pass above x. An end of the
    range counts only once a run has shown it to fail (low) or pass (high)."""

    def __init__(self, low, high, resolution=RESOLUTION):
        if not low < high or resolution <= 0:
            raise BenchError(f"bad search range {low} to {high}")
        self.low, self.high, self.resolution = low, high, resolution
        self.low_seen = self.high_seen = False
        self.measured = None

    def done(self):
        # Halving 1.28 ns seven times leaves 10 ps give or take a rounding,
        # so the width is compared with a small tolerance.
        return self.high - self.low <= self.resolution * (1 + 1e-9)

    def middle(self):
        return 0.5 * (self.low + self.high)

    def update(self, passed, measured):
        point = self.middle()
        if passed:
            self.high, self.high_seen, self.measured = point, True, measured
        else:
            self.low, self.low_seen = point, True

    def unchecked(self):
        """The end of the range that no run has judged yet, or None."""
        if not self.low_seen:
            return self.low
        if not self.high_seen:
            return self.high
        return None

    def check_end(self, point, passed, measured):
        if point == self.low and passed:
            raise BenchError(f"no bracket: passes at the low end, {self.low} ns")
        if point == self.high and not passed:
            raise BenchError(f"no bracket: fails at the high end, {self.high} ns")
        if point == self.low:
            self.low_seen = True
        else:
            self.high_seen, self.measured = True, measured


def worst(figures, names):
    """The largest of the named figures, which must all be there."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"a figure of {', '.join(names)} is not a number")
    return max(values)


def summary(searches):
    """Figures in ns: each test, each input's worst over both edges, and the
    worst setup and hold of all."""
    figures = {}
    for name, search in searches.items():
        if search.measured is None:
            raise BenchError(f"{name}: no passing point measured")
        group, kind, edge = name.split("_")
        figures[f"{kind}_{group}_{edge}_ns"] = search.measured
    for kind in ("setup", "hold"):
        for group in INPUTS:
            figures[f"{kind}_{group}_ns"] = worst(
                figures, [f"{kind}_{group}_{edge}_ns" for edge in ("rise", "fall")])
        figures[f"{kind}_ns"] = worst(figures, [f"{kind}_{group}_ns" for group in INPUTS])
    return figures


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "fatal" in lowered or "too small" in lowered
                or "aborted" in lowered or "no such" in lowered):
            raise BenchError(f"ngspice: {line.strip()}")


def simulate(folder, header, netlist, offsets, run):
    name = f"run{run:02d}"
    (folder / f"{name}.sp").write_text(deck(header, netlist, offsets))
    waves_path = folder / "waves.dat"
    if waves_path.exists():
        waves_path.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"ngspice: {error}") from error
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / name}.log")
    check_log(log)
    results = judge(read_waves(waves_path), offsets)
    with open(folder / "searches.txt", "a") as record:
        for test in TESTS:
            passed, measured = results[test.name]
            record.write(f"{name} {test.name:14s} {offsets[test.name]:8.4f} "
                         f"{'pass' if passed else 'fail'} {measured:8.4f}\n")
    return results


def characterise(folder, header, netlist):
    searches = {test.name: Search(*(SETUP_RANGE if test.kind == "setup" else HOLD_RANGE))
                for test in TESTS}
    run = 0
    while not all(search.done() for search in searches.values()):
        offsets = {name: search.middle() for name, search in searches.items()}
        results = simulate(folder, header, netlist, offsets, run)
        for name, search in searches.items():
            if not search.done():
                search.update(*results[name])
        run += 1

    # A search that passed or failed at every step has one end unjudged.
    ends = {name: search.unchecked() for name, search in searches.items()}
    if any(point is not None for point in ends.values()):
        offsets = {name: ends[name] if ends[name] is not None else search.high
                   for name, search in searches.items()}
        results = simulate(folder, header, netlist, offsets, run)
        for name, point in ends.items():
            if point is not None:
                try:
                    searches[name].check_end(point, *results[name])
                except BenchError as error:
                    raise BenchError(f"{name}: {error}") from error
    return summary(searches)


def main():
    env = signoff_environment(BenchError)
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spiceinit(BenchError))
    (folder / "searches.txt").write_text("run   test           offset   judged   at pins\n")
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    figures = characterise(folder, header, netlist)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"bisection to {1e3 * RESOLUTION:.0f} ps on the source offset, "
          f"figures measured at the pins")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"input_timing: {error}")
