"""OpenSTA's interpolation at points no Liberty grid sampled, against direct ngspice.

For each studied Liberty timing arc and output edge (a cell, an input, the arc's
``when`` if it has one) a seeded random set of (input slew, load) points is drawn
inside the kit's index range, stratified so that every cell of the kit's grid (one slew interval by one
load interval) gets ``per_cell`` points at uniform random positions (0.05 to 0.95
of each interval); a probe on any index value of the Liberty compared is refused.

* OpenSTA side: one netlist with an instance per (cell, input, side state), each
  with its own input and output port and the side inputs held by
  set_case_analysis; for each point set_input_transition and set_load (a lumped
  load, no wire) and ``report_edge_dcalc`` of the edge whose Liberty ``when`` is
  the arc's (or the edge without ``when``, for arcs that have none).  The input slew
  and load OpenSTA used are read back from its report and checked.
* ngspice side: the project's own transition decks (``characterize.jobs``) at the
  same points, the same measurement as the Liberty tables; an arc that stands for
  several side states (e.g. mux2 A1 -> X, whatever A0 is) is simulated in each and
  the maximum taken, as the writer builds its table, so that the comparison
  measures interpolation only, not the spread between states.

Error = (OpenSTA - ngspice) / ngspice for delay and for output slew.
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..arcs.derive import TimingArc
from ..characterize.config import SimOptions
from ..characterize.jobs import TransitionJob, run_job
from ..characterize.run import CellPlan, plan_cell
from ..errors import ToolError
from ..kit.corners import Corner
from ..kit.header import Header
from ..kit.paths import Kit
from ..tools.sta import run_sta
from .sta import DCALC_PROC, parse_dcalc, same_condition


def parse_when(when: str) -> dict[str, int]:
    """'A0&!S' -> {'A0': 1, 'S': 0} (our writer's when strings are conjunctions of literals)."""
    return {t.lstrip('!'): 0 if t.startswith('!') else 1 for t in when.split('&')} if when else {}

KINDS = ("combinational",)


@dataclass(frozen=True)
class Probe:
    """One Liberty timing arc, one output edge, at one off-grid (slew, load) point."""

    cell: str
    arc: str  # TimingArc.name
    pin: str  # output
    related: str
    when: str  # the arc's Liberty when ("" for none)
    side: tuple[tuple[str, int], ...]  # the side state held by set_case_analysis
    keys: tuple[str, ...]  # the transitions (side states) the arc's table stands for
    input_edge: str
    output_edge: str
    slew: float  # library units
    load: float
    si: int  # kit slew interval the point lies in
    li: int  # kit load interval


@dataclass
class ProbeResult:
    probe: Probe
    spice_delay: float  # library units; for an arc over several states, the maximum over them
    spice_slew: float
    sta_delay: float | None = None
    sta_slew: float | None = None

    @property
    def e_delay(self) -> float:
        return (self.sta_delay - self.spice_delay) / self.spice_delay

    @property
    def e_slew(self) -> float:
        return (self.sta_slew - self.spice_slew) / self.spice_slew


def study_arcs(plan: CellPlan, pins: list[str] | None = None) -> list[tuple[TimingArc, str]]:
    """(arc, output edge) pairs to probe: every combinational arc of ``pins`` (default all)
    except a default arc that stands beside ``when`` arcs of the same pins (under
    case analysis OpenSTA disables it, and its table is the maximum of theirs)."""
    out = []
    for a in plan.arcs.arcs:
        if a.timing_type not in KINDS or (pins is not None and a.related_pin not in pins):
            continue
        if a.when is None and any(b.when is not None and b.pin == a.pin and b.related_pin == a.related_pin
                                  for b in plan.arcs.arcs):
            continue
        for edge in ("rise", "fall"):
            if a.for_output_edge(edge):
                out.append((a, edge))
    return out


def sample(plan: CellPlan, header: Header, arc: TimingArc, edge: str, per_cell: int, seed: int,
           slew_intervals: list[int] | None = None, load_intervals: list[int] | None = None) -> list[Probe]:
    """``per_cell`` random points in each (slew interval, load interval) of the kit's grid."""
    trs = arc.for_output_edge(edge)
    inputs = {t.input_edge for t in trs}
    if len(inputs) != 1:
        raise ToolError(f"{plan.ctx.cell} {arc.name}: output {edge} from both input edges; not a unate arc to probe")
    slews, loads = header.cell(plan.ctx.cell).index(arc.pin, edge)
    tag = plan.ctx.cell + arc.name + edge
    rng = np.random.default_rng([seed, sum(ord(ch) * (k + 1) for k, ch in enumerate(tag))])
    out = []
    for si in (slew_intervals if slew_intervals is not None else range(len(slews) - 1)):
        for li in (load_intervals if load_intervals is not None else range(len(loads) - 1)):
            for _ in range(per_cell):
                u, v = rng.uniform(0.05, 0.95, size=2)
                s = float(f"{slews[si] + u * (slews[si + 1] - slews[si]):.5g}")
                c = float(f"{loads[li] + v * (loads[li + 1] - loads[li]):.5g}")
                out.append(Probe(plan.ctx.cell, arc.name, arc.pin, arc.related_pin, arc.when_string or "",
                                 trs[0].side, tuple(t.key for t in trs), trs[0].input_edge,
                                 edge, s, c, si, li))
    return out


def _instances(probes: list[Probe]) -> dict[tuple, str]:
    keys = sorted({(p.cell, p.related, p.side, p.pin) for p in probes})
    return {k: f"u{n}" for n, k in enumerate(keys)}


def dcalc_netlist(probes: list[Probe], cell_inputs: dict[str, list[str]]) -> tuple[str, list[str]]:
    """Verilog with one instance per (cell, input, side state); the case-analysis lines."""
    inst = _instances(probes)
    ports, body, case = [], [], []
    for (cell, rel, side, pin), u in inst.items():
        ports += [f"i_{u}", f"o_{u}"]
        conns = [f".{rel}(i_{u})", f".{pin}(o_{u})"]
        for p, v in side:
            ports.append(f"t_{u}_{p.lower()}")
            conns.append(f".{p}(t_{u}_{p.lower()})")
            case.append(f"set_case_analysis {v} [get_ports t_{u}_{p.lower()}]")
        unused = set(cell_inputs[cell]) - {rel} - {p for p, _ in side}
        if unused:
            raise ToolError(f"{cell}: input(s) {', '.join(sorted(unused))} neither driven nor held")
        body.append(f"  {cell} {u} ({', '.join(conns)});")
    lines = [f"module offgrid ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in ports if not p.startswith("o_")]
    lines += [f"  output {p};" for p in ports if p.startswith("o_")]
    return "\n".join(lines + body + ["endmodule"]) + "\n", case


def sta_values(lib: Path, probes: list[Probe], cell_inputs: dict[str, list[str]], workdir: Path,
               tag: str = "offgrid") -> dict[Probe, tuple[float, float]]:
    """OpenSTA's (delay, slew) for every probe, in library units."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    verilog, case = dcalc_netlist(probes, cell_inputs)
    (workdir / "offgrid.v").write_text(verilog)
    inst = _instances(probes)
    script = [f"read_liberty {Path(lib).resolve()}", f"read_verilog {(workdir / 'offgrid.v').resolve()}",
              "link_design offgrid", DCALC_PROC] + case
    for n, p in enumerate(probes):
        u = inst[(p.cell, p.related, p.side, p.pin)]
        script += [f"set_input_transition {p.slew:.6g} [get_ports i_{u}]", f"set_load {p.load:.6g} [get_ports o_{u}]",
                   f'puts "@@probe {n}"', f"pc_dcalc {u}/{p.related} {u}/{p.pin} 7"]
    log = run_sta("\n".join(script) + "\n", workdir, tag)
    blocks = log.split("@@probe ")[1:]
    if len(blocks) != len(probes):
        raise ToolError(f"OpenSTA reported {len(blocks)} of {len(probes)} probes ({workdir / tag}.log)")
    out = {}
    for p, block in zip(probes, blocks):
        arcs = [a for a in parse_dcalc(block) if a.from_edge == p.input_edge and a.to_edge == p.output_edge]
        side = dict(p.side)
        want = parse_when(p.when)
        pick = [a for a in arcs if (not a.cond and not want) or (a.cond and want and same_condition(a.cond, want))]
        what = f"{p.cell} {p.related}->{p.pin} {p.input_edge}/{p.output_edge} side {side} at ({p.slew:g}, {p.load:g})"
        if len(pick) != 1:
            raise ToolError(f"OpenSTA: no single Liberty arc for {what} (found {len(pick)})")
        a = pick[0]
        if abs(a.slew_in - p.slew) > 1e-5 * max(p.slew, 1e-3) + 5e-7 or abs(a.load - p.load) > 1e-5 * p.load + 5e-7:
            raise ToolError(f"OpenSTA used input slew {a.slew_in:g} and load {a.load:g} for {what}")
        out[p] = (a.delay, a.slew)
    return out


def _run(job):
    return run_job(job)


def spice_values(kit: Kit, header: Header, corner: Corner, probes: list[Probe], workdir: Path, jobs: int = 2,
                 opts: SimOptions | None = None, chunk: int = 40) -> dict[Probe, tuple[float, float]]:
    """Direct ngspice (delay, slew) for every probe, in library units: each transition
    of the probe's arc simulated at the probe's point, the maximum over them taken
    for delay and for slew (as the Liberty writer builds an arc over several states)."""
    opts = opts or SimOptions()
    plans = {c: plan_cell(kit, header, c, corner, opts, Path(workdir)) for c in sorted({p.cell for p in probes})}
    by_tr: dict[tuple[str, str], list[tuple[float, float]]] = {}
    for p in probes:
        for key in p.keys:
            pts = by_tr.setdefault((p.cell, key), [])
            if (p.slew, p.load) not in pts:
                pts.append((p.slew, p.load))
    work = []
    for (cell, key), pts in by_tr.items():
        tr = next(t for t in plans[cell].arcs.transitions if t.key == key)
        for k in range(0, len(pts), chunk):
            part = pts[k:k + chunk]
            work.append(((cell, key), part, TransitionJob(plans[cell].ctx, tr, tuple(part), 100 + k // chunk)))
    ts = header.units.time_s
    value: dict[tuple, tuple[float, float]] = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for (ck, part, _), res in zip(work, pool.map(_run, [w[2] for w in work])):
            for pt, q in zip(part, res.points):
                value[(ck, pt)] = (q["delay"] / ts, q["slew"] / ts)
    out = {}
    for p in probes:
        vals = [value[((p.cell, key), (p.slew, p.load))] for key in p.keys]
        out[p] = (max(v[0] for v in vals), max(v[1] for v in vals))
    return out


def save(results: list[ProbeResult], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([{"probe": asdict(r.probe), "spice": [r.spice_delay, r.spice_slew]} for r in results]))


def load(path: Path) -> list[ProbeResult]:
    out = []
    for d in json.loads(Path(path).read_text()):
        p = d["probe"]
        p["side"] = tuple(tuple(x) for x in p["side"])
        p["keys"] = tuple(p["keys"])
        out.append(ProbeResult(Probe(**p), *d["spice"]))
    return out


_INDEX = re.compile(r"index_([12]) \(\"([^\"]*)\"\)")


_CELL = re.compile(r"^\s*cell \((\S+)\) \{", re.M)


def grid_values(lib: Path) -> dict[str, tuple[set[float], set[float]]]:
    """{cell: (every index_1 value, every index_2 value)} over the cell's tables in a Liberty file."""
    text = Path(lib).read_text()
    starts = [(m.start(), m.group(1)) for m in _CELL.finditer(text)] + [(len(text), "")]
    out = {}
    for (a, cell), (b, _) in zip(starts, starts[1:]):
        idx: dict[str, set[float]] = {"1": set(), "2": set()}
        for m in _INDEX.finditer(text, a, b):
            idx[m.group(1)].update(float(x) for x in m.group(2).split(","))
        out[cell] = (idx["1"], idx["2"])
    return out


def evaluate(lib: Path, spice: list[ProbeResult], cell_inputs: dict[str, list[str]], workdir: Path,
             tag: str) -> list[ProbeResult]:
    """The probes with OpenSTA's values from ``lib`` filled in (none may sit on an index value of ``lib``)."""
    grids = grid_values(lib)
    on = [r.probe for r in spice if r.probe.slew in grids[r.probe.cell][0] or r.probe.load in grids[r.probe.cell][1]]
    if on:
        raise ToolError(f"{len(on)} probe(s) lie on an index value of {lib}, e.g. {on[0].cell} at "
                        f"({on[0].slew:g}, {on[0].load:g}); use another seed")
    sta = sta_values(lib, [r.probe for r in spice], cell_inputs, workdir, tag)
    return [ProbeResult(r.probe, r.spice_delay, r.spice_slew, *sta[r.probe]) for r in spice]


@dataclass
class Summary:
    n: int
    worst_delay: float
    worst_slew: float
    worst_delay_probe: Probe
    worst_slew_probe: Probe

    @property
    def worst(self) -> float:
        return max(self.worst_delay, self.worst_slew)


def summarise(results: list[ProbeResult]) -> Summary:
    d = max(results, key=lambda r: abs(r.e_delay))
    s = max(results, key=lambda r: abs(r.e_slew))
    return Summary(len(results), abs(d.e_delay), abs(s.e_slew), d.probe, s.probe)


def by_interval(results: list[ProbeResult], axis: str) -> dict[int, tuple[float, float, int]]:
    """{interval: (worst |delay error|, worst |slew error|, points)} along 'slew' or 'load'."""
    out: dict[int, list] = {}
    for r in results:
        k = r.probe.si if axis == "slew" else r.probe.li
        w = out.setdefault(k, [0.0, 0.0, 0])
        w[0] = max(w[0], abs(r.e_delay))
        w[1] = max(w[1], abs(r.e_slew))
        w[2] += 1
    return {k: tuple(v) for k, v in sorted(out.items())}
