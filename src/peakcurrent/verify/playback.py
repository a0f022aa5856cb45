"""Play a written Liberty back in ngspice against the kit's transistor netlists.

Two checks, both judged by value on a named arc:

* **tables**: at chosen index points of every timing table the file's value (read in
  the file's own units) is compared with a direct ngspice run of the arc at that
  point (slew and load also read in the file's units).  A table of the wrong edge,
  a unit off by 1000 or a stale table shows up as a value outside tolerance on that
  arc and table.
* **logic**: every arc's timing_sense (and a tristate arc's enable/disable sense) is
  compared with the static behaviour of the netlist: the output level, or whether
  it is driven, with the related pin at 0 and at 1 in each side state the arc covers.

Tolerances are the bench's (bench/baseline.toml [tolerances]), for a point the
Liberty holds exactly and a fresh run reproduces.  The file's other measured entries
(internal_power, leakage_power, pin capacitance) are played back by ``power_playback``.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..arcs.derive import TimingArc, derive_arcs
from ..bench.compare import Tolerance
from ..characterize.config import SimOptions
from ..characterize.jobs import TransitionJob, run_job
from ..characterize.run import default_jobs, plan_cell
from ..decks.render import render
from ..kit.corners import Corner
from ..kit.header import Header
from ..kit.netlist import get_subckt
from ..kit.paths import Kit
from ..kit.reference import when_key
from ..spice.run import parse_records, run_ngspice, values_for
from .liberty_model import LibArc, LibModel

TABLE_EDGE = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
              "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}
R_PULL = 1e6  # ohm: the weak mid-rail pull of the logic playback


@dataclass
class Finding:
    cell: str
    arc: str
    quantity: str  # cell_rise, fall_transition, timing_sense, ...
    point: str
    liberty: float | str
    measured: float | str
    excess: float  # > 1: outside tolerance

    def line(self) -> str:
        return (f"{self.cell} | {self.arc} | {self.quantity} | {self.point} | liberty {self.liberty} | "
                f"ngspice {self.measured} | {self.excess:.2f} x tolerance")


def _match(arcs: list[TimingArc], la: LibArc) -> TimingArc | None:
    for a in arcs:
        if (a.pin, a.related_pin, a.timing_type) == (la.pin, la.related_pin, la.timing_type) \
                and when_key(a.when_string) == when_key(la.when):
            return a
    return None


def _positions(n: int, picks: str) -> list[int]:
    return sorted({0, n // 2, n - 1}) if picks == "corners" else list(range(n))


def check_tables(kit: Kit, header: Header, lib: LibModel, corner: Corner, tols: dict[str, Tolerance],
                 workdir: Path, cells: list[str] | None = None, picks: str = "corners",
                 opts: SimOptions | None = None, jobs: int | None = None) -> list[Finding]:
    """Every timing table of the file at a few index points vs direct ngspice."""
    opts = opts or SimOptions()
    findings = []
    pool = ProcessPoolExecutor(max_workers=jobs or default_jobs())
    for cname, lc in lib.cells.items():
        if cells and cname not in cells:
            continue
        sub = get_subckt(kit.cell_spice, cname)
        plan = plan_cell(kit, header, cname, corner, opts, Path(workdir))
        derived = derive_arcs(cname, list(sub.ports), lc.pins).arcs
        # the points each transition must be run at, in the header's (deck) units
        want: dict[str, tuple] = {}
        work = []
        for la in lc.arcs:
            arc = _match(derived, la)
            if arc is None:
                findings.append(Finding(cname, la.name, "arc", "-", "present", "not derivable from the function",
                                        float("inf")))
                continue
            for tname, t in la.tables.items():
                edge, qty = TABLE_EDGE[tname]
                trs = arc.for_output_edge(edge)
                for i in _positions(len(t.index_1), picks):
                    for j in _positions(len(t.index_2), picks):
                        p = (float(t.index_1[i] / header.units.time_s), float(t.index_2[j] / header.units.capacitance_f))
                        if la.timing_type == "three_state_disable":
                            p = (p[0], float(t.index_2[0] / header.units.capacitance_f))
                        for tr in trs:
                            want.setdefault(tr.key, (tr, set()))[1].add(p)
                        work.append((la, tname, qty, trs, p, t.values[i, j], i, j, t))
        measured: dict[tuple[str, tuple], dict] = {}
        batch = [TransitionJob(plan.ctx, tr, tuple(sorted(pts)), k) for k, (tr, pts) in enumerate(want.values())]
        for job, res in zip(batch, pool.map(run_job, batch)):
            for p, q in zip(job.points, res.points):
                measured[(job.transition.key, p)] = q
        for la, tname, qty, trs, p, lib_value, i, j, t in work:
            value = max(measured[(tr.key, p)][qty] for tr in trs)
            fam = "delay" if qty == "delay" else "transition"
            limit = tols[fam].limit(value, slew_s=p[0] * header.units.time_s)
            excess = abs(lib_value - value) / limit
            point = f"slew {t.index_1[i] / lib.time_s:g} load {t.index_2[j] / lib.cap_f:g} (file units)"
            if excess > 1.0:
                findings.append(Finding(cname, la.name, tname, point, f"{lib_value:.4g} s", f"{value:.4g} s", excess))
    pool.shutdown()
    return findings


def _dc_levels(kit: Kit, corner: Corner, cname: str, sub, inputs: list[str], outputs: list[str],
               states: list[dict[str, int]], workdir: Path, opts: SimOptions) -> list[dict[str, float]]:
    deck = render("logic.sp.j2", cell=cname, corner=corner, mos_lib=corner.mos_lib or kit.mos_lib,
                  res_lib=kit.res_lib, cell_spice=kit.cell_spice, options=opts.spice_options(), inputs=inputs,
                  ports=[p.lower() for p in sub.ports], subckt=cname, outputs=outputs, r_pull=R_PULL, states=states)
    log = run_ngspice(kit, deck, Path(workdir) / corner.name / cname, "logic")
    rec = parse_records(log)
    return [values_for(rec, k, [f"v_{o}" for o in outputs], f"{cname} logic state {s}", log) for k, s in enumerate(states)]


def observed_sense(levels0: list[float], levels1: list[float], vdd: float, tristate: bool) -> str:
    """The sense an arc shows across its side states: output (or driven-ness) at
    related pin 0 vs 1."""
    senses = set()
    for v0, v1 in zip(levels0, levels1):
        if tristate:
            d0, d1 = abs(v0 - vdd / 2) > 0.25 * vdd, abs(v1 - vdd / 2) > 0.25 * vdd
            if d0 == d1:
                senses.add("none")
            else:  # enabled by the related pin going to the value that drives
                senses.add("positive_unate" if d1 else "negative_unate")
        else:
            if (v0 > vdd / 2) == (v1 > vdd / 2):
                senses.add("none")
            else:
                senses.add("positive_unate" if v1 > vdd / 2 else "negative_unate")
    senses.discard("none")
    if not senses:
        return "none"
    return senses.pop() if len(senses) == 1 else "non_unate"


def check_logic(kit: Kit, header: Header, lib: LibModel, corner: Corner, workdir: Path,
                cells: list[str] | None = None, opts: SimOptions | None = None) -> list[Finding]:
    """Every arc's timing_sense in the file vs the netlist's static behaviour."""
    opts = opts or SimOptions()
    findings = []
    for cname, lc in lib.cells.items():
        if cells and cname not in cells:
            continue
        sub = get_subckt(kit.cell_spice, cname)
        ca = derive_arcs(cname, list(sub.ports), lc.pins)
        jobs, states = [], []
        for la in lc.arcs:
            arc = _match(ca.arcs, la)
            if arc is None:
                continue
            sides = sorted({t.side for t in arc.transitions})
            s0 = [{**dict(sd), la.related_pin: 0} for sd in sides]
            s1 = [{**dict(sd), la.related_pin: 1} for sd in sides]
            jobs.append((la, len(states), len(sides)))
            states += s0 + s1
        if not states:
            continue
        full = [{p: s.get(p, 0) for p in ca.inputs} for s in states]
        levels = _dc_levels(kit, corner, cname, sub, ca.inputs, ca.outputs, full, workdir, opts)
        for la, start, n in jobs:
            v0 = [levels[start + k][f"v_{la.pin}"] for k in range(n)]
            v1 = [levels[start + n + k][f"v_{la.pin}"] for k in range(n)]
            tristate = la.timing_type.startswith("three_state")
            seen = observed_sense(v0, v1, corner.vdd, tristate)
            if la.timing_type == "three_state_disable" and seen in ("positive_unate", "negative_unate"):
                # a disable arc's sense is the opposite of the enabling edge
                seen = "negative_unate" if seen == "positive_unate" else "positive_unate"
            if seen != la.timing_sense:
                findings.append(Finding(cname, la.name, "timing_sense", "static, every side state of the arc",
                                        la.timing_sense, seen, float("inf")))
    return findings


def summarise(findings: list[Finding]) -> str:
    if not findings:
        return "no finding"
    return "\n".join(f.line() for f in sorted(findings, key=lambda f: -f.excess))
