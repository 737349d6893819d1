# =============================================================================
# test_layout_rules.py  Known-answer tests of the layout rule checks
# =============================================================================

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "layout_rules.py"

# Layer numbers typed from the PDK's layer table, not taken from the script
ACTIV     = (1, 0)
PSD       = (14, 0)
NSD       = (7, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_gds(path, shapes, top="TOP"):
    """Write rectangles (layer, x1, y1, x2, y2 in um) into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout.splitlines(), result.stderr


def violations(lines, rule):
    return [line for line in lines if line.startswith(rule + " ")]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (NSD, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1,
                                      x2 + 0.1, y2 + 0.1)]


def pair(layer, width, space, run_length, other_width=None):
    """Two parallel lines, the first one wide, side by side in x."""
    other_width = width if other_width is None else other_width
    return [(layer, 0, 0, width, run_length),
            (layer, width + space, 0, width + space + other_width,
             run_length)]


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

# N+ area 1 um square, its far edge 19 or 21 um from the tie
@pytest.mark.parametrize("reach, code", [(19.0, 0), (21.0, 1)])
def test_tie_reach(tmp_path, reach, code):
    shapes = tie(0, 0, 1, 1) + nplus(reach, 0, reach + 1, 1)
    status, lines, _ = run(write_gds(tmp_path / "lu.gds", shapes))
    assert status == code
    found = violations(lines, "LU.b")
    if code == 0:
        assert found == []
        assert lines[-1] == "layout_rules: 0 violations"
    else:
        assert len(found) == 1
        assert "N+ area 21.00 um from the nearest substrate tie" in found[0]
        assert lines[-1] == "layout_rules: 1 violations"


def test_tie_reach_is_euclidean(tmp_path):
    # 15 um across and 15 um up is 21.2 um away
    shapes = tie(0, 0, 1, 1) + nplus(15, 15, 16, 16)
    status, lines, _ = run(write_gds(tmp_path / "diagonal.gds", shapes))
    assert status == 1
    found = violations(lines, "LU.b")
    assert len(found) == 1
    assert "N+ area 21.21 um" in found[0]


def test_nplus_in_nwell(tmp_path):
    shapes = (tie(0, 0, 1, 1) + nplus(100, 0, 101, 1)
              + [(NWELL, 98, -2, 103, 3)])
    status, lines, _ = run(write_gds(tmp_path / "ntap.gds", shapes))
    assert status == 0, lines
    assert lines == ["layout_rules: 0 violations"]


def test_tie_inside_nwell_does_not_count(tmp_path):
    shapes = (tie(0, 0, 1, 1) + nplus(5, 0, 6, 1)
              + [(NWELL, -2, -2, 3, 3), (METAL1, 0, 10, 1, 11)])
    status, lines, _ = run(write_gds(tmp_path / "pfet.gds", shapes))
    assert status == 1
    assert len(violations(lines, "LU.b")) == 1
    assert "no substrate tie" in lines[0]


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("space, code", [(0.23, 0), (0.21, 1)])
def test_metal1_wide(tmp_path, space, code):
    shapes = pair(METAL1, 0.5, space, 5.0, other_width=0.16)
    status, lines, _ = run(write_gds(tmp_path / "m1.gds", shapes))
    assert status == code, lines
    if code:
        assert lines == ["M1.wide space 0.21 um < 0.22 um at 0.605,2.500",
                         "layout_rules: 1 violations"]


def test_metal1_narrow(tmp_path):
    shapes = pair(METAL1, 0.3, 0.18, 20.0)
    status, lines, _ = run(write_gds(tmp_path / "narrow.gds", shapes))
    assert status == 0, lines


def test_metal1_short_run(tmp_path):
    shapes = [(METAL1, 0, 0, 0.5, 5.0), (METAL1, 0.7, 0, 0.9, 1.0)]
    status, lines, _ = run(write_gds(tmp_path / "short.gds", shapes))
    assert status == 0, lines


@pytest.mark.parametrize("layer, name",
                         [(METAL2, "M2"), (METAL3, "M3"),
                          (METAL4, "M4"), (METAL5, "M5")])
@pytest.mark.parametrize("space, code", [(0.25, 0), (0.23, 1)])
def test_upper_metal_wide(tmp_path, layer, name, space, code):
    shapes = pair(layer, 0.4, space, 5.0)
    status, lines, _ = run(write_gds(tmp_path / "mn.gds", shapes))
    assert status == code, lines
    if code:
        found = violations(lines, f"{name}.wide")
        assert found == [f"{name}.wide space 0.23 um < 0.24 um "
                         "at 0.515,2.500"]


def test_topmetal1_not_checked(tmp_path):
    shapes = pair(TOPMETAL1, 0.5, 0.21, 5.0) + [(METAL1, 0, 20, 0.2, 21)]
    status, lines, _ = run(write_gds(tmp_path / "tm1.gds", shapes))
    assert status == 0, lines


@pytest.mark.parametrize("layer, name", [(METAL1, "M1"), (METAL5, "M5")])
@pytest.mark.parametrize("space, code", [(0.61, 0), (0.59, 1)])
def test_very_wide(tmp_path, layer, name, space, code):
    shapes = pair(layer, 12.0, space, 20.0)
    status, lines, _ = run(write_gds(tmp_path / "w10.gds", shapes))
    assert status == code, lines
    if code:
        assert violations(lines, f"{name}.wide10") == [
            f"{name}.wide10 space 0.59 um < 0.60 um at 12.295,10.000"]
        assert violations(lines, f"{name}.wide") == []


def test_very_wide_short_run(tmp_path):
    shapes = pair(METAL1, 12.0, 0.59, 9.0)
    status, lines, _ = run(write_gds(tmp_path / "w10short.gds", shapes))
    assert status == 0, lines


@pytest.mark.parametrize("space, run_length, code",
                         [(5.1, 60.0, 0), (4.9, 60.0, 1), (4.9, 40.0, 0)])
def test_topmetal2(tmp_path, space, run_length, code):
    shapes = pair(TOPMETAL2, 6.0, space, run_length)
    status, lines, _ = run(write_gds(tmp_path / "tm2.gds", shapes))
    assert status == code, lines
    if code:
        assert lines == ["TM2.wide space 4.90 um < 5.00 um at 8.450,30.000",
                         "layout_rules: 1 violations"]


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    status, lines, error = run(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in error
    assert lines == []


def test_garbled_file(tmp_path):
    noise = random.Random(1729).randbytes(4096)
    path = tmp_path / "garbled.gds"
    path.write_bytes(noise)
    status, lines, error = run(path)
    assert status == 2
    assert "not a readable layout" in error


def test_empty_layout(tmp_path):
    status, _, error = run(write_gds(tmp_path / "empty.gds", []))
    assert status == 2
    assert "no shapes" in error


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("LEFT", "RIGHT"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 5000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert run(path)[0] == 2
    assert run(path, "--top", "LEFT")[0] == 0
    assert run(path, "--top", "MIDDLE")[0] == 2


def test_hierarchy_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    line = layout.create_cell("LINE")
    line.shapes(layout.layer(*METAL2)).insert(db.Box(0, 0, 400, 5000))
    for x in (0, 630):
        top.insert(db.CellInstArray(line.cell_index(),
                                    db.Trans(db.Point(x, 0))))
    path = tmp_path / "hier.gds"
    layout.write(str(path))
    status, lines, _ = run(path)
    assert status == 1
    assert lines[0].startswith("M2.wide space 0.23 um")
