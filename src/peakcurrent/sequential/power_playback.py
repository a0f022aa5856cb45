"""The written internal_power of flip-flops, latches and clock gates against an independent
ngspice run of the kit's netlist.

Why it exists: a sequential cell's internal_power tables are written from the supply
charge of its characterised edges; the timing and check playbacks (``verify.py``) never
read them, so a writer that put an edge's energy in the other edge's table, scaled a
group or gave a clear arc the edge it cannot cause would go unnoticed.  Here every
internal_power group of the cell is read from the *written file* (its own units,
``verify.liberty_power``) and compared, at the picked index points, with what a fresh
run gives by the paper's rule, restated here and not taken from the writer:

* an output pin's group (related_pin r): E = Vdd x the charge VDD delivers from the
  start of r's edge until the output is within ``SETTLE`` x Vdd of its final rail (after
  an overshoot beyond the rail, back inside that band), minus C_load x Vdd^2 when the
  output rises (``verify.energy_playback.internal_energy``), C_load the point's
  total_output_net_capacitance on that output (the other outputs unloaded);
  rise_power holds the edge that raises the output, fall_power the one that lowers it,
  as the state model of the netlist says (``edge.sequential_arcs``: a clock or enable
  edge with the data at the value it loads and the stored state its complement, a
  clear/preset asserted from the state it changes, a latch's data while it is
  transparent, a clock gate's clock with the gate latched open); a group that stands
  for several states holds their mean;
* an input pin's own group (a ``when`` over the other inputs and the outputs, 1-D over
  the pin's slew): Vdd x the charge VDD delivers from the start of the pin's edge to
  ``PASSIVE_SETTLE`` after its end, in every state the ``when`` names in which that
  edge moves no output (rise_power: the pin rising), the first output loaded with the
  smallest load of the cell's written output tables;
* structure (``structure_findings``): an output group carries exactly the tables of the
  output edges its related pin can cause (a clear that only lowers Q: fall_power
  alone), and every input-pin table names an edge that moves no output in its state.

The run is independent of the characterisation's: its own deck (``seq_power.sp.j2``),
the stored state reached by input events from t = 0 with the state unknown (from every
input at its inactive level, a clock or enable pulse stores the data, ``states.path_to``)
instead of the characterisation's ``.nodeset`` snapshot, the measured edge the written
library's own ``normalized_driver_waveform`` of the related pin at the point's slew
(``verify.liberty_receiver``: the edge a reader of the file drives the pin with),
one transient per point with its own step rule and window (no predicted windows, no
pause), the output edge from the state model rather than from the table's name.  A
value outside its tolerance (``TOLS``: output groups, input pins' groups) is a
``Finding`` naming the cell, the group (pin, related pin or when), the table and the
point; a run that fails is an error naming the same.
"""
from __future__ import annotations

from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..arcs.derive import CellArcs
from ..arcs.logic import parse_function
from ..bench.compare import Tolerance
from ..characterize.jobs import _job_dir
from ..decks.render import render
from ..errors import MeasureError
from ..spice.run import parse_records, run_ngspice, values_for
from ..verify.energy_playback import EDGE, internal_energy
from ..verify.entry import Entry
from ..verify.liberty_power import PowerCell, PowerGroup, read_liberty_power
from ..verify.liberty_receiver import read_liberty_receivers
from ..verify.playback import Finding, _positions
from .edge import _base, sequential_arcs
from .states import SeqTransition, before_vector, event_pwl, path_to

# Tolerances, from the agreement measured on the four cells of reports/accuracy_sequential_tt.md
# (the kit's grids, first, middle and last index of every table) and on the CI sample.  The two
# runs put the cell in the same named state by different routes: the characterisation's
# operating point seeded by a snapshot (.nodeset: nodes no pin names, such as the middle of a
# transistor stack, at their DC level), this deck's input events 1 ns before the edge (those
# nodes still holding the charge the events left).  That charge moves an edge's supply energy by
# up to 0.34 fJ, 2.04 % of an output group (dlhq_1 D -> Q rise), and by up to 0.64 fJ on an
# input pin's own group (lgcp_1 GATE rise at the 2.5 ns slew); it shrinks as the state is held
# longer (dfrbp_1 D rise with RESET_B low: 0.35 fJ after 1 ns, 0.26 fJ after 5 ns).  The bench's
# internal_power tolerance (0.42 %) holds a run of the *same* decks, not an independent one.
TOL = Tolerance(rel=0.025, abs=5e-17)  # output groups
TOL_INPUT = Tolerance(rel=0.025, abs=8e-16)  # input pins' own groups
SETTLE = 1e-4  # of Vdd: the output has settled once it stays within this of its final rail
PASSIVE_SETTLE = 2e-9  # s after an edge that moves no output: every internal node has settled
WINDOW = 2e-9  # s after the measured edge simulated first (tripled, up to four times, until settled)
MAX_STEP = 2e-12  # s; and at most the measured edge's duration / STEP_POINTS
STEP_POINTS = 40
STATE_BAND = 0.1  # of Vdd: an output at the edge's start within this of the level its state holds
HOLD_PER_F = 1e5  # s/F: the events' last one is followed by 1 ns + this x the point's load before the edge
PASSIVE_SWING = 0.5  # of Vdd: an output that moves this far during a passive edge has switched
VARIANTS = 8  # points per deck (a deck loads the models once; several decks spread over the workers)
TOLS = {"internal_power": TOL, "passive_power": TOL_INPUT}


@dataclass(frozen=True)
class Run:
    """One measured edge: ``transition`` (its state and edge) observed on ``out`` at an
    index point (SI) of the written table."""

    transition: SeqTransition
    out: str
    slew_s: float
    load_f: float


@dataclass
class Row:
    cell: str
    group: str  # "CLK->Q", "CLK (input) when D&RESET_B&Q&!Q_N"
    table: str  # rise_power / fall_power
    point: str
    liberty: float  # J, as written
    measured: float  # J, this playback
    excess: float  # |difference| / its tolerance

    @property
    def output(self) -> bool:
        return "->" in self.group


@dataclass
class SeqPowerPlayback:
    rows: list[Row] = field(default_factory=list)
    findings: list[Finding] = field(default_factory=list)
    measured: dict = field(default_factory=dict)  # (cell, Run) -> the run's measurements (reusable: ``known``)


def picked(t, picks: str) -> list[tuple[int, int | None]]:
    """Index positions of a table to play: "all"; "corners" (first, middle and last of each
    index, ``verify.playback``); "ends" (the first and the last point); "first"."""
    n, m = len(t.index_1), (len(t.index_2) if t.index_2 is not None else None)
    if picks == "first":
        return [(0, 0 if m else None)]
    if picks == "ends":
        return sorted({(0, 0 if m else None), (n - 1, m - 1 if m else None)})
    return [(i, j) for i in _positions(n, picks) for j in (_positions(m, picks) if m else [None])]


def _point(slew_s: float, load_f: float | None) -> str:
    return f"slew {slew_s * 1e9:g} ns" + ("" if load_f is None else f" load {load_f * 1e12:g} pF")


def _holds(when: str | None, model, tr: SeqTransition) -> bool:
    """Whether ``tr``'s state (inputs before the edge and outputs) satisfies ``when``."""
    if when is None:
        return True
    v = before_vector(tr)
    return bool(parse_function(when).eval({**v, **model.output_values(tr.q, v)}))


def _output_arc(arcs: CellArcs, g: PowerGroup):
    return next((a for a in arcs.arcs if (a.pin, a.related_pin) == (g.pin, g.related_pin)), None) \
        if g.when is None else None


def structure_findings(cell: str, pc: PowerCell, arcs: CellArcs, model) -> list[Finding]:
    """Tables the file has and the cell cannot make, and output edges the file lacks."""
    out = []
    for g in pc.groups:
        if g.related_pin is not None:
            arc = _output_arc(arcs, g)
            if arc is None:
                out.append(Finding(cell, g.name, "internal_power", "-", "present",
                                   "not an arc of the cell's function", float("inf")))
                continue
            for tname, edge in EDGE.items():
                can = bool(arc.for_output_edge(edge))
                if can and tname not in g.tables:
                    out.append(Finding(cell, g.name, tname, "-", "absent", f"{g.related_pin} can make {g.pin} {edge}",
                                       float("inf")))
                elif not can and tname in g.tables:
                    out.append(Finding(cell, g.name, tname, "-", "present",
                                       f"{g.related_pin} never makes {g.pin} {edge} ({arc.timing_type})", float("inf")))
            continue
        for tname in g.tables:
            if not [t for t in arcs.passive if t.related_pin == g.pin and t.input_edge == EDGE[tname]
                    and _holds(g.when, model, t)]:
                out.append(Finding(cell, g.name, tname, "-", "present",
                                   f"no {EDGE[tname]} of {g.pin} in this state leaves every output still", float("inf")))
    return out


def entries(cell: str, pc: PowerCell, arcs: CellArcs, model, vdd: float, picks: str, input_picks: str) -> list[Entry]:
    """Every internal_power table of the cell at the picked index points (``picked``; an
    input pin's own tables at ``input_picks``), as ``Entry``s whose needs are ``Run``s
    (tables the structure check refuses are left out)."""
    loads = [float(t.index_2[0]) for g in pc.groups for t in g.tables.values() if t.index_2 is not None]
    out = []
    for g in pc.groups:
        for tname, t in g.tables.items():
            edge = EDGE[tname]
            if g.related_pin is not None:
                arc = _output_arc(arcs, g)
                trs = arc.for_output_edge(edge) if arc is not None else []
                if not trs or t.index_2 is None:
                    continue
                for i, j in picked(t, picks):
                    s, c = float(t.index_1[i]), float(t.index_2[j])
                    out.append(Entry(
                        cell, g.name, tname, _point(s, c), float(t.values[i, j]), "J", "internal_power",
                        tuple(Run(tr, g.pin, s, c) for tr in trs),
                        lambda ms, c=c, edge=edge: internal_energy([m["e_supply"] for m in ms], c, vdd, edge)))
                continue
            trs = [tr for tr in arcs.passive if tr.related_pin == g.pin and tr.input_edge == edge
                   and _holds(g.when, model, tr)]
            if not trs or t.index_2 is not None:
                continue
            for i, _ in picked(t, input_picks):
                s = float(t.index_1[i])
                out.append(Entry(cell, g.name, tname, _point(s, None), float(t.values[i]), "J", "passive_power",
                                 tuple(Run(tr, tr.pin, s, min(loads)) for tr in trs),
                                 lambda ms: float(np.mean([m["e_supply"] for m in ms]))))
    return out


def _variant(ctx, model, receivers, run: Run, what: str) -> dict:
    """One point of the deck: the PWL of every input (events to the state, then the edge)."""
    vdd = ctx.corner.vdd
    tr = run.transition
    before = before_vector(tr)
    path = path_to(model, before, tr.q, start_vector=_base(model))
    _, t_path = event_pwl(path, vdd)
    t0 = t_path + HOLD_PER_F * run.load_f  # the loaded output settles from the last event before the edge
    start = before[tr.related_pin]
    shape = receivers.edge(ctx.cell, tr.related_pin, tr.input_edge, run.slew_s)
    edge = shape.pwl(t0, start * vdd, (1 - start) * vdd)
    duration = shape.duration
    step = min(MAX_STEP, duration / STEP_POINTS)
    timed = tr.output_edge in ("rise", "fall")
    rise = tr.output_edge == "rise"
    t_stop = t0 + duration + (WINDOW if timed else PASSIVE_SETTLE)
    return dict(label=what, path=path, extra={tr.related_pin: edge}, load_f=run.load_f, t0=t0, step=step,
                stop=t_stop + (0 if timed else 2 * step), t_stop=t_stop, timed=timed,
                v_settle=(1 - SETTLE) * vdd if rise else SETTLE * vdd, dir="rise" if rise else "fall",
                v_over=(1 + SETTLE) * vdd if rise else -SETTLE * vdd, over_dir="fall" if rise else "rise",
                expect=model.output_values(tr.q, before))


def run_deck(ctx, model, receivers, name: str, out: str, jobs: list[tuple[Run, str]]) -> list[dict]:
    """One deck of one cell observing ``out``: every (run, what) of ``jobs``, each edge the one
    the file gives its pin (``receivers``: ``verify.liberty_receiver.ReceiverModel``); the
    measurements of each ({"e_supply": J, "t_end": s})."""
    vdd = ctx.corner.vdd
    vs = [_variant(ctx, model, receivers, run, what) for run, what in jobs]
    firsts = [event_pwl(v["path"], vdd, v["extra"])[0] for v in vs]
    n = max(len(pts) for pwl in firsts for pts in pwl.values())
    for v in vs:
        pwl, _ = event_pwl(v["path"], vdd, v["extra"], pad_to=n)
        v["pwl"] = {p: " ".join(f"{t:.9e} {x:.6g}" for t, x in pts) for p, pts in pwl.items()}
    outputs = [o.lower() for o in ctx.outputs]
    deck = render("seq_power.sp.j2", title=f"{ctx.cell} {name}", cell=ctx.cell, corner=ctx.corner,
                  mos_lib=ctx.corner.mos_lib or ctx.kit.mos_lib, res_lib=ctx.kit.res_lib, cell_spice=ctx.cell_spice,
                  options=ctx.opts.spice_options(),
                  device_includes=ctx.kit.device_includes(Path(ctx.cell_spice), ctx.subckt),
                  inputs=list(ctx.inputs), ports=[p.lower() for p in ctx.ports], subckt=ctx.subckt, out=out.lower(),
                  outputs=outputs, variants=vs)
    log = run_ngspice(ctx.kit, deck, _job_dir(ctx, "power_playback"), name)  # always run: a fresh measurement
    records = parse_records(log, f"ngspice output of {_job_dir(ctx, 'power_playback') / (name + '.sp')}")
    res = []
    for k, v in enumerate(vs):
        what = f"{v['label']}, corner {ctx.corner.name}"
        raw = values_for(records, k, ["t_end", "q_vdd"] + [f"v0_{o}" for o in outputs]
                         + ([] if v["timed"] else ["v_out_max", "v_out_min"]), what, log)
        for o, lo in zip(ctx.outputs, outputs):
            if abs(raw[f"v0_{lo}"] - v["expect"][o] * vdd) > (SETTLE if o == out else STATE_BAND) * vdd:
                raise MeasureError(f"{what}: {o} is {raw[f'v0_{lo}']:.5f} V when the edge starts, the state the "
                                   f"input events lead to holds {v['expect'][o]}" + (
                                       f" (the observed output must be within {SETTLE:g} x Vdd of its rail)"
                                       if o == out else ""))
        if v["timed"] and raw["t_end"] <= v["t0"]:
            raise MeasureError(f"{what}: {out} did not settle within {SETTLE:g} x Vdd of its rail")
        if not v["timed"] and raw["v_out_max"] - raw["v_out_min"] > PASSIVE_SWING * vdd:
            raise MeasureError(f"{what}: {out} moved {raw['v_out_max'] - raw['v_out_min']:.3f} V on an edge that "
                               f"moves no output")
        res.append({"e_supply": -vdd * raw["q_vdd"], "t_end": raw["t_end"] - v["t0"]})
    return res


def _decks(plan, runs: dict[Run, str], receivers) -> list[tuple]:
    """(plan, receivers, name, observed output, [(run, what)]) of one cell's runs, ``VARIANTS`` per deck."""
    by_out: dict[str, list] = defaultdict(list)
    for run, what in sorted(runs.items(), key=lambda x: x[1]):
        by_out[run.out].append((run, what))
    out = []
    for o, items in sorted(by_out.items()):
        for k in range(0, len(items), VARIANTS):
            out.append((plan, receivers, f"power_{o}_{k // VARIANTS}", o, items[k:k + VARIANTS]))
    return out


def _run(task) -> list[dict]:
    plan, receivers, name, out, items = task
    return run_deck(plan.ctx, plan.seq.model, receivers, name, out, items)


def power_playback(plans: dict, lib_path: Path, picks: str = "corners", input_picks: str | None = None,
                   jobs: int = 1, known: dict | None = None) -> SeqPowerPlayback:
    """Every internal_power group of ``plans``' cells (``{cell: CellPlan}``) in the written
    file at ``lib_path``: the structure check, and the playback at the ``picks`` points of
    each output table and the ``input_picks`` points (default ``picks``) of each input pin's
    own table (``picked``).  ``known``: measurements of an earlier playback of the same
    cells (its ``measured``), not run again (a planted fault judged on the same runs)."""
    from liberty.parser import parse_liberty

    from ..spice.run import worker_init

    lib = parse_liberty(Path(lib_path).read_text())
    power = read_liberty_power(lib_path, lib)
    receivers = read_liberty_receivers(lib_path, lib)
    result = SeqPowerPlayback(measured=dict(known or {}))
    planned, tasks = [], []
    for cell, plan in plans.items():
        ctx, model = plan.ctx, plan.seq.model
        if cell not in power.cells:
            raise MeasureError(f"{cell}: not in {lib_path}")
        pc = power.cells[cell]
        arcs = sequential_arcs(cell, model, list(ctx.inputs), list(ctx.outputs))
        result.findings += structure_findings(cell, pc, arcs, model)
        es = entries(cell, pc, arcs, model, ctx.corner.vdd, picks, input_picks or picks)
        runs = {n: f"{cell} {e.arc} {e.quantity} at {_point(n.slew_s, n.load_f)} ({n.transition.describe()})"
                for e in es for n in e.needs if (cell, n) not in result.measured}
        planned.append(es)
        tasks += _decks(plan, runs, receivers)
    tasks.sort(key=lambda t: -len(t[4]))
    if jobs > 1 and len(tasks) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(tasks)), initializer=worker_init) as pool:
            done = list(pool.map(_run, tasks))
    else:
        done = [_run(t) for t in tasks]
    result.measured.update({(t[0].ctx.cell, run): m for t, ms in zip(tasks, done) for (run, _), m in zip(t[4], ms)})
    for es in planned:
        for e in es:
            ms = [result.measured[(e.cell, n)] for n in e.needs]
            excess, finding = e.judge(ms, TOLS)
            result.rows.append(Row(e.cell, e.arc, e.quantity, e.point, e.liberty, e.expect(ms), excess))
            if finding:
                result.findings.append(finding)
    return result
