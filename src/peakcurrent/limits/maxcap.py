"""max_capacitance of an output pin: the smaller of two loads, each found by root
finding on ngspice runs.

* slew criterion: the output slew (Liberty terms) reaches ``max_transition``;
* current criterion: the RMS output current over the arc window reaches the pin's
  current-density limit.

Over every transition that drives the pin (combinational and three-state enable)
and every input slew up to ``max_transition``.  The characterised table only
*screens*: it says which (transition, input slew) pairs reach a limit first and
gives each root finder its starting guess.  Every candidate within
``SCREEN_MARGIN`` of the table's earliest crossing (at most ``MAX_CANDIDATES``
per criterion) is root-found in ngspice, so an inaccurate table cannot pick the
answer.  The current criterion is first probed with ngspice at the slew
criterion's load: if no candidate reaches the limit there (the RMS current rises
with load, as every table row shows), it does not bind and its margin is kept.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from ..characterize.results import CellResult, TransitionResult
from ..errors import MeasureError
from .current import PinLimit
from .evaluate import Evaluator
from .rootfind import find_crossing

DRIVING_KINDS = ("combinational", "three_state_enable")
SCREEN_MARGIN = 1.25  # candidates whose table crossing lies within this factor of the earliest
MAX_CANDIDATES = 4
MAX_LOAD_FACTOR = 1e4  # root search stops at this multiple of the pin's largest table load
XTOL = 1e-5  # relative in load


@dataclass
class RootRecord:
    criterion: str  # slew | current
    transition: str  # transition key
    describe: str
    input_slew: float  # library time units
    load: float | None  # library capacitance units; None if the limit is not reached
    ratio: float  # measured / limit at ``load`` (at the slew root for a current that does not bind)
    evaluations: int
    table_estimate: float | None

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass
class PinLimits:
    cell: str
    pin: str
    max_capacitance: float  # library capacitance units
    binding: str  # slew | current
    max_transition: float  # library time units
    current: dict  # PinLimit as dict
    slew_roots: list[RootRecord] = field(default_factory=list)
    current_roots: list[RootRecord] = field(default_factory=list)
    kit_max_capacitance: float | None = None
    runs: int = 0

    @property
    def binding_root(self) -> RootRecord:
        roots = self.slew_roots if self.binding == "slew" else self.current_roots
        return min((r for r in roots if r.load is not None), key=lambda r: r.load)

    def to_dict(self) -> dict:
        d = asdict(self)
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "PinLimits":
        d = dict(d)
        d["slew_roots"] = [RootRecord(**r) for r in d["slew_roots"]]
        d["current_roots"] = [RootRecord(**r) for r in d["current_roots"]]
        return cls(**d)


def crossing_estimate(loads, values, target: float) -> float:
    """First load where ``values`` reaches ``target``, log-log interpolated; beyond the
    last load, extrapolated from the last two points (inf if they do not rise)."""
    c = np.log(np.asarray(loads, float))
    v = np.log(np.maximum(np.asarray(values, float), 1e-300))
    t = math.log(target)
    if v[0] >= t:
        return float(loads[0])
    for i in range(1, len(c)):
        if v[i] >= t:
            f = (t - v[i - 1]) / (v[i] - v[i - 1])
            return float(math.exp(c[i - 1] + f * (c[i] - c[i - 1])))
    slope = (v[-1] - v[-2]) / (c[-1] - c[-2]) if len(c) > 1 else 0.0
    if slope <= 1e-6:
        return math.inf
    return float(math.exp(c[-1] + (t - v[-1]) / slope))


def value_at(loads, values, load: float) -> float:
    """Log-log interpolation of a table row at ``load``, clamped at the row's ends."""
    c = np.log(np.asarray(loads, float))
    v = np.log(np.maximum(np.asarray(values, float), 1e-300))
    return float(math.exp(np.interp(math.log(load), c, v)))


def driving(cr: CellResult, pin: str) -> list[TransitionResult]:
    return [r for r in cr.transitions.values() if r.transition.pin == pin and r.transition.kind in DRIVING_KINDS]


def _slews_upto(r: TransitionResult, max_tr: float) -> list[tuple[int | None, float]]:
    """(row index or None, input slew) pairs up to max_transition; max_transition
    itself is added (screened with the next row above it) when it is not a row."""
    out = [(i, s) for i, s in enumerate(r.slews) if s <= max_tr * (1 + 1e-9)]
    if not any(abs(s - max_tr) <= 1e-9 * max_tr for _, s in out):
        above = [i for i, s in enumerate(r.slews) if s > max_tr]
        out.append((above[0] if above else len(r.slews) - 1, max_tr))
    return out


def _pick(cands: list[tuple[float, object]]) -> list[tuple[float, object]]:
    finite = sorted((c for c in cands if math.isfinite(c[0])), key=lambda c: c[0])
    if not finite:
        return []
    first = finite[0][0]
    return [c for c in finite if c[0] <= SCREEN_MARGIN * first][:MAX_CANDIDATES]


def derive_pin(ev: Evaluator, cr: CellResult, pin: str, max_tr: float, limit: PinLimit, time_s: float,
               kit_max_capacitance: float | None = None) -> PinLimits:
    """max_capacitance of ``cr.cell``/``pin`` by root finding (library units)."""
    trs = driving(cr, pin)
    if not trs:
        raise MeasureError(f"{cr.cell}/{pin}: no driving transition in the characterised results")
    min_load = min(r.loads[0] for r in trs)
    max_load = MAX_LOAD_FACTOR * ev.ref_loads[pin]
    slew_target = max_tr * time_s
    runs0 = ev.runs

    # --- slew criterion
    cands = []
    for r in trs:
        for row, s in _slews_upto(r, max_tr):
            est = crossing_estimate(r.loads, r.array("slew")[row], slew_target)
            cands.append((est, (r, s)))
    picked = _pick(cands)
    if not picked:
        raise MeasureError(f"{cr.cell}/{pin}: the characterised table gives no load at which the output slew "
                           f"reaches {max_tr:g}")
    slew_roots = []
    for est, (r, s) in picked:
        tr = r.transition
        what = f"{cr.cell}/{pin} slew criterion, {tr.describe()} at input slew {s:g}"
        before = ev.runs
        cx = find_crossing(lambda c, tr=tr, s=s: ev.measure(tr, s, c)["slew"] / slew_target,
                           min(max(est, min_load), max_load), min_load, max_load, XTOL, what=what)
        if cx.load is None:
            raise MeasureError(f"{what}: output slew stays below max_transition up to {max_load:g}")
        slew_roots.append(RootRecord("slew", tr.key, tr.describe(), s, cx.load, cx.ratio_at_root,
                                     ev.runs - before, est))
    c_slew = min(rr.load for rr in slew_roots)

    # --- current criterion: screened by the table, probed at c_slew, root-found if reached
    by_est, by_val = [], []
    for r in trs:
        rms = r.array("iout_rms")
        for row, s in _slews_upto(r, max_tr):
            by_est.append((crossing_estimate(r.loads, rms[row], limit.limit_a), (r, s)))
            by_val.append((value_at(r.loads, rms[row], c_slew), (r, s)))
    top_val = max(v for v, _ in by_val)
    chosen: dict[tuple[str, float], tuple[TransitionResult, float, float]] = {}
    for est, (r, s) in _pick(by_est):
        chosen.setdefault((r.transition.key, s), (r, s, est))
    for v, (r, s) in sorted(by_val, key=lambda c: -c[0])[:MAX_CANDIDATES]:
        if v >= 0.8 * top_val:
            est = next(e for e, (rr, ss) in by_est if rr is r and ss == s)
            chosen.setdefault((r.transition.key, s), (r, s, est))
    current_roots = []
    for r, s, est in chosen.values():
        tr = r.transition
        what = f"{cr.cell}/{pin} current criterion, {tr.describe()} at input slew {s:g}"
        before = ev.runs
        ratio = ev.measure(tr, s, c_slew)["iout_rms"] / limit.limit_a
        if ratio < 1.0:
            current_roots.append(RootRecord("current", tr.key, tr.describe(), s, None, ratio, ev.runs - before,
                                            est if math.isfinite(est) else None))
            continue
        guess = est if math.isfinite(est) and est < c_slew else c_slew / 2
        cx = find_crossing(lambda c, tr=tr, s=s: ev.measure(tr, s, c)["iout_rms"] / limit.limit_a,
                           max(guess, min_load), min_load, c_slew, XTOL, what=what)
        current_roots.append(RootRecord("current", tr.key, tr.describe(), s, cx.load, cx.ratio_at_root,
                                        ev.runs - before, est if math.isfinite(est) else None))
    reached = [rr.load for rr in current_roots if rr.load is not None]
    c_cur = min(reached) if reached else math.inf
    binding = "current" if c_cur < c_slew else "slew"
    return PinLimits(cell=cr.cell, pin=pin, max_capacitance=float(min(c_slew, c_cur)), binding=binding,
                     max_transition=max_tr, current=limit.to_dict(), slew_roots=slew_roots,
                     current_roots=current_roots, kit_max_capacitance=kit_max_capacitance, runs=ev.runs - runs0)
