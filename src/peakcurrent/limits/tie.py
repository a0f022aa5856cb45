"""max_capacitance of a tie cell's output (tiehi/tielo), by the limits method.

A tie output has no input edge, so the transitions ``maxcap`` root-finds on do not
exist.  The one transient it drives is the return of its output to the constant
after the load was held at the other rail (power-up, a coupled glitch):
``decks/templates/tie_restore.sp.j2`` solves the operating point with the output
held there and releases it.  On that edge the same two criteria apply as for any
output: the output slew (Liberty terms) reaching ``max_transition`` and the RMS
current into the load over the window reaching the pin's Metal1 current limit;
max_capacitance is the smaller root, each found by ``rootfind.find_crossing`` on
ngspice runs.  For an RC-like restore the RMS current over a window that scales with
the load barely depends on the load, so the current criterion is probed at the
slew root and root-found only if reached there (as in ``maxcap``).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..characterize.jobs import CellContext
from ..decks.render import render
from ..errors import MeasureError
from ..spice.run import parse_records, run_ngspice, values_for
from .current import PinLimit
from .maxcap import XTOL, PinLimits, RootRecord
from .rootfind import find_crossing

RAW = ["t_lo", "t_hi", "t_end", "iout_rms", "iout_max", "iout_min", "idd_rms"]
MAX_LOAD_FACTOR = 1e4  # of the kit template's largest load, as for the other outputs


@dataclass(frozen=True)
class _Point:
    load: float  # library units
    load_f: float
    coarse_step: float
    coarse_stop: float


class TieEvaluator:
    """Runs and memoises single-load restore decks of one tie output."""

    def __init__(self, ctx: CellContext, pin: str, level: int, workdir: Path):
        self.ctx, self.pin, self.level, self.workdir = ctx, pin, level, Path(workdir)
        self.cache: dict[float, dict[str, float]] = {}
        self.runs = 0

    def measure(self, load: float) -> dict[str, float]:
        """slew (s, Liberty terms), iout_rms, iout_peak (A) of the restore at ``load`` (library units)."""
        load = float(load)
        if load not in self.cache:
            ctx, th, vdd = self.ctx, self.ctx.thresholds, self.ctx.corner.vdd
            rise = self.level == 1
            lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if rise else (th.slew_lower_fall, th.slew_upper_fall)
            m = dict(v_start=0.0 if rise else vdd, dir="rise" if rise else "fall", v_lo=lo / 100 * vdd,
                     v_hi=hi / 100 * vdd, slew_span=(hi - lo) / 100,
                     v_settle=(1 - ctx.opts.settle_fraction) * vdd if rise else ctx.opts.settle_fraction * vdd)
            stop = ctx.opts.settle_window  # tripled in the deck until the output has settled
            pt = _Point(load, load * ctx.cap_f, stop / 400, stop)
            deck = render("tie_restore.sp.j2", cell=ctx.cell, corner=ctx.corner,
                          mos_lib=ctx.corner.mos_lib or ctx.kit.mos_lib, res_lib=ctx.kit.res_lib,
                          cell_spice=ctx.cell_spice, options=ctx.opts.spice_options(),
                          ports=[p.lower() for p in ctx.ports], subckt=ctx.subckt, out=self.pin.lower(),
                          points=[pt], m=m, step_points=ctx.opts.step_points, max_step=ctx.opts.max_step,
                          min_step=ctx.opts.min_step, settle_margin=ctx.opts.settle_margin)
            name = f"restore_{self.pin}_{self.runs}"
            folder = self.workdir / ctx.corner.name / ctx.cell
            log = run_ngspice(ctx.kit, deck, folder, name)
            what = f"{ctx.cell}/{self.pin} restore to {self.level} at load {load:g}, corner {ctx.corner.name}"
            raw = values_for(parse_records(log, f"ngspice output of {folder / (name + '.sp')}"), 0, RAW, what, log)
            if raw["t_end"] <= 0 or raw["t_hi"] <= 0 or raw["t_lo"] <= 0:
                raise MeasureError(f"{what}: the output did not return to its rail")
            self.runs += 1
            self.cache[load] = {"slew": abs(raw["t_hi"] - raw["t_lo"]) / th.slew_derate, "iout_rms": raw["iout_rms"],
                                "iout_peak": max(abs(raw["iout_max"]), abs(raw["iout_min"])),
                                "t_window": raw["t_end"]}
        return self.cache[load]


def derive_tie_pin(ev: TieEvaluator, max_tr: float, limit: PinLimit, time_s: float, min_load: float,
                   max_ref_load: float, kit_max_capacitance: float | None = None) -> PinLimits:
    """max_capacitance (library units) of a tie output: the smaller of the slew root and
    the current root of its restore edge."""
    cell, pin = ev.ctx.cell, ev.pin
    key, describe = f"restore:{pin}:{ev.level}", f"{pin} restore to {ev.level} from the other rail"
    slew_target = max_tr * time_s
    max_load = MAX_LOAD_FACTOR * max_ref_load
    # the restore is RC-like: slew ~ load, so one run at the largest table load guesses the root
    s0 = ev.measure(max_ref_load)["slew"]
    guess = min(max(max_ref_load * slew_target / s0, min_load), max_load)
    what = f"{cell}/{pin} slew criterion, {describe}"
    before = ev.runs
    cx = find_crossing(lambda c: ev.measure(c)["slew"] / slew_target, guess, min_load, max_load, XTOL, what=what)
    if cx.load is None:
        raise MeasureError(f"{what}: output slew stays below max_transition up to {max_load:g}")
    slew_roots = [RootRecord("slew", key, describe, 0.0, cx.load, cx.ratio_at_root, ev.runs - before, guess)]
    c_slew = cx.load
    what = f"{cell}/{pin} current criterion, {describe}"
    before = ev.runs
    ratio = ev.measure(c_slew)["iout_rms"] / limit.limit_a
    if ratio < 1.0:
        current_roots = [RootRecord("current", key, describe, 0.0, None, ratio, ev.runs - before, None)]
        c_cur = math.inf
    else:
        cy = find_crossing(lambda c: ev.measure(c)["iout_rms"] / limit.limit_a, c_slew / 2, min_load, c_slew,
                           XTOL, what=what)
        current_roots = [RootRecord("current", key, describe, 0.0, cy.load, cy.ratio_at_root, ev.runs - before, None)]
        c_cur = cy.load if cy.load is not None else math.inf
    binding = "current" if c_cur < c_slew else "slew"
    return PinLimits(cell=cell, pin=pin, max_capacitance=float(min(c_slew, c_cur)), binding=binding,
                     max_transition=max_tr, current=limit.to_dict(), slew_roots=slew_roots,
                     current_roots=current_roots, kit_max_capacitance=kit_max_capacitance, runs=ev.runs)
