# =============================================================================
# array.py  Behavioural model of the macro's array with injectable faults
# =============================================================================
"""32 words of 8 bits, as the March sequencer sees them through the macro.

Faults sit at a cell (address, bit). Each can be written as an object or as
a short text that parse_fault() reads:

    sa0 A.B                       stuck-at-0 cell
    sa1 A.B                       stuck-at-1 cell
    tf A.B rise|fall              transition fault: the cell cannot rise (0 to 1)
                                  or fall (1 to 0)
    wl A.B awnm=MV alpha=VV       a write that would flip the cell fails where
                                  WNM = awnm - alpha * (1 - v) * 1080 mV < 0,
                                  v the word-line level as a fraction of VDD
    cf A.B rise|fall V.C=0|1      idempotent coupling: that transition written
                                  into aggressor A.B forces victim V.C to the
                                  value; V is A - 1 or A + 1 (neighbouring word)

expected_failures() says from the fault definitions alone which addresses a
March run at a level must report, and which bits may be wrong there.
"""

import math
import random
import re
from dataclasses import dataclass

WORDS = 32
BITS = 8
VDD_MV = 1080.0

# Word-line level of each code (LVL1 LVL0), as a fraction of VDD
LEVEL_FRACTION = {0b00: 1.0, 0b01: 0.900, 0b10: 0.833, 0b11: 0.750}
LEVEL_CODE = {100: 0b00, 90: 0b01, 83: 0b10, 75: 0b11}


class FaultError(ValueError):
    """A fault description that cannot be read or does not fit the array."""


def level_fraction(code):
    """VWL over VDD for a level code 0..3."""
    if code not in LEVEL_FRACTION:
        raise FaultError(f"level code {code!r} is not one of 0, 1, 2, 3")
    return LEVEL_FRACTION[code]


def _check_cell(addr, bit, what="cell"):
    if not isinstance(addr, int) or isinstance(addr, bool) or not 0 <= addr < WORDS:
        raise FaultError(f"{what} address {addr!r} is not in 0..{WORDS - 1}")
    if not isinstance(bit, int) or isinstance(bit, bool) or not 0 <= bit < BITS:
        raise FaultError(f"{what} bit {bit!r} is not in 0..{BITS - 1}")


def _check_value(value):
    if value not in (0, 1) or isinstance(value, bool):
        raise FaultError(f"value {value!r} is not 0 or 1")


def _check_direction(direction):
    if direction not in ("rise", "fall"):
        raise FaultError(f"transition {direction!r} is not rise or fall")


# -----------------------------------------------------------------------------
# Fault kinds
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class StuckAt:
    addr: int
    bit: int
    value: int

    def __post_init__(self):
        _check_cell(self.addr, self.bit)
        _check_value(self.value)

    def cells(self):
        return [(self.addr, self.bit)]

    def active(self, level):
        return True

    def reported(self):
        return (self.addr, self.bit)


@dataclass(frozen=True)
class Transition:
    addr: int
    bit: int
    direction: str      # the transition the cell cannot make

    def __post_init__(self):
        _check_cell(self.addr, self.bit)
        _check_direction(self.direction)

    def cells(self):
        return [(self.addr, self.bit)]

    def active(self, level):
        return True

    def reported(self):
        return (self.addr, self.bit)


@dataclass(frozen=True)
class LevelWrite:
    addr: int
    bit: int
    awnm_mv: float      # accelerated write noise margin
    alpha: float        # V/V, margin lost per volt of word-line lowering

    def __post_init__(self):
        _check_cell(self.addr, self.bit)
        for name in ("awnm_mv", "alpha"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise FaultError(f"{name} {value!r} is not a finite number")
        if self.alpha < 0:
            raise FaultError(f"alpha {self.alpha!r} is negative")

    def wnm_mv(self, level):
        """Write noise margin at a level code."""
        return self.awnm_mv - self.alpha * (1.0 - level_fraction(level)) * VDD_MV

    def cells(self):
        return [(self.addr, self.bit)]

    def active(self, level):
        return self.wnm_mv(level) < 0

    def reported(self):
        return (self.addr, self.bit)


@dataclass(frozen=True)
class Coupling:
    addr: int           # aggressor
    bit: int
    direction: str      # transition written into the aggressor
    victim: int
    victim_bit: int
    value: int          # forced into the victim

    def __post_init__(self):
        _check_cell(self.addr, self.bit, "aggressor")
        _check_cell(self.victim, self.victim_bit, "victim")
        _check_direction(self.direction)
        _check_value(self.value)
        if abs(self.victim - self.addr) != 1:
            raise FaultError(f"victim word {self.victim} is not next to aggressor word {self.addr}")

    def cells(self):
        return [(self.addr, self.bit), (self.victim, self.victim_bit)]

    def active(self, level):
        return True

    def reported(self):
        return (self.victim, self.victim_bit)


FAULT_KINDS = (StuckAt, Transition, LevelWrite, Coupling)


# -----------------------------------------------------------------------------
# Text form
# -----------------------------------------------------------------------------

_CELL = r"(\d+)\.(\d+)"
_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_FORMS = [
    ("sa", re.compile(rf"sa([01])\s+{_CELL}")),
    ("tf", re.compile(rf"tf\s+{_CELL}\s+(rise|fall)")),
    ("wl", re.compile(rf"wl\s+{_CELL}\s+awnm={_NUMBER}\s+alpha={_NUMBER}")),
    ("cf", re.compile(rf"cf\s+{_CELL}\s+(rise|fall)\s+{_CELL}=([01])")),
]


def parse_fault(text):
    """A fault object from its text form; FaultError if it cannot be read."""
    if not isinstance(text, str):
        raise FaultError(f"fault description {text!r} is not text")
    line = text.strip()
    for kind, form in _FORMS:
        match = form.fullmatch(line)
        if not match:
            continue
        g = match.groups()
        if kind == "sa":
            return StuckAt(int(g[1]), int(g[2]), int(g[0]))
        if kind == "tf":
            return Transition(int(g[0]), int(g[1]), g[2])
        if kind == "wl":
            return LevelWrite(int(g[0]), int(g[1]), float(g[2]), float(g[3]))
        return Coupling(int(g[0]), int(g[1]), g[2], int(g[3]), int(g[4]), int(g[5]))
    raise FaultError(f"cannot read fault description {text!r}")


def as_faults(faults):
    """Fault objects from objects or texts; FaultError if two share a cell."""
    result, owner = [], {}
    for fault in faults:
        if isinstance(fault, str):
            fault = parse_fault(fault)
        elif not isinstance(fault, FAULT_KINDS):
            raise FaultError(f"{fault!r} is not a fault")
        for cell in fault.cells():
            if cell in owner:
                raise FaultError(f"cell {cell[0]}.{cell[1]} is in two faults: "
                                 f"{owner[cell]!r} and {fault!r}")
            owner[cell] = fault
        result.append(fault)
    return result


# -----------------------------------------------------------------------------
# Expected report, from the fault definitions
# -----------------------------------------------------------------------------

def expected_failures(faults, level):
    """{address: mask of the bits that may read wrong} that a March C- run at
    level code LEVEL must report: every stuck-at and transition cell, the
    level-only cell where its WNM < 0 at that level, and the victim of every
    coupling fault."""
    level_fraction(level)
    expected = {}
    for fault in as_faults(faults):
        if fault.active(level):
            addr, bit = fault.reported()
            expected[addr] = expected.get(addr, 0) | (1 << bit)
    return expected


# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

class Array:
    """The cells, with faults; power-up content from a fixed seed."""

    def __init__(self, faults=(), seed=0):
        self.faults = as_faults(faults)
        rng = random.Random(seed)
        self.cells = [[rng.randint(0, 1) for _ in range(BITS)] for _ in range(WORDS)]
        self.stuck = {}
        self.blocked = {}
        self.level_cells = {}
        self.couplings = []
        for fault in self.faults:
            if isinstance(fault, StuckAt):
                self.stuck[(fault.addr, fault.bit)] = fault.value
                self.cells[fault.addr][fault.bit] = fault.value
            elif isinstance(fault, Transition):
                self.blocked[(fault.addr, fault.bit)] = fault.direction
            elif isinstance(fault, LevelWrite):
                self.level_cells[(fault.addr, fault.bit)] = fault
            else:
                self.couplings.append(fault)

    def _check_word(self, addr):
        if isinstance(addr, bool) or not isinstance(addr, int) or not 0 <= addr < WORDS:
            raise FaultError(f"address {addr!r} is not in 0..{WORDS - 1}")

    def read(self, addr):
        """The word at ADDR as an integer."""
        self._check_word(addr)
        return sum(bit << k for k, bit in enumerate(self.cells[addr]))

    def write(self, addr, data, level=0b00):
        """Write DATA (0..255) into ADDR with the word line at level code LEVEL."""
        self._check_word(addr)
        if isinstance(data, bool) or not isinstance(data, int) or not 0 <= data < (1 << BITS):
            raise FaultError(f"data {data!r} is not in 0..{(1 << BITS) - 1}")
        level_fraction(level)
        rose, fell = set(), set()
        for k in range(BITS):
            old, new = self.cells[addr][k], (data >> k) & 1
            if new == old:
                continue
            cell = (addr, k)
            if cell in self.stuck:
                continue
            if self.blocked.get(cell) == ("rise" if new else "fall"):
                continue
            if cell in self.level_cells and self.level_cells[cell].wnm_mv(level) < 0:
                continue
            self.cells[addr][k] = new
            (rose if new else fell).add(cell)
        for fault in self.couplings:
            moved = rose if fault.direction == "rise" else fell
            if (fault.addr, fault.bit) in moved:
                self.cells[fault.victim][fault.victim_bit] = fault.value
