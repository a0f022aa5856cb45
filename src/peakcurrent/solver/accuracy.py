"""The solver's proof: replay at (slew, load) points no table or grid sampled, against ngspice.

Why it exists: the mission holds the solver to a worst error of 5 % on delay, slew,
peak and RMS current against direct ngspice runs at unseen points.  This module

* draws the points: for every timed transition of every cell, seeded random
  (slew, load) pairs, log-uniform over the kit grid's range of that output edge,
  each coordinate at least 2 % away from every index value of the grid (so never a
  characterisation point; the device tables are in voltage, not in slew or load);
* runs the reference decks twice: exactly as characterisation does
  (``characterize.jobs.run_job``, the deck's default options: the "deck" values), and
  the same decks with tight options (reltol 1e-5, 400 steps per edge: the
  "converged" values);
* replays the same points with the solver (one batch per cell);
* reports, per point, the relative error of delay, slew, idd/iout peak and RMS (for
  three-state disable arcs: delay and slew, the quantities that arc has) and the
  absolute error of the switching energy;
* ``check`` lists every value outside the bound, naming cell, arc, point and quantity.

The reference of the check is the converged ngspice answer.  The characterisation
deck is itself off it by a measured amount (a current peak sampled right after a
corner of the input ramp moves by several percent with the deck's 40 steps per
edge), and a solver closer to ngspice than the deck must not fail for the deck's
own error; both differences are reported, side by side, so nothing is hidden.

The energy bound: ``e_supply`` (Vdd x the net supply charge over the paper's
window) passes through zero on output-fall arcs (the crowbar charge nearly cancels
the charge returned by the coupling capacitances), so a relative error of the net
means nothing there.  Each point's absolute bound is 5 % of its gross supply energy
``e_supply_gross`` (Vdd x the integral of |I(VDD)|, measured by the same deck): the
energy that actually flowed, of which the net is a difference.  Where nothing
cancels (output rise) gross and net are equal and the bound is the plain relative
one.  The largest difference between the characterisation deck and its converged
twin (the decks' own energy resolution) is reported beside it
(``deck_energy_resolution``).
"""
from __future__ import annotations

import json
import math
import time
import zlib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from ..characterize.config import SimOptions
from ..characterize.jobs import CellContext, TransitionJob, run_job
from ..characterize.run import CellPlan
from .devices import DeviceSet
from .replay import TIMED, replay
from .transient import SolverOptions

BOUND = 0.05  # mission: worst relative error
AIM = 0.02
TIMING_Q = ("delay", "slew", "idd_peak", "idd_rms", "iout_peak", "iout_rms")
DISABLE_Q = ("delay", "slew")
ENERGY_Q = "e_supply"
GROSS_Q = "e_supply_gross"  # Vdd x integral of |I(VDD)|: the scale of the energy bound
TIGHT = dict(reltol=1e-5, step_points=400.0)
# a still finer twin of TIGHT, run only at points outside the bound: does the reference itself hold still?
FINER = dict(reltol=1e-6, step_points=2000.0, max_step=1e-12, min_step=0.005e-12)


def quantities_of(kind: str) -> tuple[str, ...]:
    return DISABLE_Q if kind == "three_state_disable" else TIMING_Q


def off_grid_points(slews, loads, n: int, rng: np.random.Generator, margin: float = 0.02) -> list[tuple[float, float]]:
    """``n`` random (slew, load) pairs inside the grid's range, none within ``margin`` of an index value."""
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    out: list[tuple[float, float]] = []

    def draw(index: np.ndarray) -> float:
        while True:
            x = float(f"{math.exp(rng.uniform(math.log(index[0]), math.log(index[-1]))):.5g}")
            if np.all(np.abs(x / index - 1.0) >= margin):
                return x

    while len(out) < n:
        p = (draw(slews), draw(loads))
        if p not in out:
            out.append(p)
    return out


def sample(plan: CellPlan, per_arc: int, per_tristate: int, seed: int) -> list[tuple]:
    """(transition, points) of every timed transition of a cell, seeded per cell and transition."""
    work = []
    for tr in plan.arcs.transitions:
        if tr.kind not in TIMED:
            continue
        edge = tr.output_edge if tr.output_edge in ("rise", "fall") else "rise"
        slews, loads = plan.grid.index(tr.pin, edge)
        rng = np.random.default_rng([seed, zlib.crc32(plan.ctx.cell.encode()), zlib.crc32(tr.key.encode())])
        n = per_arc if tr.kind == "combinational" else per_tristate
        work.append((tr, off_grid_points(slews, loads, n, rng)))
    return work


@dataclass
class PointResult:
    cell: str
    arc: str  # transition.describe()
    key: str
    kind: str
    slew: float
    load: float
    solver: dict
    deck: dict  # ngspice at the characterisation settings
    converged: dict | None = None  # ngspice with tight settings (the reference when present)

    @property
    def reference(self) -> dict:
        return self.converged or self.deck

    def error(self, q: str) -> float:
        """Relative error of the solver against the reference (converged ngspice if run)."""
        return _rel(self.solver[q], self.reference[q])

    def error_vs_deck(self, q: str) -> float:
        """Relative error of the solver against the characterisation deck."""
        return _rel(self.solver[q], self.deck[q])

    def deck_error(self, q: str) -> float | None:
        """Relative difference of the characterisation deck from converged ngspice."""
        return _rel(self.deck[q], self.converged[q]) if self.converged else None


def _rel(x: float, ref: float) -> float:
    return (x - ref) / abs(ref) if ref != 0 else math.inf


@dataclass
class Violation:
    cell: str
    arc: str
    slew: float
    load: float
    quantity: str
    error: float
    bound: float

    def __str__(self) -> str:
        if self.quantity == ENERGY_Q:
            return (f"{self.cell} {self.arc} at slew {self.slew:g} load {self.load:g}: {self.quantity} off by "
                    f"{self.error:.3g} J, outside its absolute bound {self.bound:.3g} J "
                    f"({100 * BOUND:g} % of the gross supply energy)")
        return (f"{self.cell} {self.arc} at slew {self.slew:g} load {self.load:g}: {self.quantity} off by "
                f"{100 * self.error:+.2f} %, outside +-{100 * self.bound:g} %")


def _run(job):
    return run_job(job)


def references(ctxs: list[tuple[CellContext, list]], workdir: Path, jobs: int, opts: SimOptions) -> dict:
    """Reference decks of every (cell, transition): {(cell, key): [quantities per point]}."""
    todo = []
    for ctx, work in ctxs:
        c = replace(ctx, opts=opts, workdir=str(workdir))
        for tr, pts in work:
            todo.append(((ctx.cell, tr.key), TransitionJob(c, tr, tuple(pts))))
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (key, _), res in zip(todo, pool.map(_run, [j for _, j in todo])):
            out[key] = res.points
    return out


def run_accuracy(plans: list[CellPlan], devices: dict[str, DeviceSet], build: Path, per_arc: int = 4,
                 per_tristate: int = 12, seed: int = 2026, jobs: int = 2, opts: SolverOptions | None = None,
                 tight: bool = True, progress: bool = True) -> dict:
    """Solver vs ngspice over seeded off-grid points of every timed transition of ``plans``."""
    opts = opts or SolverOptions()
    work = [(p.ctx, sample(p, per_arc, per_tristate, seed)) for p in plans]
    t = time.time()
    ref = references(work, Path(build) / "solver" / "reference" / "deck", jobs, plans[0].ctx.opts)
    t_ref = time.time() - t
    if progress:
        print(f"reference decks: {sum(len(p) for _, w in work for _, p in w)} points in {t_ref:.0f} s")
    ref_tight = {}
    if tight:
        t = time.time()
        ref_tight = references(work, Path(build) / "solver" / "reference" / "tight", jobs,
                               plans[0].ctx.opts.with_(**TIGHT))
        if progress:
            print(f"tight reference decks in {time.time() - t:.0f} s")
    points: list[PointResult] = []
    t_solver = 0.0
    for plan, (ctx, w) in zip(plans, work):
        t = time.time()
        res = replay(ctx, w, devices[ctx.cell], opts)
        t_solver += time.time() - t
        for r in res:
            refs = ref[(ctx.cell, r.transition.key)]
            tights = ref_tight.get((ctx.cell, r.transition.key))
            for k, ((s, c), q) in enumerate(zip(r.points, r.quantities)):
                points.append(PointResult(ctx.cell, r.transition.describe(), r.transition.key, r.transition.kind, s, c,
                                          q, refs[k], tights[k] if tights else None))
    return {"points": [asdict(p) for p in points], "solver_seconds": t_solver, "reference_seconds": t_ref,
            "options": opts.to_dict(), "seed": seed, "per_arc": per_arc, "per_tristate": per_tristate,
            "corner": plans[0].ctx.corner.to_dict(), "sim": plans[0].ctx.opts.to_dict(), "tight": TIGHT if tight else None}


def load_points(result: dict) -> list[PointResult]:
    return [PointResult(**p) for p in result["points"]]


def deck_energy_resolution(points: list[PointResult]) -> tuple[float, str]:
    """The decks' own energy resolution: largest |E(deck) - E(converged)| (needs the tight references)."""
    diffs = [abs(p.deck[ENERGY_Q] - p.converged[ENERGY_Q]) for p in points if p.converged and ENERGY_Q in p.deck]
    if not diffs:
        return math.nan, "no converged references in this run"
    return max(diffs), (f"the largest |E(deck) - E(converged)| over the {len(diffs)} points of this run, i.e. the "
                        f"energy resolution of the characterisation decks")


def energy_scale(ref: dict) -> float:
    """What an energy error is measured against: the gross supply energy where the deck
    recorded it, else the net's magnitude (then the bound is the plain relative one)."""
    return abs(ref.get(GROSS_Q, ref[ENERGY_Q]))


def check(points: list[PointResult], bound: float = BOUND) -> list[Violation]:
    """Every solver value outside ``bound``: relative for timing and currents; for the
    energy, ``bound`` x the reference's gross supply energy (an absolute bound per point)."""
    out = []
    for p in points:
        for q in quantities_of(p.kind):
            e = p.error(q)
            if not abs(e) <= bound:
                out.append(Violation(p.cell, p.arc, p.slew, p.load, q, e, bound))
        if ENERGY_Q in p.reference:
            de = p.solver[ENERGY_Q] - p.reference[ENERGY_Q]
            limit = bound * energy_scale(p.reference)
            if not abs(de) <= limit:
                out.append(Violation(p.cell, p.arc, p.slew, p.load, ENERGY_Q, de, limit))
    return out


def summary(points: list[PointResult]) -> dict[str, dict[str, tuple[float, PointResult]]]:
    """Per cell and quantity: the worst relative error and its point."""
    out: dict[str, dict[str, tuple[float, PointResult]]] = {}
    for p in points:
        cell = out.setdefault(p.cell, {})
        for q in quantities_of(p.kind):
            e = p.error(q)
            if q not in cell or abs(e) > abs(cell[q][0]):
                cell[q] = (e, p)
    return out


def save(result: dict, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))


def rescore(result: dict, plans: list[CellPlan], devices: dict[str, DeviceSet], opts: SolverOptions) -> dict:
    """The same points and ngspice references, replayed by a solver with other options
    (the planted fault: a coarsened time step)."""
    by_cell: dict[str, list] = {}
    for p in result["points"]:
        by_cell.setdefault(p["cell"], []).append(p)
    out = dict(result, points=[], options=opts.to_dict())
    t_solver = 0.0
    for plan in plans:
        pts = by_cell.get(plan.ctx.cell, [])
        trs = {tr.key: tr for tr in plan.arcs.transitions}
        work: dict[str, list] = {}
        for p in pts:
            work.setdefault(p["key"], []).append(p)
        t = time.time()
        res = replay(plan.ctx, [(trs[k], [(p["slew"], p["load"]) for p in v]) for k, v in work.items()],
                     devices[plan.ctx.cell], opts)
        t_solver += time.time() - t
        for r, (k, v) in zip(res, work.items()):
            for p, q in zip(v, r.quantities):
                out["points"].append(dict(p, solver=q))
    out["solver_seconds"] = t_solver
    return out


def explain_peaks(result: dict, plans: list[CellPlan], build: Path, bound: float = BOUND) -> list[dict]:
    """For every current peak outside the bound: where the converged reference's peak
    sits and for how long (at most: between the bracketing samples) that waveform
    stays above the solver's peak value.

    A peak that lasts a fraction of a picosecond right after a corner of the input
    ramp is a feature of the model's internal (non-quasi-static) nodes, which a
    terminal-charge table cannot have; this measures it instead of asserting it, and
    reruns the point with still finer settings (``FINER``) to show whether the
    reference value itself holds still there.
    """
    from .reference import run_with_waveforms, vector_names

    plans_by = {p.ctx.cell: p for p in plans}
    out = []
    for v in check(load_points(result), bound):
        if not v.quantity.endswith("_peak"):
            continue
        plan = plans_by[v.cell]
        p = next(x for x in result["points"] if x["cell"] == v.cell and x["arc"] == v.arc and x["slew"] == v.slew
                 and x["load"] == v.load)
        tr = next(t for t in plan.arcs.transitions if t.key == p["key"])
        ctx = replace(plan.ctx, opts=plan.ctx.opts.with_(**TIGHT))
        _, plots = run_with_waveforms(ctx, tr, [(v.slew, v.load)], Path(build) / "solver" / "reference" / "explain")
        wave = plots[0]
        names = vector_names(ctx, tr)
        sig = np.abs(wave[names["i_vdd" if v.quantity == "idd_peak" else "i_load"]].real)
        t = wave["time"].real
        k = int(np.argmax(sig))
        from ..decks.render import make_points

        dp = make_points(tr, list(ctx.inputs), [(v.slew, v.load)], ctx.corner, ctx.thresholds, ctx.time_s, ctx.cap_f,
                         ctx.opts, dict(ctx.enable_pins) or None, kit_root=ctx.kit_root)[0]
        finer_ctx = replace(plan.ctx, opts=plan.ctx.opts.with_(**FINER),
                            workdir=str(Path(build) / "solver" / "reference" / "finer"))
        finer = run_job(TransitionJob(finer_ctx, tr, ((v.slew, v.load),))).points[0][v.quantity]
        above = sig > p["solver"][v.quantity]
        # contiguous stretch above the solver's peak around the reference's peak
        lo = k
        while lo > 0 and above[lo - 1]:
            lo -= 1
        hi = k
        while hi < len(sig) - 1 and above[hi + 1]:
            hi += 1
        corners = {"the start of the input ramp": dp.stim.t0, "the end of the input ramp": dp.stim.t_in_end}
        name, tc = min(corners.items(), key=lambda kv: abs(t[k] - kv[1]))
        out.append({"cell": v.cell, "arc": v.arc, "slew": v.slew, "load": v.load, "quantity": v.quantity,
                    "error": v.error, "solver": p["solver"][v.quantity], "deck": p["deck"][v.quantity],
                    "converged": p["converged"][v.quantity] if p.get("converged") else None,
                    "finer": finer, "finer_options": FINER,
                    "peak_after_corner_s": float(t[k] - tc), "corner": name,
                    # bracketed by the neighbouring samples that are not above it
                    "above_solver_for_s": float(t[min(hi + 1, len(t) - 1)] - t[max(lo - 1, 0)]) if above[k] else 0.0})
    return out
