#!/usr/bin/env python3
# =============================================================================
# butterfly.py  Read SNM, WNM and AWNM from butterfly sweeps
# =============================================================================
"""Largest-square margins of one cell and its mismatch-free reference.

Curve A is the bl-side half (q against qb), curve B the blb-side half
(qb against q). Both are rotated by 45 degrees, so the diagonal of every
square between them is the vertical distance d = vB - vA at one abscissa.
The lobe of the state q = 0 has d > 0, the lobe of q = 1 has d < 0.
"""

import math
import os
import sys

import numpy as np

LEVELS = (100, 90, 83, 75)
LOWERED = (90, 83, 75)
GRID = 4001

# Threshold of the access device at 100 nA per um of width, 50 mV across it
ACCESS_WIDTH_UM = 0.15
VTH_CURRENT_A = 100e-9 * ACCESS_WIDTH_UM


class InputError(Exception):
    """A sweep file is missing or cannot be read."""


# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

def load_table(path, columns):
    """Read a wrdata file with the given number of columns."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: not numeric ({error})") from error
    if data.shape[1] != columns or data.shape[0] < 10:
        raise InputError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected 10 or more of {columns}")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds nan or inf")
    return data


def load_sweep(path):
    """Sweep, sample q and qb, reference q and qb, word line and supply."""
    data = load_table(path, 12)
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise InputError(f"{path}: sweep is not increasing")
    return {
        "sweep": sweep,
        "q_sample": data[:, 1],
        "qb_sample": data[:, 3],
        "q_reference": data[:, 5],
        "qb_reference": data[:, 7],
        "wl": float(np.median(data[:, 9])),
        "vdd": float(np.median(data[:, 11])),
    }


# -----------------------------------------------------------------------------
# Rotated curves
# -----------------------------------------------------------------------------

def _rotated(x, y):
    """Curve as v over u, with u = (y - x)/sqrt2 sorted ascending."""
    u = (y - x) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def diagonal_gap(sweep, q, qb):
    """Abscissa u and d = vB - vA over the range both curves cover."""
    sweep, q, qb = (np.asarray(a, dtype=float) for a in (sweep, q, qb))
    u_a, v_a = _rotated(sweep, q)
    u_b, v_b = _rotated(qb, sweep)
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not high > low:
        raise InputError("curves share no range")
    u = np.linspace(low, high, GRID)
    return u, np.interp(u, u_b, v_b) - np.interp(u, u_a, v_a)


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def read_snm(sweep, q, qb):
    """Smaller of the two lobes' largest squares, in V."""
    _, d = diagonal_gap(sweep, q, qb)
    return min(d.max(), (-d).max()) / math.sqrt(2)


def write_margin(sweep, q, qb):
    """WNM for writing 0 into q, in V.

    Beyond the peak of the q = 0 lobe the smallest square between the
    curves is the margin. Where the curves still cross, d turns negative
    there and the result is minus the largest square of the q = 1 lobe.
    """
    u, d = diagonal_gap(sweep, q, qb)
    lower = u <= 0
    if not np.any(lower):
        raise InputError("no part of the q = 0 lobe in range")
    peak = int(np.argmax(np.where(lower, d, -np.inf)))
    return d[peak:].min() / math.sqrt(2)


def trip_point(sweep, qb):
    """q at which the blb-side half switches (qb = q), in V."""
    excess = np.asarray(qb) - np.asarray(sweep)
    crossing = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if crossing.size == 0:
        raise InputError("blb-side half never switches")
    i = crossing[0]
    t = excess[i] / (excess[i] - excess[i + 1])
    return float(sweep[i] + t * (sweep[i + 1] - sweep[i]))


def threshold(vgs, current):
    """Gate voltage at which the drain current reaches VTH_CURRENT_A."""
    magnitude = np.maximum(np.abs(np.asarray(current)), 1e-30)
    above = np.nonzero(magnitude >= VTH_CURRENT_A)[0]
    if above.size == 0 or above[0] == 0:
        raise InputError("threshold current not crossed in the sweep")
    i = above[0]
    low, high = math.log(magnitude[i - 1]), math.log(magnitude[i])
    t = (math.log(VTH_CURRENT_A) - low) / (high - low)
    return float(vgs[i - 1] + t * (vgs[i] - vgs[i - 1]))


def fit_alpha(lift, wnm):
    """Least-squares slope of WNM over the word-line level, in V/V.

    WNM falls as the level is lowered, so alpha is the negative of its slope
    against the lift VDD - WLm. Adding alpha times the lift then carries
    each lowered-level margin back towards the VDD level.
    """
    lift = np.asarray(lift, dtype=float)
    wnm = np.asarray(wnm, dtype=float)
    slope = np.polyfit(lift, wnm, 1)[0]
    return -float(slope)


# -----------------------------------------------------------------------------
# One run folder
# -----------------------------------------------------------------------------

def analyse(folder):
    """Figures in mV (alpha in V/V) and notes for one run folder."""
    read = load_sweep(os.path.join(folder, "read.dat"))
    writes = {level: load_sweep(os.path.join(folder, f"write_{level}.dat"))
              for level in LEVELS}
    vth_data = load_table(os.path.join(folder, "vth_access.dat"), 2)
    vth = threshold(vth_data[:, 0], vth_data[:, 1])

    figures = {}
    notes = []
    figures["rsnm_mv"] = 1e3 * read_snm(read["sweep"], read["q_sample"], read["qb_sample"])

    wnm = {}
    wnm_reference = {}
    for level, sweep in writes.items():
        wnm[level] = write_margin(sweep["sweep"], sweep["q_sample"], sweep["qb_sample"])
        wnm_reference[level] = write_margin(sweep["sweep"], sweep["q_reference"],
                                            sweep["qb_reference"])
        figures[f"wnm_{level}_mv"] = 1e3 * wnm[level]

    lift = {level: writes[level]["vdd"] - writes[level]["wl"] for level in LOWERED}
    alpha = fit_alpha([lift[level] for level in LOWERED],
                      [wnm_reference[level] for level in LOWERED])
    figures["alpha"] = alpha

    # Saturation margin = V_trip + Vth - VWL, with V_trip the q level at which
    # the blb-side half switches and Vth the access threshold at this corner.
    # The access device (source on bl at 0 V) is saturated while it is positive.
    for level in LOWERED:
        sweep = writes[level]
        trip = trip_point(sweep["sweep"], sweep["qb_sample"])
        margin = 1e3 * (trip + vth - sweep["wl"])
        figures[f"satm_{level}_mv"] = margin
        if margin > 0:
            figures[f"awnm_{level}_mv"] = 1e3 * (wnm[level] + alpha * lift[level])
        else:
            notes.append(f"awnm_{level}_mv not given because the access device is linear "
                         f"at the write trip ({margin:.1f} mV saturation margin)")

    figures["vth_access_mv"] = 1e3 * vth
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, notes = analyse(folder)
    except InputError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
