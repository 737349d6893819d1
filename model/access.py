# =============================================================================
# access.py  Read access time from its stages
# =============================================================================
"""A read is three stages in series.

    t_access = t_wl + t_sae + t_sense

t_wl is CLK to the selected word line at 50 %, through the flops, the
predecoder and the WLEN gate. t_sae is the word line to SAE through the
replica word line and the inverter chain. t_sense is SAE to Q, through the
latch and the output latch. In t_sae the data lines must open to the split
that the sense amplifier resolves, a linear discharge by the cell's read
current, so the model also gives the split at SAE.
"""

from dataclasses import dataclass

from .margins import ModelError, _finite


@dataclass(frozen=True)
class Stages:
    """Stage delays in ns and the data-line discharge rate in mV/ns."""

    t_wl_ns: float
    t_sae_ns: float
    t_sense_ns: float
    discharge_mv_per_ns: float = float("nan")

    def __post_init__(self):
        for name in ("t_wl_ns", "t_sae_ns", "t_sense_ns"):
            if _finite(name, getattr(self, name)) <= 0:
                raise ModelError(f"{name} = {getattr(self, name)} is not a delay")

    @property
    def t_access_ns(self):
        return self.t_wl_ns + self.t_sae_ns + self.t_sense_ns

    def split_at_sae_mv(self, vdd_mv):
        """Data-line split at SAE, limited to the supply."""
        rate = _finite("discharge_mv_per_ns", self.discharge_mv_per_ns)
        return min(_finite("vdd_mv", vdd_mv), rate * self.t_sae_ns)


def stages_from_times(t_clk, t_wl, t_sae, t_q):
    """Stages from the times of one read in s: CLK, WL at 50 %, SAE and Q."""
    times = [_finite(name, value) for name, value in
             (("t_clk", t_clk), ("t_wl", t_wl), ("t_sae", t_sae), ("t_q", t_q))]
    if sorted(times) != times:
        raise ModelError("CLK, WL, SAE and Q are not in order")
    t_clk, t_wl, t_sae, t_q = times
    return Stages(t_wl_ns=1e9 * (t_wl - t_clk), t_sae_ns=1e9 * (t_sae - t_wl),
                  t_sense_ns=1e9 * (t_q - t_sae))
