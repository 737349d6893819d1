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


def threshold_file(path, vth):
    """Subthreshold slope of 50 mV/e through the threshold current at vth."""
    vgs = np.arange(0.0, VDD + 0.001, 0.002)
    current = -butterfly.VTH_CURRENT_A * np.exp((vgs - vth) / 0.05)
    np.savetxt(path, np.column_stack([vgs, current]), fmt="%.10e")


FRACTION = {100: 1.0, 90: 0.9, 83: 2.5 / 3, 75: 0.75}


def run_folder(folder, vth=0.4):
    """Complete run folder with a known answer.

    The bl-side half is pulled to h = 0.1 V + lift, so both cells have
    WNM = VDD/2 - h = 0.5 V - lift and alpha = 1. The blb-side half trips at
    VDD/2, so the saturation margin is 0.6 V + vth - VWL.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sweep_file(folder / "read.dat", step(0.4), step(0.5), step(0.6), step(0.6), VDD)
    for level, fraction in FRACTION.items():
        wl = VDD * fraction
        held = 0.1 + (VDD - wl)
        curve = step(0.6, high=held)
        sweep_file(folder / f"write_{level}.dat", curve, step(0.6), curve, step(0.6), wl)
    threshold_file(folder / "vth_access.dat", vth)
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


def test_threshold():
    vgs = np.arange(0.0, 1.2, 0.002)
    current = -butterfly.VTH_CURRENT_A * np.exp((vgs - 0.37) / 0.05)
    assert butterfly.threshold(vgs, current) == pytest.approx(0.37, abs=1e-4)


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

    # Margin 0.6 + 0.4 - VWL is -80 mV at 90 % and +100 mV at 75 %
    assert values["satm_90_mv"] == pytest.approx(-80, abs=5)
    assert values["satm_75_mv"] == pytest.approx(100, abs=5)
    assert values["awnm_75_mv"] == pytest.approx(500, abs=8)
    assert "awnm_90_mv" not in values
    assert "awnm_90_mv not given" in result.stdout


def test_linear_levels_withhold_awnm(tmp_path):
    # A low threshold puts every lowered level in the linear region
    result = run_script(run_folder(tmp_path, vth=0.2))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for level in butterfly.LOWERED:
        assert values[f"satm_{level}_mv"] < 0
        assert f"awnm_{level}_mv" not in values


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
