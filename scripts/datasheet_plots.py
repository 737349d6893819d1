#!/usr/bin/env python3
# =============================================================================
# datasheet_plots.py  Datasheet curves and margin statistics from runs
# =============================================================================
"""Draws the datasheet's plots and prints its margin statistics.

--spec is the spec folder of a whole sign-off run (build/signoff/raglan/spec)
and gives the butterflies and AWNM samples. --loop is the spec folder of a
run of the loop bench, which writes its curves.
"""

import argparse
import glob
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import butterfly                  # noqa: E402
import model_bench                # noqa: E402
from model import access          # noqa: E402
from model import margins         # noqa: E402

LEVELS = butterfly.LEVELS
LOWERED = butterfly.LOWERED
FIGURE = {"figsize": (5.0, 3.6), "dpi": 110}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+))?")


class RunError(Exception):
    """A run folder is missing or incomplete."""


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def figures_of(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: missing")
    values = {}
    with open(path) as log:
        for line in log:
            match = FIGURE_LINE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if not values:
        raise RunError(f"{path}: no figures")
    return values


def measures_of(path):
    """ngspice measures: name to (value, targ, trig), the last two or None."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: missing")
    values = {}
    with open(path) as log:
        for line in log:
            match = MEASURE_LINE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = tuple(
                        float(group) if group is not None else None
                        for group in match.groups()[1:])
                except ValueError:
                    continue
    return values


def access_from_stages(spec, row_corner="slow", access_where="slow_temp_-40"):
    """Access model from the row path's stages and the access bench's sense stage.

    The rowpath bench gives CLK to WL and WL to SAE, the access bench CLK to
    SAE and to each Q, in its reads of cycles 4 and 5.
    """
    row = measures_of(os.path.join(spec, "rowpath", row_corner, "run.log"))
    read = measures_of(os.path.join(spec, "access", access_where, "run.log"))
    try:
        t_wl, t_sae = row["t_wl_ns"][0], row["sae_margin_ns"][0]
        sense = []
        for cycle in (4, 5):
            t_sense_sae = read[f"tsae_c{cycle}"][0]
            sense += [read[f"tq{bit}_{cycle}"][1] - t_sense_sae for bit in range(8)]
        measured = read["t_access_ns"][0]
    except (KeyError, TypeError) as error:
        raise RunError(f"access stages: {error} not found") from error
    stages = access.Stages(t_wl_ns=t_wl, t_sae_ns=t_sae, t_sense_ns=1e9 * max(sense))
    return stages, measured


def samples(spec, bench, where):
    folders = sorted(glob.glob(os.path.join(spec, bench, f"{where}_sample_*")),
                     key=lambda f: int(f.rsplit("_", 1)[1]))
    if not folders:
        raise RunError(f"{spec}/{bench}: no samples at {where}")
    return folders


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_butterflies(spec, where, out):
    folder = os.path.join(spec, "butterfly", where)
    read = butterfly.load_sweep(os.path.join(folder, "read.dat"))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.8), dpi=110)

    left.plot(read["sweep"], read["q_reference"], color="C0")
    left.plot(read["qb_reference"], read["sweep"], color="C0")
    left.set_title("Read, VWL = VDD")

    for index, level in enumerate(LEVELS):
        sweep = butterfly.load_sweep(os.path.join(folder, f"write_{level}.dat"))
        right.plot(sweep["sweep"], sweep["q_reference"], color=f"C{index}", label=f"{level} %")
        right.plot(sweep["qb_reference"], sweep["sweep"], color=f"C{index}")
    right.set_title("Write 0 into q")
    right.legend(fontsize=8, loc="upper right")

    for axis in (left, right):
        axis.set_xlabel("q (V)")
        axis.set_ylabel("qb (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    figure.suptitle(f"Reference cell, {where.replace('_temp_', ' ')} C", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_wnm_levels(spec, where, out, count=12):
    """WNM against level for samples, with the model fitted at 83 and 75 %
    drawn from 83 % up."""
    figure, axis = plt.subplots(**FIGURE)
    errors = []
    for index, folder in enumerate(samples(spec, "butterfly", where)[:count]):
        cell = model_bench.read_cell(folder, trip_levels=margins.FIT_LEVELS)
        wl, wnm, vdd = cell["wl"], cell["wnm"], cell["vdd"]
        _, model = model_bench.fit_model(cell)
        grid = [wl[83] + (vdd - wl[83]) * i / 40 for i in range(41)]
        fraction = [100 * v / vdd for v in grid]
        axis.plot([100 * wl[level] / vdd for level in LEVELS],
                  [1e3 * wnm[level] for level in LEVELS], "o", color="C0", markersize=3,
                  label="transistors" if index == 0 else None)
        axis.plot(fraction, [1e3 * model.wnm(v) for v in grid], color="C1", linewidth=0.8,
                  label="model, fitted at 83 and 75 %" if index == 0 else None)
        errors.append(model.wnm(wl[90]) - wnm[90])
    axis.set_xlabel("VWL (% of VDD)")
    axis.set_ylabel("WNM (mV)")
    axis.set_title(f"WNM against word-line level, {where.replace('_temp_', ' ')} C",
                   fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return errors


def plot_awnm_probability(spec, where, out):
    values = {level: [] for level in LOWERED}
    for folder in samples(spec, "butterfly", where):
        figures = figures_of(os.path.join(folder, "post.log"))
        for level in LOWERED:
            if f"awnm_{level}_mv" in figures:
                values[level].append(figures[f"awnm_{level}_mv"])
    figure, axis = plt.subplots(**FIGURE)
    fits = {}
    for index, level in enumerate(LOWERED):
        data = sorted(values[level])
        fits[level] = margins.fit_normal(data)
        quantiles = [margins.normal_quantile((i + 0.5) / len(data)) for i in range(len(data))]
        axis.plot(data, quantiles, ".", color=f"C{index}", markersize=4,
                  label=f"{level} %, mu/sigma {fits[level].ratio:.1f}")
        fit = fits[level]
        axis.plot([0, fit.mu + 3 * fit.sigma], [-fit.ratio, 3], color=f"C{index}",
                  linewidth=0.7)
    axis.axvline(0, color="k", linewidth=0.6)
    axis.set_xlim(left=0)
    axis.set_xlabel("AWNM (mV)")
    axis.set_ylabel("Normal quantile (sigma)")
    axis.set_title(f"AWNM, {len(data)} samples, {where.replace('_temp_', ' ')} C",
                   fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return values, fits


def plot_loop(loop_spec, corner, out):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.6), dpi=110)
    for index, level in enumerate(LOWERED):
        path = os.path.join(loop_spec, "loop", f"{corner}_iload_0_level_{level}", "loop_gain.dat")
        data = butterfly.load_table(path, 4)
        gain.semilogx(data[:, 0], data[:, 1], color=f"C{index}", label=f"{level} %")
        phase.semilogx(data[:, 0], data[:, 3], color=f"C{index}")
    gain.axhline(0, color="k", linewidth=0.6)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    gain.set_title(f"Level generator loop, {corner}, no load current", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", required=True, help="spec folder of a whole run")
    parser.add_argument("--loop", required=True, help="spec folder of a loop bench run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    try:
        plot_butterflies(args.spec, "slow_temp_-40", os.path.join(args.out, "butterflies.png"))
        errors = plot_wnm_levels(args.spec, "slow_temp_-40",
                                 os.path.join(args.out, "wnm_levels.png"))
        plot_loop(args.loop, "typical", os.path.join(args.out, "loop_gain.png"))
        stages, measured = access_from_stages(args.spec)
        print(f"access model at slow -40 C: t_wl {stages.t_wl_ns:.3f} + t_sae "
              f"{stages.t_sae_ns:.3f} + t_sense {stages.t_sense_ns:.3f} = "
              f"{stages.t_access_ns:.3f} ns, access bench {measured:.3f} ns")
        print(f"wnm model at 90 % less transistors, {len(errors)} samples at slow -40 C: "
              f"mean {1e3 * sum(errors) / len(errors):.1f} mV")
        for where in ("slow_temp_-40", "slow_temp_85"):
            name = "awnm_probability.png" if where == "slow_temp_-40" else None
            out = os.path.join(args.out, name) if name else os.devnull
            values, fits = plot_awnm_probability(args.spec, where, out)
            for level in LOWERED:
                fit = fits[level]
                print(f"{where} {level} %: n {fit.count}, mu {fit.mu:.1f} mV, "
                      f"sigma {fit.sigma:.1f} mV, mu/sigma {fit.ratio:.2f}, "
                      f"95 % bound {fit.ratio_bound():.2f}, "
                      f"P_WF cell {fit.p_fail_cell():.2e} (bound {fit.p_fail_cell_bound():.2e})")
    except (RunError, butterfly.InputError, model_bench.BenchError, margins.ModelError,
            OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
