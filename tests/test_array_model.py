# =============================================================================
# test_array_model.py  Known-answer tests of the array model (model/array.py)
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.array import (Array, Coupling, FaultError, LevelWrite, StuckAt,  # noqa: E402
                         Transition, expected_failures, parse_fault)

L100, L90, L83, L75 = 0b00, 0b01, 0b10, 0b11


# -----------------------------------------------------------------------------
# Stuck-at and transition cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, 1])
def test_stuck_cell_reads_its_value(value):
    array = Array([f"sa{value} 31.7"], seed=3)
    for data in (0x00, 0xFF, 0x80, 0x7F):
        array.write(31, data, L100)
        assert (array.read(31) >> 7) & 1 == value
        assert array.read(31) & 0x7F == data & 0x7F


def test_fault_free_array_reads_back():
    array = Array([], seed=1)
    for addr in range(32):
        array.write(addr, (addr * 37) & 0xFF, L75)
    assert [array.read(addr) for addr in range(32)] == [(addr * 37) & 0xFF for addr in range(32)]


def test_transition_cell_cannot_rise():
    array = Array(["tf 4.2 rise"], seed=0)
    array.write(4, 0x00)
    array.write(4, 0xFF)
    assert array.read(4) == 0xFB
    array = Array(["tf 4.2 fall"], seed=0)
    array.write(4, 0xFF)
    array.write(4, 0x00)
    assert array.read(4) == 0x04


# -----------------------------------------------------------------------------
# Cell that fails a write only at a lowered level
# -----------------------------------------------------------------------------

def test_level_cell_margin():
    cell = LevelWrite(12, 3, 60.0, 0.5)
    assert cell.wnm_mv(L100) == pytest.approx(60.0)
    assert cell.wnm_mv(L90) == pytest.approx(6.0)
    assert cell.wnm_mv(L83) == pytest.approx(60.0 - 0.5 * 0.167 * 1080)
    assert cell.wnm_mv(L75) == pytest.approx(-75.0)


@pytest.mark.parametrize("level, fails", [(L100, False), (L90, False), (L83, True), (L75, True)])
def test_level_cell_write(level, fails):
    array = Array(["wl 12.3 awnm=60 alpha=0.5"], seed=0)
    array.write(12, 0x00, L100)
    array.write(12, 0xFF, level)
    assert array.read(12) == (0xF7 if fails else 0xFF)
    array.write(12, 0xFF, L100)
    array.write(12, 0x00, level)
    assert array.read(12) == (0x08 if fails else 0x00)


def test_level_cell_keeps_value_when_write_does_not_flip():
    array = Array(["wl 12.3 awnm=60 alpha=0.5"], seed=0)
    array.write(12, 0xFF, L100)
    array.write(12, 0xFF, L75)
    assert array.read(12) == 0xFF


# -----------------------------------------------------------------------------
# Coupling between neighbouring words
# -----------------------------------------------------------------------------

def test_coupling_rise_forces_victim():
    array = Array(["cf 6.2 rise 5.2=1"], seed=0)
    array.write(5, 0x00)
    array.write(6, 0x00)
    assert array.read(5) == 0x00
    array.write(6, 0x04)            # rising transition of the aggressor cell
    assert array.read(5) == 0x04
    array.write(5, 0x00)
    array.write(6, 0x04)            # no transition, no coupling
    assert array.read(5) == 0x00
    array.write(6, 0x00)            # falling transition does not couple
    assert array.read(5) == 0x00


def test_coupling_fall_to_zero():
    array = Array(["cf 0.0 fall 1.7=0"], seed=0)
    array.write(0, 0xFF)
    array.write(1, 0xFF)
    array.write(0, 0xFE)
    assert array.read(1) == 0x7F


# -----------------------------------------------------------------------------
# Expected report
# -----------------------------------------------------------------------------

FAULTS = ["sa0 0.0", "sa1 31.7", "wl 12.3 awnm=60 alpha=0.5", "cf 6.2 rise 5.2=1",
          "tf 20.4 rise"]


def test_expected_failures_at_75():
    assert expected_failures(FAULTS, L75) == {0: 0x01, 31: 0x80, 12: 0x08, 5: 0x04, 20: 0x10}


def test_expected_failures_at_90_and_100():
    for level in (L90, L100):
        assert expected_failures(FAULTS, level) == {0: 0x01, 31: 0x80, 5: 0x04, 20: 0x10}


def test_expected_failures_fault_free():
    for level in (L100, L90, L83, L75):
        assert expected_failures([], level) == {}


def test_expected_failures_same_word_bits_add():
    assert expected_failures(["sa0 14.1", "sa1 14.6"], L100) == {14: 0x42}


# -----------------------------------------------------------------------------
# Fault descriptions
# -----------------------------------------------------------------------------

def test_parse_forms():
    assert parse_fault("sa1 3.4") == StuckAt(3, 4, 1)
    assert parse_fault(" tf 7.1 fall ") == Transition(7, 1, "fall")
    assert parse_fault("wl 12.3 awnm=60 alpha=0.5") == LevelWrite(12, 3, 60.0, 0.5)
    assert parse_fault("cf 6.2 rise 5.2=1") == Coupling(6, 2, "rise", 5, 2, 1)


@pytest.mark.parametrize("text", [
    "sa2 3.4",                          # no such value
    "sa0 32.0",                         # address out of range
    "sa0 3.8",                          # bit out of range
    "sa0 3",                            # no bit
    "tf 7.1 up",                        # no such transition
    "wl 12.3 awnm=sixty alpha=0.5",     # not a number
    "wl 12.3 awnm=60 alpha=-0.5",       # negative slope
    "wl 12.3 awnm=60",                  # no slope
    "cf 6.2 rise 8.2=1",                # victim not in a neighbouring word
    "cf 6.2 rise 6.3=1",                # victim in the same word
    "cf 6.2 rise 5.2",                  # no forced value
    "stuck 3.4",
    "",
])
def test_garbled_description_raises(text):
    with pytest.raises(FaultError):
        parse_fault(text)


def test_garbled_fault_in_list_raises():
    with pytest.raises(FaultError):
        expected_failures(["sa0 1.1", "sa0 1,1"], L100)
    with pytest.raises(FaultError):
        Array([42])


def test_two_faults_on_one_cell_raise():
    with pytest.raises(FaultError):
        Array(["sa0 5.2", "cf 6.2 rise 5.2=1"])


def test_unknown_level_code_raises():
    with pytest.raises(FaultError):
        expected_failures(FAULTS, 4)
