#!/usr/bin/env python3
# =============================================================================
# model_bench.py  Margin model against the transistors, one run
# =============================================================================
"""Simulate one cell at the run's corner and sample, fit the model at the 83
and 75 % levels and compare its AWNM at 90 % with the transistors'.

The bench is called by signoff with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set, or by hand with the same three variables.
"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import butterfly                      # noqa: E402
from command_env import signoff_environment  # noqa: E402
from model import margins             # noqa: E402

DECK_BODY = os.path.join(ROOT, "benches", "model_cell.sp")
LEVELS = butterfly.LEVELS
NGSPICE_LIMIT_S = 600


class BenchError(Exception):
    """The bench could not run or its output could not be read."""


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def simulate(folder, header, netlist):
    """Write the deck and run ngspice in the run folder."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    spiceinit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise BenchError(f"{spiceinit} not found")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))

    with open(DECK_BODY) as source:
        body = source.read()
    deck = os.path.join(folder, "model.sp")
    with open(deck, "w") as target:
        target.write("Raglan-Wordline margin model, cell sweeps\n")
        target.write(f".include {os.path.abspath(header)}\n")
        target.write(f".include {os.path.abspath(netlist)}\n")
        target.write(body)

    for level in LEVELS:
        for stem in ("write", "vdss"):
            path = os.path.join(folder, f"{stem}_{level}.dat")
            if os.path.exists(path):
                os.remove(path)

    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "model.sp", "-o", "model.log"], cwd=folder,
                                env=env, timeout=NGSPICE_LIMIT_S,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice: {error}") from error
    with open(os.path.join(folder, "model.log"), errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "no such" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")


# -----------------------------------------------------------------------------
# Model against the transistors
# -----------------------------------------------------------------------------

def read_cell(folder, trip_levels=LEVELS):
    """WL, VDD, the WNM of sample and reference at each level, the sample's
    write curves at the fit levels, and its access device at the write trip
    of each of trip_levels, from one folder."""
    cell = {"wl": {}, "wnm": {}, "wnm_reference": {}, "curves": {}, "trip": {}, "vdd": None}
    try:
        for level in LEVELS:
            sweep = butterfly.load_sweep(os.path.join(folder, f"write_{level}.dat"))
            cell["wnm"][level] = butterfly.write_margin(sweep["sweep"], sweep["q_sample"],
                                                        sweep["qb_sample"])
            cell["wnm_reference"][level] = butterfly.write_margin(
                sweep["sweep"], sweep["q_reference"], sweep["qb_reference"])
            if level in margins.FIT_LEVELS:
                cell["curves"][level] = margins.write_curves(
                    sweep["wl"], sweep["sweep"], sweep["q_sample"], sweep["qb_sample"])
            cell["wl"][level] = sweep["wl"]
            cell["vdd"] = sweep["vdd"]
            if level not in trip_levels:
                continue
            vdss = butterfly.load_table(os.path.join(folder, f"vdss_{level}.dat"), 2)[:, 1]
            if vdss.size != sweep["sweep"].size:
                raise BenchError(f"vdss_{level}.dat: {vdss.size} rows against "
                                 f"{sweep['sweep'].size} in its sweep")
            point = butterfly.trip_point(sweep["sweep"], sweep["qb_sample"])
            saturation, headroom = butterfly.saturation_at_trip(
                sweep["sweep"], sweep["q_sample"], vdss, point)
            cell["trip"][level] = margins.TripPoint(wl=sweep["wl"], vds=saturation + headroom,
                                                    vdss=saturation)
    except butterfly.InputError as error:
        raise BenchError(str(error)) from error
    return cell


def fit_model(cell):
    """Line of the reference, and the sample's model from its fit-level curves."""
    line = margins.fit_line(cell["wl"], cell["wnm_reference"])
    near, far = margins.FIT_LEVELS
    model = margins.build_model(cell["curves"][near], cell["curves"][far],
                                butterfly.write_margin)
    return line, model


def compare(folder):
    """Figures of one run: the model's AWNM at 90 % and the transistors'."""
    cell = read_cell(folder)
    wl, wnm, wnm_reference, trip, vdd = (cell[key] for key in
                                         ("wl", "wnm", "wnm_reference", "trip", "vdd"))

    # model from the fit levels alone
    line, model = fit_model(cell)
    near, far = margins.FIT_LEVELS
    check = margins.CHECK_LEVEL
    try:
        wnm_model = model.wnm(wl[check])
    except butterfly.InputError as error:
        raise BenchError(f"model curves at {check} %: {error}") from error
    awnm_model = margins.awnm(wnm_model, line.alpha, vdd, wl[check])
    awnm_line = margins.awnm(wnm[near], line.alpha, vdd, wl[near])
    limit = margins.saturation_limit(trip[near], trip[far])

    # transistors at the check level
    awnm_transistors = margins.awnm(wnm[check], line.alpha, vdd, wl[check])

    figures = {
        "alpha": line.alpha,
        "reference_bend_mv": 1e3 * margins.bend(line, wl[check], wnm_reference[check]),
    }
    for level in LEVELS:
        figures[f"wnm_{level}_mv"] = 1e3 * wnm[level]
    for level in LEVELS[1:]:
        figures[f"headroom_{level}_mv"] = 1e3 * (trip[level].vds - trip[level].vdss)
    figures["wnm_model_90_mv"] = 1e3 * wnm_model
    figures["awnm_model_mv"] = 1e3 * awnm_model
    figures["awnm_90_mv"] = 1e3 * awnm_transistors
    figures["awnm_error_mv"] = 1e3 * (awnm_model - awnm_transistors)
    figures["line_error_mv"] = 1e3 * (awnm_line - awnm_transistors)

    if limit == float("inf"):
        note = "the model keeps the access device saturated at every level"
    else:
        figures["saturation_limit_pct"] = 100 * limit / vdd
        note = (f"the model puts the access device out of saturation at the write trip "
                f"above {100 * limit / vdd:.1f} % of VDD, where tracking is expected to fail")
    return figures, [note]


def main():
    try:
        env = signoff_environment(BenchError)
        folder = env["SIGNOFF_DIR"]
        simulate(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        figures, notes = compare(folder)
    except (BenchError, margins.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
