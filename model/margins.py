# =============================================================================
# margins.py  Write-margin model of the accelerated method
# =============================================================================
"""WNM against word-line level, AWNM, and the write-failure probability.

The equations follow Accelerated Evaluation Method for the SRAM Cell Write
Margin using Word Line Voltage Shift, Sections II to IV. Voltages are in V.
"""

import math
from dataclasses import dataclass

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
# the write trip (Vds >= vdss there). Above that level the device is linear,
# its transconductance falls by Vds/vdss against the saturated one, and the
# slope of WNM over the word line falls with it.

@dataclass(frozen=True)
class TripPoint:
    """Access device at the write trip of one level: WL, Vds and vdss in V."""

    wl: float
    vds: float
    vdss: float


def _through(point_a, point_b, name, wl):
    value_a, value_b = getattr(point_a, name), getattr(point_b, name)
    return value_a + (value_b - value_a) * (wl - point_a.wl) / (point_b.wl - point_a.wl)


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


@dataclass(frozen=True)
class WnmModel:
    """WNM over the word line from the two fit levels.

    dWNM/dWL = alpha min(1, Vds/vdss), with Vds and vdss of the access
    device at the trip taken as lines through the fit levels, integrated
    from the anchor level.
    """

    alpha: float
    anchor_wl: float
    anchor_wnm: float
    trip_a: TripPoint
    trip_b: TripPoint
    steps: int = 200

    def slope(self, wl):
        vds = _through(self.trip_a, self.trip_b, "vds", wl)
        vdss = _through(self.trip_a, self.trip_b, "vdss", wl)
        if vdss <= 0:
            raise ModelError(f"vdss {vdss:.3f} V at {wl:.3f} V")
        return self.alpha * min(1.0, max(vds, 0.0) / vdss)

    def wnm(self, wl):
        wl = _finite("wl", wl)
        step = (wl - self.anchor_wl) / self.steps
        total = 0.0
        for i in range(self.steps):
            low = self.anchor_wl + i * step
            total += 0.5 * (self.slope(low) + self.slope(low + step)) * step
        return self.anchor_wnm + total


def build_model(alpha, anchor_wl, anchor_wnm, trip_a, trip_b):
    for name, value in (("alpha", alpha), ("anchor_wl", anchor_wl),
                        ("anchor_wnm", anchor_wnm)):
        _finite(name, value)
    for trip in (trip_a, trip_b):
        for name in ("wl", "vds", "vdss"):
            _finite(name, getattr(trip, name))
    if trip_a.wl == trip_b.wl:
        raise ModelError("the model needs two different fit levels")
    return WnmModel(alpha=float(alpha), anchor_wl=float(anchor_wl),
                    anchor_wnm=float(anchor_wnm), trip_a=trip_a, trip_b=trip_b)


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
