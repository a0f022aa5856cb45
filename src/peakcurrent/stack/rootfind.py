"""Width ratio by root finding: the scale at which a drive matches a target.

``solve_ratio(f, target)`` finds r with f(r) = target for an increasing f (a current
that grows with the width scale r), by scipy's brentq on log(f(r) / target).  The
bracket starts at [0.5, 16] and is widened by factors of two (down to 1/64, up to
1024) until it holds the root; a drive that never reaches the target is an error,
never a clipped value.
"""
from __future__ import annotations

import math
from typing import Callable

from scipy.optimize import brentq

from ..errors import MeasureError

XTOL = 1e-6
RTOL = 1e-6


def solve_ratio(f: Callable[[float], float], target: float, what: str, lo: float = 0.5, hi: float = 16.0,
                increasing: bool = True) -> float:
    if not target > 0:
        raise MeasureError(f"{what}: target {target!r} must be positive")
    sign = 1.0 if increasing else -1.0

    def g(r: float) -> float:
        v = f(r)
        if not v > 0:
            raise MeasureError(f"{what}: non-positive value {v!r} at ratio {r:.6g}")
        return sign * math.log(v / target)

    g_lo, g_hi = g(lo), None
    while g_lo > 0:
        if lo < 1 / 64:
            raise MeasureError(f"{what}: exceeds the target even at ratio {lo:.4g}")
        hi, g_hi = lo, g_lo
        lo = lo / 2
        g_lo = g(lo)
    if g_hi is None:
        g_hi = g(hi)
    while g_hi < 0:
        if hi > 1024:
            raise MeasureError(f"{what}: never reaches the target up to ratio {hi:.4g}")
        lo, g_lo = hi, g_hi
        hi = hi * 2
        g_hi = g(hi)
    if g_lo == 0:
        return lo
    if g_hi == 0:
        return hi
    return float(brentq(g, lo, hi, xtol=XTOL, rtol=RTOL))
