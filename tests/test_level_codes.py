# =============================================================================
# test_level_codes.py  Bench code table against the level_gen decoder
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "level_gen.sp"

_spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
gen_benches = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_benches)

GATES = {
    "sg13g2_inv_1": lambda a: not a,
    "sg13g2_nand2_1": lambda a, b: not (a and b),
}
REFERENCE_TAP = 0.75


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def loop_lines(path):
    """Instance lines of level_gen_loop, continuations joined."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt level_gen_loop"):
            inside = True
        elif line.lower().startswith(".ends") and inside:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise ValueError(f"{path}: no level_gen_loop")
    return [line.split() for line in lines]


def decode(lines, lvl1, lvl0):
    """Logic level of every gate output for one code."""
    level = {"lvl1": bool(lvl1), "lvl0": bool(lvl0), "vdd": True, "vss": False}
    gates = [words for words in lines if words[-1] in GATES]
    for _ in range(len(gates) + 1):
        for words in gates:
            inputs = words[2:-3]
            if all(name in level for name in inputs):
                level[words[1]] = GATES[words[-1]](*(level[name] for name in inputs))
    return level


def divider_ratios(lines):
    """Share of VWL at each node of the output divider."""
    units = [(words[1], words[2]) for words in lines
             if words[0].startswith("xrd") and words[4] == "rppd"]
    below = {"vss": 0}
    for top, bottom in reversed(units):
        below[top] = below[bottom] + 1
    return {node: count / len(units) for node, count in below.items()}


def selected_level(lines, lvl1, lvl0):
    """VWL over VDD that the decoder selects, 1.0 for the bypass."""
    level = decode(lines, lvl1, lvl0)
    bypass = next(words for words in lines if words[0] == "xpby")
    if not level[bypass[2]]:
        return 1.0
    ratios = divider_ratios(lines)
    taps = [words[1] for words in lines
            if words[0].startswith("xn") and words[5] == "sg13_lv_nmos"
            and words[3] == "tap" and level.get(words[2])]
    if len(taps) != 1:
        raise ValueError(f"code {lvl1}{lvl0} closes {len(taps)} tap switches")
    return REFERENCE_TAP / ratios[taps[0]]


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("percent", sorted(gen_benches.CODES))
def test_bench_code_gives_its_level(percent):
    lvl1, lvl0 = gen_benches.CODES[percent]
    expected = 2.5 / 3 if percent == 83 else percent / 100
    assert selected_level(loop_lines(NETLIST), lvl1, lvl0) == pytest.approx(expected, rel=1e-3)


def test_every_code_is_a_different_level():
    lines = loop_lines(NETLIST)
    levels = {selected_level(lines, lvl1, lvl0) for lvl1 in (0, 1) for lvl0 in (0, 1)}
    assert len(levels) == 4


def test_swapped_codes_are_caught():
    lines = loop_lines(NETLIST)
    lvl1, lvl0 = gen_benches.CODES[90]
    assert selected_level(lines, lvl0, lvl1) == pytest.approx(2.5 / 3, rel=1e-3)


def test_missing_decoder_fails(tmp_path):
    empty = tmp_path / "level_gen.sp"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        loop_lines(empty)
