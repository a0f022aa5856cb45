"""python -m peakcurrent.timing {study,offgrid,paths,report,all}

* ``study``   dense characterisation, every candidate refinement rule scored by
              OpenSTA-vs-ngspice error at seeded off-grid probes -> build/timing/study.json
* ``offgrid`` the kit grid and the committed refined grid (config_files/grid_refined.toml),
              each characterised afresh, against direct ngspice at fresh probes
              -> build/timing/offgrid.json
* ``paths``   the timed paths with both libraries vs one ngspice transient each,
              SPEF read and SDF write/read-back -> build/timing/paths.json
* ``random``  seeded random paths with fan-out gates and lumped loads, with the library
              characterised with each input waveform (the ideal ramp and the run's own),
              vs one ngspice transient each -> build/timing/random.json
* ``report``  reports/timing.md from those four files
* ``all``     the five in order
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import asdict, replace
from importlib import resources
from pathlib import Path

from ..characterize.run import NINE_CELLS, plan_cell
from ..config import load_config
from ..cliargs import Parser, jobs_count
from ..errors import run_guarded
from ..kit.header import read_header
from ..kit.paths import find_kit
from ..liberty.check import assert_library_ok
from ..tools.sta import read_liberty_clean
from ..tools.yosys import map_design
from . import library, offgrid, random_paths, random_study, refine
from .deck import run_path
from .paths import PATHS, compare
from .rc import WireRC
from .report import write_report

REFINED = "grid_refined.toml"


def refined_config_path() -> Path:
    return Path(str(resources.files("peakcurrent.config_files").joinpath(REFINED)))


class Ctx:
    def __init__(self, args):
        self.args = args
        self.kit = find_kit(args.pdk_root) if args.pdk_root else find_kit()
        self.build = Path(args.build)
        self.header = read_header(self.kit.liberty("typ"), self.kit.lef, self.build / "cache")
        self.cfg = load_config(args.config or refined_config_path())
        self.corner = self.cfg.corner
        self.opts = self.cfg.sim
        self.cells = list(self.cfg.cells)
        self.out = self.build / "timing"
        self.inputs = {c: [p for p, i in self.header.cell(c).pins.items() if i.direction == "input"] for c in NINE_CELLS}

    def lib(self, name: str, refine_=None) -> Path:
        t = time.time()
        res = library.characterise(self.kit, self.header, self.cells, self.corner, refine_, self.out / name,
                                   jobs=self.args.jobs, opts=self.opts, progress=True)
        lib = library.write(res, self.header, self.corner.library_name, self.out / name / "lib")
        self.points = getattr(self, "points", {})
        self.points[name] = sum(library.points(cr) for cr in res.values())
        print(f"{name}: {self.points[name]} points ({time.time() - t:.0f} s) -> {lib}", file=sys.stderr)
        return lib

    def probes(self, seed: int, per_cell: int) -> list[offgrid.ProbeResult]:
        f = self.out / "probes" / f"direct_seed{seed}_n{per_cell}.json"
        if f.exists():
            return offgrid.load(f)
        probes = []
        for cell in self.cells:
            plan = plan_cell(self.kit, self.header, cell, self.corner, self.opts, self.out / "probes" / "work")
            for arc, edge in offgrid.study_arcs(plan):
                probes += offgrid.sample(plan, self.header, arc, edge, per_cell, seed)
        t = time.time()
        sp = offgrid.spice_values(self.kit, self.header, self.corner, probes, self.out / "probes" / "work",
                                  jobs=self.args.jobs, opts=self.opts)
        print(f"direct ngspice at {len(probes)} probes ({time.time() - t:.0f} s)", file=sys.stderr)
        res = [offgrid.ProbeResult(p, *sp[p]) for p in probes]
        offgrid.save(res, f)
        return res


def _dump(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))


def cmd_study(ctx: Ctx) -> None:
    probes = None
    rounds = []
    for name, dense_rule, candidates, folder in refine.ROUNDS:
        t = time.time()
        dense = library.characterise(ctx.kit, ctx.header, ctx.cells, ctx.corner, dense_rule, ctx.out / folder,
                                     jobs=ctx.args.jobs, opts=ctx.opts, progress=True)
        print(f"dense run for round '{name}' ready ({time.time() - t:.0f} s)", file=sys.stderr)
        probes = probes or ctx.probes(ctx.args.study_seed, ctx.args.per_cell)
        rows = []
        for k, cand in enumerate(candidates):
            s = refine.score(dense, ctx.header, ctx.corner.library_name, cand, probes, ctx.inputs,
                             ctx.out / "study" / folder, f"cand{k}")
            print(f"{s.rule:<90} {s.points:6d} pts  delay {s.worst_delay * 100:5.1f} %  slew {s.worst_slew * 100:5.1f} %",
                  file=sys.stderr)
            rows.append(asdict(s))
        rounds.append({"name": name, "dense": refine.rule_text(dense_rule), "candidates": rows})
    _dump(ctx.out / "study.json", {"seed": ctx.args.study_seed, "per_cell": ctx.args.per_cell, "probes": len(probes),
                                   "rounds": rounds})


def cmd_offgrid(ctx: Ctx) -> None:
    libs = {"kit": ctx.lib("kit", None), "refined": ctx.lib("refined", ctx.cfg.refine)}
    probes = ctx.probes(ctx.args.seed, ctx.args.per_cell)
    out = {"seed": ctx.args.seed, "per_cell": ctx.args.per_cell, "probes": len(probes),
           "rule": refine.rule_text(ctx.cfg.refine), "refine": library.describe(ctx.cfg.refine), "libs": {}}
    for name, lib in libs.items():  # both libraries pass the project's own check (structure, OpenSTA, Yosys)
        assert_library_ok(lib)
        read_liberty_clean(lib, ctx.out / "check" / name)
        map_design(lib, ctx.out / "check" / name / "yosys")
        res = offgrid.evaluate(lib, probes, ctx.inputs, ctx.out / "offgrid" / name, "offgrid")
        s = offgrid.summarise(res)
        per_cell = {}
        for c in ctx.cells:
            rr = [r for r in res if r.probe.cell == c]
            per_cell[c] = (max(abs(r.e_delay) for r in rr), max(abs(r.e_slew) for r in rr), len(rr))
        out["libs"][name] = {"lib": str(lib), "points": ctx.points[name], "checked": True, "worst_delay": s.worst_delay,
                             "worst_slew": s.worst_slew, "worst_delay_probe": asdict(s.worst_delay_probe),
                             "worst_slew_probe": asdict(s.worst_slew_probe),
                             "by_load": offgrid.by_interval(res, "load"), "by_slew": offgrid.by_interval(res, "slew"),
                             "per_cell": per_cell}
        print(f"{name}: worst delay {s.worst_delay * 100:.2f} %, slew {s.worst_slew * 100:.2f} % over {s.n} probes",
              file=sys.stderr)
    _dump(ctx.out / "offgrid.json", out)


# (label, library, wire override, OpenSTA delay calculator); the first two are the
# comparison proper, the others isolate where the remaining end-slew error comes from
NEAR_LUMPED = WireRC((1.0, 1.0), (2.0, 4.0, 2.0))


def buf8_resistance(ctx: Ctx) -> str:
    """buf_8's output resistance range from its refined slew tables: d slew / d load / ln 4,
    over the load intervals, at the index slew nearest 0.1 ns."""
    import math

    import numpy as np

    cr = library.characterise(ctx.kit, ctx.header, ["sg13g2_buf_8"], ctx.corner, ctx.cfg.refine, ctx.out / "refined",
                              jobs=ctx.args.jobs, opts=ctx.opts)["sg13g2_buf_8"]
    rs = []
    for r in cr.transitions.values():
        i = int(np.argmin([abs(x - 0.1) for x in r.slews]))
        s, c = r.array("slew")[i], np.asarray(r.loads) * ctx.header.units.capacitance_f
        rs += list(np.diff(s) / np.diff(c) / math.log(4))
    return f"{min(rs):.0f}-{max(rs):.0f}"


def cmd_paths(ctx: Ctx) -> None:
    libs = {"kit": ctx.lib("kit", None), "refined": ctx.lib("refined", ctx.cfg.refine)}
    variants = [("kit", "kit", None, None), ("refined", "refined", None, None),
                ("refined, wire R 2 x 1 ohm", "refined", NEAR_LUMPED, None),
                ("refined, OpenSTA arnoldi", "refined", None, "arnoldi")]
    dense_dir = ctx.out / refine.ROUNDS[-1][3]
    if (dense_dir / "results").exists():  # the study's densest grid, if the study has been run
        dense = library.characterise(ctx.kit, ctx.header, ctx.cells, ctx.corner, refine.ROUNDS[-1][1], dense_dir,
                                     jobs=ctx.args.jobs, opts=ctx.opts)
        libs["dense"] = library.write(dense, ctx.header, ctx.corner.library_name, dense_dir / "lib")
        variants.append(("dense (study) grid", "dense", None, None))
    out = {"rc": PATHS[0].rc.describe(), "near_lumped": NEAR_LUMPED.describe(), "paths": [],
           "buf8_r": buf8_resistance(ctx)}
    for p in PATHS:
        entry = {"name": p.name, "describe": p.describe(), "slew": p.slew, "load": p.load, "libs": {}}
        for label, lib, rc, calc in variants:
            t = time.time()
            path = replace(p, rc=rc) if rc else p
            work = ctx.out / "paths" / label.replace(", ", "_").replace(" ", "_") / p.name
            r = compare(ctx.kit, ctx.header, ctx.corner, libs[lib], path, work, ctx.opts, delay_calc=calc)
            entry["libs"][label] = {"worst_end": r.worst_end, "worst_pin_arrival": r.worst_pin_arrival,
                                    "worst_pin_slew": r.worst_pin_slew, "sdf_ok": r.sdf_ok,
                                    "rows": [asdict(x) | {"e_arrival": x.e_arrival, "e_slew": x.e_slew} for x in r.rows]}
            print(f"{p.name} with {label}: worst end error {r.worst_end * 100:.2f} % ({time.time() - t:.1f} s)",
                  file=sys.stderr)
        # the transient itself: a 4 x finer step and a 10 x tighter reltol move the ends by
        fine = run_path(ctx.kit, ctx.corner, ctx.header, p, ctx.out / "paths" / "fine" / p.name,
                        ctx.opts.with_(step_points=4 * ctx.opts.step_points, reltol=ctx.opts.reltol / 10))
        base = run_path(ctx.kit, ctx.corner, ctx.header, p, ctx.out / "paths" / "base" / p.name, ctx.opts)
        entry["transient_check"] = max(max(abs(f.arrival - b.arrival) / b.arrival, abs(f.slew - b.slew) / b.slew)
                                       for f, b in zip(fine, base) if f.pin == "y")
        out["paths"].append(entry)
    _dump(ctx.out / "paths.json", out)


def cmd_random(ctx: Ctx) -> None:
    a = ctx.args
    paths = random_paths.generate(ctx.header, list(NINE_CELLS), a.random_seed, a.random_count)
    cells = [c for c in NINE_CELLS if any(c in p.all_cells for p in paths)]
    adopted = a.adopted or ctx.opts.input_waveform
    waveforms = a.waveforms.split(",") if a.waveforms else list(dict.fromkeys(["ideal", adopted]))
    out = {"seed": a.random_seed, "count": a.random_count, "cells": cells, "rc": paths[0].rc.describe(),
           "branch": paths[0].branch.describe(), "step": random_study.STEP, "adopted": adopted,
           "rule": refine.rule_text(ctx.cfg.refine), "waveforms": {}}
    for wf in waveforms:
        t = time.time()
        opts = ctx.opts.with_(input_waveform=wf)
        folder = ctx.out / "random" / wf
        res = library.characterise(ctx.kit, ctx.header, cells, ctx.corner, ctx.cfg.refine, folder, jobs=a.jobs,
                                   opts=opts, progress=True)
        lib = library.write(res, ctx.header, ctx.corner.library_name, folder / "lib")
        print(f"random paths: library with the '{wf}' waveform ready ({time.time() - t:.0f} s)", file=sys.stderr)
        drive = random_study.Drive(wf, ctx.corner, str(ctx.kit.root))
        t = time.time()
        rows = random_study.run(ctx.kit, ctx.header, ctx.corner, lib, paths, folder / "paths", opts, drive, jobs=a.jobs)
        s = random_study.summary(rows)
        print(f"random paths, '{wf}': {s['n']} path-edges, worst end arrival {s['arrival']['worst'] * 100:.2f} %, "
              f"end slew {s['slew']['worst'] * 100:.2f} % ({time.time() - t:.0f} s)", file=sys.stderr)
        entry = {"lib": str(lib), "paths": rows, "summary": s}
        if wf == adopted:
            bare = [random_paths.without_fanout(p) for p in paths]
            nf = random_study.run(ctx.kit, ctx.header, ctx.corner, lib, bare, folder / "no_fanout", opts, drive,
                                  jobs=a.jobs)
            entry["no_fanout"] = {"paths": nf, "summary": random_study.summary(nf)}
            entry["converged"] = random_study.converge(ctx.kit, ctx.header, ctx.corner, paths[:a.converge_paths],
                                                       folder / "converge", opts, drive, jobs=a.jobs)
            entry["converge_paths"] = a.converge_paths
        out["waveforms"][wf] = entry
    _dump(ctx.out / "random.json", out)


def cmd_report(ctx: Ctx) -> None:
    notes = []
    if ctx.args.test_seconds:
        notes = [f"CI: `tests/test_timing.py` and `tests/test_timing_ngspice.py` (the nine cells of path_a and path_b "
                 f"characterised afresh on the refined grid restricted to the kit's first four slews and loads, path_a "
                 f"and path_b vs ngspice, SPEF "
                 f"and SDF read-back, 72 off-grid probes) took {ctx.args.test_seconds:.0f} s on 2 cores "
                 f"(`taskset -c 0,1 python3 -m pytest -q tests/test_timing*.py`).", ""]
    path = write_report(ctx.out, Path(ctx.args.reports) / "timing.md", notes)
    print(f"wrote {path}", file=sys.stderr)


def main(argv: list[str] | None = None) -> int:
    ap = Parser(prog="python -m peakcurrent.timing", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=("study", "offgrid", "paths", "random", "report", "all"))
    ap.add_argument("--build", default="build")
    ap.add_argument("--pdk-root", default=None)
    ap.add_argument("--config", default=None, help=f"run configuration with the refined grid (default: {REFINED})")
    ap.add_argument("--jobs", "-j", type=jobs_count, default=2, help="parallel ngspice processes (default 2)")
    ap.add_argument("--seed", type=int, default=2, help="probe seed of the off-grid check (default 2)")
    ap.add_argument("--study-seed", type=int, default=1, help="probe seed of the rule study (default 1)")
    ap.add_argument("--per-cell", type=int, default=1, help="probes per (slew, load) grid cell and arc (default 1)")
    ap.add_argument("--random-seed", type=int, default=1, help="seed of the random paths (default 1)")
    ap.add_argument("--random-count", type=int, default=12, help="number of random paths (default 12: 24 path-edges)")
    ap.add_argument("--waveforms", default=None,
                    help="input waveforms to characterise with, comma-separated (default: ideal and the run's own)")
    ap.add_argument("--adopted", default=None,
                    help="the input waveform adopted for the library (default: the run configuration's)")
    ap.add_argument("--converge-paths", type=int, default=2,
                    help="random paths rerun 4 x finer to show the transients are converged (default 2)")
    ap.add_argument("--reports", default="reports")
    ap.add_argument("--test-seconds", type=float, default=None,
                    help="report: the measured run time of the timing tests on 2 cores, to quote")
    def run() -> int:
        args = ap.parse_args(argv)
        ctx = Ctx(args)
        steps = {"study": [cmd_study], "offgrid": [cmd_offgrid], "paths": [cmd_paths], "random": [cmd_random],
                 "report": [cmd_report],
                 "all": [cmd_study, cmd_offgrid, cmd_paths, cmd_random, cmd_report]}[args.command]
        for step in steps:
            step(ctx)
        return 0

    return run_guarded(run)


if __name__ == "__main__":
    sys.exit(main())
