"""The maximum-time-step rule against a much finer reference.

The decks cap ngspice's step at min(input ramp, output 20-80 % time) / step_points
(default 40).  This runs chosen transitions over the full 7x7 grid with the default
and with a reference ten times finer (step_points 400, reltol 1e-4) and prints the
worst relative difference per quantity.

    python3 benchmarks/step_rule.py [--jobs N]
"""
from __future__ import annotations

import argparse
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from peakcurrent.characterize.config import SimOptions
from peakcurrent.characterize.jobs import TransitionJob, run_job, transition_points
from peakcurrent.characterize.run import plan_cell
from peakcurrent.kit.corners import get_corner
from peakcurrent.kit.header import read_header
from peakcurrent.kit.paths import find_kit

QUANTITIES = ("delay", "slew", "e_supply", "idd_peak", "idd_rms", "iout_peak", "iout_rms")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--cells", nargs="+", default=["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_buf_8"])
    ap.add_argument("--step-points", type=float, default=SimOptions().step_points)
    ap.add_argument("--method", default=SimOptions().method)
    args = ap.parse_args(argv)
    kit = find_kit()
    header = read_header(kit.liberty("typ"), kit.lef, Path("build/cache"))
    default = SimOptions(step_points=args.step_points, method=args.method)
    fine = SimOptions(step_points=400.0, reltol=1e-4, min_step=0.01e-12)
    jobs = []
    for cell in args.cells:
        for opts, tag in ((default, "default"), (fine, "fine")):
            plan = plan_cell(kit, header, cell, get_corner("tt"), opts, Path("build/bench_step") / tag)
            for tr in plan.arcs.transitions[:2]:
                jobs.append((cell, tag, tr.key, TransitionJob(plan.ctx, tr, tuple(transition_points(tr, plan.grid)))))
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run_job, [j[-1] for j in jobs]))
    by = {(c, t, k): r.points for (c, t, k, _), r in zip(jobs, results)}
    worst = {q: (0.0, "") for q in QUANTITIES}
    for (c, t, k), pts in by.items():
        if t != "default":
            continue
        ref = by[(c, "fine", k)]
        for q in QUANTITIES:
            a = np.array([p[q] for p in pts])
            b = np.array([p[q] for p in ref])
            # relative to the value, floored at 5 % of the transition's largest value
            # (a 1 uA supply spike on a falling edge is not held to 1 %)
            scale = np.maximum(np.abs(b), 0.05 * np.max(np.abs(b)))
            e = np.max(np.abs(a - b) / scale)
            if e > worst[q][0]:
                worst[q] = (e, f"{c} {k}")
    print(f"step rule: fastest edge / {args.step_points:g}, method {args.method}; reference: / 400 at reltol 1e-4, trap; "
          "error relative to max(|ref|, 5 % of the transition's largest value)")
    for q, (e, where) in worst.items():
        print(f"  {q:<10} worst {100 * e:6.2f} %   ({where})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
