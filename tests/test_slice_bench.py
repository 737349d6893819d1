# =============================================================================
# test_slice_bench.py  Known-answer tests of the slice bench's renaming
# =============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "slice_bench.py"

_spec = importlib.util.spec_from_file_location("slice_bench", SCRIPT)
slice_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(slice_bench)

# Part of a flat extraction: rows 2 and 3 of column 1 and row 2 of column 0,
# with the mux and precharge devices on bl1, channels either way round.
EXTRACTED = """\
* core, extracted by Magic
.subckt core wl2 wl3 pre_b csel1 dl dlb vdd vsrc vss
X0 bl1 wl3 xcol1_x3_q vss sg13_lv_nmos ad=55.5f pd=0.74u
+ w=0.15u l=0.13u
X1 xcol1_x2_qb wl2 blb1 vss sg13_lv_nmos w=0.15u l=0.13u
X2 xcol1_x2_q wl2 bl1 vss sg13_lv_nmos w=0.15u l=0.13u
X3 blb1 wl3 xcol1_x3_qb vss sg13_lv_nmos w=0.15u l=0.13u
X4 bl0 wl2 xcol0_x2_q vss sg13_lv_nmos w=0.15u l=0.13u
X5 xcol0_x2_qb wl2 blb0 vss sg13_lv_nmos w=0.15u l=0.13u
X6 bl1 csel1 dl vss sg13_lv_nmos w=1.2u l=0.13u
X7 bl1 pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
X8 xcol1_x2_q xcol1_x2_qb vsrc vss sg13_lv_nmos w=0.22u l=0.13u
Cw0 bl1 xcol1_x2_q 4.2e-17
.ends core
"""

DECK = """\
Weak cell
.include cells/core.sp
.include cells/control.sp
.control
alter @n.xmem.xcore0.xcol1.x2.xl.xax.nsg13_lv_nmos[delvto] = 0.084
alter @n.xmem.xcore0.xcol1.x2.xr.xax.nsg13_lv_nmos[delvto] = 0.084
.endc
.ic v(xmem.xcore5.xcol1.x3.q)={vdd}
.ic v(xmem.xcore6.xcol0.x2.qb)={vdd}
.end
"""


def extracted_devices(text=EXTRACTED):
    return slice_bench.flatten(slice_bench.read_subckts(text), "core")


def schematic_subckts():
    text = "".join((ROOT / "cells" / f"{name}.sp").read_text()
                   for name in ("core", "column_array", "io", "bitcell"))
    return slice_bench.read_subckts(text)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_extracted_names():
    text = slice_bench.resolve(DECK, extracted_devices())
    assert "alter @n.xmem.xcore0.x2.nsg13_lv_nmos[delvto]" in text
    assert "alter @n.xmem.xcore0.x1.nsg13_lv_nmos[delvto]" in text
    assert ".ic v(xmem.xcore5.xcol1_x3_q)={vdd}" in text
    assert ".ic v(xmem.xcore6.xcol0_x2_qb)={vdd}" in text


def test_halves_and_rows_apart():
    devices = extracted_devices()
    assert slice_bench.access_device(devices, "wl2", "bl1") == ("x2", "xcol1_x2_q")
    assert slice_bench.access_device(devices, "wl2", "blb1") == ("x1", "xcol1_x2_qb")
    assert slice_bench.access_device(devices, "wl3", "bl1") == ("x0", "xcol1_x3_q")
    assert slice_bench.access_device(devices, "wl2", "bl0") == ("x4", "xcol0_x2_q")


def test_schematic_keeps_the_decks_names():
    devices = slice_bench.flatten(schematic_subckts(), "core")
    for name in ("access", "wake"):
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        assert slice_bench.REFERENCE.search(deck)
        assert slice_bench.resolve(deck, devices) == deck


def test_deck_drops_the_netlists_blocks():
    subckts = slice_bench.read_subckts(EXTRACTED)
    text = slice_bench.run_deck(DECK, Path("/h.spice"), Path("/n.spice"), subckts)
    lines = text.splitlines()
    assert lines[:3] == ["Weak cell", ".include /h.spice", ".include /n.spice"]
    assert f".include {ROOT / 'cells' / 'control.sp'}" in lines
    assert not any("core.sp" in line for line in lines)


def test_figures_of_a_good_log():
    log = ("t_access_ns = 3.52\n"
           "tq0_4               =  2.840346e-09 targ=  4.788963e-08 trig=  4.504928e-08\n"
           "miss at 55.0 ns, expected 0x55\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    deck = 'echo "t_access_ns = $&t_ns"\n'
    assert slice_bench.figures(log, deck) == [("t_access_ns", "3.52"),
                                              ("tq0_4", "2.840346e-09")]


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_cell_fails():
    devices = extracted_devices(EXTRACTED.replace("X2 xcol1_x2_q wl2 bl1", "X2 xcol1_x2_q wl9 bl1"))
    with pytest.raises(slice_bench.BenchError, match="0 access devices"):
        slice_bench.resolve(DECK, devices)


def test_two_matches_fail():
    doubled = EXTRACTED.replace(".ends", "X9 bl1 wl2 xcol1_x2_q vss sg13_lv_nmos w=0.15u\n.ends")
    with pytest.raises(slice_bench.BenchError, match="2 access devices"):
        slice_bench.access_device(extracted_devices(doubled), "wl2", "bl1")


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt core"),
    (EXTRACTED.replace(".ends core", ""), "has no .ends"),
    ("+ w=1u\n", "continuation"),
    (".subckt core a b\nxa a b inner\n.ends\n.subckt inner a\n.ends\n", "1 ports of inner"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(slice_bench.BenchError, match=message):
        extracted_devices(text)


@pytest.mark.parametrize("log, message", [
    ("Error: no such device or model name n.xmem.xcore0.xcol1.x2.xl.xax\n", "no such"),
    ("Warning : IC on non-existent node\nError: .ic syntax error.\n", "syntax error"),
    ("doAnalyses: TRAN:  Timestep too small\nt_access_ns = 3.5\n", "too small"),
    ("t_access_ns = nan\n", "no number for t_access_ns"),
])
def test_failed_run_fails(log, message):
    with pytest.raises(slice_bench.BenchError, match=message):
        slice_bench.figures(log, 'echo "t_access_ns = $&t_ns"\n')


def test_missing_environment_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(SCRIPT), "benches/access.sp"], env=env,
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
