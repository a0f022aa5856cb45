"""Deltas of a change set against the baseline, and the flags beyond tolerance.

A move is flagged when

    |new - base| > max(rel x |base|, abs, of_slew x input slew, of_cv2 x C_load Vdd^2)

relative for ordinary values; absolute where the baseline is near zero (average
currents, leakage of a few pW); a share of the input slew for times (a delay near
zero under a slow ramp is a difference of two large crossing times, whose error
grows with the ramp); a share of C_load Vdd^2 for internal energy (it is the supply
energy minus C_load Vdd^2, so at large loads a small relative error of the supply
charge is a large relative error of the difference).  Tolerances are per quantity family and come
from the pinned baseline configuration ([tolerances]); their defaults are set from
the numerical spread measured between runs that should not move anything
(reports/bench_sample.md says how).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import ConfigError
from .quantities import Key, quantity_family


@dataclass(frozen=True)
class Tolerance:
    rel: float
    abs: float  # SI units of the quantity
    of_slew: float = 0.0
    of_cv2: float = 0.0

    def limit(self, base: float, slew_s: float = 0.0, cv2_j: float = 0.0) -> float:
        return max(self.rel * abs(base), self.abs, self.of_slew * slew_s, self.of_cv2 * cv2_j)


@dataclass
class Delta:
    key: Key
    base: float
    new: float
    tol: Tolerance

    @property
    def diff(self) -> float:
        return self.new - self.base

    @property
    def rel(self) -> float:
        return self.diff / abs(self.base) if self.base != 0 else float("inf")

    @property
    def limit(self) -> float:
        return self.tol.limit(self.base, self.key.slew_s, self.key.cv2_j)

    @property
    def excess(self) -> float:
        """|delta| over its allowed limit (> 1 means flagged)."""
        return abs(self.diff) / self.limit

    @property
    def flagged(self) -> bool:
        return self.excess > 1.0

    def flag_line(self) -> str:
        k = self.key
        return (f"FLAG {k.cell} | {k.arc} | {k.quantity} | {k.point} | base {self.base:.6g} | new {self.new:.6g} | "
                f"delta {self.diff:+.4g} ({100 * self.rel:+.2f} %) | limit {self.limit:.3g}")


def tolerances_from(raw: dict) -> dict[str, Tolerance]:
    out = {}
    for fam, v in raw.items():
        try:
            extra = set(v) - {"rel", "abs", "of_slew", "of_cv2"}
            if extra:
                raise ConfigError(f"tolerance '{fam}': unknown key(s) {', '.join(sorted(extra))}")
            out[fam] = Tolerance(float(v["rel"]), float(v["abs"]), float(v.get("of_slew", 0.0)),
                                 float(v.get("of_cv2", 0.0)))
        except (KeyError, TypeError, ValueError):
            raise ConfigError(f"tolerance '{fam}' needs numeric rel and abs, got {v!r}") from None
    return out


def compare(base: dict[Key, float], new: dict[Key, float], tols: dict[str, Tolerance]) -> list[Delta]:
    """Deltas for every key both runs have; a key only one run has is an error (the
    arcs or grids differ, which is a configuration mistake, not a measured move)."""
    missing = set(base) ^ set(new)
    if missing:
        k = sorted(missing, key=str)[0]
        raise ConfigError(f"baseline and change set measured different points (e.g. {k}); "
                          "a change set must keep the cells, arcs and grid of the baseline")
    out = []
    for k, b in base.items():
        fam = quantity_family(k.quantity)
        if fam not in tols:
            raise ConfigError(f"no tolerance for quantity family '{fam}' in [tolerances]")
        out.append(Delta(k, b, new[k], tols[fam]))
    return out
