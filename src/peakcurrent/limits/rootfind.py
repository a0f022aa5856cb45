"""The load at which a measured quantity crosses its limit: scipy's brentq on log-load.

``g(load)`` is the measured quantity divided by its limit; the root of
``log(g)`` in ``log(load)`` is found from a bracket that is first widened
geometrically (each probe one simulation) until the sign changes.  A quantity that
never reaches its limit inside ``max_load`` is reported as such, not as a number.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from scipy.optimize import brentq

from ..errors import MeasureError


@dataclass
class Crossing:
    load: float | None  # None: the quantity stays below its limit up to max_load
    ratio_at_root: float | None  # g at the returned load
    evaluations: int
    bracket: tuple[float, float] | None


def find_crossing(g: Callable[[float], float], guess: float, min_load: float, max_load: float,
                  xtol: float = 1e-5, step: float = 1.6, what: str = "") -> Crossing:
    """Load in [min_load, max_load] where g(load) = 1, g increasing in load.

    Starting at ``guess`` (e.g. interpolated from the characterised table), probes
    are made at guess x step**k down or up until g - 1 changes sign; then brentq on
    x = log(load) to ``xtol`` (relative in load).  If g(min_load) >= 1 the limit is
    already exceeded at the smallest load: an error naming ``what``.
    """
    cache: dict[float, float] = {}

    def h(x: float) -> float:
        if x not in cache:
            v = g(math.exp(x))
            if not (v > 0 and math.isfinite(v)):
                raise MeasureError(f"{what}: measured ratio {v!r} at load {math.exp(x):.6g} is not positive")
            cache[x] = math.log(v)
        return cache[x]

    lo_b, hi_b = math.log(min_load), math.log(max_load)
    x = min(max(math.log(guess), lo_b), hi_b)
    fx = h(x)
    ls = math.log(step)
    if fx > 0:  # above the limit: step down
        hi, lo = x, x
        while h(lo) > 0:
            if lo <= lo_b:
                raise MeasureError(f"{what}: already beyond its limit (ratio {math.exp(h(lo)):.4g}) at the smallest "
                                   f"load {min_load:.6g}")
            hi = lo
            lo = max(lo - ls, lo_b)
            ls *= 1.5
    else:
        lo, hi = x, x
        while h(hi) <= 0:
            if hi >= hi_b:
                return Crossing(None, math.exp(h(hi)), len(cache), None)
            lo = hi
            hi = min(hi + ls, hi_b)
            ls *= 1.5
    if h(lo) == 0:
        return Crossing(math.exp(lo), 1.0, len(cache), (math.exp(lo), math.exp(lo)))
    root = brentq(h, lo, hi, xtol=xtol, rtol=1e-10, maxiter=60)
    return Crossing(math.exp(root), math.exp(h(root)), len(cache), (math.exp(lo), math.exp(hi)))
