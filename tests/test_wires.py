# =============================================================================
# test_wires.py  Known-answer tests of the wire report
# =============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wires.py"
SMALL = ROOT / "tests" / "cases" / "wires_small.spice"

_spec = importlib.util.spec_from_file_location("wires", SCRIPT)
wires = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wires)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def row(output, label):
    for line in output.splitlines():
        if line.startswith(label + " "):
            return line[len(label):].split()
    raise AssertionError(f"no row {label}")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_net_totals():
    coupling, _ = wires.read_wires(SMALL.read_text(), "core")
    sums = wires.totals(coupling)
    # bl0: 2 to blb0, 4 and 1 to vss, 0.5 to csel0; the other subckt is left out
    assert sums["bl0"] == pytest.approx(7.5e-15)
    assert sums["blb0"] == pytest.approx(3.25e-15)
    assert sums["vss"] == pytest.approx(6e-15)
    assert "a" not in sums


def test_report_rows():
    result = run(SMALL, "--group", "=bl0,blb0", "--group", "csel0:bl0,blb0",
                 "--group", "sae:xio_o0,xio_o1")
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "bl0") == ["7.500"]
    assert row(result.stdout, "bl0, blb0 wire") == ["7.500", "3.250", "56.7", "2.000"]
    assert row(result.stdout, "csel0 to bl0, blb0") == ["0.500", "0.250", "50.0"]
    assert row(result.stdout, "sae to xio_o0, xio_o1") == ["1.000", "0.400", "60.0"]


def test_balance_both_orders():
    result = run(SMALL, "--group", "csel0:blb0,bl0", "--group", "sae:xio_o1,xio_o0")
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "csel0 to blb0, bl0") == ["0.250", "0.500", "-50.0"]
    assert row(result.stdout, "sae to xio_o1, xio_o0") == ["0.400", "1.000", "-60.0"]
    assert wires.balance(3.0, 1.0) == pytest.approx(200 / 3)
    assert wires.balance(1.0, 3.0) == pytest.approx(-200 / 3)


def test_units():
    assert wires.farads("2.5f") == pytest.approx(2.5e-15)
    assert wires.farads("0.1p") == pytest.approx(1e-13)
    assert wires.farads("3e-16") == pytest.approx(3e-16)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "not found" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 blb0 vss 1e-15", "Cw2 blb0 1e-15", "two nets and a value"),
    ("Cw2 blb0 vss 1e-15", "Cw2 blb0 vss one", "not a capacitance"),
    ("Cw2 blb0 vss 1e-15", "Cw2 blb0 vss -1e-15", "negative"),
    (".subckt core", ".subckt slice", "no .subckt core"),
    (".ends core", "", "has no .ends"),
])
def test_garbled(tmp_path, old, new, message):
    path = tmp_path / "garbled.spice"
    path.write_text(SMALL.read_text().replace(old, new, 1))
    result = run(path, "--group", "=bl0,blb0")
    assert result.returncode != 0
    assert message in result.stderr


def test_no_wires(tmp_path):
    path = tmp_path / "bare.spice"
    text = "".join(line + "\n" for line in SMALL.read_text().splitlines()
                   if not line.startswith("Cw"))
    path.write_text(text)
    result = run(path, "--group", "=bl0,blb0")
    assert result.returncode != 0
    assert "no Cw lines" in result.stderr


def test_unknown_net_in_group():
    result = run(SMALL, "--group", "xio_tail:xio_x0,xio_x1")
    assert result.returncode != 0
    assert "no net xio_x0" in result.stderr


def test_default_groups_need_every_net():
    result = run(SMALL)
    assert result.returncode != 0
    assert "no net" in result.stderr


# -----------------------------------------------------------------------------
# Mirror image
# -----------------------------------------------------------------------------

def mirror_rows(output):
    return output.split("Mirror differences")[1].strip().splitlines()[1:]


def test_mirror_differences():
    result = run(SMALL, "--group", "=bl0,blb0")
    assert result.returncode == 0, result.stderr
    # bl0 has 5 fF to vss against 1 fF on blb0; bl0-blb0 and dl-dlb are their own images
    assert [row.split() for row in mirror_rows(result.stdout)] == [
        ["bl0-vss", "5.000", "blb0-vss", "1.000", "4.000"],
        ["sae-xio_o0", "1.000", "sae-xio_o1", "0.400", "0.600"],
        ["bl0-csel0", "0.500", "blb0-csel0", "0.250", "0.250"],
    ]


def test_mirror_differences_other_order(tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(SMALL.read_text().replace("sae xio_o0 1.0f", "sae xio_o0 4e-16")
                    .replace("xio_o1 sae 4e-16", "xio_o1 sae 1.0f"))
    result = run(path, "--group", "=bl0,blb0", "--mirror", "2")
    assert result.returncode == 0, result.stderr
    assert mirror_rows(result.stdout)[1].split() == [
        "sae-xio_o0", "0.400", "sae-xio_o1", "1.000", "-0.600"]
    assert len(mirror_rows(result.stdout)) == 2


def test_mirror_map_rules():
    nets = {"dl", "dlb", "xio_o0", "xio_o1", "xio_wh0_b", "xio_wh1_b", "bl0", "blb0", "sae"}
    image = wires.mirror_map(nets, wires.SWAPS)
    assert image["dl"] == "dlb" and image["dlb"] == "dl"
    assert image["xio_o1"] == "xio_o0" and image["xio_wh0_b"] == "xio_wh1_b"
    assert image["blb0"] == "bl0"
    assert "sae" not in image


def test_mirror_conflict():
    result = run(SMALL, "--group", "=bl0,blb0", "--swap", "xio_o0,dl")
    assert result.returncode != 0
    assert "pairs with both" in result.stderr


def test_mirror_missing_net():
    result = run(SMALL, "--group", "=bl0,blb0", "--swap", "sae,nothere")
    assert result.returncode != 0
    assert "no net nothere" in result.stderr
