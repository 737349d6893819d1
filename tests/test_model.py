# =============================================================================
# test_model.py  Known-answer tests of the margin model
# =============================================================================

import importlib.util
import math
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import margins                                  # noqa: E402
import model_bench                                         # noqa: E402

_spec = importlib.util.spec_from_file_location("test_butterfly_curves",
                                               ROOT / "tests" / "test_butterfly.py")
curves = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(curves)

VDD = curves.VDD
WL = {level: VDD * fraction for level, fraction in margins.LEVEL_FRACTION.items()}


def written_curves(wl):
    """Write curves whose input at a fixed output moves linearly with WL.

    The bl-side half falls from VDD with its input moved by 1.18 V per volt
    of word line, so at 90 % its top lies well below VDD and the smallest
    square sits at the end of its curve. The blb-side half moves by 0.3 V/V
    the other way.
    """
    sweep = curves.SWEEP
    q = VDD / (1 + np.exp((sweep + 1.18 * wl - 1.223) / 0.1))
    qb = VDD / (1 + np.exp((sweep - 0.3 * wl - 0.3) / 0.05))
    return q, qb


def model_of(curve_family, levels=(83, 75)):
    near, far = (margins.write_curves(WL[level], curves.SWEEP, *curve_family(WL[level]))
                 for level in levels)
    return margins.build_model(near, far, curves.butterfly.write_margin)


def extracted(wl):
    return curves.butterfly.write_margin(curves.SWEEP, *written_curves(wl))


# -----------------------------------------------------------------------------
# Line and AWNM
# -----------------------------------------------------------------------------

def test_alpha_of_a_known_slope_in_both_orders():
    assert margins.fit_alpha(0.9, 0.30, 0.75, 0.12) == pytest.approx(1.2)
    assert margins.fit_alpha(0.75, 0.12, 0.9, 0.30) == pytest.approx(1.2)


def test_straight_wnm_gives_zero_bend():
    wnm = {level: 0.05 + 1.5 * (WL[level] - WL[75]) for level in WL}
    line = margins.fit_line(WL, wnm)
    assert line.alpha == pytest.approx(1.5)
    assert margins.bend(line, WL[90], wnm[90]) == pytest.approx(0, abs=1e-12)
    assert margins.bend(line, WL[90], wnm[90] - 0.02) == pytest.approx(-0.02)


def test_awnm_adds_alpha_times_the_lift():
    assert margins.awnm(0.10, 1.5, 1.2, 0.9) == pytest.approx(0.10 + 1.5 * 0.3)


def test_saturation_limit_in_both_orders():
    # headroom 0.2 V at 75 %, 0.1 V at 83 %, so zero at 0.75 + 2 x 0.0833 of VDD
    low = margins.TripPoint(wl=WL[75], vds=0.5, vdss=0.3)
    high = margins.TripPoint(wl=WL[83], vds=0.4, vdss=0.3)
    expected = WL[75] + 2 * (WL[83] - WL[75])
    assert margins.saturation_limit(low, high) == pytest.approx(expected)
    assert margins.saturation_limit(high, low) == pytest.approx(expected)


def test_saturated_at_every_level_has_no_limit():
    saturated = [margins.TripPoint(wl=WL[level], vds=0.6, vdss=0.2) for level in (83, 75)]
    assert margins.saturation_limit(*saturated) == math.inf


# -----------------------------------------------------------------------------
# WNM from the carried write curves
# -----------------------------------------------------------------------------

def test_input_for_output_of_a_line():
    sweep = np.linspace(0, 1, 101)
    levels = np.array([0.2, 0.5, 0.9])
    assert margins.input_for_output(sweep, 1 - sweep, levels) == pytest.approx(1 - levels)


def test_parallel_lines_carried_to_a_known_margin():
    # bl-side q = h - input with h = 0.5 V at 75 % and 0.4 V at 83 %, so
    # h = 0.32 V at 90 %; against qb = 0.9 V - input, WNM = (0.9 - h) / 2.
    def lines(wl):
        h = 0.5 - (wl - WL[75])
        return np.maximum(h - curves.SWEEP, 0), np.maximum(0.9 - curves.SWEEP, 0)

    model = model_of(lines)
    assert model.wnm(WL[90]) == pytest.approx(0.29, abs=0.002)


def test_model_meets_the_curves_at_the_upper_fit_level():
    model = model_of(written_curves)
    assert model.wnm(WL[83]) == pytest.approx(extracted(WL[83]), abs=5e-4)


@pytest.mark.parametrize("levels", [(83, 75), (75, 83)])
def test_carried_curves_give_the_margin_above_the_line(levels):
    model = model_of(written_curves, levels)
    line = extracted(WL[83]) + (extracted(WL[83]) - extracted(WL[75])) * (
        (WL[90] - WL[83]) / (WL[83] - WL[75]))
    assert model.wnm(WL[90]) == pytest.approx(extracted(WL[90]), abs=0.001)
    assert extracted(WL[90]) - line > 0.05


def test_below_the_upper_fit_level_fails():
    with pytest.raises(margins.ModelError):
        model_of(written_curves).wnm(WL[75])


def test_fit_levels_on_different_sweeps_fail():
    near = margins.write_curves(WL[83], curves.SWEEP, *written_curves(WL[83]))
    far = margins.write_curves(WL[75], curves.SWEEP + 0.0005, *written_curves(WL[75]))
    with pytest.raises(margins.ModelError):
        margins.build_model(near, far, curves.butterfly.write_margin)


def test_curves_with_no_shared_output_fail():
    low = np.full_like(curves.SWEEP, 0.1)
    near = margins.write_curves(WL[83], curves.SWEEP, low, low)
    far = margins.write_curves(WL[75], curves.SWEEP, low + 0.5, low + 0.5)
    with pytest.raises(margins.ModelError):
        margins.build_model(near, far, curves.butterfly.write_margin).wnm(WL[90])


@pytest.mark.parametrize("broken", ["nan", "short", "reversed"])
def test_garbled_curves_fail(broken):
    q, qb = written_curves(WL[83])
    sweep = curves.SWEEP
    if broken == "nan":
        q = q.copy()
        q[10] = np.nan
    elif broken == "short":
        q = q[:-1]
    else:
        sweep = sweep[::-1]
    with pytest.raises(margins.ModelError):
        margins.write_curves(WL[83], sweep, q, qb)


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("mu, sigma", [(0.36, 0.036), (0.30, 0.050)])
def test_normal_set_gives_its_ratio_within_the_bound(mu, sigma):
    draw = random.Random(7)
    values = [draw.gauss(mu, sigma) for _ in range(300)]
    fit = margins.fit_normal(values)
    k = mu / sigma
    assert fit.ratio_bound(z=1.645) <= k
    assert k <= fit.ratio + (fit.ratio - fit.ratio_bound(z=3.0))
    assert fit.mu == pytest.approx(mu, abs=3 * sigma / math.sqrt(300))


def test_bound_narrows_with_the_sample_count():
    few = margins.Margin(mu=0.3, sigma=0.05, count=20)
    many = margins.Margin(mu=0.3, sigma=0.05, count=300)
    assert few.ratio_bound() < many.ratio_bound() < many.ratio


def test_failure_probability_known_values():
    six = margins.Margin(mu=0.3, sigma=0.05, count=100)
    assert six.p_fail_direction() == pytest.approx(9.8659e-10, rel=1e-3)
    assert six.p_fail_cell() == pytest.approx(2 * 9.8659e-10, rel=1e-3)
    assert margins.phi(-3) == pytest.approx(1.3499e-3, rel=1e-3)
    assert margins.normal_quantile(0.975) == pytest.approx(1.95996, abs=1e-4)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_missing_level_fails():
    with pytest.raises(margins.ModelError):
        margins.fit_line({83: 0.8}, {83: 0.1})


@pytest.mark.parametrize("value", ["abc", float("nan"), None])
def test_garbled_value_fails(value):
    with pytest.raises(margins.ModelError):
        margins.fit_alpha(0.9, value, 0.75, 0.1)


def test_too_few_samples_fail():
    with pytest.raises(margins.ModelError):
        margins.fit_normal([0.3, 0.31])


# -----------------------------------------------------------------------------
# Bench on a folder with a known answer
# -----------------------------------------------------------------------------

def model_folder(folder, moved_90=0.0):
    """Both cells on the carried family at every level.

    The sample's curves at 90 % are those of a word line moved_90 higher,
    so the model's AWNM there less the transistors' is the WNM at 90 % less
    the WNM at 90 % plus moved_90.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for level, wl in WL.items():
        reference = written_curves(wl)
        sample = written_curves(wl + (moved_90 if level == 90 else 0.0))
        curves.sweep_file(folder / f"write_{level}.dat", *sample, *reference, wl)
        curves.write_table(folder / f"vdss_{level}.dat", [np.full_like(curves.SWEEP, 0.05)])


@pytest.mark.parametrize("moved_90", [0.0, 0.02, -0.02])
def test_bench_reports_the_miss_with_its_sign(tmp_path, moved_90):
    model_folder(tmp_path, moved_90)
    figures, _ = model_bench.compare(str(tmp_path))
    alpha = (extracted(WL[83]) - extracted(WL[75])) / (WL[83] - WL[75])
    expected = 1e3 * (extracted(WL[90]) - extracted(WL[90] + moved_90))
    assert figures["alpha"] == pytest.approx(alpha, rel=1e-3)
    assert figures["awnm_error_mv"] == pytest.approx(expected, abs=1.0)
    assert abs(expected) > 20 or moved_90 == 0


def test_bench_fails_on_a_missing_sweep(tmp_path):
    model_folder(tmp_path)
    (tmp_path / "write_90.dat").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.compare(str(tmp_path))


def test_bench_fails_on_a_garbled_sweep(tmp_path):
    model_folder(tmp_path)
    (tmp_path / "vdss_83.dat").write_text("0.0 0.05\n0.001 nonsense\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.compare(str(tmp_path))


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


# -----------------------------------------------------------------------------
# Access time
# -----------------------------------------------------------------------------

from model import access                                   # noqa: E402


def test_access_is_the_sum_of_its_stages():
    stages = access.stages_from_times(10e-9, 11.25e-9, 12.3e-9, 12.8e-9)
    assert stages.t_wl_ns == pytest.approx(1.25)
    assert stages.t_sae_ns == pytest.approx(1.05)
    assert stages.t_sense_ns == pytest.approx(0.5)
    assert stages.t_access_ns == pytest.approx(2.8)


def test_split_at_sae_is_rate_times_interval_up_to_the_supply():
    stages = access.Stages(1.0, 0.5, 0.4, discharge_mv_per_ns=600)
    assert stages.split_at_sae_mv(1080) == pytest.approx(300)
    assert access.Stages(1.0, 2.0, 0.4, 600).split_at_sae_mv(1080) == pytest.approx(1080)


def test_times_out_of_order_fail():
    with pytest.raises(margins.ModelError):
        access.stages_from_times(10e-9, 12.3e-9, 11.25e-9, 12.8e-9)


def test_garbled_stage_fails():
    with pytest.raises(margins.ModelError):
        access.Stages("x", 0.5, 0.4)
