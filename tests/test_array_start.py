# =============================================================================
# test_array_start.py  Start state of the whole-macro decks
# =============================================================================

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("gen_benches", ROOT / "scripts" / "gen_benches.py")
gen_benches = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_benches)

IC = re.compile(r"^\.ic v\(xmem\.xcore(\d)\.xcol(\d)\.x(\d+)\.(q|qb)\)=\{vdd\}$")


def start_values(text):
    """Stored bit of every cell that the .ic lines set, by (word, bit)."""
    values = {}
    for line in text.splitlines():
        match = IC.match(line)
        if match:
            bit, col, row, node = match.groups()
            key = (int(row) * 2 + int(col), int(bit))
            assert key not in values, f"cell {key} set twice"
            values[key] = 1 if node == "q" else 0
    return values


def test_every_cell_starts_opposite_to_its_first_write():
    seq = gen_benches.Sequence()
    seq.write(3, 0xA5)
    seq.write(3, 0xFF)
    seq.write(30, 0x0F)
    values = start_values(gen_benches.flipped_start(seq))
    assert len(values) == gen_benches.WORDS * gen_benches.BITS
    for bit in range(gen_benches.BITS):
        assert values[(3, bit)] == (0x5A >> bit & 1)
        assert values[(30, bit)] == (0xF0 >> bit & 1)
        assert values[(4, bit)] == 0


def test_word_maps_to_row_and_column():
    values = start_values(gen_benches.array_state(lambda word: 0xFF if word == 5 else 0))
    ones = {key for key, value in values.items() if value}
    assert ones == {(5, bit) for bit in range(gen_benches.BITS)}
    assert gen_benches.cell_node(5, 0) == "xmem.xcore0.xcol1.x2"


def test_committed_decks_start_from_a_defined_state():
    for name in ("access", "wake", "turnaround", "pattern"):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert len(start_values(text)) == gen_benches.WORDS * gen_benches.BITS, name


def test_pattern_deck_starts_opposite_to_the_checkerboard():
    values = start_values((ROOT / "benches" / "pattern.sp").read_text())
    for word in range(gen_benches.WORDS):
        for bit in range(gen_benches.BITS):
            assert values[(word, bit)] == 1 - (gen_benches.checkerboard(word) >> bit & 1)
