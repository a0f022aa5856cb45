"""One ngspice run of one transition at one (input slew, load), memoised per cell.

The characterisation decks are reused as they are (``characterize.jobs``), so a
value found here is measured exactly as the table values were: same thresholds,
same window, same step rule.  Only beyond the pin's largest table load do two
options grow with the load: the coarse pass's search window (an output that takes
longer than the default 40 ns to settle would otherwise not be found) and the
floor of the fine pass's step (which otherwise follows a fast input ramp through
a microsecond-long output edge).  The mapping load -> options is
a fixed function, so the root finder and the playback check run identical decks
at the same load.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from ..arcs.derive import Transition
from ..characterize.jobs import CellContext, TransitionJob, run_job
from ..characterize.run import CellPlan


def opts_for_load(ctx: CellContext, load: float, ref_load: float):
    """Simulation options for ``load``: the defaults up to ``ref_load`` (the pin's
    largest table load); above it the coarse window and the floor of the fine step
    both grow in proportion to the load, so the number of steps per window stays
    that of the table's largest load (a 1000x load does not take 1000x the steps)."""
    if load <= ref_load:
        return ctx.opts
    r = load / ref_load
    return ctx.opts.with_(settle_window=ctx.opts.settle_window * r, min_step=ctx.opts.min_step * r)


class Evaluator:
    """Runs and memoises single-point transition decks for one cell."""

    def __init__(self, plan: CellPlan, workdir: Path, ref_loads: dict[str, float]):
        self.plan = plan
        self.workdir = Path(workdir)
        self.ref_loads = ref_loads  # output pin -> largest load of its table
        self.cache: dict[tuple[str, float, float], dict[str, float]] = {}
        self.runs = 0

    def measure(self, tr: Transition, slew: float, load: float) -> dict[str, float]:
        """delay, slew, iout_rms, t_window ... (SI) of ``tr`` at (slew ns, load pF)."""
        key = (tr.key, float(slew), float(load))
        if key not in self.cache:
            ctx = self.plan.ctx
            opts = opts_for_load(ctx, load, self.ref_loads[tr.pin])
            ctx = replace(ctx, opts=opts, workdir=str(self.workdir))
            self.runs += 1
            res = run_job(TransitionJob(ctx, tr, ((float(slew), float(load)),), chunk=0))
            self.cache[key] = res.points[0]
        return self.cache[key]

    def table(self, tr: Transition, slews: list[float], loads: list[float]) -> list[list[dict[str, float]]]:
        """``tr`` on a whole (slews x loads) grid, one deck per 49 points."""
        pts = [(float(s), float(c)) for s in slews for c in loads]
        ctx = replace(self.plan.ctx, workdir=str(self.workdir))
        out: list[dict[str, float]] = []
        for k in range(0, len(pts), 49):
            self.runs += 1
            out += run_job(TransitionJob(ctx, tr, tuple(pts[k:k + 49]), chunk=1 + k // 49)).points
        return [out[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
