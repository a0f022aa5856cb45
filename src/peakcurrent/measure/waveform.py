"""The transition deck's ``.measure`` statements, recomputed with NumPy on sampled waveforms.

Why it exists: the NumPy solver produces waveforms, not ngspice measurements, and its
quantities must be measured exactly as the decks measure theirs, or a comparison
would mix solver error with measurement-rule differences.  Each function mirrors the
ngspice 45 routine the deck's ``meas tran`` calls (frontend/com_measure2.c):

* ``when``  (``WHEN v(x)=val rise|fall|cross=1 td=..``): points before ``td`` are
  skipped; the first point after ``td`` only primes the state; the side of ``val``
  at the second point sets the state (a crossing between those two points counts as
  the first event); then every change of side is an event.  The time is the linear
  interpolation between the two samples that straddle ``val``.
* ``integ`` / ``rms`` (``from=.. to=..``): the sample at or after ``from`` is
  replaced by the value linearly interpolated at ``from`` (unless it lies within
  100 ulps of it), a last sample is interpolated at ``to``; the area is summed with
  Simpson's 3/8 rule where three consecutive widths are equal (within 100 ulps),
  Simpson's 1/3 rule where two are, the trapezoid otherwise; rms is
  sqrt(area of y^2 / (to - from)) with y^2 formed from the (interpolated) samples.
* ``avg``: trapezoidal area of the samples with from <= t <= to (no interpolation at
  the ends) divided by the time they span; ``max``/``min``: extreme sample in
  from <= t <= to;
* ``find_at`` (``FIND y AT=t``): linear interpolation over the first interval whose
  end reaches t.

``timing_raw`` applies them the way ``decks/templates/arc.sp.j2`` does for a
combinational or three-state-enable transition (t_out,end is the later of the first
entry into the settle band and the last return into it after an overshoot beyond
the rail, ``rise|fall=LAST``) and returns the deck's raw names
(``measure.arc.TIMING_RAW``), ready for ``measure.arc.timing_point``; ``disable_raw``
does the same for the three-state-disable probe current.
"""
from __future__ import annotations

import math
import struct

import numpy as np

from ..errors import MeasureError
from .arc import TIMING_RAW

_SIGN = np.int64(-0x8000000000000000)


def _ordered(x: float) -> int:
    i = struct.unpack("<q", struct.pack("<d", x))[0]
    return -0x8000000000000000 - i if i < 0 else i


def almost_equal_ulp(a: float, b: float, max_ulps: int = 100) -> bool:
    """``almost_equal_ulps`` of two floats."""
    return a == b or abs(_ordered(float(a)) - _ordered(float(b))) <= max_ulps


def almost_equal_ulps(a: np.ndarray, b: np.ndarray, max_ulps: int = 100) -> np.ndarray:
    """ngspice's AlmostEqualUlps on arrays: equal, or within ``max_ulps`` representable doubles."""
    a = np.asarray(a, dtype=np.float64)
    b = np.asarray(b, dtype=np.float64)
    ai = a.view(np.int64).copy()
    bi = b.view(np.int64).copy()
    ai = np.where(ai < 0, _SIGN - ai, ai)
    bi = np.where(bi < 0, _SIGN - bi, bi)
    with np.errstate(over="ignore"):
        diff = np.abs(ai - bi)
    return (a == b) | (diff <= max_ulps)


def when(t: np.ndarray, y: np.ndarray, val: float, direction: str, td: float = 0.0, count: int | str = 1) -> float:
    """Time of the ``count``-th ``direction`` ('rise', 'fall' or 'cross') of ``y`` through ``val`` after ``td``.

    ``count='last'`` is ngspice's ``rise=LAST`` (``fall=LAST``, ``cross=LAST``): the
    last such crossing in the waveform.  NaN if there is none (the measure fails).
    """
    if count == "last":
        return _when_last(t, y, val, direction, td)
    k0 = int(np.searchsorted(t, td, side="left"))  # first sample with t >= td
    tt, yy = t[k0:], y[k0:]
    if len(tt) < 3:
        return math.nan
    rise = cross = fall = 0
    # the second kept sample initialises the side (and may count a first event)
    below = yy[1] < val
    if below:
        if yy[0] >= val:
            fall, cross = 1, 1
    else:
        if yy[0] < val:
            rise, cross = 1, 1
    counts = {"rise": rise, "fall": fall, "cross": cross}

    def step(k: int) -> None:
        nonlocal below
        if below and yy[k] >= val:
            below = False
            counts["rise"] += 1
            counts["cross"] += 1
        elif not below and yy[k] <= val:
            below = True
            counts["fall"] += 1
            counts["cross"] += 1

    def at(k: int) -> float:
        return float(tt[k - 1] + (val - yy[k - 1]) * (tt[k] - tt[k - 1]) / (yy[k] - yy[k - 1]))

    j = 2
    if counts[direction] == count:
        # counted while initialising: ngspice reports it at the next sample, over that interval
        step(2)
        if counts[direction] == count:
            return at(2)
        j = 3
    while j < len(yy):
        # jump to the next change of side (vectorised), then count it
        hits = np.flatnonzero(yy[j:] >= val) if below else np.flatnonzero(yy[j:] <= val)
        if not len(hits):
            return math.nan
        j += int(hits[0])
        step(j)
        if counts[direction] == count:
            return at(j)
        if counts[direction] > count:
            return math.nan
        j += 1
    return math.nan


def _when_last(t: np.ndarray, y: np.ndarray, val: float, direction: str, td: float) -> float:
    """ngspice's LAST: every change of side after the initialising sample is a candidate
    (a rise for rise=LAST, a fall for fall=LAST, either for cross=LAST); the last one wins."""
    k0 = int(np.searchsorted(t, td, side="left"))
    tt, yy = t[k0:], y[k0:]
    if len(tt) < 3:
        return math.nan
    if not np.any(yy[1:] == val):
        # no sample sits exactly on the level: the side is simply y > val
        above = yy[1:] > val
        change = np.flatnonzero(above[1:] != above[:-1]) + 2  # sample index k of each change
        if direction == "rise":
            change = change[above[change - 1]]
        elif direction == "fall":
            change = change[~above[change - 1]]
        if not len(change):
            return math.nan
        k = int(change[-1])
        return float(tt[k - 1] + (val - yy[k - 1]) * (tt[k] - tt[k - 1]) / (yy[k] - yy[k - 1]))
    below = yy[1] < val
    found = math.nan
    for k in range(2, len(yy)):
        if below and yy[k] >= val:
            below = False
            if direction in ("rise", "cross"):
                found = float(tt[k - 1] + (val - yy[k - 1]) * (tt[k] - tt[k - 1]) / (yy[k] - yy[k - 1]))
        elif not below and yy[k] <= val:
            below = True
            if direction in ("fall", "cross"):
                found = float(tt[k - 1] + (val - yy[k - 1]) * (tt[k] - tt[k - 1]) / (yy[k] - yy[k - 1]))
    return found


class _Window:
    """The sample times ngspice's rms/integ routine builds over [from, to] and the
    weights of its area rule on them, shared by every quantity integrated over the
    same window (a point's supply, ground, input and load currents)."""

    def __init__(self, t: np.ndarray, t_from: float, t_to: float):
        n = len(t)
        self.t, self.t_from, self.t_to = t, t_from, t_to
        self.i0 = i0 = int(np.searchsorted(t, t_from, side="left"))  # first t >= from
        self.stop = stop = int(np.searchsorted(t, t_to, side="right")) if t_to != 0.0 else n  # first t > to
        self.empty = i0 >= n
        if self.empty:
            self.x = np.empty(0)
            return
        xs = t[i0:stop].copy()
        self.head = t_from != 0.0 and 0 < i0 < stop and not almost_equal_ulp(t[i0], t_from)
        if self.head:
            xs[0] = t_from
        self.tail = stop < n and t_to != 0.0
        self.tail_interp = self.tail and not almost_equal_ulp(t[stop], t_to)
        if self.tail:
            x_last = t_to if self.tail_interp else t[stop]
            xs = np.append(xs if i0 != stop else xs[:0], x_last)  # the first sample already beyond 'to'
        self.x = xs
        self.w = _area_weights(xs)

    def values(self, y: np.ndarray, square: bool = False) -> np.ndarray:
        t, i0, stop = self.t, self.i0, self.stop
        if self.empty:
            return np.empty(0)
        ys = y[i0:stop].astype(float, copy=True)
        if self.head:
            ys[0] = y[i0 - 1] + (y[i0] - y[i0 - 1]) / (t[i0] - t[i0 - 1]) * (self.t_from - t[i0 - 1])
        if self.tail:
            y_last = y[stop]
            if self.tail_interp:
                y_last = y[stop - 1] + (y[stop] - y[stop - 1]) / (t[stop] - t[stop - 1]) * (self.t_to - t[stop - 1])
            ys = np.append(ys if i0 != stop else ys[:0], y_last)
        return ys * ys if square else ys

    def integ(self, y: np.ndarray) -> float:
        return float(self.w @ self.values(y)) if len(self.x) >= 2 else 0.0

    def rms(self, y: np.ndarray) -> float:
        x = self.x
        if len(x) < 2:
            return math.nan
        to = x[-1] if self.t_to == 0.0 or self.t_to > self.t[-1] else self.t_to
        return math.sqrt(float(self.w @ self.values(y, square=True)) / (to - x[0]))


def _window(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float, square: bool):
    """The (x, y) samples ngspice's rms/integ routine builds over [from, to]."""
    win = _Window(t, t_from, t_to)
    return win.x, win.values(y, square)


def _area_weights(x: np.ndarray) -> np.ndarray:
    """Weights ``w`` with ``w @ y`` = ngspice's mixed Simpson 3/8, Simpson 1/3 and
    trapezoid sum of ``y`` over the samples ``x`` (the rule depends on ``x`` only)."""
    n = len(x)
    out = np.zeros(n + 3)  # rules that reach past the end add zero-width terms
    if n < 2:
        return out[:n]
    w = np.zeros(n + 1)
    w[: n - 1] = np.diff(x)
    eq1 = almost_equal_ulps(w[:-2], w[1:-1])  # w[i] ~ w[i+1], i = 0 .. n-2
    if not eq1[: n - 1].any():
        h = w[: n - 1] / 2
        out[: n - 1] += h
        out[1:n] += h
        return out[:n]
    eq2 = almost_equal_ulps(w[:-2], w[2:])  # w[i] ~ w[i+2]
    # a sample exactly at 'to' is followed by the interpolated one at 'to' (zero width, as
    # in ngspice).  ngspice walks the samples greedily: at sample i, Simpson 3/8 over three
    # widths if the next two equal w[i], else Simpson 1/3 over two if the next one does,
    # else the trapezoid; the walk is followed here run by run of the same rule, each run
    # an arithmetic progression of samples added at once
    jump = np.where(eq1[: n - 1] & eq2[: n - 1], 3, np.where(eq1[: n - 1], 2, 1))
    starts = np.concatenate([[0], np.flatnonzero(jump[1:] != jump[:-1]) + 1])
    ends = np.append(starts[1:], n - 1)
    rules = {3: (3.0 / 8, (1.0, 3.0, 3.0, 1.0)), 2: (1.0 / 3, (1.0, 4.0, 1.0)), 1: (0.5, (1.0, 1.0))}
    i = 0
    for a, b in zip(starts.tolist(), ends.tolist()):
        if i >= b:
            continue  # run jumped over
        j = int(jump[a])
        idx = np.arange(i, b, j)
        scale, taps = rules[j]
        c = scale * w[idx]
        for k, tap in enumerate(taps):
            out[idx + k] += tap * c
        i = int(idx[-1]) + j
    return out[:n]


def _area(x: np.ndarray, y: np.ndarray) -> float:
    """ngspice's mixed Simpson 3/8, Simpson 1/3 and trapezoid sum."""
    if len(x) < 2:
        return 0.0
    return float(_area_weights(x) @ y)


def integ(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    return _Window(t, t_from, t_to).integ(y)


def rms(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    return _Window(t, t_from, t_to).rms(y)


def _span(t: np.ndarray, t_from: float, t_to: float) -> slice:
    i0 = int(np.searchsorted(t, t_from, side="left"))
    stop = int(np.searchsorted(t, t_to, side="right")) if t_to != 0.0 else len(t)
    return slice(i0, stop)


def avg(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    s = _span(t, t_from, t_to)
    x, yy = t[s], y[s]
    if len(x) < 2:
        return math.nan
    return float(np.sum((yy[1:] + yy[:-1]) * 0.5 * np.diff(x)) / (x[-1] - x[0]))


def maximum(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    s = _span(t, t_from, t_to)
    return float(np.max(y[s])) if s.stop > s.start else math.nan


def minimum(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    s = _span(t, t_from, t_to)
    return float(np.min(y[s])) if s.stop > s.start else math.nan


def timing_raw(t: np.ndarray, v_in: np.ndarray, v_out: np.ndarray, i_vdd: np.ndarray, i_vss: np.ndarray,
               i_in: np.ndarray, i_load: np.ndarray, m, t0: float, t_in_end: float) -> dict[str, float]:
    """The raw values of one combinational / three-state-enable point, named as the deck names them.

    ``m`` is ``decks.render.levels(...)``; currents are ngspice branch currents
    (i(VDD), i(VSS), i(V<related>), i(VLOAD)); ``t0``/``t_in_end``: start and end of the ramp.
    """
    # t_out,end: the output first within the settle band of its final rail, or, if it
    # overshoots beyond the rail, the last time it comes back inside the band
    t_end = when(t, v_out, m.v_settle, m.dir, t0)
    t_back = when(t, v_out, m.v_over, m.over_dir, t0, "last")
    if not math.isnan(t_end) and not math.isnan(t_back):
        t_end = max(t_end, t_back)
    raw = {
        "t_in": when(t, v_in, m.v_in, m.in_dir, t0),
        "t_out": when(t, v_out, m.v_out, m.dir, t0),
        "t_lo": when(t, v_out, m.v_lo, m.dir, t0),
        "t_hi": when(t, v_out, m.v_hi, m.dir, t0),
        "t_end": t_end,
    }
    if math.isnan(t_end):
        return {k: raw.get(k, math.nan) for k in TIMING_RAW}
    win = _Window(t, t0, t_end)  # one window and one set of area weights for every current
    raw.update({
        "q_vdd": win.integ(i_vdd),
        "q_vdd_abs": win.integ(np.abs(i_vdd)),
        "q_vss": win.integ(i_vss),
        "q_in": win.integ(i_in),
        "q_in_ramp": integ(t, i_in, t0, t_in_end),
        "idd_avg": avg(t, i_vdd, t0, t_end),
        "idd_rms": win.rms(i_vdd),
        "idd_max": maximum(t, i_vdd, t0, t_end),
        "idd_min": minimum(t, i_vdd, t0, t_end),
        "iout_avg": avg(t, i_load, t0, t_end),
        "iout_rms": win.rms(i_load),
        "iout_max": maximum(t, i_load, t0, t_end),
        "iout_min": minimum(t, i_load, t0, t_end),
    })
    if set(raw) != set(TIMING_RAW):
        raise MeasureError(f"waveform measurements {sorted(raw)} do not match the deck's {sorted(TIMING_RAW)}")
    return raw


def find_at(t: np.ndarray, y: np.ndarray, at: float) -> float:
    """``FIND y AT=at``: linear interpolation over the first interval whose end reaches ``at``."""
    k = int(np.searchsorted(t, at, side="left"))  # first t >= at
    if k == 0 or k >= len(t):
        return math.nan
    return float(y[k - 1] + (at - t[k - 1]) * (y[k] - y[k - 1]) / (t[k] - t[k - 1]))


def disable_raw(t: np.ndarray, v_in: np.ndarray, i_probe: np.ndarray, m, t0: float, t_stop: float) -> dict[str, float]:
    """The raw values of one three-state-disable point (probe current), as the deck measures them:
    the on-current at the start of the ramp, the off-current at the end of the window."""
    i_on = find_at(t, i_probe, t0)
    return {
        "t_in": when(t, v_in, m.v_in, m.in_dir, t0),
        "t_out": when(t, i_probe, i_on * m.f_out, "cross", t0),
        "t_lo": when(t, i_probe, i_on * m.f_lo, "cross", t0),
        "t_hi": when(t, i_probe, i_on * m.f_hi, "cross", t0),
        "i_on": i_on,
        "i_off": find_at(t, i_probe, t_stop),
    }
