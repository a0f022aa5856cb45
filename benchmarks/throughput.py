"""Throughput of the characterisation: one ngspice process per point vs the
project's way (one process per chunk of a transition's points, looping over them in
a .control block), side by side on the same points and the same number of workers.

    python3 benchmarks/throughput.py [--jobs N] [--cells ...]
"""
from __future__ import annotations

import argparse
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peakcurrent.characterize.config import SimOptions
from peakcurrent.characterize.jobs import TransitionJob, cell_jobs, run_job, transition_points
from peakcurrent.characterize.run import chunk_size, plan_cell
from peakcurrent.kit.corners import get_corner
from peakcurrent.kit.header import read_header
from peakcurrent.kit.paths import find_kit


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--cells", nargs="+", default=["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1"])
    args = ap.parse_args(argv)
    kit = find_kit()
    header = read_header(kit.liberty("typ"), kit.lef, Path("build/cache"))
    work = Path("build/bench_throughput")
    plans = [plan_cell(kit, header, c, get_corner("tt"), SimOptions(), work / "chunked") for c in args.cells]
    chunk = chunk_size(plans, args.jobs)
    chunked = [j for p in plans for j in cell_jobs(p.ctx, p.arcs, p.grid, chunk) if isinstance(j, TransitionJob)]
    chunked.sort(key=lambda j: -len(j.points))
    single = []
    for cell in args.cells:
        plan1 = plan_cell(kit, header, cell, get_corner("tt"), SimOptions(), work / "single")
        for tr in plan1.arcs.transitions + plan1.arcs.passive:
            single += [TransitionJob(plan1.ctx, tr, (p,), k) for k, p in enumerate(transition_points(tr, plan1.grid))]
    n = sum(len(j.points) for j in chunked)
    out = {}
    for name, jobs in (("one process per point", single), ("one process per transition (project)", chunked)):
        t0 = time.time()
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run_job, jobs))
        dt = time.time() - t0
        out[name] = (dt, results)
        print(f"{name:<40} {n} points in {dt:6.1f} s = {n / dt:6.1f} points/s ({args.jobs} workers)")
    a, b = out["one process per point"][0], out["one process per transition (project)"][0]
    print(f"ratio (project / per point): {a / b:.2f}x faster ({chunk} points per deck)")
    # same numbers either way
    by_s = {(r.job.transition.key, r.job.points[0]): r.points[0] for r in out["one process per point"][1]}
    by_c = {(r.job.transition.key, p): q for r in out["one process per transition (project)"][1]
            for p, q in zip(r.job.points, r.points)}
    worst = max(abs(by_s[k][q] - by_c[k][q]) / max(abs(by_c[k][q]), 1e-30) for k in by_c for q in by_c[k])
    print(f"largest relative difference in delay/slew between the two ways: {worst:.2e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
