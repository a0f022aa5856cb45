"""Play a written Liberty's internal_power, leakage_power and input pin capacitances back
in ngspice against the kit's transistor netlists.

Why it exists: the timing playback (``playback.check_tables``) reads back only the
timing tables; a library whose rise_power and fall_power were exchanged, whose
leakage was off by a factor or whose pin capacitance was doubled would pass it.  Here
every such entry of the file (read in the file's own units, ``liberty_power``) is
compared with what a fresh run of the project's decks (``characterize.jobs.run_job``)
gives for it by the rules each module states: ``energy_playback`` (internal_power of
outputs and inputs), ``leakage_playback`` (leakage_power per when, cell_leakage_power),
``capacitance_playback`` (rise/fall_capacitance, their ranges, capacitance).  Each deck
a cell needs runs once however many entries share it; a timed transition's points run
as the characterisation runs them, the fastest slew's row in a deck of its own.  A
value outside the bench's tolerance of its quantity is a ``Finding`` naming the cell,
the arc or pin, the quantity and the point.

Covered: the cells ``arcs.derive`` describes (combinational, tristate, tie, decap,
antenna); sequential cells are played back by their own report.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..arcs.derive import derive_arcs
from ..bench.compare import Tolerance
from ..characterize.config import SimOptions
from ..characterize.jobs import PIN_CV_POINTS, LeakageJob, PinCapJob, TransitionJob, run_job
from ..characterize.run import deck_cost, default_jobs, plan_cell
from ..decks.render import TIMED_KINDS
from ..kit.corners import Corner
from ..kit.header import Header
from ..kit.netlist import get_subckt
from ..kit.paths import Kit
from .capacitance_playback import capacitance_entries
from .energy_playback import energy_entries
from .entry import CV, At, Leak
from .leakage_playback import leakage_entries
from .liberty_model import read_liberty_model
from .liberty_power import read_liberty_power
from .playback import Finding

QUANTITIES = ("internal_power", "passive_power", "leakage_power", "input_capacitance")


@dataclass
class PowerPlayback:
    findings: list[Finding] = field(default_factory=list)
    checked: int = 0  # entries compared
    worst: dict[str, tuple[float, str]] = field(default_factory=dict)  # family -> (largest excess, where)


def _jobs(plan, arcs, needs: set) -> list:
    """The decks of one cell: per transition its points (the fastest slew's row apart for
    a timed transition), one leakage deck of every input state, one C-V deck per pin."""
    ctx = plan.ctx
    by_tr: dict[str, tuple] = {}
    for n in needs:
        if isinstance(n, At):
            by_tr.setdefault(n.transition.key, (n.transition, set()))[1].add(n.point)
    jobs = []
    for tr, pts in sorted(by_tr.values(), key=lambda v: v[0].key):
        pts = sorted(pts)
        parts = [pts]
        if tr.kind in TIMED_KINDS:
            parts = [[p for p in pts if p[0] == pts[0][0]], [p for p in pts if p[0] != pts[0][0]]]
        jobs += [TransitionJob(ctx, tr, tuple(part), k) for k, part in enumerate(parts) if part]
    if any(isinstance(n, Leak) for n in needs):
        jobs.append(LeakageJob(ctx, tuple(tuple(s.items()) for s in arcs.leakage_states()), plan.grid.min_load))
    for pin in sorted({n.pin for n in needs if isinstance(n, CV)}):
        jobs.append(PinCapJob(ctx, pin, tuple(round(ctx.corner.vdd * k / (PIN_CV_POINTS - 1), 9)
                                              for k in range(PIN_CV_POINTS))))
    return jobs


def _measured(results) -> dict:
    """(cell, need) -> the deck's measurements."""
    out = {}
    for res in results:
        job = res.job
        cell = job.ctx.cell
        if isinstance(job, TransitionJob):
            for p, q in zip(job.points, res.points):
                out[(cell, At(job.transition, p))] = q
        elif isinstance(job, LeakageJob):
            for s, q in zip(job.states, res.points):
                out[(cell, Leak(s))] = q
        else:
            out[(cell, CV(job.pin))] = res.points
    return out


def check_power(kit: Kit, header: Header, lib_path: Path, corner: Corner, tols: dict[str, Tolerance], workdir: Path,
                cells: list[str] | None = None, picks: str = "corners", opts: SimOptions | None = None,
                jobs: int | None = None) -> PowerPlayback:
    """Every internal_power table at a few index points (``picks``, as ``check_tables``),
    every leakage value and every input pin capacitance of the file vs direct ngspice."""
    opts = opts or SimOptions()
    lib, power = read_liberty_model(lib_path), read_liberty_power(lib_path)
    out = PowerPlayback()
    planned = []
    for cname, lc in lib.cells.items():
        if cells and cname not in cells:
            continue
        pc = power.cells[cname]
        plan = plan_cell(kit, header, cname, corner, opts, Path(workdir))
        arcs = derive_arcs(cname, list(get_subckt(kit.cell_spice, cname).ports), lc.pins)
        entries = []
        for e, f in (energy_entries(cname, pc, arcs, plan, header.units, corner.vdd, picks),
                     leakage_entries(cname, pc, arcs, corner.vdd),
                     capacitance_entries(cname, lc, pc, arcs, plan, header.units, corner.vdd)):
            entries += e
            out.findings += f
        planned.append((plan, arcs, entries))
    batch = [j for plan, arcs, entries in planned for j in _jobs(plan, arcs, {n for e in entries for n in e.needs})]
    batch.sort(key=lambda j: -deck_cost(j))  # the longest decks first
    with ProcessPoolExecutor(max_workers=jobs or default_jobs()) as pool:
        measured = _measured(pool.map(run_job, batch))
    for _, _, entries in planned:
        for e in entries:
            excess, finding = e.judge([measured[(e.cell, n)] for n in e.needs], tols)
            out.checked += 1
            if excess > out.worst.get(e.family, (-1.0, ""))[0]:
                out.worst[e.family] = (excess, f"{e.cell} {e.arc} {e.quantity} {e.point}")
            if finding:
                out.findings.append(finding)
    return out
