# =============================================================================
# march_bench.py  cocotb bench of the March C- sequencer around the array model
# =============================================================================
"""The bench acts as the macro: it samples EN, WE, A, D and LVL at each rising
edge of the shared clock and drives Q 3.5 ns after a read's capturing edge,
X until then and held between reads. Each case appends one JSON line to the
file named by LOGIC_RESULTS, which scripts/logic_bench.py reads.
"""

import json
import os
import random
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from model.array import LEVEL_CODE, WORDS, expected_failures, Array

CLOCK_NS = 10
Q_DELAY_NS = 3.5
LOG_DEPTH = 16
SETTLE_TICKS = 128
# One run is SETTLE_TICKS + 10 * WORDS + a few cycles; four times that is a hang
RUN_LIMIT = 4 * (SETTLE_TICKS + 10 * WORDS + 16)
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Each case: name, fault texts (model.array.parse_fault), levels (percent) of
# its runs in order, power-up seed of the array.

def random_faults(seed, count):
    """COUNT faults of mixed kinds on distinct words, from a fixed seed."""
    rng = random.Random(seed)
    free = list(range(WORDS))
    rng.shuffle(free)
    faults = []
    while len(faults) < count and free:
        addr, bit = free.pop(), rng.randrange(8)
        kind = rng.choice(["sa0", "sa1", "tf", "wl", "cf"])
        if kind in ("sa0", "sa1"):
            faults.append(f"{kind} {addr}.{bit}")
        elif kind == "tf":
            faults.append(f"tf {addr}.{bit} {rng.choice(['rise', 'fall'])}")
        elif kind == "wl":
            faults.append(f"wl {addr}.{bit} awnm={rng.uniform(10, 120):.1f} "
                          f"alpha={rng.uniform(0.2, 1.2):.2f}")
        else:
            victims = [v for v in (addr - 1, addr + 1) if v in free]
            if not victims:
                free.insert(0, addr)
                continue
            victim = rng.choice(victims)
            free.remove(victim)
            faults.append(f"cf {addr}.{bit} {rng.choice(['rise', 'fall'])} "
                          f"{victim}.{rng.randrange(8)}={rng.randint(0, 1)}")
    return faults


def overflow_faults(seed, count):
    """COUNT stuck-at cells on distinct words, from a fixed seed."""
    rng = random.Random(seed)
    words = rng.sample(range(WORDS), count)
    return [f"sa{rng.randint(0, 1)} {addr}.{rng.randrange(8)}" for addr in words]


LEVEL_CELL = "wl 12.3 awnm=60 alpha=0.5"        # fails at 83 and 75 %, not at 90 or 100 %
MARGINAL_CELL = "wl 21.6 awnm=20 alpha=0.3"     # fails at 90 % too

CASES = [
    ("clean_100", [], [100], 1),
    ("clean_90", [], [90], 2),
    ("clean_83", [], [83], 3),
    ("clean_75", [], [75], 4),
    ("clean_all_levels", [], [100, 90, 83, 75], 5),

    ("sa0_addr0_bit0", ["sa0 0.0"], [100], 11),
    ("sa1_addr0_bit7", ["sa1 0.7"], [100], 12),
    ("sa0_addr31_bit7", ["sa0 31.7"], [90], 13),
    ("sa1_addr31_bit0", ["sa1 31.0"], [75], 14),
    ("sa0_addr13_bit4", ["sa0 13.4"], [83], 15),
    ("sa1_addr18_bit2", ["sa1 18.2"], [100], 16),

    ("level_cell_75", [LEVEL_CELL], [75], 21),
    ("level_cell_83", [LEVEL_CELL], [83], 22),
    ("level_cell_90", [LEVEL_CELL], [90], 23),
    ("level_cell_100", [LEVEL_CELL], [100], 24),
    ("level_cell_sweep", [LEVEL_CELL], [100, 90, 83, 75, 100], 25),
    ("marginal_cell_sweep", [MARGINAL_CELL], [100, 90, 75], 26),

    ("cf_rise1_aggr_below", ["cf 5.2 rise 6.2=1"], [100], 31),
    ("cf_rise1_aggr_above", ["cf 6.2 rise 5.2=1"], [100], 32),
    ("cf_rise0_aggr_below", ["cf 9.5 rise 10.5=0"], [100], 33),
    ("cf_rise0_aggr_above", ["cf 10.5 rise 9.5=0"], [100], 34),
    ("cf_fall1_aggr_below", ["cf 16.0 fall 17.0=1"], [100], 35),
    ("cf_fall1_aggr_above", ["cf 17.0 fall 16.0=1"], [100], 36),
    ("cf_fall0_aggr_below", ["cf 24.7 fall 25.7=0"], [100], 37),
    ("cf_fall0_aggr_above", ["cf 25.7 fall 24.7=0"], [100], 38),
    ("cf_rise1_above_other_bit", ["cf 31.1 rise 30.6=1"], [75], 39),
    ("cf_rise1_below_addr0", ["cf 0.3 rise 1.4=1"], [90], 40),

    ("tf_rise", ["tf 7.1 rise"], [100], 41),
    ("tf_fall", ["tf 26.6 fall"], [83], 42),

    ("several_75_then_100",
     ["sa0 0.0", "sa1 31.7", LEVEL_CELL, "cf 6.2 rise 5.2=1", "tf 20.4 rise",
      "sa1 27.5"], [75, 100], 51),
    ("several_same_word", ["sa0 14.1", "sa1 14.6", "wl 14.3 awnm=30 alpha=1.0"], [75, 100], 52),
    ("random_a", random_faults(1001, 6), [75], 61),
    ("random_b", random_faults(1002, 8), [83], 62),
    ("random_c", random_faults(1003, 10), [90], 63),

    ("log_full_16", overflow_faults(2001, 16), [100], 71),
    ("log_overflow_20", overflow_faults(2002, 20), [75], 72),
    ("log_overflow_all_32", overflow_faults(2003, 32), [100], 73),
]


# -----------------------------------------------------------------------------
# Signals
# -----------------------------------------------------------------------------

def bits_of(handle):
    """Integer value of a signal, or None where any bit is X or Z."""
    text = str(handle.value).strip()
    if not text or any(c not in "01" for c in text):
        return None
    return int(text, 2)


class Macro:
    """The macro around the array model, on the sequencer's clock."""

    def __init__(self, dut, array):
        self.dut = dut
        self.array = array
        self.errors = []            # protocol violations seen
        self.lvl = None
        self.since_lvl = 0          # cycles since LVL last changed
        self.accesses = 0

    def violation(self, text):
        if len(self.errors) < 20:
            self.dut._log.error("macro: %s", text)
        self.errors.append(text)

    async def run(self):
        dut = self.dut
        dut.mem_q.value = LogicArray("X" * 8)
        while True:
            # Inputs as they stand at the coming rising edge (they change only
            # at rising edges, so the falling edge before shows them).
            await FallingEdge(dut.clk)
            en = bits_of(dut.mem_en)
            we = bits_of(dut.mem_we)
            addr = bits_of(dut.mem_addr)
            data = bits_of(dut.mem_d)
            lvl = bits_of(dut.mem_lvl)
            sleep = bits_of(dut.mem_sleep)
            await RisingEdge(dut.clk)
            if lvl != self.lvl:
                self.lvl, self.since_lvl = lvl, 0
            else:
                self.since_lvl += 1
            if en is None or sleep is None:
                self.violation(f"EN or SLEEP unknown at {cocotb.utils.get_sim_time('ns')} ns")
                continue
            if not en:
                continue
            self.accesses += 1
            if sleep:
                self.violation("access while SLEEP is high")
            if None in (we, addr, lvl) or (we and data is None):
                self.violation(f"access with unknown WE, A, D or LVL "
                               f"at {cocotb.utils.get_sim_time('ns')} ns")
                continue
            if self.since_lvl < SETTLE_TICKS:
                self.violation(f"access {self.since_lvl} cycles after LVL changed")
            if we:
                self.array.write(addr, data, lvl)
            else:
                # Q is not valid until the access ends, so a compare made too
                # early sees X and trips the sequencer's check
                word = self.array.read(addr)
                dut.mem_q.value = LogicArray("X" * 8)
                await Timer(Q_DELAY_NS, unit="ns")
                dut.mem_q.value = word


# -----------------------------------------------------------------------------
# One case
# -----------------------------------------------------------------------------

async def reset(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.level.value = 0
    dut.log_index.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


async def one_run(dut, macro, faults, percent):
    """Start a run at PERCENT, wait for done, read the log and compare.
    Returns (mismatches, notes, timed_out)."""
    code = LEVEL_CODE[percent]
    await FallingEdge(dut.clk)
    dut.level.value = code
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for cycle in range(RUN_LIMIT):
        await FallingEdge(dut.clk)
        if bits_of(dut.done) == 1:
            break
    else:
        return 1, [f"no done within {RUN_LIMIT} cycles"], True

    notes, mismatches = [], 0
    if bits_of(dut.busy) != 0:
        mismatches += 1
        notes.append("busy still high with done")
    if bits_of(dut.mem_lvl) != 0:
        mismatches += 1
        notes.append("LVL not back at the VDD code after the run")
    count = bits_of(dut.fail_count)
    overflow = bits_of(dut.fail_overflow)
    if count is None or overflow is None:
        return 1, ["fail_count or fail_overflow unknown"], False

    entries = []
    for index in range(min(count, LOG_DEPTH)):
        dut.log_index.value = index
        await Timer(1, unit="ns")
        entries.append((bits_of(dut.log_addr), bits_of(dut.log_element), bits_of(dut.log_bits)))
    if count < LOG_DEPTH:
        dut.log_index.value = count
        await Timer(1, unit="ns")
        past = (bits_of(dut.log_addr), bits_of(dut.log_element), bits_of(dut.log_bits))
        if past != (0, 0, 0):
            mismatches += 1
            notes.append(f"entry {count}, past fail_count, reads {past}")
    dut.log_index.value = 0

    expected = expected_failures(faults, code)
    reported = [entry[0] for entry in entries]
    seen = set()
    for addr, element, bits in entries:
        if addr is None or element is None or bits is None:
            mismatches += 1
            notes.append("entry with unknown bits")
            continue
        if addr in seen:
            mismatches += 1
            notes.append(f"address {addr} logged twice")
            continue
        seen.add(addr)
        if addr not in expected:
            mismatches += 1
            notes.append(f"extra {addr} (element {element}, bits {bits:08b})")
            continue
        mask = expected[addr]
        if not bits & mask or bits & ~mask or not 1 <= element <= 5:
            mismatches += 1
            notes.append(f"entry {addr}: bits {bits:08b}, element {element}, "
                         f"injected {mask:08b}")

    if len(expected) > LOG_DEPTH:
        # Which LOG_DEPTH addresses are kept depends on the order of the run;
        # all must be expected ones, and the log must be full and overflowed.
        if count != LOG_DEPTH:
            mismatches += 1
            notes.append(f"fail_count {count}, expected {LOG_DEPTH}")
        if overflow != 1:
            mismatches += 1
            notes.append("fail_overflow not set")
    else:
        for addr in sorted(set(expected) - seen):
            mismatches += 1
            notes.append(f"missed {addr}")
        if count != len(expected) and mismatches == 0:
            # A wrong count not already explained by a missed or extra entry
            mismatches += 1
            notes.append(f"fail_count {count}, expected {len(expected)}")
        if overflow != 0:
            mismatches += 1
            notes.append("fail_overflow set")
    dut._log.info("run at %d %%: expected %s, reported %s, %d mismatches",
                  percent, sorted(expected), reported, mismatches)
    return mismatches, notes, False


async def run_case(dut, name, faults, levels, seed):
    record = {"case": name, "levels": levels, "faults": faults,
              "failures": 0, "timeout": False, "crashed": False, "notes": []}
    try:
        Clock(dut.clk, CLOCK_NS, unit="ns").start()
        array = Array(faults, seed=seed)
        macro = Macro(dut, array)
        await reset(dut)
        cocotb.start_soon(macro.run())
        for percent in levels:
            mismatches, notes, timed_out = await one_run(dut, macro, faults, percent)
            record["failures"] += mismatches
            record["notes"] += [f"{percent}%: {note}" for note in notes]
            if timed_out:
                record["timeout"] = True
                break
        if macro.errors:
            record["failures"] += len(macro.errors)
            record["notes"] += [f"macro: {text}" for text in macro.errors[:5]]
        if macro.accesses == 0:
            record["failures"] += 1
            record["notes"].append("no access to the macro")
    except Exception:
        record["crashed"] = True
        record["failures"] += 1
        record["notes"].append(traceback.format_exc(limit=3).strip().splitlines()[-1])
        raise
    finally:
        with open(RESULTS, "a") as out:
            out.write(json.dumps(record) + "\n")
    assert record["failures"] == 0, f"{name}: {record['notes']}"


def _make_test(name, faults, levels, seed):
    async def case(dut):
        await run_case(dut, name, faults, levels, seed)
    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for _name, _faults, _levels, _seed in CASES:
    globals()[_name] = _make_test(_name, _faults, _levels, _seed)
