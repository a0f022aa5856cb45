"""Input waveform shapes: the measured input edge as times at normalised voltages.

Why it exists: the index slew of a Liberty table is a threshold crossing time
(upper - lower threshold, divided by slew_derate_from_library), which says nothing
of the waveform's shape.  A linear ramp has two corners where dv/dt jumps; each
corner injects a current step through the cell's gate-drain and gate-source
coupling, and that step is what limits how well the supply-current peak converges.
A real gate delivers neither corners nor a straight line.  So the shape is a run
option (``[sim] input_waveform``), and every shape is held in the form of Liberty's
``normalized_driver_waveform``: the time at which the edge reaches each normalised
voltage (0 = the rail it leaves, 1 = the rail it reaches).

Shapes:

* ``ideal``: the linear ramp, two points (0, 0) and (T, 1) with
  T = slew x derate / (upper - lower);
* ``smooth``: a raised-cosine edge, v(t) = (1 - cos(pi t / T)) / 2 for 0 <= t <= T,
  whose slope is zero at both ends (no corner, continuous dv/dt), so
  t(v) = T / pi x acos(1 - 2 v) and T = slew x derate x pi / (acos(1 - 2 u) - acos(1 - 2 l))
  for the thresholds l, u as fractions of the swing travelled;
* ``driver``: the output of a chain of kit inverters (``decks.driver``), captured
  once per (slew, edge, corner) and scaled so its threshold crossing time is exact.

Every non-ideal shape is sampled at the same normalised voltages (``VOLTAGES``:
cosine-spaced, dense near both rails, plus the input and slew thresholds of both
edges so that the PWL's own crossing times are exact), so a PWL stimulus has the
same number of points at every slew and a chunked deck can ``alter`` it point by point.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..characterize.config import SHAPES
from ..errors import ConfigError
from ..kit.header import Thresholds

__all__ = ["SHAPES", "Shape", "ideal", "smooth", "from_samples", "input_shapes", "voltages"]
COSINE_POINTS = 21  # cosine-spaced normalised voltages from 0 to 1


def progress_thresholds(th: Thresholds) -> list[float]:
    """The thresholds of both edges as fractions of the swing travelled."""
    out = []
    for edge in ("rise", "fall"):
        lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if edge == "rise" else (th.slew_lower_fall, th.slew_upper_fall)
        mid = th.input_rise if edge == "rise" else th.input_fall
        for pct in (lo, hi, mid):
            out.append(pct / 100 if edge == "rise" else 1 - pct / 100)
    return out


def voltages(th: Thresholds) -> tuple[float, ...]:
    """The normalised voltages every non-ideal shape is sampled at (index_2 of the
    Liberty driver waveform)."""
    base = [(1 - math.cos(math.pi * k / (COSINE_POINTS - 1))) / 2 for k in range(COSINE_POINTS)]
    vs = sorted({round(v, 9) for v in base + progress_thresholds(th)})
    return tuple(vs)


def slew_span(th: Thresholds, edge: str) -> tuple[float, float]:
    """(lower, upper) slew thresholds of ``edge`` as fractions of the swing travelled."""
    if edge == "rise":
        return th.slew_lower_rise / 100, th.slew_upper_rise / 100
    return 1 - th.slew_upper_fall / 100, 1 - th.slew_lower_fall / 100


@dataclass(frozen=True)
class Shape:
    """One edge: ``times[k]`` (s, from the start of the edge) at which it reaches
    normalised voltage ``voltages[k]``; both strictly increasing, from 0 to 1."""

    voltages: tuple[float, ...]
    times: tuple[float, ...]

    def __post_init__(self):
        v, t = np.asarray(self.voltages), np.asarray(self.times)
        if len(v) != len(t) or len(v) < 2 or v[0] != 0.0 or v[-1] != 1.0 or t[0] != 0.0:
            raise ValueError("a shape runs from (0 s, 0) to (duration, 1)")
        if np.any(np.diff(v) <= 0) or np.any(np.diff(t) <= 0):
            raise ValueError("a shape's voltages and times must both increase")

    @property
    def duration(self) -> float:
        return self.times[-1]

    def time_at(self, v: float) -> float:
        """When the (piecewise-linear) edge reaches normalised voltage ``v``."""
        return float(np.interp(v, self.voltages, self.times))

    def crossing_time(self, th: Thresholds, edge: str) -> float:
        """Lower-to-upper threshold time of the edge (what the index slew x derate is)."""
        lo, hi = slew_span(th, edge)
        return self.time_at(hi) - self.time_at(lo)

    def index_slew(self, th: Thresholds, edge: str) -> float:
        return self.crossing_time(th, edge) / th.slew_derate

    def pwl(self, t0: float, v_from: float, v_to: float) -> list[tuple[float, float]]:
        return [(t0 + t, v_from + (v_to - v_from) * v) for t, v in zip(self.times, self.voltages)]


def ideal(th: Thresholds, edge: str, slew: float) -> Shape:
    return Shape((0.0, 1.0), (0.0, th.input_ramp_time(slew, edge)))


def smooth(th: Thresholds, edge: str, slew: float) -> Shape:
    lo, hi = slew_span(th, edge)
    period = slew * th.slew_derate * math.pi / (math.acos(1 - 2 * hi) - math.acos(1 - 2 * lo))
    vs = voltages(th)
    return Shape(vs, tuple(period / math.pi * math.acos(1 - 2 * v) for v in vs))


def from_samples(th: Thresholds, edge: str, slew: float, t: np.ndarray, progress: np.ndarray,
                 floor: float = 2e-3) -> Shape:
    """A captured edge (``progress``: 0 at the rail it leaves, 1 at the rail it reaches)
    resampled at ``voltages``: each voltage's time is the last time the edge rises through
    it (the first time the running minimum taken backwards from the end reaches it), so the
    coupling kicks before the edge proper (either way) and ringing after it do not fold or
    stretch the edge; the ends are taken where it is ``floor`` from either rail; the time
    axis is then scaled so that the threshold crossing time is exactly slew x derate."""
    t = np.asarray(t, float)
    p = np.minimum.accumulate(np.asarray(progress, float)[::-1])[::-1]
    vs = np.asarray(voltages(th))
    targets = np.clip(vs, floor, 1 - floor)
    if p[-1] < targets[-1] or p[0] > targets[0]:
        raise ValueError(f"captured edge spans {p[0]:.4f}..{p[-1]:.4f} of the swing, not {floor:g}..{1 - floor:g}")
    times = []
    for v in targets:
        k = int(np.searchsorted(p, v, side="left"))
        if k == 0:
            times.append(t[0])
            continue
        p0, p1 = p[k - 1], p[k]
        f = 0.0 if p1 == p0 else (v - p0) / (p1 - p0)
        times.append(t[k - 1] + f * (t[k] - t[k - 1]))
    times = np.asarray(times) - times[0]
    lo, hi = slew_span(th, edge)
    span = np.interp(hi, vs, times) - np.interp(lo, vs, times)
    times *= slew * th.slew_derate / span
    return Shape(tuple(float(v) for v in vs), tuple(float(x) for x in times))


def check_shape_name(name: str) -> str:
    if name not in SHAPES:
        raise ConfigError(f"input_waveform '{name}' is not one of {', '.join(SHAPES)}")
    return name


def input_shapes(name: str, th: Thresholds, edge: str, slews: list[float], corner=None,
                 kit_root: str | None = None) -> dict[float, Shape]:
    """The measured edge of shape ``name`` at every slew (s) of ``slews``.  The driver
    shape needs the corner and the kit (its chain is simulated, or read from the cache)."""
    check_shape_name(name)
    if name == "ideal":
        return {s: ideal(th, edge, s) for s in slews}
    if name == "smooth":
        return {s: smooth(th, edge, s) for s in slews}
    if corner is None:
        raise ConfigError("input_waveform 'driver' needs the corner to capture its chain")
    if kit_root is None:
        from ..kit.paths import find_kit

        kit_root = str(find_kit().root)
    from .driver import driver_shapes

    return driver_shapes(kit_root, corner, th, edge, slews)
