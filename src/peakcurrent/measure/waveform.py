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
        "i_on": i_on,
        "i_off": find_at(t, i_probe, t_stop),
    }


# ---- many points at once ------------------------------------------------------------
# The same rules on a batch of waveforms held as padded arrays (P, K): row i holds point
# i's first n[i] samples.  Why: the NumPy solver measures hundreds of points per batch,
# and the per-point functions above cost about a millisecond each in NumPy call
# overhead; these take a few dozen array operations for the whole batch and give the
# same numbers (``timing_raw_batch``; tests/test_waveform.py checks them against
# ``timing_raw`` point by point).


def _first(mask: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Index of the first True per row and whether there is one."""
    return np.argmax(mask, axis=1), mask.any(axis=1)


def _interp_at(t: np.ndarray, y: np.ndarray, k: np.ndarray, val: np.ndarray, ok: np.ndarray) -> np.ndarray:
    """Per row: the time where y crosses ``val`` between samples k - 1 and k (NaN where not ``ok``)."""
    r = np.arange(len(t))
    k = np.where(ok, k, 1)
    t0, t1, y0, y1 = t[r, k - 1], t[r, k], y[r, k - 1], y[r, k]
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(ok, t0 + (val - y0) * (t1 - t0) / (y1 - y0), np.nan)


def when_batch(t: np.ndarray, y: np.ndarray, n: np.ndarray, val: np.ndarray, rise: np.ndarray,
               td: np.ndarray) -> np.ndarray:
    """``when(t, y, val, 'rise' if rise else 'fall', td)`` (the first such crossing) per row."""
    idx = np.arange(t.shape[1])
    valid = idx < n[:, None]
    k0 = np.sum((t < td[:, None]) & valid, axis=1)  # first sample with t >= td
    r = np.arange(len(t))
    enough = n - k0 >= 3
    a, b = np.minimum(k0, t.shape[1] - 1), np.minimum(k0 + 1, t.shape[1] - 1)
    y0, y1 = y[r, a], y[r, b]
    below = y1 < val
    # counted while priming (the second kept sample is past the level the first was not):
    # ngspice reports it over the next interval
    primed = np.where(rise, ~below & (y0 < val), below & (y0 >= val))
    after = valid & (idx >= (k0 + 2)[:, None])
    ge = after & (y >= val[:, None])
    le = after & (y <= val[:, None])
    # the wanted event straight away, or after one event the other way
    direct = np.where(rise, below, ~below)
    k1, h1 = _first(np.where(direct[:, None], np.where(rise[:, None], ge, le), np.where(rise[:, None], le, ge)))
    beyond = idx > k1[:, None]
    k2, h2 = _first(np.where(rise[:, None], ge, le) & beyond)
    k = np.where(primed, k0 + 2, np.where(direct, k1, k2))
    found = enough & np.where(primed, True, np.where(direct, h1, h1 & h2))
    return _interp_at(t, y, k, val, found)


def when_last_batch(t: np.ndarray, y: np.ndarray, n: np.ndarray, val: np.ndarray, rise: np.ndarray,
                    td: np.ndarray) -> np.ndarray:
    """``when(t, y, val, 'rise' if rise else 'fall', td, 'last')`` per row (rows with a sample
    exactly on the level go through ``when``)."""
    idx = np.arange(t.shape[1])
    valid = idx < n[:, None]
    k0 = np.sum((t < td[:, None]) & valid, axis=1)
    above = y > val[:, None]
    change = np.zeros(t.shape, dtype=bool)
    change[:, 1:] = above[:, 1:] != above[:, :-1]
    # a change at sample k (k >= k0 + 2) in the wanted direction
    change &= valid & (idx >= (k0 + 2)[:, None]) & np.where(rise[:, None], above, ~above)
    last = t.shape[1] - 1 - np.argmax(change[:, ::-1], axis=1)
    out = _interp_at(t, y, last, val, change.any(axis=1) & (n - k0 >= 3))
    exact = np.flatnonzero(np.any(valid & (idx >= (k0 + 1)[:, None]) & (y == val[:, None]), axis=1))
    for i in exact:
        out[i] = when(t[i, :n[i]], y[i, :n[i]], float(val[i]), "rise" if rise[i] else "fall", float(td[i]), "last")
    return out


class _WindowBatch:
    """``_Window`` of every row at once: the samples of [from, to] with the first replaced by
    the value at ``from`` and one appended at ``to`` (ngspice's rms/integ), and the weights of
    its area rule."""

    def __init__(self, t: np.ndarray, n: np.ndarray, t_from: np.ndarray, t_to: np.ndarray):
        p, k = t.shape
        r = np.arange(p)
        idx = np.arange(k)
        valid = idx < n[:, None]
        self.i0, self.stop = i0, stop = _window_bounds(t, n, t_from, t_to)
        if not np.all(_inside(i0, stop, n, t_from, t_to)):
            raise ValueError("batch windows must lie inside the waveform")
        self.head = ~almost_equal_ulps(t[r, i0], t_from)
        self.tail_interp = ~almost_equal_ulps(t[r, stop], t_to)
        self.m = m = stop - i0 + 1  # samples in the window (the last one at 'to')
        self.t_from, self.t_to, self.r = t_from, t_to, r
        self.cols = np.minimum(i0[:, None] + np.arange(k + 1), k - 1)  # window sample j <- t[i0 + j]
        self.inside = np.arange(k + 1) < m[:, None]
        x = self.values(t, t)
        self.w = _area_weights_batch(x, m)

    def values(self, y: np.ndarray, t: np.ndarray, square: bool = False) -> np.ndarray:
        r, i0, stop = self.r, self.i0, self.stop
        ys = np.take_along_axis(y, self.cols, axis=1)
        if y is t:
            ys[:, 0] = np.where(self.head, self.t_from, ys[:, 0])
            ys[r, self.m - 1] = np.where(self.tail_interp, self.t_to, t[r, stop])
        else:
            head = y[r, i0 - 1] + (y[r, i0] - y[r, i0 - 1]) / (t[r, i0] - t[r, i0 - 1]) * (self.t_from - t[r, i0 - 1])
            ys[:, 0] = np.where(self.head, head, ys[:, 0])
            tail = y[r, stop - 1] + (y[r, stop] - y[r, stop - 1]) / (t[r, stop] - t[r, stop - 1]) * (self.t_to - t[r, stop - 1])
            ys[r, self.m - 1] = np.where(self.tail_interp, tail, y[r, stop])
        ys = np.where(self.inside, ys, 0.0)
        return ys * ys if square else ys

    def integ(self, y: np.ndarray, t: np.ndarray) -> np.ndarray:
        return np.sum(self.w * self.values(y, t), axis=1)

    def rms(self, y: np.ndarray, t: np.ndarray) -> np.ndarray:
        # 'to' lies inside the waveform, so the divisor runs from the first window sample to it
        x0 = np.where(self.head, self.t_from, t[self.r, self.i0])
        return np.sqrt(np.sum(self.w * self.values(y, t, square=True), axis=1) / (self.t_to - x0))


def _window_bounds(t: np.ndarray, n: np.ndarray, t_from: np.ndarray, t_to: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Per row: the first sample at or after ``from`` and the first after ``to``."""
    valid = np.arange(t.shape[1]) < n[:, None]
    return np.sum((t < t_from[:, None]) & valid, axis=1), np.sum((t <= t_to[:, None]) & valid, axis=1)


def _inside(i0, stop, n, t_from, t_to) -> np.ndarray:
    """Rows whose window has a sample before it, one inside and one after it (the case the
    batch handles; ``_Window`` handles every case)."""
    return (t_from > 0) & (t_to > 0) & (i0 > 0) & (stop > i0) & (stop < n)


def _area_weights_batch(x: np.ndarray, m: np.ndarray) -> np.ndarray:
    """``_area_weights`` of every row's first m samples (zero beyond).

    The trapezoid everywhere, then ngspice's greedy walk over the Simpson groups: from a
    position whose next width is equal (within 100 ulps) to its own the walk takes two
    widths at once (three if the one after is equal too), else one; a stretch of single
    widths is the trapezoid already there, so the walk leaps from one possible group to the
    next and replaces the trapezoid of the widths a group covers by its Simpson rule."""
    p, k = x.shape
    r = np.arange(p)
    w = np.zeros((p, k + 2))
    w[:, :k - 1] = np.diff(x, axis=1)
    w[:, :k - 1] *= np.arange(k - 1) < (m - 1)[:, None]  # widths of the row's own samples only
    out = np.zeros((p, k + 3))
    h = w[:, :k - 1] / 2
    out[:, :k - 1] += h
    out[:, 1:k] += h
    pos_ok = np.arange(k) < (m - 1)[:, None]
    eq1 = almost_equal_ulps(w[:, :k], w[:, 1:k + 1]) & pos_ok
    rows = np.flatnonzero(eq1.any(axis=1))
    if not len(rows):
        return out[:, :k]
    eq1 = eq1[rows]
    eq2 = almost_equal_ulps(w[rows, :k], w[rows, 2:k + 2]) & eq1
    # next position at or after i where a group may start (k where none is left)
    nxt = np.where(eq1, np.arange(k), k)
    nxt = np.minimum.accumulate(nxt[:, ::-1], axis=1)[:, ::-1]
    nxt = np.concatenate([nxt, np.full((len(rows), 4), k)], axis=1)
    rr = np.arange(len(rows))
    pos = nxt[:, 0]
    taps3 = np.array([1.0, 3.0, 3.0, 1.0]) * 3.0 / 8
    taps2 = np.array([1.0, 4.0, 1.0, 0.0]) / 3.0
    while True:
        live = pos < k
        if not live.any():
            break
        a, i = rows[live], pos[live]
        three = eq2[rr[live], i]
        wi = w[a, i]
        # the trapezoid of the widths the group covers comes out, the group's rule goes in
        for d in range(3):
            cover = (d < 2) | three
            hd = np.where(cover, w[a, i + d] / 2, 0.0)
            out[a, i + d] -= hd
            out[a, i + d + 1] -= hd
        taps = np.where(three[:, None], taps3, taps2)
        for d in range(4):
            out[a, i + d] += taps[:, d] * wi
        pos[live] = nxt[rr[live], i + np.where(three, 3, 2)]
    return out[:, :k]


def _span_batch(t: np.ndarray, n: np.ndarray, t_from: np.ndarray, t_to: np.ndarray) -> np.ndarray:
    """Per row: the samples with from <= t <= to (``_span``) as a mask."""
    idx = np.arange(t.shape[1])
    return (idx < n[:, None]) & (t >= t_from[:, None]) & (t <= t_to[:, None])


def timing_raw_batch(t: np.ndarray, n: np.ndarray, v_in: np.ndarray, v_out: np.ndarray, i_vdd: np.ndarray,
                     i_vss: np.ndarray, i_in: np.ndarray, i_load: np.ndarray, ms: list, t0: np.ndarray,
                     t_in_end: np.ndarray) -> list[dict[str, float]]:
    """``timing_raw`` of every row (P, K arrays, row i valid up to n[i]; ``ms`` the rows'
    ``decks.render.levels``; ``t0``/``t_in_end`` (P,)).  Rows whose measurement window does
    not lie inside their waveform go through ``timing_raw``."""
    p = len(t)
    lv = {f: np.array([getattr(m, f) for m in ms], dtype=float)
          for f in ("v_in", "v_out", "v_lo", "v_hi", "v_settle", "v_over")}
    up = np.array([m.dir == "rise" for m in ms])
    in_up = np.array([m.in_dir == "rise" for m in ms])
    over_up = np.array([m.over_dir == "rise" for m in ms])
    t_end = when_batch(t, v_out, n, lv["v_settle"], up, t0)
    t_back = when_last_batch(t, v_out, n, lv["v_over"], over_up, t0)
    t_end = np.where(np.isnan(t_end) | np.isnan(t_back), t_end, np.maximum(t_end, t_back))
    raw = {"t_in": when_batch(t, v_in, n, lv["v_in"], in_up, t0), "t_out": when_batch(t, v_out, n, lv["v_out"], up, t0),
           "t_lo": when_batch(t, v_out, n, lv["v_lo"], up, t0), "t_hi": when_batch(t, v_out, n, lv["v_hi"], up, t0),
           "t_end": t_end}
    # rows the batch windows cover: both windows inside the waveform (else the per-row rules)
    ok = ~np.isnan(t_end)
    te = np.where(ok, t_end, t0)
    for a, b in ((t0, te), (t0, t_in_end)):
        ok &= _inside(*_window_bounds(t, n, a, b), n, a, b)
    rows = np.flatnonzero(ok)
    out = [None] * p
    if len(rows):
        sl = (lambda a: a) if len(rows) == p else (lambda a: a[rows])  # noqa: E731
        tt, nn, a0, a1, a2 = sl(t), sl(n), sl(t0), sl(t_end), sl(t_in_end)
        win = _WindowBatch(tt, nn, a0, a1)
        ramp = _WindowBatch(tt, nn, a0, a2)
        span = _span_batch(tt, nn, a0, a1)
        xs = np.where(span, tt, np.nan)
        x_first, x_last = np.nanmin(xs, axis=1), np.nanmax(xs, axis=1)
        dts = np.where(span[:, 1:] & span[:, :-1], np.diff(tt, axis=1), 0.0)

        def avg(y):
            return np.sum((y[:, 1:] + y[:, :-1]) * 0.5 * dts, axis=1) / (x_last - x_first)

        iv, ivss, iin, il = sl(i_vdd), sl(i_vss), sl(i_in), sl(i_load)
        got = {"q_vdd": win.integ(iv, tt), "q_vdd_abs": win.integ(np.abs(iv), tt), "q_vss": win.integ(ivss, tt),
               "q_in": win.integ(iin, tt), "q_in_ramp": ramp.integ(iin, tt), "idd_avg": avg(iv),
               "idd_rms": win.rms(iv, tt), "idd_max": np.max(np.where(span, iv, -np.inf), axis=1),
               "idd_min": np.min(np.where(span, iv, np.inf), axis=1), "iout_avg": avg(il), "iout_rms": win.rms(il, tt),
               "iout_max": np.max(np.where(span, il, -np.inf), axis=1),
               "iout_min": np.min(np.where(span, il, np.inf), axis=1)}
        for j, i in enumerate(rows):
            d = {k: float(v[i]) for k, v in raw.items()}
            d.update({k: float(v[j]) for k, v in got.items()})
            out[i] = {k: d[k] for k in TIMING_RAW}
    for i in np.flatnonzero(~ok):
        k = n[i]
        out[i] = timing_raw(t[i, :k], v_in[i, :k], v_out[i, :k], i_vdd[i, :k], i_vss[i, :k], i_in[i, :k], i_load[i, :k],
                            ms[i], float(t0[i]), float(t_in_end[i]))
    return out
