"""Simulation jobs: small picklable descriptions, and the functions that only yield them.

A job is one deck: one transition of one cell over a chunk of (slew, load) points,
or the leakage/logic check of one cell.  Running a job renders its deck, runs
ngspice once, and turns the '@@' lines into quantities; nothing else.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..arcs.derive import CellArcs, Transition
from ..decks.render import TIMED_KINDS, levels, make_points, render, transition_deck
from ..errors import MeasureError, SimulationError
from ..kit.corners import Corner
from ..kit.header import CellGrid, Thresholds
from ..kit.paths import Kit
from ..measure import arc as measure_arc
from ..spice.run import parse_records, run_ngspice, values_for
from .config import SimOptions
from .grid import Grid


@dataclass(frozen=True)
class CellContext:
    """What a worker needs to simulate one cell (plain, picklable)."""

    kit_root: str
    cell: str
    subckt: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    enable_pins: tuple[tuple[str, int], ...]
    cell_spice: str
    corner: Corner
    thresholds: Thresholds
    time_s: float
    cap_f: float
    opts: SimOptions
    workdir: str
    reuse: bool = False  # keep every finished deck's log and run only decks whose inputs changed
    devices: int = 0  # transistors (and other devices) of the cell: a deck's cost per time step grows with them

    @property
    def kit(self) -> Kit:
        return Kit(Path(self.kit_root))

    def what(self, tr: Transition, slew: float | None = None, load: float | None = None) -> str:
        at = "" if slew is None else f" at slew {slew:g}" + ("" if load is None else f" load {load:g}")
        return f"{self.cell} {tr.describe()}{at}, corner {self.corner.name}"


@dataclass(frozen=True)
class TransitionJob:
    ctx: CellContext
    transition: Transition
    points: tuple[tuple[float, float], ...]  # (slew, load) in library units
    chunk: int = 0
    pause: bool = True  # measured transients pause at the window's end (decks.window); False: run to the stop time


@dataclass(frozen=True)
class LeakageJob:
    ctx: CellContext
    states: tuple[tuple[tuple[str, int], ...], ...]
    load: float


@dataclass(frozen=True)
class PinCapJob:
    """The C-V curve of an input without a gate behind it (an antenna diode): small-signal
    capacitance at ``biases`` (V) from 0 to Vdd."""

    ctx: CellContext
    pin: str
    biases: tuple[float, ...]


PIN_CV_POINTS = 13  # biases from 0 to Vdd (trapezoidal charge integral: < 0.1 % from 25 points on antennanp)
PIN_CV_FREQ = 1e6  # Hz: far below a junction's RC corner (antennanp's series resistance x C: ~1 GHz)


@dataclass
class JobResult:
    job: object
    points: list[dict[str, float]] = field(default_factory=list)
    # per point of a timed transition with [sim] ccs: its CCS vector {"t": [s], "i": [A]} (measure.ccs)
    waves: list[dict] = field(default_factory=list)
    cpu_s: float = 0.0  # user + system time of the worker and its ngspice for this job (run_job)


def transition_points(tr: Transition, grid: Grid) -> list[tuple[float, float]]:
    """The (slew, load) points a transition is simulated at."""
    edge = tr.output_edge if tr.output_edge in ("rise", "fall") else "rise"
    slews, loads = grid.arcs.get(tr.key) or grid.index(tr.pin, edge)
    if tr.kind in TIMED_KINDS:
        return [(s, c) for s in slews for c in loads]
    return [(s, loads[0]) for s in (grid.passive_slews if tr.kind == "passive" else slews)]


def cell_jobs(ctx: CellContext, arcs: CellArcs, grid: Grid, chunk: int = 49, simulated: list[Transition] | None = None,
              done: dict[str, set] | None = None, leakage: bool = True):
    """Yield every job that characterising one cell needs.  ``simulated``: the
    transitions to simulate (default every one; ``arcs.merge`` leaves out merged side
    states); ``done``: points of a transition already simulated (its screening deck);
    ``leakage``: with its DC leakage job (a sequential cell has its own, ``sequential.leakage``).

    A transition whose output moves is two decks, the fastest slew's row and the other
    rows: each point takes its window and step from the points before it in its deck
    (``decks.window``), and the split is fixed by the grid, so the decks are the same
    whatever the number of workers and the results the same bytes.  The fastest slew
    holds the step to its input ramp / step_points over the whole window and costs about
    as much as the other rows together (xor2_1 B rise: 55k of 122k time points).  The
    fixed-window kinds (passive, three-state disable) run ``chunk`` points per deck."""
    for tr in (arcs.transitions + arcs.passive) if simulated is None else simulated:
        skip = (done or {}).get(tr.key, set())
        pts = [p for p in transition_points(tr, grid) if p not in skip]
        if tr.kind in TIMED_KINDS:
            first = [p for p in pts if p[0] == pts[0][0]] if pts else []
            rest = [p for p in pts if p not in first]
            for k, part in enumerate((first, rest)):
                if part:
                    yield TransitionJob(ctx, tr, tuple(part), k)
            continue
        for k in range(0, len(pts), chunk):
            yield TransitionJob(ctx, tr, tuple(pts[k:k + chunk]), k // chunk)
    if not arcs.outputs:  # an antenna diode: the C-V curve of each input
        for pin in arcs.inputs:
            yield PinCapJob(ctx, pin, tuple(round(ctx.corner.vdd * k / (PIN_CV_POINTS - 1), 9)
                                            for k in range(PIN_CV_POINTS)))
    if leakage:
        yield LeakageJob(ctx, tuple(tuple(s.items()) for s in arcs.leakage_states()), grid.min_load)


def _job_dir(ctx: CellContext, name: str) -> Path:
    return Path(ctx.workdir) / ctx.corner.name / ctx.cell / name


def _reuse_dir(ctx: CellContext) -> Path | None:
    return _job_dir(ctx, "done") if ctx.reuse else None


def run_transition_job(job: TransitionJob) -> JobResult:
    ctx, tr = job.ctx, job.transition
    enable = dict(ctx.enable_pins) or None
    pts = make_points(tr, list(ctx.inputs), list(job.points), ctx.corner, ctx.thresholds, ctx.time_s, ctx.cap_f,
                      ctx.opts, enable, kit_root=ctx.kit_root)
    name = f"{tr.key.replace(':', '_').replace(',', '_').replace('=', '')}_{job.chunk}"
    ccs = ctx.opts.ccs and tr.kind in TIMED_KINDS
    deck = transition_deck(ctx.kit, ctx.corner, ctx.cell, list(ctx.ports), list(ctx.inputs), tr, pts,
                           ctx.thresholds, ctx.opts, Path(ctx.cell_spice), ctx.subckt, pause=job.pause,
                           raw_name=name if ccs else None, receiver=ctx.opts.ccs and tr.kind not in TIMED_KINDS)
    log = run_ngspice(ctx.kit, deck, _job_dir(ctx, "decks"), name, reuse=_reuse_dir(ctx),
                      products=f"{name}_*.raw" if ccs else None)
    records = parse_records(log, f"ngspice output of {_job_dir(ctx, 'decks') / (name + '.sp')}")
    lv = levels(tr, ctx.corner.vdd, ctx.thresholds, ctx.opts.settle_fraction)
    out = JobResult(job)
    high_z = tr.kind == "passive" and bool(enable) and any(
        v != dict(tr.side).get(p, v) for p, v in enable.items())
    for i, p in enumerate(pts):
        what = ctx.what(tr, p.slew, p.load)
        try:
            if tr.kind in TIMED_KINDS:
                raw = values_for(records, i, measure_arc.TIMING_RAW + (measure_arc.PIN_RAW if tr.pin_current else []),
                                 what, log)
                if raw["t_end"] <= p.stim.t0:
                    raise MeasureError(f"{what}: output did not settle within {ctx.opts.settle_fraction:g} x Vdd "
                                       f"of its rail (t_out,end not found; lengthen settle_window)")
                q = measure_arc.timing_point(raw, p.stim.t0, ctx.corner.vdd, lv.slew_span, ctx.thresholds.slew_derate)
                if q["delay"] <= -p.stim.ramp or q["slew"] <= 0:
                    raise MeasureError(f"{what}: output edge does not follow the input (delay {q['delay']:.3g} s)")
                if tr.pin_current:
                    q.update(measure_arc.pin_current_point(raw))
                if ccs:
                    wave, rcv = _ccs_point(_job_dir(ctx, "decks") / f"{name}_{i}.raw", records, i, raw, p, lv, tr,
                                           ctx.thresholds, ctx.corner.vdd, what, log)
                    q.update(rcv)
                    out.waves.append(wave)
            elif tr.kind == "three_state_disable":
                raw = values_for(records, i, measure_arc.DISABLE_RAW, what, log)
                q = measure_arc.disable_point(raw, what)
            else:
                raw = values_for(records, i, measure_arc.PASSIVE_RAW + (
                    measure_arc.PASSIVE_SUPPLY_RAW + measure_arc.PIN_RAW if tr.pin_current else []), what, log)
                q = measure_arc.passive_point(raw, ctx.corner.vdd, what, high_z)
                if tr.pin_current:
                    q.update(measure_arc.pin_current_point(raw, supply=True))
            if ctx.opts.ccs and tr.kind not in TIMED_KINDS:  # the input's receiver capacitance
                from ..measure import ccs as ccs_measure

                r = values_for(records, i, ["t_in"] + ccs_measure.RECEIVER_RAW[:4], what, log)
                q.update(ccs_measure.receiver_capacitance(r, lv.v_in_a, lv.v_in, lv.v_in_b))
        except (SimulationError, MeasureError) as e:
            e.message += f" [deck {_job_dir(ctx, 'decks') / (name + '.sp')}]"
            raise
        out.points.append(q)
    return out


def _ccs_point(raw_file: Path, records, i: int, raw: dict[str, float], p, lv, tr: Transition, th: Thresholds,
               vdd: float, what: str, log: str):
    """One timed point's CCS vector (from the load current the deck wrote) and its input's
    receiver capacitance (from the deck's .measure values), ``measure.ccs``."""
    from ..measure import ccs
    from ..solver.rawfile import read_raw

    if not raw_file.is_file():
        raise SimulationError(f"{what}: ngspice wrote no load-current waveform {raw_file.name}")
    plot = read_raw(raw_file)[-1]
    t, i_load = np.asarray(plot["time"].real, float), np.asarray(plot["i(vload)"].real, float)
    raw_file.unlink()  # kept with the log in the reuse store; the deck folder stays small
    if t[-1] < raw["t_end"]:
        raise MeasureError(f"{what}: the load-current waveform ends at {t[-1]:.4g} s, before t_out,end")
    rraw = values_for(records, i, ccs.RECEIVER_RAW, what, log)
    offset = ccs.rail_offset(rraw["v_start"], tr.output_edge, vdd, p.load_f)
    wave, dip = ccs.ccs_vector(t, i_load, p.stim.t0, raw["t_end"], raw["t_in"], ccs.travelled(th, tr.output_edge),
                               offset, (raw["t_lo"], raw["t_out"], raw["t_hi"]) if tr.output_edge == "rise"
                               else (raw["t_hi"], raw["t_out"], raw["t_lo"]))  # in the order the edge meets them
    return wave, {**ccs.receiver_capacitance(rraw, lv.v_in_a, lv.v_in, lv.v_in_b), **ccs.load_charge(rraw), **dip}


def run_leakage_job(job: LeakageJob) -> JobResult:
    ctx = job.ctx
    deck = render("leakage.sp.j2", cell=ctx.cell, corner=ctx.corner, mos_lib=ctx.corner.mos_lib or ctx.kit.mos_lib,
                  res_lib=ctx.kit.res_lib, cell_spice=ctx.cell_spice, options=ctx.opts.spice_options(),
                  device_includes=ctx.kit.device_includes(Path(ctx.cell_spice), ctx.subckt),
                  inputs=list(ctx.inputs), ports=[p.lower() for p in ctx.ports], subckt=ctx.subckt,
                  outputs=list(ctx.outputs), load_f=job.load * ctx.cap_f, states=[dict(s) for s in job.states])
    log = run_ngspice(ctx.kit, deck, _job_dir(ctx, "decks"), "leakage", reuse=_reuse_dir(ctx))
    records = parse_records(log, f"ngspice output of {_job_dir(ctx, 'decks') / 'leakage.sp'}")
    out = JobResult(job)
    for i, s in enumerate(job.states):
        what = f"{ctx.cell} leakage state {' '.join(f'{p}={v}' for p, v in s)}, corner {ctx.corner.name}"
        names = ["i_vdd"] + [f"i_{p}" for p in ctx.inputs] + [f"v_{o}" for o in ctx.outputs]
        out.points.append(values_for(records, i, names, what, log))
    return out


def run_pincap_job(job: PinCapJob) -> JobResult:
    ctx = job.ctx
    deck = render("pincap.sp.j2", cell=ctx.cell, pin=job.pin, corner=ctx.corner,
                  mos_lib=ctx.corner.mos_lib or ctx.kit.mos_lib, res_lib=ctx.kit.res_lib,
                  device_includes=ctx.kit.device_includes(Path(ctx.cell_spice), ctx.subckt),
                  cell_spice=ctx.cell_spice, options=ctx.opts.spice_options(), inputs=list(ctx.inputs),
                  ports=[p.lower() for p in ctx.ports], subckt=ctx.subckt, biases=list(job.biases), freq=PIN_CV_FREQ)
    name = f"pincap_{job.pin}"
    log = run_ngspice(ctx.kit, deck, _job_dir(ctx, "decks"), name, reuse=_reuse_dir(ctx))
    records = parse_records(log, f"ngspice output of {_job_dir(ctx, 'decks') / (name + '.sp')}")
    out = JobResult(job)
    for i, v in enumerate(job.biases):
        what = f"{ctx.cell} pin {job.pin} capacitance at {v:g} V, corner {ctx.corner.name}"
        c = values_for(records, i, ["c"], what, log)["c"]
        if not c > 0:
            raise MeasureError(f"{what}: small-signal capacitance {c:.3g} F is not positive")
        out.points.append({"v": v, "c": c})
    return out


def _cpu() -> float:
    import resource

    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def run_job(job) -> JobResult:
    c0 = _cpu()
    if hasattr(job, "run"):  # a job that knows how to run itself (sequential cells' leakage and checks)
        out = job.run()
    elif isinstance(job, LeakageJob):
        out = run_leakage_job(job)
    elif isinstance(job, PinCapJob):
        out = run_pincap_job(job)
    else:
        out = run_transition_job(job)
    if isinstance(out, JobResult):
        out.cpu_s = _cpu() - c0
    return out
