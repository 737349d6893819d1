# =============================================================================
# test_turnaround.py  Input timing of the turnaround deck
# =============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "turnaround.sp"

_spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
gen_benches = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_benches)

CORNER = re.compile(r"([\d.]+)n \{(\d)\*vdd\}")


def waves(text):
    """Corner list of every PWL source, continuations joined."""
    joined = re.sub(r"\n\+ ", " ", text)
    out = {}
    for line in joined.splitlines():
        match = re.match(r"v(\w+) \w+_s 0 pwl\((.*)\)$", line)
        if match:
            out[match.group(1)] = [(float(t), int(v)) for t, v in CORNER.findall(match.group(2))]
    return out


def edges(points):
    """Start time and new level of each ramp."""
    return [(t0, v1) for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 != v1]


@pytest.fixture(scope="module")
def deck():
    return waves(DECK.read_text())


def test_every_input_moves_just_after_a_rising_clock_edge(deck):
    rises = [t for t, level in edges(deck["clk"]) if level == 1]
    moved = set()
    for name in gen_benches.INPUTS:
        for t, _ in edges(deck[name]):
            rise = max(r for r in rises if r <= t)
            assert t - rise == pytest.approx(gen_benches.PIN_HOLD, abs=1e-9), name
            moved.add(name)
    assert moved == set(gen_benches.INPUTS)


def test_each_write_is_followed_by_the_opposite_data_and_address():
    cycles = gen_benches.turnaround_sequence().ops
    writes = [k for k, op in enumerate(cycles) if op[0] == "write"]
    assert len(writes) == 4
    for k in writes:
        _, word, data, _ = cycles[k]
        _, next_word, _, next_pins = cycles[k + 1]
        assert next_pins == data ^ 0xFF
        assert next_word == word ^ 0x1F
    written = {cycles[k][1] for k in writes}
    read = {op[1] for op in cycles if op[0] == "read"}
    assert written == read
