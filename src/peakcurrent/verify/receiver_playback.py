"""The written receiver capacitances against fresh ngspice runs of the pin's edges, in a deck of their own.

Why it exists: ``receiver_capacitance1/2_rise/fall`` are written from charges the
characterisation decks integrate (``measure.ccs``, ``liberty.ccs``); OpenSTA's delay
calculators do not read them, so no timing check would notice a wrong one.  Here
every table of every input pin of the file is compared with a run of the kit's
transistor netlist in ``decks/templates/receiver.sp.j2``, a deck that does nothing
else: the input edge, the pin's charge between two given times, the transient
stopped once the edge is past its last threshold.

The rule is restated here from the README ("CCS timing"), not taken from the writer:

* at an input slew s, ``receiver_capacitance1_<edge>`` is the charge drawn through
  the pin while its edge moves from its first slew threshold to its delay threshold,
  over that voltage step; ``receiver_capacitance2_<edge>`` from the delay threshold to
  its other slew threshold, over its step (C = -Q / dV, Q the integral of the input
  source's current, which is negative while it drives charge into the pin);
* the edge is the file's own: the ``normalized_driver_waveform`` the pin names at
  slew s (``liberty_receiver``), and the threshold times are where that waveform puts
  the file's thresholds, given to the deck rather than measured in it;
* the value at s is the median over the pin's transitions of that input edge (from
  the file's function, ``arcs.derive``) and their loads: the edges that move an
  output, at every load of their arc's table in the file; else (an enable pin's
  releasing edge) the three-state disable ones, the output held where the release
  decks hold it (its delay threshold) as the characterisation measured them; else the
  passive ones, at the characterisation's load of such edges.

Tolerance (``TOLERANCE``): ``reports/ccs.md``, "Receiver capacitance against ngspice",
measures the written values against this playback; a value outside it is a
``Finding`` naming the cell, the pin, the table and the slew.  The release edge is
measured as the characterisation measures it because the output's state matters: with
the output left floating on its first load instead of held, ebufn_2 TE_B's rising
receiver capacitances come out 0.9-3.4 % lower (the CI sample, measured once).
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..arcs.derive import CellArcs, Transition, derive_arcs
from ..bench.compare import Tolerance
from ..characterize.config import SimOptions
from ..characterize.jobs import CellContext, JobResult, run_job, transition_points
from ..characterize.run import CellPlan, default_jobs, plan_cell
from ..decks.render import render
from ..decks.shapes import Shape, slew_span
from ..decks.stimulus import Stimulus, build_stimulus
from ..errors import MeasureError
from ..kit.corners import Corner
from ..kit.header import Header, Thresholds
from ..kit.netlist import get_subckt
from ..kit.paths import Kit
from ..spice.run import parse_records, run_ngspice, values_for
from .entry import Entry
from .liberty_model import LibCell, read_liberty_model
from .liberty_receiver import ReceiverModel, read_liberty_receivers
from .playback import Finding, _match

FAMILY = "receiver_capacitance"
# about 3 x the worst written-vs-playback error measured (reports/ccs.md, "Receiver capacitance
# against ngspice": 0.13 % at tt, 0.27 % on the fast_1p65V_m40C sample), rounded up; the playback's
# own floor (200 steps against 1000 steps at reltol 1e-5) is 0.06 %.  abs: values near zero only
TOLERANCE = Tolerance(rel=0.01, abs=1e-18)
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=trap"  # the deck's own, not the run's
STEPS = 200  # time steps at most from the edge's first slew threshold to its last
MOVING = ("combinational", "three_state_enable")


@dataclass(frozen=True)
class Rcv:
    """A transition's input edge at one (slew s, load F) point of the receiver deck."""

    transition: Transition
    point: tuple[float, float]


def edge_progress(th: Thresholds, edge: str) -> tuple[float, float, float]:
    """The first slew threshold, the delay threshold and the last slew threshold an
    input ``edge`` meets, as fractions of its swing travelled."""
    lo, hi = slew_span(th, edge)
    mid = th.input_rise / 100 if edge == "rise" else 1 - th.input_fall / 100
    return lo, mid, hi


@dataclass(frozen=True)
class _Point:
    slew_s: float
    load_f: float
    stim: Stimulus
    t_a: float
    t_mid: float
    t_b: float
    step: float
    stop: float


@dataclass(frozen=True)
class ReceiverJob:
    """One transition's input edge at its points, the file's edge shape at each point's slew."""

    ctx: CellContext
    transition: Transition
    points: tuple[tuple[float, float], ...]  # (slew s, load F)
    shapes: tuple[Shape, ...]
    thresholds: Thresholds  # the file's
    hold: float | None  # V: the output held by a source (a release edge), else loaded

    def _point(self, p: tuple[float, float], shape: Shape) -> _Point:
        tr, ctx = self.transition, self.ctx
        stim = build_stimulus(tr, list(ctx.inputs), p[0], ctx.corner.vdd, self.thresholds,
                              dict(ctx.enable_pins) or None, shape)
        t_a, t_mid, t_b = (stim.t0 + shape.time_at(f) for f in edge_progress(self.thresholds, tr.input_edge))
        step = (t_b - t_a) / STEPS
        return _Point(p[0], p[1], stim, t_a, t_mid, t_b, step, t_b + 2 * step)

    def run(self) -> JobResult:
        ctx, tr = self.ctx, self.transition
        pts = [self._point(p, s) for p, s in zip(self.points, self.shapes)]
        kit = ctx.kit
        deck = render("receiver.sp.j2", title=f"{ctx.cell} {tr.describe()} receiver capacitance", cell=ctx.cell,
                      transition=tr.describe(), corner=ctx.corner, mos_lib=ctx.corner.mos_lib or kit.mos_lib,
                      res_lib=kit.res_lib, cell_spice=ctx.cell_spice,
                      device_includes=kit.device_includes(Path(ctx.cell_spice), ctx.subckt), options=OPTIONS,
                      inputs=list(ctx.inputs), ports=[p.lower() for p in ctx.ports], subckt=ctx.subckt,
                      out=tr.pin.lower(), related=tr.related_pin, hold=self.hold, points=pts)
        name = tr.key.replace(":", "_").replace(",", "_").replace("=", "")
        where = Path(ctx.workdir) / ctx.corner.name / ctx.cell / "receiver"
        log = run_ngspice(kit, deck, where, name)
        records = parse_records(log, f"ngspice output of {where / (name + '.sp')}")
        lo, mid, hi = edge_progress(self.thresholds, tr.input_edge)
        sign = (1.0 if tr.input_edge == "rise" else -1.0) * ctx.corner.vdd
        out = JobResult(self)
        for i, p in enumerate(pts):
            what = (f"{ctx.cell} pin {tr.related_pin} {tr.describe()} at slew {p.slew_s:.6g} s load {p.load_f:.6g} F, "
                    f"corner {ctx.corner.name} (receiver capacitance playback)")
            q = values_for(records, i, ["q_1", "q_2"], what, log)
            c = {"c1": -q["q_1"] / ((mid - lo) * sign), "c2": -q["q_2"] / ((hi - mid) * sign)}
            if not all(v > 0 for v in c.values()):
                raise MeasureError(f"{what}: receiver capacitance {c['c1']:.4g} / {c['c2']:.4g} F is not positive "
                                   f"[deck {where / (name + '.sp')}]")
            out.points.append(c)
        return out


def _edge_runs(lc: LibCell, arcs: CellArcs, plan: CellPlan, th: Thresholds, pin: str,
               edge: str) -> list[tuple[Transition, float, float | None]]:
    """[(transition, load F, output held at V or None)] of one input edge, by the rule."""
    moving, release = {}, {}
    for la in lc.arcs:
        arc = _match(arcs.arcs, la)
        if arc is None or la.related_pin != pin:
            continue
        for tr in arc.transitions:
            if tr.input_edge != edge:
                continue
            t = la.tables.get(f"cell_{tr.output_edge}")
            if t is None:
                continue
            if la.timing_type in MOVING:
                for c in t.index_2:
                    moving.setdefault((tr.key, float(c)), (tr, float(c), None))
            elif la.timing_type == "three_state_disable":
                v = (th.output_rise if tr.output_edge == "rise" else th.output_fall) / 100 * plan.ctx.corner.vdd
                release.setdefault(tr.key, (tr, float(t.index_2[0]), v))
    if moving or release:
        return list((moving or release).values())
    passive = [t for t in arcs.passive if t.related_pin == pin and t.input_edge == edge]
    return [(t, transition_points(t, plan.grid)[0][1] * plan.ctx.cap_f, None) for t in passive]


def _si(x: float) -> float:
    return float(f"{x:.12g}")


def receiver_entries(cell: str, lc: LibCell, rm: ReceiverModel, arcs: CellArcs,
                     plan: CellPlan) -> tuple[list[Entry], list[Finding], dict[str, float | None]]:
    """Every receiver table point of the cell's input pins; the output hold of each transition."""
    entries, findings, holds = [], [], {}
    for pin, rp in rm.cells[cell].items():
        for table, t in rp.tables.items():
            if pin not in arcs.inputs:
                findings.append(Finding(cell, f"pin {pin}", table, "-", "present", "not an input of the netlist",
                                        float("inf")))
                continue
            edge, seg = table.rsplit("_", 1)[1], table[len("receiver_capacitance")]
            runs = _edge_runs(lc, arcs, plan, rm.thresholds, pin, edge)
            if not runs:
                findings.append(Finding(cell, f"pin {pin}", table, "-", "present", "no edge of the pin to run",
                                        float("inf")))
                continue
            holds.update({tr.key: hold for tr, _, hold in runs})
            for s, value in zip(t.index_1, t.values):
                needs = tuple(Rcv(tr, (_si(s), _si(c))) for tr, c, _ in runs)
                entries.append(Entry(cell, f"pin {pin}", table, f"slew {s / rm.time_s:g} (file units)",
                                     float(value), "F", FAMILY, needs,
                                     lambda ms, k=f"c{seg}": float(np.median([m[k] for m in ms]))))
    return entries, findings, holds


@dataclass
class ReceiverPlayback:
    findings: list[Finding] = field(default_factory=list)
    # (cell, pin, table, point, written F, played back F) of every point compared
    points: list[tuple[str, str, str, str, float, float]] = field(default_factory=list)
    measured: dict = field(default_factory=dict)  # (cell, Rcv) -> {"c1", "c2"}: pass back to judge another file

    def errors(self) -> dict[tuple[str, str], np.ndarray]:
        """(cell, pin) -> relative errors of the written values against the playback."""
        out: dict[tuple[str, str], list[float]] = {}
        for cell, pin, _, _, lib, ref in self.points:
            out.setdefault((cell, pin), []).append(lib / ref - 1)
        return {k: np.asarray(v) for k, v in out.items()}


def check_receivers(kit: Kit, header: Header, lib_path: Path, corner: Corner, workdir: Path,
                    cells: list[str] | None = None, jobs: int | None = None,
                    measured: dict | None = None) -> ReceiverPlayback:
    """Every receiver capacitance of the file against the receiver deck.  ``measured``: the
    runs of an earlier call (its ``measured``), whose points are not run again (a copy
    of a file with other values, the same indices and waveforms)."""
    lib, rm = read_liberty_model(lib_path), read_liberty_receivers(lib_path)
    out = ReceiverPlayback(measured=dict(measured or {}))
    planned, batch = [], []
    for cname, lc in lib.cells.items():
        if (cells and cname not in cells) or not any(rp.tables for rp in rm.cells[cname].values()):
            continue
        plan = plan_cell(kit, header, cname, corner, SimOptions(), Path(workdir))
        arcs = derive_arcs(cname, list(get_subckt(kit.cell_spice, cname).ports), lc.pins)
        entries, findings, holds = receiver_entries(cname, lc, rm, arcs, plan)
        out.findings += findings
        planned.append((cname, entries))
        todo: dict[str, tuple[Transition, set]] = {}
        for e in entries:
            for n in e.needs:
                if (cname, n) not in out.measured:
                    todo.setdefault(n.transition.key, (n.transition, set()))[1].add(n.point)
        for tr, pts in todo.values():
            pts = tuple(sorted(pts))
            batch.append(ReceiverJob(plan.ctx, tr, pts, tuple(rm.edge(cname, tr.related_pin, tr.input_edge, s)
                                                              for s, _ in pts), rm.thresholds, holds[tr.key]))
    batch.sort(key=lambda j: -len(j.points) * max(j.ctx.devices, 1))  # the longest decks first
    if batch:
        with ProcessPoolExecutor(max_workers=min(jobs or default_jobs(), len(batch))) as pool:
            for res in pool.map(run_job, batch):
                for p, m in zip(res.job.points, res.points):
                    out.measured[(res.job.ctx.cell, Rcv(res.job.transition, p))] = m
    tols = {FAMILY: TOLERANCE}
    for cname, entries in planned:
        for e in entries:
            ms = [out.measured[(cname, n)] for n in e.needs]
            _, finding = e.judge(ms, tols)
            out.points.append((cname, e.arc.removeprefix("pin "), e.quantity, e.point, e.liberty, e.expect(ms)))
            if finding:
                out.findings.append(finding)
    return out
