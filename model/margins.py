# =============================================================================
# margins.py  Write-margin model of the accelerated method
# =============================================================================
"""WNM against word-line level, AWNM, and the write-failure probability.

alpha, AWNM and P_WF follow Accelerated Evaluation Method for the SRAM Cell
Write Margin using Word Line Voltage Shift, Sections III and IV. WNM at a
level other than the fit levels comes from the cell's write curves carried
over the word line. Voltages are in V.
"""

import math
from collections.abc import Callable
from dataclasses import dataclass

import numpy as np

# Word-line levels of the codes, as fractions of VDD
LEVEL_FRACTION = {100: 1.0, 90: 0.9, 83: 2.5 / 3, 75: 0.75}
FIT_LEVELS = (83, 75)
CHECK_LEVEL = 90


class ModelError(ValueError):
    """Inputs the model cannot use."""


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value}")
    return value


# -----------------------------------------------------------------------------
# WNM over the word-line level
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class WnmLine:
    """WNM(WL) = wnm_at + alpha (WL - wl_at) in the saturated range."""

    alpha: float
    wl_at: float
    wnm_at: float

    def wnm(self, wl):
        return self.wnm_at + self.alpha * (wl - self.wl_at)


def fit_alpha(wl_a, wnm_a, wl_b, wnm_b):
    """alpha = dWNM/dWL through two lowered levels, in V/V (eq. 1)."""
    wl_a, wnm_a = _finite("wl_a", wl_a), _finite("wnm_a", wnm_a)
    wl_b, wnm_b = _finite("wl_b", wl_b), _finite("wnm_b", wnm_b)
    if wl_a == wl_b:
        raise ModelError("alpha needs two different word-line levels")
    return (wnm_a - wnm_b) / (wl_a - wl_b)


def fit_line(wl, wnm):
    """Line through the two fit levels, from dicts keyed by level."""
    try:
        (level_a, level_b) = FIT_LEVELS
        alpha = fit_alpha(wl[level_a], wnm[level_a], wl[level_b], wnm[level_b])
    except KeyError as error:
        raise ModelError(f"no figure at the {error.args[0]} % level") from error
    return WnmLine(alpha=alpha, wl_at=float(wl[level_b]), wnm_at=float(wnm[level_b]))


def awnm(wnm, alpha, vdd, wl):
    """AWNM = WNM(WLm) + alpha (VDD - WLm) (eq. 1)."""
    return (_finite("wnm", wnm) + _finite("alpha", alpha)
            * (_finite("vdd", vdd) - _finite("wl", wl)))


def bend(line, wl, wnm):
    """Measured WNM less the line's, at one level."""
    return _finite("wnm", wnm) - line.wnm(_finite("wl", wl))


# -----------------------------------------------------------------------------
# Tracking limit of the access device
# -----------------------------------------------------------------------------
# WNM tracks the access threshold while the access device is saturated at
# the write trip (Vds >= vdss there). The limit is where Vds and vdss at the
# trip, each a line through the fit levels, meet.

@dataclass(frozen=True)
class TripPoint:
    """Access device at the write trip of one level: WL, Vds and vdss in V."""

    wl: float
    vds: float
    vdss: float


def saturation_limit(point_a, point_b):
    """Word line at which Vds and vdss, each a line through two levels, meet.

    Returns +inf where they never meet above the levels given.
    """
    if point_a.wl == point_b.wl:
        raise ModelError("the saturation limit needs two different levels")
    headroom_a = point_a.vds - point_a.vdss
    headroom_b = point_b.vds - point_b.vdss
    if headroom_a == headroom_b:
        return math.inf
    wl = point_a.wl + headroom_a * (point_b.wl - point_a.wl) / (headroom_a - headroom_b)
    if wl < min(point_a.wl, point_b.wl) and headroom_a > 0 and headroom_b > 0:
        return math.inf
    return wl


# -----------------------------------------------------------------------------
# Write curves over the word-line level
# -----------------------------------------------------------------------------
# Each half is carried from the fit levels WL1 and WL2 as the input x that
# holds each output v:
#
#     x(v, WL) = x(v, WL1) + (WL - WL1) (x(v, WL1) - x(v, WL2)) / (WL1 - WL2)
#
# and WNM is the extractor's on the carried curves. At a fixed output every
# drain and source in the half is fixed, so the input that balances the
# access device moves with that device's current, close to linear in the
# word line. The output at a fixed input is not: with the load fully on, the
# bl-side node falls faster and faster as the load nears saturation. Once
# that node passes the tangent point of the two curves, the smallest square
# sits at the end of the bl-side curve, and WNM rises faster than the line
# through the fit levels.

CARRY_POINTS = 2001


@dataclass(frozen=True, eq=False)
class WriteCurves:
    """Write curves of one cell at one level, in V.

    q is the bl-side half's output and qb the blb-side half's, each against
    the same input sweep.
    """

    wl: float
    sweep: np.ndarray
    q: np.ndarray
    qb: np.ndarray


def write_curves(wl, sweep, q, qb):
    wl = _finite("wl", wl)
    arrays = [np.asarray(a, dtype=float) for a in (sweep, q, qb)]
    if any(a.ndim != 1 or a.size != arrays[0].size for a in arrays) or arrays[0].size < 10:
        raise ModelError("write curves need one sweep of 10 or more points for both halves")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ModelError("write curves hold nan or inf")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ModelError("the sweep of the write curves is not increasing")
    return WriteCurves(wl, *arrays)


def input_for_output(sweep, output, levels):
    """Input at which a falling transfer curve gives each output level."""
    order = np.argsort(output, kind="stable")
    output, sweep = output[order], sweep[order]
    keep = np.concatenate(([True], np.diff(output) > 0))
    return np.interp(levels, output[keep], sweep[keep])


def carry_half(sweep, near, far, shift):
    """Output over the sweep with the input at each output moved by shift
    times its change from the far to the near fit level."""
    low, high = max(near.min(), far.min()), min(near.max(), far.max())
    if not high > low:
        raise ModelError("the fit levels' curves share no output range")
    levels = np.linspace(low, high, CARRY_POINTS)
    x_near = input_for_output(sweep, near, levels)
    x_far = input_for_output(sweep, far, levels)
    x = x_near + shift * (x_near - x_far)
    order = np.argsort(x, kind="stable")
    return np.interp(sweep, x[order], levels[order])


@dataclass(frozen=True, eq=False)
class WnmModel:
    """WNM over the word line from one cell's write curves at the fit levels.

    margin gives WNM from (sweep, q, qb), the butterfly extractor's own.
    """

    near: WriteCurves
    far: WriteCurves
    margin: Callable

    def curves(self, wl):
        # Below the upper fit level the carried bl-side curve would stop short
        # of the zero input, since its top is the upper level's.
        wl = _finite("wl", wl)
        if wl < max(self.near.wl, self.far.wl):
            raise ModelError(f"WL {wl:.3f} V lies below the upper fit level")
        shift = (wl - self.near.wl) / (self.near.wl - self.far.wl)
        sweep = self.near.sweep
        return WriteCurves(wl, sweep, carry_half(sweep, self.near.q, self.far.q, shift),
                           carry_half(sweep, self.near.qb, self.far.qb, shift))

    def wnm(self, wl):
        curves = self.curves(wl)
        return _finite("model WNM", self.margin(curves.sweep, curves.q, curves.qb))


def build_model(near, far, margin):
    if near.wl == far.wl:
        raise ModelError("the model needs two different fit levels")
    if near.sweep.size != far.sweep.size or np.any(near.sweep != far.sweep):
        raise ModelError("the fit levels' curves are on different sweeps")
    return WnmModel(near=near, far=far, margin=margin)


# -----------------------------------------------------------------------------
# Statistics and failure probability
# -----------------------------------------------------------------------------

def phi(x):
    """Standard normal cumulative distribution."""
    return 0.5 * math.erfc(-x / math.sqrt(2))


@dataclass(frozen=True)
class Margin:
    """Normal fit of AWNM samples."""

    mu: float
    sigma: float
    count: int

    @property
    def ratio(self):
        return self.mu / self.sigma

    def ratio_bound(self, z=1.645):
        """One-sided lower bound on mu/sigma.

        The standard error of k = mu/sigma from n samples is taken as
        sqrt(1/n + k^2 / (2 (n - 1))), the large-sample form of the
        non-central t. z = 1.645 gives 95 % confidence.
        """
        k, n = self.ratio, self.count
        return k - z * math.sqrt(1 / n + k * k / (2 * (n - 1)))

    def p_fail_direction(self):
        """P_WF of one write direction, Phi(-mu/sigma)."""
        return phi(-self.ratio)

    def p_fail_cell(self):
        """P_WF of the cell, both directions (eq. 2)."""
        return 2 * phi(-self.ratio)

    def p_fail_cell_bound(self, z=1.645):
        return 2 * phi(-self.ratio_bound(z))


def fit_normal(values):
    """Mean and sample standard deviation of AWNM samples."""
    values = [_finite("sample", v) for v in values]
    if len(values) < 3:
        raise ModelError(f"{len(values)} samples, three or more needed")
    mu = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mu) ** 2 for v in values) / (len(values) - 1))
    if sigma == 0:
        raise ModelError("samples have no spread")
    return Margin(mu=mu, sigma=sigma, count=len(values))


def normal_quantile(p):
    """Inverse of phi by bisection, for probability plots."""
    p = _finite("p", p)
    if not 0 < p < 1:
        raise ModelError(f"probability {p} outside (0, 1)")
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if phi(middle) < p:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
