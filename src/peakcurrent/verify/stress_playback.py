"""Play the per-arc current statistics back in ngspice.

The stress CSV (report/stress.py) is a model that neither OpenSTA nor Yosys reads,
so it is checked the way the Liberty tables are: rows are read back from the file,
the arc is re-run in ngspice at the row's slew and load on the kit's transistor
netlist, and every average/RMS/peak current must agree within the bench's
tolerances, else a finding names the cell, the arc, the quantity and the point.
"""
from __future__ import annotations

import csv
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..bench.compare import Tolerance
from ..characterize.config import SimOptions
from ..characterize.jobs import TransitionJob, run_job
from ..characterize.run import default_jobs, plan_cell
from ..kit.corners import Corner
from ..kit.header import Header
from ..kit.paths import Kit
from ..report.stress import STRESS
from .playback import Finding


def read_rows(path: Path) -> list[dict]:
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def _corner_rows(rows: list[dict]) -> list[dict]:
    """Per transition, the rows at the smallest and largest slew and load."""
    by = defaultdict(list)
    for r in rows:
        by[(r["related_pin"], r["input_edge"], r["side"], r["kind"])].append(r)
    out = []
    for rs in by.values():
        s = sorted({float(r["slew_ns"]) for r in rs})
        c = sorted({float(r["load_pf"]) for r in rs})
        out += [r for r in rs if float(r["slew_ns"]) in (s[0], s[-1]) and float(r["load_pf"]) in (c[0], c[-1])]
    return out


def check_stress_csv(kit: Kit, header: Header, csv_path: Path, corner: Corner, tols: dict[str, Tolerance],
                     workdir: Path, opts: SimOptions | None = None, jobs: int | None = None) -> list[Finding]:
    rows = _corner_rows(read_rows(csv_path))
    if not rows:
        return [Finding(str(csv_path), "-", "rows", "-", "none", "-", float("inf"))]
    cell = rows[0]["cell"]
    plan = plan_cell(kit, header, cell, corner, opts or SimOptions(), Path(workdir))
    trs = {(t.related_pin, t.input_edge, " ".join(f"{p}={v}" for p, v in t.side), t.kind): t
           for t in plan.arcs.transitions}
    want = defaultdict(list)
    for r in rows:
        tr = trs.get((r["related_pin"], r["input_edge"], r["side"], r["kind"]))
        if tr is None:
            return [Finding(cell, f"{r['related_pin']} {r['input_edge']} [{r['side']}]", "arc", "-", "in file",
                            "not an arc of the cell", float("inf"))]
        want[tr.key].append((tr, r))
    batch = [TransitionJob(plan.ctx, v[0][0], tuple((float(r["slew_ns"]), float(r["load_pf"])) for _, r in v), k)
             for k, v in enumerate(want.values())]
    findings = []
    with ProcessPoolExecutor(max_workers=jobs or default_jobs()) as pool:
        for job, res in zip(batch, pool.map(run_job, batch)):
            for (tr, r), q in zip(want[job.transition.key], res.points):
                for name in STRESS:
                    stored, fresh = float(r[f"{name}_A"]), q[name]
                    excess = abs(stored - fresh) / tols[name].limit(fresh)
                    if excess > 1.0:
                        findings.append(Finding(cell, tr.describe(), name, f"slew {r['slew_ns']} load {r['load_pf']}",
                                                f"{stored:.4g} A", f"{fresh:.4g} A", excess))
    return findings
