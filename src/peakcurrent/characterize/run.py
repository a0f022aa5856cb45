"""Characterise cells at one corner: derive arcs, yield jobs, run them in a process
pool, assemble one ``CellResult`` per cell and save it as JSON under build/.

Job control stays thin: a ``ProcessPoolExecutor`` (or a Dask cluster, ``executors``) over independent decks; the first
failed job stops the run with its own message (cell, arc, edge, slew, load, corner)
and no result file of a failed cell is written.  Each cell's JSON is saved (through a
temporary name and a rename) as soon as its last deck finishes, in the same bytes
whatever order the decks finished in.  Stopping a run (Ctrl-C, a failed job) ends the
ngspice processes that are running (each in its own process group) at once instead
of letting the queued decks run; with ``reuse`` in the plans every finished deck is
kept and a re-run runs only the rest.
"""
from __future__ import annotations

import os
import signal
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, Executor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..arcs.derive import CellArcs, derive_arcs
from ..arcs.logic import parse_function, states
from ..arcs.merge import MergePlan, cluster, plan_merges, screen_points
from ..decks.render import TIMED_KINDS
from ..errors import BenchError, ConfigRangeError, InterruptedRun, MeasureError, UncharacterisableCellError, UnknownCellError
from ..kit.corners import Corner
from ..kit.catalogue import STATEFUL, SUPPORTED, classify
from ..kit.header import Header
from ..kit.netlist import get_subckt, other_devices
from ..kit.paths import Kit
from ..spice.run import worker_init
from .config import SimOptions
from .executors import open_pool
from .grid import Grid, Refinement
from .jobs import CellContext, JobResult, LeakageJob, PinCapJob, TransitionJob, cell_jobs, run_job
from .results import CellResult, LeakageState, TransitionResult

NINE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
              "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8")


@dataclass
class CellPlan:
    ctx: CellContext
    arcs: CellArcs
    grid: Grid
    merge: MergePlan | None = None  # side states merged (arcs.merge); None: every state simulated
    seq: object = None  # a flip-flop or latch: its sequential.plan.SeqPlan
    netlist: dict | None = None  # what the simulated netlist is (extract.source), recorded in the results

    def __post_init__(self):
        if self.netlist is None:
            self.netlist = {"source": "schematic"}

    @property
    def simulated(self):
        """The transitions simulated (every one, or the leads of merged side states)."""
        return self.merge.simulated if self.merge else self.arcs.transitions + self.arcs.passive


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1))


def plan_cell(kit: Kit, header: Header, cell: str, corner: Corner, opts: SimOptions, workdir: Path,
              cell_spice: Path | None = None, refine: Refinement | None = None, subckt: str | None = None,
              grid_header: Header | None = None, reuse: bool = False, merge: str = "none",
              floor: dict[str, float] | None = None, state_model=None, netlist: dict | None = None) -> CellPlan:
    """Everything needed to characterise one cell.  ``grid_header``: the Liberty whose
    per-cell index grids to use (the corner's own kit library, whose offset loads follow
    the cell's pin capacitance at that corner, e.g. ebufn_2); default ``header``.
    ``reuse``: keep finished decks under workdir and do not run them again.
    ``merge``: side states merged ("none", "proof" or "measured", ``arcs.merge``) and
    ``floor`` the numerical floor measured merging uses (quantity -> worst).
    ``state_model``: a flip-flop's or latch's known state function (a netlist variant's),
    instead of deriving it again by logic playback.
    ``netlist``: what ``cell_spice`` is (``extract.source``; default the schematic), kept in
    the results; side states of an extracted netlist are proved on the kit's schematic,
    the circuit LVS found it to be (its resistors split the nets the proof follows)."""
    spice = Path(cell_spice).resolve() if cell_spice else kit.cell_spice
    sub = get_subckt(spice, subckt or cell)
    netlist = dict(netlist or {"source": "schematic"})
    proof_sub = get_subckt(kit.cell_spice, subckt or cell) if netlist["source"] == "extracted" else sub
    try:
        cg = header.cell(cell)
    except UnknownCellError:
        raise UnknownCellError(f"cell '{cell}' is not in the kit Liberty; the nine cells are {', '.join(NINE_CELLS)}") from None
    kind, reason = classify(cell, cg, len(sub.devices) + len(other_devices(spice, sub.name)))
    if kind not in SUPPORTED:
        raise UncharacterisableCellError(f"cell '{cell}' is refused ({kind}): {reason}; remove it from the cell "
                                         f"list ('peakcurrent cells' lists every cell and its status)")
    seq_parts = None
    if kind in STATEFUL:  # the state behaviour from the netlist's logic playback (ngspice)
        from ..sequential.plan import plan_parts

        model, snap, arcs, seq_parts = plan_parts(kit, header, cg, cell, sub, spice, corner, opts, workdir, refine, reuse,
                                                  state_model)
    else:
        arcs = derive_arcs(cell, list(sub.ports), cg.pins)
    enable = {}
    for out, ts in arcs.three_state.items():
        expr = parse_function(ts)
        enable.update(next(s for s in states(sorted(expr.pins())) if not expr.eval(s)))
    ctx = CellContext(kit_root=str(kit.root), cell=cell, subckt=sub.name, ports=tuple(sub.ports),
                      inputs=tuple(arcs.inputs), outputs=tuple(arcs.outputs), enable_pins=tuple(enable.items()),
                      cell_spice=str(spice), corner=corner, thresholds=header.thresholds,
                      time_s=header.units.time_s, cap_f=header.units.capacitance_f, opts=opts, workdir=str(workdir),
                      reuse=reuse, devices=len(sub.devices))
    from ..liberty.writer import DELAY_TEMPLATE

    gh = grid_header or header
    if seq_parts is not None:
        from ..sequential.plan import SeqPlan

        grid = Grid.from_kit(gh.cell(cell), refine)
        con, rel, mpw = seq_parts
        return CellPlan(ctx, arcs, grid, seq=SeqPlan(model, snap, (tuple(con), tuple(rel)), tuple(mpw), grid.min_load),
                        netlist=netlist)
    if kind in ("combinational", "three_state"):
        timed = {t.key for t in arcs.transitions}
        bad = sorted(k for c, k, _, _ in (refine.arc_picks if refine else ()) if c == cell and k not in timed)
        if bad:
            raise ConfigRangeError(f"[grid.arcs.{cell}] {bad[0]!r} is not a timed transition of {cell} (one of: "
                                   f"{', '.join(sorted(timed))})")
        return CellPlan(ctx, arcs, Grid.from_kit(gh.cell(cell), refine), plan_merges(proof_sub, arcs, merge, floor),
                        netlist=netlist)
    # no timing arc (tie, antenna, decap): the leakage deck's load is the kit template's smallest load
    return CellPlan(ctx, arcs, Grid.static(gh.cell(cell), gh.templates[DELAY_TEMPLATE].indices[1][0]), netlist=netlist)


def _assemble(plan: CellPlan, results: list[JobResult], kit: Kit, header: Header) -> CellResult:
    ctx = plan.ctx
    cr = CellResult(cell=ctx.cell, corner=ctx.corner.to_dict(), sim=ctx.opts.to_dict(),
                    kit={"version": kit.version, "model_hash": kit.model_hash(ctx.corner.mos_lib), "header": header.source,
                         "cell_spice": ctx.cell_spice, "netlist": plan.netlist},
                    inputs=list(ctx.inputs), outputs=list(ctx.outputs), functions=dict(plan.arcs.functions),
                    three_state=dict(plan.arcs.three_state))
    by_tr: dict[str, list[tuple[int, JobResult]]] = {}
    for r in results:
        if plan.seq is not None and not isinstance(r.job, TransitionJob):
            from ..sequential.plan import assemble_job

            assemble_job(plan, r, cr)
        elif isinstance(r.job, LeakageJob):
            for s, vals in zip(r.job.states, r.points):
                st = dict(s)
                cr.leakage.append(LeakageState(
                    state=st, power=ctx.corner.vdd * -vals["i_vdd"], outputs={o: vals[f"v_{o}"] for o in ctx.outputs},
                    input_power=sum(st[p] * ctx.corner.vdd * -vals[f"i_{p}"] for p in ctx.inputs)))
        elif isinstance(r.job, PinCapJob):
            cr.pin_cv[r.job.pin] = {"v": [p["v"] for p in r.points], "c": [p["c"] for p in r.points]}
        else:
            by_tr.setdefault(r.job.transition.key, []).append((r.job.chunk, r))
    for key, parts in sorted(by_tr.items()):  # the same order whatever order the decks finished in
        parts.sort(key=lambda x: x[0])
        tr = parts[0][1].job.transition
        pts = [p for _, r in parts for p in r.job.points]
        vals = [v for _, r in parts for v in r.points]
        slews = sorted({p[0] for p in pts})
        loads = sorted({p[1] for p in pts})
        table = {q: [[None] * len(loads) for _ in slews] for q in vals[0]}
        for (s, c), v in zip(pts, vals):
            for q, x in v.items():
                table[q][slews.index(s)][loads.index(c)] = x
        waves = [w for _, r in parts for w in r.waves]
        ccs = None
        if waves and len(waves) != len(pts):
            raise MeasureError(f"{ctx.cell} {tr.describe()}: {len(waves)} CCS vectors for {len(pts)} points")
        if waves:  # [sim] ccs: one vector per point
            ccs = {k: [[None] * len(loads) for _ in slews] for k in ("t", "i")}
            for (s, c), w in zip(pts, waves):
                for k in ("t", "i"):
                    ccs[k][slews.index(s)][loads.index(c)] = w[k]
        target = cr.passive if tr.kind == "passive" else cr.transitions
        target[key] = TransitionResult(tr, slews, loads, table, ccs)
    if plan.merge:
        for key, (tr, lead, by) in sorted(plan.merge.merged().items()):
            cr.merged[key] = {"transition": asdict(tr), "same_as": lead, "by": by}
        cr.expand()
    if plan.seq is not None:
        from ..sequential.plan import check_states

        check_states(plan, cr)
    else:
        _check_logic(plan, cr)
    cr.validate(f"results of {ctx.cell} at {ctx.corner.name}")
    return cr


def _check_logic(plan: CellPlan, cr: CellResult) -> None:
    """Static levels in ngspice agree with the function in every input state."""
    vdd = cr.vdd
    for st in cr.leakage:
        for out, v in st.outputs.items():
            want = plan.arcs.expected_output(out, st.state)
            if want is None:
                continue
            if abs(v - want * vdd) > 0.1 * vdd:
                raise MeasureError(f"{cr.cell}: output {out} is {v:.3f} V in state {st.state} but the function "
                                   f"{plan.arcs.functions[out]} gives {want}")


def chunk_size(plans: list[CellPlan], workers: int, per_worker: int = 4, smallest: int = 7, largest: int = 49) -> int:
    """Points per deck: large enough that the model library is parsed rarely (about
    half of a one-point run), small enough that every worker gets several decks and
    slow transitions do not leave the others idle at the end."""
    from .jobs import transition_points

    total = sum(len(transition_points(t, p.grid)) for p in plans for t in p.simulated)
    return max(smallest, min(largest, -(-total // (per_worker * workers))))


def deck_cost(job) -> float:
    """A deck's relative run time, to start the longest first: its points times the
    cell's devices (each time step evaluates every device), a timed transition's
    points counted twice (a fixed-window point runs one short transient) and its
    fastest slew's four times (its step is held to the input ramp over the whole window)."""
    if hasattr(job, "table"):  # a check table's search: rounds of decks, the longest of all
        return 1e6 * len(job.job.searches) * max(job.ctx.devices, 1)
    pts = getattr(job, "points", ())
    if not pts:
        return float(max(job.ctx.devices, 1))
    if job.transition.kind in TIMED_KINDS:
        weight = 8.0 if job.chunk == 0 else 2.0
    else:
        weight = 1.0
    return len(pts) * weight * max(job.ctx.devices, 1)


def order_jobs(items: list) -> list:
    """Items whose last element is a job, the longest deck first (stable), so that no
    worker is left running a long deck while the others idle at the end."""
    return sorted(items, key=lambda it: -deck_cost(it[-1]))


def prepare_input_shapes(plans: list[CellPlan], workers: int = 1) -> None:
    """Capture the driver input shape of every (corner, edge, slew) the plans need, once,
    before the pool starts (its workers then read the cache instead of each capturing).
    The corners' captures run side by side in up to ``workers`` threads (each capture
    is one ngspice at a time, in the corner's own cache folder); a corner's edges run
    one after the other."""
    from concurrent.futures import ThreadPoolExecutor

    from ..decks.shapes import input_shapes
    from .jobs import transition_points

    need: dict[tuple, set[float]] = {}
    for p in plans:
        ctx = p.ctx
        if ctx.opts.input_waveform != "driver":
            continue
        for tr in p.simulated:
            key = (ctx.kit_root, ctx.corner, tr.input_edge, ctx.time_s)
            need.setdefault(key, set()).update(s for s, _ in transition_points(tr, p.grid))
        if p.seq is not None:  # the constraint and pulse-width slews, both edges
            for edge in ("rise", "fall"):
                need.setdefault((ctx.kit_root, ctx.corner, edge, ctx.time_s), set()).update(
                    set(p.seq.constraint_index[0]) | set(p.seq.constraint_index[1]) | set(p.seq.mpw_index))
    by_corner: dict[tuple, list[tuple]] = {}
    for (kit_root, corner, edge, time_s), slews in sorted(need.items(), key=lambda kv: kv[0][2]):
        by_corner.setdefault((kit_root, corner), []).append((edge, time_s, slews))

    def one_corner(item) -> None:
        (kit_root, corner), edges = item
        th = next(p.ctx.thresholds for p in plans if p.ctx.corner == corner)
        for edge, time_s, slews in edges:
            input_shapes("driver", th, edge, sorted(s * time_s for s in slews), corner, kit_root)

    if len(by_corner) <= 1 or workers <= 1:
        for item in by_corner.items():
            one_corner(item)
        return
    with ThreadPoolExecutor(max_workers=min(workers, len(by_corner))) as pool:
        list(pool.map(one_corner, by_corner.items()))


def stop_pool(pool: Executor, grace: float = 1.0) -> None:
    """Stop a pool now: drop queued jobs, SIGTERM the workers (each kills the process
    group of the ngspice it runs, see ``spice.run.worker_init``), SIGKILL any that has
    not gone after ``grace`` seconds."""
    procs = list((getattr(pool, "_processes", None) or {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for pr in procs:
        if pr.is_alive():
            pr.terminate()
    deadline = time.time() + grace
    for pr in procs:
        pr.join(max(0.0, deadline - time.time()))
        if pr.is_alive():
            pr.kill()
            pr.join(grace)


class _CtrlC:
    """While the pool runs, SIGINT only sets a flag that the main loop polls: a
    KeyboardInterrupt raised inside ``concurrent.futures.wait`` can leave a future's
    lock held and hang the pool's shutdown.  Outside the main thread it does nothing."""

    def __init__(self):
        self.hit = False
        self.previous = None

    def __enter__(self):
        if threading.current_thread() is threading.main_thread():
            self.previous = signal.signal(signal.SIGINT, self._handler)
        return self

    def _handler(self, signum, frame):  # noqa: ARG002 - signal handler signature
        self.hit = True

    def __exit__(self, *exc):
        if self.previous is not None:
            signal.signal(signal.SIGINT, self.previous)


def screening_jobs(plan: CellPlan) -> list[TransitionJob]:
    """The decks that decide measured merges: every class of a slot the proof could not
    join, at the corner points of its grid (``arcs.merge``)."""
    if not plan.merge or plan.merge.mode != "measured":
        return []
    from .jobs import transition_points

    return [TransitionJob(plan.ctx, t, tuple(screen_points(transition_points(t, plan.grid))), -1)
            for ts in plan.merge.slots_to_screen().values() for t in ts]


def decide_merges(plan: CellPlan, screened: dict[str, JobResult]) -> None:
    """Join the classes whose screened values agree within the floor (``arcs.merge.cluster``)."""
    import numpy as np

    for slot, ts in plan.merge.slots_to_screen().items():
        values = {t.key: {q: np.asarray([p[q] for p in screened[t.key].points]) for q in screened[t.key].points[0]}
                  for t in ts}
        for key, lead in cluster(values, plan.merge.floor, slot[0] == "passive").items():
            if key != lead:
                plan.merge.join(key, lead)


def characterize(kit: Kit, header: Header, plans: list[CellPlan], outdir: Path, jobs: int | None = None,
                 chunk: int | None = None, progress: bool = True, executor: str = "process",
                 scheduler: str | None = None) -> dict[str, CellResult]:
    """Run every job of every plan; save and return one CellResult per cell, each
    saved as soon as its last deck has finished.  A cell with side states to screen
    (``arcs.merge``) runs its screening decks first, then the rest of what it needs.
    ``executor``/``scheduler``: where the decks run (``executors.open_pool``)."""
    done = characterize_all(kit, header, plans, [Path(outdir)] * len(plans), jobs, chunk, progress, executor,
                            scheduler)
    return {p.ctx.cell: cr for p, cr in zip(plans, done)}


@dataclass
class PlanWork:
    """What one plan cost: its decks, their (slew, load) points and their CPU time
    (workers and ngspice, measured per deck by ``jobs.run_job``)."""

    decks: int = 0
    points: int = 0
    cpu_s: float = 0.0
    per_deck: list = field(default_factory=list)  # (kind, points, CPU seconds, deck_cost) of every deck


def characterize_all(kit: Kit, header: Header, plans: list[CellPlan], outdirs: list[Path], jobs: int | None = None,
                     chunk: int | None = None, progress: bool = True, executor: str = "process",
                     scheduler: str | None = None, work: list[PlanWork] | None = None,
                     failed: dict[int, BenchError] | None = None) -> list[CellResult | None]:
    """``characterize`` for plans that may hold the same cell more than once (the
    bench's baseline and change sets: one configuration each), in one pool, the
    longest decks of every plan first; plan ``k``'s result is saved under
    ``outdirs[k]`` and returned at position ``k``.  ``work``: filled with each plan's
    decks, points and CPU time.  ``failed``: when given, a plan whose deck fails
    (ngspice, a measurement) is recorded there with its error, its decks not yet
    started are dropped, its place in the result is None and the other plans go on
    (a change set that breaks the simulation is an outcome of the bench, not the end
    of its run); without it the first failure stops the run."""
    workers = jobs or default_jobs()
    chunk = chunk or chunk_size(plans, workers)
    keys = range(len(plans))
    by_key = dict(enumerate(plans))
    work = work if work is not None else []
    work[:] = [PlanWork() for _ in plans]
    screen = {k: screening_jobs(p) for k, p in by_key.items()}
    screened: dict[int, dict[str, JobResult]] = {k: {} for k in keys}
    results: dict[int, list[JobResult]] = {k: [] for k in keys}
    outstanding = {k: 0 for k in keys}
    stage = {k: "screen" if screen[k] else "main" for k in keys}
    out: dict[int, CellResult] = {}
    failed_k: dict[int, BenchError] = {}
    futures: dict = {}
    t_start = time.time()
    done_count = 0
    pool = open_pool(workers, executor, scheduler, initializer=worker_init)

    def submit(pairs) -> None:
        for k, job in order_jobs(list(pairs)):  # the longest decks first, over every plan given
            futures[pool.submit(run_job, job)] = (k, job)
            outstanding[k] += 1

    def main_jobs(k: int):
        plan = by_key[k]
        done = {key: set(r.job.points) for key, r in screened[k].items()}
        if plan.seq is None:
            return cell_jobs(plan.ctx, plan.arcs, plan.grid, chunk, plan.simulated, done)
        from ..sequential.plan import seq_jobs  # a flip-flop or latch: its own leakage, its checks

        return [*cell_jobs(plan.ctx, plan.arcs, plan.grid, chunk, plan.simulated, done, leakage=False),
                *seq_jobs(plan, chunk)]

    try:
        # once the pool stands (a refused executor or scheduler runs no deck at all)
        prepare_input_shapes(plans, workers)
        with _CtrlC() as ctrl_c:
            submit((k, job) for k, plan in by_key.items()
                   for job in (screen[k] if screen[k] else main_jobs(k)))
            pending = set(futures)
            while pending:
                if ctrl_c.hit:
                    raise KeyboardInterrupt
                done, pending = wait(pending, timeout=0.1, return_when=FIRST_COMPLETED)
                for f in done:
                    k, job = futures.pop(f)
                    exc = None if f.cancelled() else f.exception()
                    if exc is not None and (failed is None or not isinstance(exc, BenchError)):
                        raise exc
                    outstanding[k] -= 1
                    done_count += 1
                    if f.cancelled() or k in failed_k:
                        continue
                    if exc is not None:  # keep going: this plan fails, the others run on
                        failed[k] = failed_k[k] = exc
                        for g, (kk, _) in list(futures.items()):
                            if kk == k:
                                g.cancel()
                        continue
                    res = f.result()
                    work[k].decks += 1
                    work[k].points += len(getattr(job, "points", ()) or ())
                    work[k].cpu_s += getattr(res, "cpu_s", 0.0)
                    tr = getattr(job, "transition", None)
                    work[k].per_deck.append((tr.kind if tr else type(job).__name__,
                                             len(getattr(job, "points", ()) or ()), getattr(res, "cpu_s", 0.0),
                                             deck_cost(job)))
                    if stage[k] == "screen":
                        screened[k][job.transition.key] = res
                    else:
                        results[k].append(res)
                    if outstanding[k]:
                        continue
                    plan = by_key[k]
                    if stage[k] == "screen":  # decide the measured merges, then run the rest
                        decide_merges(plan, screened[k])
                        screened[k] = {key: r for key, r in screened[k].items() if plan.merge.lead[key] == key}
                        stage[k] = "main"
                        submit((k, job) for job in main_jobs(k))
                        pending |= {x for x, (c, _) in futures.items() if c == k}
                        continue
                    # the cell is complete: assemble (the same bytes whatever order the decks finished in), save now
                    cr = _assemble(plan, list(screened[k].values()) + results[k], kit, header)
                    cr.save(Path(outdirs[k]) / f"{plan.ctx.cell}.json")
                    out[k] = cr
                if progress and done and sys.stderr.isatty():  # a log file or a pipe gets no progress line
                    print(f"\r[{done_count} decks, {time.time() - t_start:.0f} s]", end="", file=sys.stderr, flush=True)
    except KeyboardInterrupt:
        stop_pool(pool)
        if progress and sys.stderr.isatty():
            print(file=sys.stderr)
        kept = "; finished decks are kept, run the same command again to run only the rest" \
            if any(p.ctx.reuse for p in plans) else ""
        where = f" under {outdirs[0]}" if len({str(o) for o in outdirs}) == 1 else ""
        raise InterruptedRun(f"interrupted (Ctrl-C) after {done_count} of {done_count + len(futures)} decks; ngspice processes ended, "
                             f"{len(out)} finished cell(s) saved{where}{kept}") from None
    except BaseException:
        stop_pool(pool)
        if progress and sys.stderr.isatty():
            print(file=sys.stderr)
        raise
    pool.shutdown()
    if progress and sys.stderr.isatty():
        print(file=sys.stderr)
    return [out.get(k) for k in keys]
