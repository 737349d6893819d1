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

# Tracking test: the bl-side access gate is moved by SHIFT_V either way, and
# a sample tracks where -dWNM/dVth is at least TRACKING_V_PER_V. Linear
# samples of the first-cut cell gave 0.07 to 0.45 V/V, saturated ones 1 to 2.6.
SHIFT_V = 0.02
TRACKING_V_PER_V = 0.5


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


def sensitivity(wnm_up, wnm_down):
    """-dWNM/dVth in V/V from the gate moved up and down by SHIFT_V.

    Raising the gate by SHIFT_V acts as a threshold SHIFT_V lower, so the
    margin with the gate up less the one with it down is -dWNM/dVth over
    twice the shift.
    """
    return (wnm_up - wnm_down) / (2 * SHIFT_V)


def saturation_at_trip(sweep, q, vdss, trip):
    """vdss and Vds - vdss of the bl-side access at the write trip, in V.

    The point taken is the first on the bl-side curve whose q lies nearest
    the trip of the other half. The access device has its source on bl at
    0 V there, so its Vds is q.
    """
    q = np.asarray(q, dtype=float)
    index = int(np.argmin(np.abs(q - trip)))
    return float(vdss[index]), float(q[index] - vdss[index])


def bend(lift, wnm):
    """WNM at the smallest lift less the line through the other two, in V."""
    (lift_a, lift_b, lift_c), (wnm_a, wnm_b, wnm_c) = lift, wnm
    slope = (wnm_c - wnm_b) / (lift_c - lift_b)
    return wnm_a - (wnm_b + slope * (lift_a - lift_b))


# -----------------------------------------------------------------------------
# One run folder
# -----------------------------------------------------------------------------

def analyse(folder):
    """Figures in mV (alpha and sensitivities in V/V) and notes for one run folder."""
    def sweep_of(name):
        return load_sweep(os.path.join(folder, f"{name}.dat"))

    read = sweep_of("read")
    writes = {level: sweep_of(f"write_{level}") for level in LEVELS}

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
    figures["bend_mv"] = 1e3 * bend([lift[level] for level in LOWERED],
                                    [wnm_reference[level] for level in LOWERED])

    for level in LOWERED:
        sweep = writes[level]
        margins = [write_margin(shifted["sweep"], shifted["q_sample"], shifted["qb_sample"])
                   for shifted in (sweep_of(f"write_{level}_up"),
                                   sweep_of(f"write_{level}_down"))]
        tracking = sensitivity(*margins)
        figures[f"sens_{level}_vv"] = tracking

        vdss = load_table(os.path.join(folder, f"vdss_{level}.dat"), 2)[:, 1]
        if vdss.size != sweep["sweep"].size:
            raise InputError(f"vdss_{level}.dat: {vdss.size} rows against "
                             f"{sweep['sweep'].size} in its sweep")
        trip = trip_point(sweep["sweep"], sweep["qb_sample"])
        saturation, margin = saturation_at_trip(sweep["sweep"], sweep["q_sample"], vdss, trip)
        figures[f"vdss_{level}_mv"] = 1e3 * saturation
        figures[f"vsat_{level}_mv"] = 1e3 * margin

        figures[f"tracks_{level}"] = float(tracking >= TRACKING_V_PER_V)
        if tracking >= TRACKING_V_PER_V:
            figures[f"awnm_{level}_mv"] = 1e3 * (wnm[level] + alpha * lift[level])
        else:
            notes.append(f"awnm_{level}_mv not given because WNM does not track the "
                         f"access threshold ({tracking:.2f} V/V)")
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
