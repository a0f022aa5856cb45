"""The reduced (super-threshold) and near-threshold supplies, derived from measured Vth.

Rule (stated in reports/dvfs_stack.md):

* near-threshold V_NT: the larger of |Vth,n| and |Vth,p| (constant current, linear
  region, tt, 25 C, inverter devices) rounded *up* to the next 50 mV, so both devices
  sit at or just above threshold, as near-threshold operation means;
* reduced super-threshold V_R: V_NT times the ratio of the reference paper's two
  DVFS supplies (0.45 V / 0.30 V = 1.5), rounded up to the next 50 mV.

Nominal is the kit's 1.2 V.  Everything below the kit's lowest characterised supply
(1.08 V, slow corner) lies outside the documented range of the model card.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

from ..errors import ConfigError

NOMINAL = 1.2
KIT_LOWEST_CHARACTERISED = 1.08  # V: sg13g2_stdcell_slow_1p08V_125C, the kit's lowest library
PAPER_SUPER = 0.45
PAPER_NEAR = 0.30
STEP = 0.05


def round_up(v: float, step: float = STEP) -> float:
    """``v`` rounded up to a multiple of ``step`` (a value already on the grid stays)."""
    n = math.ceil(round(v / step, 9))
    return round(n * step, 6)


@dataclass(frozen=True)
class Supplies:
    vth_n: float
    vth_p: float
    near: float
    reduced: float
    nominal: float = NOMINAL

    @property
    def vth(self) -> float:
        return max(abs(self.vth_n), abs(self.vth_p))

    def extrapolated(self) -> list[float]:
        """The supplies below the models' documented range."""
        return [v for v in (self.nominal, self.reduced, self.near) if v < KIT_LOWEST_CHARACTERISED]

    def to_dict(self) -> dict:
        return asdict(self)


def choose_supplies(vth_n: float, vth_p: float) -> Supplies:
    vth = max(abs(vth_n), abs(vth_p))
    if not 0.05 < vth < NOMINAL / 1.5:
        raise ConfigError(f"measured |Vth| = {vth:.3f} V leaves no reduced supply below nominal {NOMINAL} V")
    near = round_up(vth)
    reduced = round_up(near * PAPER_SUPER / PAPER_NEAR)
    return Supplies(vth_n=vth_n, vth_p=vth_p, near=near, reduced=reduced)
