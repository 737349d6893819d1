# =============================================================================
# test_butterfly.py  Known-answer tests of the butterfly extractor
# =============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "butterfly.py"

_spec = importlib.util.spec_from_file_location("butterfly", SCRIPT)
butterfly = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(butterfly)

VDD = 1.2
SWEEP = np.arange(0.0, VDD + 0.0005, 0.001)
EDGE = 0.001

# Each square side below is worked by hand for ideal steps. The 2 mV ramp of
# each step and the 1 mV sweep step leave well under 5 mV of error.
TOLERANCE = 0.005


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def step(threshold, high=VDD, low=0.0):
    """Inverter-like curve falling from high to low at the threshold."""
    ramp = np.clip((SWEEP - threshold + EDGE) / (2 * EDGE), 0, 1)
    return high - (high - low) * ramp


def write_table(path, columns):
    """wrdata layout: sweep and value pairs, one pair a vector."""
    table = np.column_stack([a for column in columns for a in (SWEEP, column)])
    np.savetxt(path, table, fmt="%.10e")


def sweep_file(path, q_sample, qb_sample, q_reference, qb_reference, wl):
    write_table(path, [q_sample, qb_sample, q_reference, qb_reference,
                       np.full_like(SWEEP, wl), np.full_like(SWEEP, VDD)])


FRACTION = {100: 1.0, 90: 0.9, 83: 2.5 / 3, 75: 0.75}


# -dWNM/dVth given to each lowered level by its shifted sweeps
SENSITIVITY = {90: 0.2, 83: 1.5, 75: 2.0}
VDSS = {90: 0.25, 83: 0.30, 75: 0.35}


def run_folder(folder, sensitivity=None):
    """Complete run folder with a known answer.

    The bl-side half is pulled to h = 0.1 V + lift, so both cells have
    WNM = VDD/2 - h = 0.5 V - lift and alpha = 1. The gate moved up by 20 mV
    lowers h by 20 mV times the level's sensitivity, and moved down raises
    it, so -dWNM/dVth is that sensitivity. vdss is flat, and the bl-side
    curve comes nearest the blb-side trip (0.6 V) at q = h.
    """
    sensitivity = sensitivity or SENSITIVITY
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sweep_file(folder / "read.dat", step(0.4), step(0.5), step(0.6), step(0.6), VDD)
    for level, fraction in FRACTION.items():
        wl = VDD * fraction
        held = 0.1 + (VDD - wl)
        curve = step(0.6, high=held)
        sweep_file(folder / f"write_{level}.dat", curve, step(0.6), curve, step(0.6), wl)
        if level == 100:
            continue
        for name, sign in (("up", -1), ("down", 1)):
            moved = step(0.6, high=held + sign * 0.02 * sensitivity[level])
            sweep_file(folder / f"write_{level}_{name}.dat", moved, step(0.6), curve,
                       step(0.6), wl)
        np.savetxt(folder / f"vdss_{level}.dat",
                   np.column_stack([SWEEP, np.full_like(SWEEP, VDSS[level])]), fmt="%.10e")
    return folder


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


# -----------------------------------------------------------------------------
# Read SNM
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("trip_q, trip_qb, expected", [
    (0.4, 0.5, 0.4),    # q = 1 lobe 0.4 V, q = 0 lobe 0.5 V
    (0.8, 0.6, 0.4),    # q = 1 lobe 0.6 V, q = 0 lobe 0.4 V
    (0.6, 0.6, 0.6),    # symmetric
])
def test_read_snm_takes_smaller_lobe(trip_q, trip_qb, expected):
    snm = butterfly.read_snm(SWEEP, step(trip_q), step(trip_qb))
    assert snm == pytest.approx(expected, abs=TOLERANCE)


def test_read_snm_of_straight_lines():
    # Slope -3 through (0.6, 0.6), clipped at 0.4 and 0.8 V. Each lobe holds
    # the square from (0, 0.8) to (0.4, 1.2) and no larger one.
    line = np.clip(0.6 - 3 * (SWEEP - 0.6), 0, VDD)
    assert butterfly.read_snm(SWEEP, line, line) == pytest.approx(0.4, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Write margin
# -----------------------------------------------------------------------------

def test_write_margin_of_parallel_lines():
    q = np.maximum(0.3 - SWEEP, 0)
    qb = np.maximum(0.9 - SWEEP, 0)
    assert butterfly.write_margin(SWEEP, q, qb) == pytest.approx(0.3, abs=TOLERANCE)


@pytest.mark.parametrize("held, expected", [
    (0.3, 0.3),      # written, gap of 0.3 V
    (0.5, 0.1),
    (0.8, -0.2),     # still bistable, q = 1 lobe of 0.2 V
    (1.0, -0.4),
])
def test_write_margin_sign_and_size(held, expected):
    wnm = butterfly.write_margin(SWEEP, step(0.6, high=held), step(0.6))
    assert wnm == pytest.approx(expected, abs=TOLERANCE)


def test_write_margin_of_read_butterfly_is_negative():
    # An undisturbed cell keeps both states, so writing has not happened
    wnm = butterfly.write_margin(SWEEP, step(0.6), step(0.6))
    assert wnm == pytest.approx(-0.6, abs=TOLERANCE)


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def test_trip_point():
    assert butterfly.trip_point(SWEEP, step(0.45)) == pytest.approx(0.45, abs=0.002)


def test_sensitivity_sign():
    # gate up writes more easily, so a tracking cell has a positive figure
    assert butterfly.sensitivity(0.32, 0.28) == pytest.approx(1.0)
    assert butterfly.sensitivity(0.28, 0.32) == pytest.approx(-1.0)


def test_saturation_at_trip_takes_nearest_point():
    q = np.linspace(1.0, 0.0, 11)
    vdss = np.linspace(0.2, 0.4, 11)
    saturation, margin = butterfly.saturation_at_trip(np.arange(11), q, vdss, 0.62)
    assert saturation == pytest.approx(0.28)
    assert margin == pytest.approx(0.6 - 0.28)


@pytest.mark.parametrize("wnm, expected", [
    ((0.30, 0.20, 0.05), 0.30 - 0.32),     # bent down at the highest level
    ((0.34, 0.20, 0.05), 0.34 - 0.32),     # bent up
    ((0.32, 0.20, 0.05), 0.0),             # straight
])
def test_bend(wnm, expected):
    assert butterfly.bend((0.12, 0.2, 0.3), wnm) == pytest.approx(expected)


def test_alpha_is_positive_for_falling_margin():
    lift = np.array([0.12, 0.2, 0.3])
    assert butterfly.fit_alpha(lift, 0.5 - 1.5 * lift) == pytest.approx(1.5)


# -----------------------------------------------------------------------------
# Whole run folder
# -----------------------------------------------------------------------------

def test_folder_figures(tmp_path):
    result = run_script(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["rsnm_mv"] == pytest.approx(400, abs=5)
    assert values["wnm_100_mv"] == pytest.approx(500, abs=5)
    assert values["wnm_75_mv"] == pytest.approx(500 - 300, abs=5)
    assert values["alpha"] == pytest.approx(1.0, abs=0.02)
    assert values["bend_mv"] == pytest.approx(0, abs=3)

    for level, expected in SENSITIVITY.items():
        assert values[f"sens_{level}_vv"] == pytest.approx(expected, abs=0.15)
        assert values[f"vdss_{level}_mv"] == pytest.approx(1e3 * VDSS[level], abs=1)
        held = 0.1 + VDD * (1 - FRACTION[level])
        assert values[f"vsat_{level}_mv"] == pytest.approx(1e3 * (held - VDSS[level]), abs=3)

    assert values["awnm_75_mv"] == pytest.approx(500, abs=8)
    assert values["awnm_83_mv"] == pytest.approx(500, abs=8)
    assert "awnm_90_mv" not in values
    assert "awnm_90_mv not given" in result.stdout
    assert [values[f"tracks_{level}"] for level in (90, 83, 75)] == [0, 1, 1]


def test_swapped_shifts_withhold_awnm(tmp_path):
    # Up and down exchanged turn every sensitivity negative
    folder = run_folder(tmp_path)
    for level in butterfly.LOWERED:
        up, down = folder / f"write_{level}_up.dat", folder / f"write_{level}_down.dat"
        text = up.read_text()
        up.write_text(down.read_text())
        down.write_text(text)
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for level in butterfly.LOWERED:
        assert values[f"sens_{level}_vv"] < 0
        assert f"awnm_{level}_mv" not in values


def test_threshold_of_tracking_in_both_orders(tmp_path):
    result = run_script(run_folder(tmp_path, {90: 0.55, 83: 0.45, 75: 0.55}))
    values = figures(result.stdout)
    assert "awnm_90_mv" in values and "awnm_75_mv" in values
    assert "awnm_83_mv" not in values
    assert [values[f"tracks_{level}"] for level in (90, 83, 75)] == [1, 0, 1]
    result = run_script(run_folder(tmp_path, {90: 0.45, 83: 0.55, 75: 0.45}))
    values = figures(result.stdout)
    assert "awnm_83_mv" in values
    assert "awnm_90_mv" not in values and "awnm_75_mv" not in values


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(folder / "write_83.dat")
    result = run_script(folder)
    assert result.returncode != 0
    assert "write_83.dat" in result.stderr
    with pytest.raises(butterfly.InputError):
        butterfly.analyse(str(folder))


def test_garbled_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "read.dat").write_text("Error: no such vector v(q_s)\n" * 20)
    assert run_script(folder).returncode != 0


def test_truncated_columns_fail(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "write_75.dat").read_text().splitlines()
    (folder / "write_75.dat").write_text("\n".join(" ".join(line.split()[:8]) for line in text))
    assert run_script(folder).returncode != 0


def test_nan_fails(tmp_path):
    folder = run_folder(tmp_path)
    table = np.loadtxt(folder / "write_90.dat")
    table[50, 1] = math.nan
    np.savetxt(folder / "write_90.dat", table)
    assert run_script(folder).returncode != 0


def test_empty_folder_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_missing_shifted_sweep_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(folder / "write_90_down.dat")
    result = run_script(folder)
    assert result.returncode != 0
    assert "write_90_down.dat" in result.stderr


def test_short_vdss_fails(tmp_path):
    folder = run_folder(tmp_path)
    lines = (folder / "vdss_83.dat").read_text().splitlines()
    (folder / "vdss_83.dat").write_text("\n".join(lines[:-40]) + "\n")
    assert run_script(folder).returncode != 0
