"""The nine cells at every corner: decks, points and wall time of each corner's
``make`` (characterise, limits, Liberty, merge, check), measured fresh, and the
whole kit's decks and points at one corner as planned.

    python3 benchmarks/pvt_runs.py [--corners ...] [--jobs 3]   # runs, then writes the report
    python3 benchmarks/pvt_runs.py --corners sf --grid kit --no-limits  # the kit's 7x7 grids, no limits step
    python3 benchmarks/pvt_runs.py --report-only                # the report from build/pvt_runs.json

Each corner's build/work, results, limits and lib folders are removed first so that
no finished deck is reused (the measurement is of a fresh run); the timings go to
build/pvt_runs.json as each corner finishes, and reports/pvt_runs.md is written from
that file.  The whole kit is not run here: its decks and points are counted from the
same plans ``characterize --cells`` makes, and its time is shown as those points
times the measured CPU time per point of the nine-cell runs (an estimate, named so).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from peakcurrent.characterize.jobs import LeakageJob, PinCapJob, TransitionJob, cell_jobs, transition_points
from peakcurrent.characterize.results import CellResult, atomic_write
from peakcurrent.characterize.run import NINE_CELLS, chunk_size, plan_cell
from peakcurrent.cli import _grid_header
from peakcurrent.config import load_config
from peakcurrent.kit.catalogue import catalogue
from peakcurrent.kit.corners import get_corner
from peakcurrent.kit.header import read_header
from peakcurrent.kit.paths import find_kit
from peakcurrent.report.text import md_table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "src" / "peakcurrent" / "config_files" / "grid_refined.toml"
CORNERS = ["typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C",
           "fast_1p65V_m40C", "sf", "fs"]
BUILD = ROOT / "build"
DATA = BUILD / "pvt_runs.json"
REPORT = ROOT / "reports" / "pvt_runs.md"


def plan_counts(kit, header, corner_name: str, cells: list[str], workers: int, config: Path | None = CONFIG) -> dict:
    """Decks (ngspice processes) and points one characterisation of ``cells`` runs."""
    cfg = load_config(config, [{"corner": {"name": corner_name}}, {"cells": {"list": cells}}])
    grids = _grid_header(kit, header, cfg.corner, BUILD)
    plans = [plan_cell(kit, header, c, cfg.corner, cfg.sim, BUILD / "pvt_runs_plan", refine=cfg.refine,
                       grid_header=grids) for c in cells]
    chunk = chunk_size(plans, workers)
    decks = points = leak = 0
    per_cell = {}
    for p in plans:
        d = n = 0
        for j in cell_jobs(p.ctx, p.arcs, p.grid, chunk):
            d += 1
            if isinstance(j, TransitionJob):
                n += len(j.points)
            elif isinstance(j, (LeakageJob, PinCapJob)):
                leak += 1
        per_cell[p.ctx.cell] = {"decks": d, "points": n}
        decks, points = decks + d, points + n
    return {"decks": decks, "points": points, "static_decks": leak, "chunk": chunk, "per_cell": per_cell}


def steps(name: str, jobs: int, config: Path | None, limits: bool) -> list[list[str]]:
    """The commands of ``make CORNER=<name>`` (limits optional), then ``report``."""
    pc = ["python3", "-m", "peakcurrent.cli"]
    cfg = ["--build", str(BUILD)] + (["--config", str(config)] if config else [])
    lib = BUILD / "lib" / name / f"{get_corner(name).library_name}.lib"
    return ([pc + ["characterize", "--corner", name, *cfg, "--jobs", str(jobs)]]
            + ([pc + ["limits", "derive", "--corner", name, *cfg, "--jobs", str(jobs)]] if limits else [])
            + [pc + ["liberty", "--corner", name, *cfg], pc + ["merge", "--corner", name, *cfg],
               pc + ["check", "--build", str(BUILD), "--yosys", str(lib)], pc + ["report", "--corner", name, *cfg]])


def run_corner(name: str, jobs: int, log_dir: Path, config: Path | None = CONFIG, limits: bool = True) -> dict:
    corner = get_corner(name)
    for sub in ("work", "results", "limits", "lib"):
        shutil.rmtree(BUILD / sub / name, ignore_errors=True)
    log = log_dir / f"{name}.log"
    t0 = time.time()
    cpu0 = os.times()
    rc = 0
    with log.open("w") as f:
        for cmd in steps(name, jobs, config, limits):
            f.write(" ".join(cmd) + "\n")
            f.flush()
            rc = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
            if rc:
                break
    wall = time.time() - t0
    cpu1 = os.times()
    characterise_s, decks_run = characterise_figures(log.read_text())
    return {"corner": name, "mos": corner.mos, "res": corner.res, "temperature": corner.temperature,
            "vdd": corner.vdd, "reference": corner.reference, "jobs": jobs, "status": rc, "wall_s": round(wall, 1),
            "characterise_s": characterise_s, "decks_run": decks_run,
            "cpu_s": round((cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system), 1),
            "load_average": os.getloadavg()[0], "cores": os.cpu_count(),
            "grid": "refined" if config else "kit", "limits": limits}


def characterise_figures(text: str) -> tuple[float | None, int | None]:
    """(seconds, decks run) from the characterise command's closing line in a corner's log."""
    m = re.search(r"characterised \d+ cell\(s\) at \S+ (?:from .*? )?in (\d+) s \((\d+) deck", text)
    return (float(m.group(1)), int(m.group(2))) if m else (None, None)


def points_in_results(name: str) -> int:
    n = 0
    for p in sorted((BUILD / "results" / name).glob("*.json")):
        cr = CellResult.load(p)
        for tr in list(cr.transitions.values()) + list(cr.passive.values()):
            n += len(tr.slews) * len(tr.loads)
    return n


def write_report(data: dict) -> Path:
    runs = [data["runs"][c] for c in CORNERS if c in data["runs"]]
    rows = [[r["corner"], f"{r['mos']}/{r['res']}", f"{r['temperature']:g} C", f"{r['vdd']:g} V",
             r["reference"] or "no kit reference", r.get("grid", "refined"),
             "yes" if r.get("limits", True) else "no", r["decks_run"], r["points"], r["jobs"],
             f"{r['characterise_s']:.0f} s" if r["characterise_s"] is not None else "-", f"{r['wall_s']:.0f} s",
             f"{r['cpu_s'] / r['points'] * 1e3:.0f} ms" if r["points"] else "-", "ok" if r["status"] == 0 else f"exit {r['status']}"]
            for r in runs]
    lines = ["# The nine cells at every corner: decks, points, wall time", "",
             "Each corner's `make CORNER=<corner> JOBS=<jobs>` (characterise, max_capacitance and em tables where "
             "the limits column says so, Liberty, merge, check with OpenSTA and Yosys; then `report`), run fresh "
             "one corner after another on a "
             f"machine of {runs[0]['cores'] if runs else '?'} cores shared with other work. Supply and temperature "
             "are read from each kit library's operating_conditions. Produced by `python3 benchmarks/pvt_runs.py`.", "",
             md_table(["corner", "sections", "temperature", "supply", "compared against", "grid", "limits", "decks",
                       "points", "jobs",
                       "characterise", "whole make", "CPU per point", "status"], rows), "",
             "Grid: `refined` the shipped run configuration (`grid_refined.toml`, every kit point plus "
             "refinement), `kit` the kit's own 7 x 7 grids (`make CONFIG=`); both hold every kit point, so the "
             "accuracy reports compare point for point either way. "
             "Decks: ngspice processes of the characterisation (transition chunks, leakage); points: (slew, load) "
             "points of every timing and passive transition. CPU per point: the CPU time of every process the "
             "corner's make started (ngspice, Python, OpenSTA, Yosys) over its points.", ""]
    wk = data.get("whole_kit")
    measured = (ROOT / "build" / "benchmarks" / "whole_library.json").exists()
    if wk and runs and not measured:
        cpu_pt = sum(r["cpu_s"] for r in runs) / sum(r["points"] for r in runs)
        rows = [[wk["cells"], wk["decks"], wk["points"], f"{cpu_pt * 1e3:.0f} ms",
                 f"{wk['points'] * cpu_pt / 8 / 60:.0f} min", f"{wk['points'] * cpu_pt / 2 / 60:.0f} min"]]
        biggest = sorted(wk["per_cell"].items(), key=lambda kv: -kv[1]["points"])[:5]
        lines += ["## The whole kit at one corner (planned, not run)", "",
                  f"Every cell `peakcurrent cells` characterises, planned at {wk['corner']} on the same grid "
                  f"({wk['chunk']} points per deck): the decks and points are counted from the plans; the times are "
                  "an estimate, the points times the nine-cell runs' mean CPU time per point, spread perfectly over "
                  "8 and 2 cores.", "",
                  md_table(["cells", "decks", "points", "CPU per point (nine cells)", "estimate on 8 cores",
                            "estimate on 2 cores"], rows), "",
                  "Largest cells by points: " + ", ".join(f"{c} {v['points']}" for c, v in biggest) + ".", ""]
    lines += whole_library_section(ROOT / "build" / "benchmarks" / "whole_library.json")
    atomic_write(REPORT, "\n".join(lines))
    return REPORT


def whole_library_section(path: Path) -> list[str]:
    """The whole library's measured runs (benchmarks/whole_library.py), one row per corner and worker count."""
    runs = json.loads(path.read_text())["runs"] if path.exists() else {}
    if not runs:
        return ["## The whole library per corner (measured)", "", "Not run yet (`python3 benchmarks/whole_library.py`).", ""]
    rows = [[r["corner"], r["grid"], r["cells"], r["decks"], r["points"], f"{r['workers']} of {r['cpus']}",
             f"{r['loadavg_start']:.1f}-{r['loadavg_end']:.1f}", f"{r['wall_s'] / 60:.1f} min",
             f"{r['cpu_s'] / 60:.0f} CPU-min", f"{r['cpu_s'] / max(r['points'], 1) * 1e3:.0f} ms",
             f"{r['cpu_s'] / 8 / 60:.0f} min", f"{r['cpu_s'] / 2 / 60:.0f} min",
             ("fresh" if r["fresh"] else "resumed") + ("" if r["status"] == 0 else f", exit {r['status']}")]
            for _, r in sorted(runs.items())]
    return ["## The whole library per corner (measured)", "",
            "`make library CORNER=<corner>` (every characterised cell without state: characterise, max_capacitance "
            "and em tables, Liberty, merge, check with OpenSTA and Yosys), timed by `python3 benchmarks/whole_library.py` "
            "with the CPU time of every process it started. The machine was shared with other work (load average "
            "column): the wall clock stretches with the load, the CPU time does not; the last two columns spread "
            "the measured CPU time perfectly over 8 and 2 cores. Accuracy against each kit library: "
            "`reports/library/accuracy_<corner>.md`.", "",
            md_table(["corner", "grid", "cells", "decks", "points", "workers", "load average", "wall clock", "CPU",
                      "CPU per point", "CPU / 8 cores", "CPU / 2 cores", "run"], rows), ""]


def main(argv=None) -> int:
    global BUILD, DATA
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corners", nargs="+", default=CORNERS)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--whole-kit-corner", default="typ_1p20V_25C")
    ap.add_argument("--grid", choices=("refined", "kit"), default="refined")
    ap.add_argument("--no-limits", action="store_true", help="skip max_capacitance and em tables")
    ap.add_argument("--build", default="build", help="build folder of the runs (default: build)")
    args = ap.parse_args(argv)
    BUILD = (ROOT / args.build).resolve()
    DATA = BUILD / "pvt_runs.json"
    data = json.loads(DATA.read_text()) if DATA.exists() else {"runs": {}}
    kit = find_kit()
    header = read_header(kit.liberty("typ"), kit.lef, BUILD / "cache")
    if not args.report_only:
        log_dir = BUILD / "pvt_runs"
        log_dir.mkdir(parents=True, exist_ok=True)
        for c in args.corners:
            config = CONFIG if args.grid == "refined" else None
            r = run_corner(c, args.jobs, log_dir, config, not args.no_limits)
            r["points"] = points_in_results(c)
            r["planned"] = plan_counts(kit, header, c, list(NINE_CELLS), args.jobs, config)
            data["runs"][c] = r
            atomic_write(DATA, json.dumps(data, indent=1, sort_keys=True))
            print(f"{c}: {r['decks_run']} decks, {r['points']} points, make {r['wall_s']:.0f} s, status {r['status']}",
                  flush=True)
        cells = [c.cell for c in catalogue(header, kit.cell_spice) if c.supported]
        wk = plan_counts(kit, header, args.whole_kit_corner, cells, 8)
        wk.update(cells=len(cells), corner=args.whole_kit_corner)
        data["whole_kit"] = wk
        atomic_write(DATA, json.dumps(data, indent=1, sort_keys=True))
    for name, r in data["runs"].items():  # runs recorded before the closing line's wording was read right
        log = BUILD / "pvt_runs" / f"{name}.log"
        if r.get("characterise_s") is None and log.exists():
            r["characterise_s"], r["decks_run"] = characterise_figures(log.read_text())
    atomic_write(DATA, json.dumps(data, indent=1, sort_keys=True))
    print(f"wrote {write_report(data)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
