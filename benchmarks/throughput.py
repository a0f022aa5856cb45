"""Throughput of the characterisation: one ngspice process per point vs the
project's way (one process per transition looping over its points in a .control
block), side by side on the same points and the same number of workers.

    python3 benchmarks/throughput.py [--jobs N] [--cells ...]
"""
from __future__ import annotations

import argparse
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peakcurrent.characterize.config import SimOptions
from peakcurrent.characterize.jobs import TransitionJob, run_job, transition_points
from peakcurrent.characterize.run import plan_cell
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
    chunked, single = [], []
    for cell in args.cells:
        plan = plan_cell(kit, header, cell, get_corner("tt"), SimOptions(), work / "chunked")
        plan1 = plan_cell(kit, header, cell, get_corner("tt"), SimOptions(), work / "single")
        for tr in plan.arcs.transitions:
            pts = tuple(transition_points(tr, plan.grid))
            chunked.append(TransitionJob(plan.ctx, tr, pts, 0))
            single += [TransitionJob(plan1.ctx, tr, (p,), k) for k, p in enumerate(pts)]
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
    print(f"ratio (project / per point): {a / b:.2f}x faster")
    # same numbers either way
    flat_s = [p for r in out["one process per point"][1] for p in r.points]
    flat_c = [p for r in out["one process per transition (project)"][1] for p in r.points]
    worst = max(abs(x[q] - y[q]) / max(abs(y[q]), 1e-30) for x, y in zip(flat_s, flat_c) for q in ("delay", "slew"))
    print(f"largest relative difference in delay/slew between the two ways: {worst:.2e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
