"""``python3 -m peakcurrent.sequential report``: reports/accuracy_sequential_<corner>.md;
``python3 -m peakcurrent.sequential arcs``: reports/sequential_arcs.md (``coverage.py``);
``python3 -m peakcurrent.sequential floor``: reports/sequential_floor.md (``floor.py``);
``python3 -m peakcurrent.sequential run``: the characterisation of the configured cells, timed.

Reads the results of a run (``peakcurrent characterize --config ... --build B``), writes
their Liberty (B/lib/<corner>/sequential.lib), plays every written check and clock arc
back in ngspice (``verify.py``) and every internal_power group (``power_playback.py``),
and compares every table with the kit's (``accuracy.py``); the Markdown report states
the criterion and the measurements.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from ..errors import run_guarded


def _pct(x: float) -> str:
    return f"{100 * x:.2f} %"


def _ps(x: float) -> str:
    return f"{x * 1e12:.1f} ps"


def _pt(point: tuple) -> str:
    return "(" + ", ".join(f"{v:g}" for v in point) + ")"


def criterion_note(model, group: str, arc: str, ours: float, point: tuple, plan) -> str:
    """What our criterion asks of the check at this point (the report's gap column)."""
    from .search import LEVEL, PUSHOUT

    pin, edge = arc.split()[0], arc.split()[1]
    if group == "min_pulse_width":
        floor = next((s for s in _check_searches(plan, group, pin, edge) if s.point == point and s.floor), None)
        at_floor = floor is not None and abs(ours - floor.lo) < 0.5e-12
        what = ("the narrowest pulse whose input still swings to within 10% of the rail already passes: the input, "
                "not the cell, bounds it" if at_floor else "the narrowest pulse that still passes")
        if model.kind == "clock_gate" and edge == "rise":
            return f"high clock pulse, gate open: GCLK must reach {1 - LEVEL:.0%} of Vdd and return; {what}"
        if model.kind == "clock_gate":
            return f"low clock pulse: the latch must load the enable so the next rising edge passes within the " \
                   f"{PUSHOUT:.0%} push-out; {what}"
        return f"the pulse must still do its operation within the {PUSHOUT:.0%} push-out; {what}"
    if group.startswith(("setup", "hold", "recovery", "removal", "non_seq")):
        s = next(iter(_check_searches(plan, group, pin, edge)), None)
        if s is None:
            return "-"
        if s.moving:
            return (f"the output must take its new value within {1 + PUSHOUT:.2f} x the relaxed delay and not droop "
                    f"back (a looser push-out gives a smaller value)")
        return (f"the held output must not move {LEVEL:.0%} of Vdd (no glitch; a looser glitch bound gives a smaller "
                f"value)")
    return "-"


def _check_searches(plan, group: str, pin: str, edge: str):
    from .plan import seq_jobs

    for tj in seq_jobs(plan, 1):
        if hasattr(tj, "table") and tj.table[0] == group and tj.table[1] == pin and tj.table[3] == edge:
            return tj.job.searches
    return ()


def _cell_playback(plan, lib: Path, tol: float):
    """(check rows, clock-arc rows, setup/hold windows) of one cell (a pool task)."""
    from .verify import check_playback, edge_playback, window_playback

    return check_playback(plan, lib, tol), edge_playback(plan, lib), window_playback(plan, lib)


def playback_all(plans: dict, lib: Path, tol: float, jobs: int | None) -> dict:
    """{cell: _cell_playback(...)}, the cells spread over ``jobs`` processes."""
    from concurrent.futures import ProcessPoolExecutor

    from ..characterize.run import default_jobs
    from ..spice.run import worker_init

    with ProcessPoolExecutor(max_workers=min(jobs or default_jobs(), len(plans)), initializer=worker_init) as pool:
        futs = {c: pool.submit(_cell_playback, p, lib, tol) for c, p in plans.items()}
        return {c: f.result() for c, f in futs.items()}


SUMMARY = (  # (title, the comparison groups it pools, how it is compared)
    ("clock -> output delay (flop clock, latch enable, clock gate)", ("clock->output delay", "clock->gated clock delay"), "rel"),
    ("clock -> output transition", ("clock->output transition", "clock->gated clock transition"), "rel"),
    ("clear/preset -> output delay", ("clear/preset delay",), "rel"),
    ("latch D -> Q delay (transparent)", ("data->output (transparent) delay",), "rel"),
    ("setup", ("setup_rising", "setup_falling"), "check"),
    ("hold", ("hold_rising", "hold_falling"), "check"),
    ("recovery", ("recovery_rising", "recovery_falling"), "check"),
    ("removal", ("removal_rising", "removal_falling"), "check"),
    ("non_seq setup/hold", ("non_seq_setup_rising", "non_seq_hold_rising"), "check"),
    ("min_pulse_width", ("min_pulse_width",), "check"),
    ("all checks", ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "non_seq_setup_rising",
                    "non_seq_hold_rising", "min_pulse_width"), "check"),
    ("leakage per (inputs, stored state)", ("leakage",), "rel"),
)


def summary_rows(comps: dict) -> list[str]:
    """One row per SUMMARY quantity over every cell: median / p90 / worst."""
    from .accuracy import REL_FLOOR, stats

    out = []
    for title, groups, how in SUMMARY:
        xs = [x for cl in comps.values() for x in cl if x.group in groups]
        if not xs:
            continue
        if how == "rel":
            s = stats(np.concatenate([np.ravel(x.rel) for x in xs]))
            out.append(f"| {title} | {s['n']} | {_pct(s['median'])} | {_pct(s['p90'])} | {_pct(s['worst'])} | |")
            continue
        d = np.concatenate([np.ravel(x.diff) for x in xs])
        k = np.concatenate([np.ravel(x.kit) for x in xs])
        s = stats(d)
        big = np.abs(k) > REL_FLOOR
        rel = stats(d[big] / k[big]) if big.any() else None
        out.append(f"| {title} (ours - kit) | {s['n']} | {_ps(s['median'])} | {_ps(s['p90'])} | {_ps(s['worst'])} | "
                   + (f"{_pct(rel['median'])} / {_pct(rel['p90'])} / {_pct(rel['worst'])} ({rel['n']} pts)" if rel
                      else "-") + " |")
    return out


def power_section(plans: dict, results: dict, lib: Path, jobs: int | None) -> list[str]:
    """The written internal_power against its independent ngspice playback (``power_playback``):
    per cell and output group, and per cell and input pin (its ``when`` groups pooled), the
    median and worst relative error, the worst absolute one and the worst over tolerance."""
    import time

    from ..characterize.run import default_jobs
    from .power_playback import PASSIVE_SETTLE, SETTLE, TOLS, power_playback

    t = time.time()
    played = power_playback({c: plans[c] for c in results}, lib, "corners", jobs=jobs or default_jobs())
    wall = time.time() - t
    out_tol, in_tol = TOLS["internal_power"], TOLS["passive_power"]
    lines = ["", "## internal_power against an independent ngspice run", "",
             f"Every internal_power group of the written file (`sequential/power_playback.py`) at the first, middle "
             f"and last index of each table, against a run of its own deck (`seq_power.sp.j2`): the stored state "
             f"reached by input events from every input at its inactive level (a clock or enable pulse stores the "
             f"data; no `.nodeset`), the measured edge the file's own normalized_driver_waveform. An output group: Vdd "
             f"x the supply charge from the start of the related pin's edge until the output is within {SETTLE:g} x "
             f"Vdd of its rail, minus C_load x Vdd^2 on an output rise, the edge from the netlist's state model; an "
             f"input pin's own group: Vdd x the supply charge from the start of its edge to "
             f"{PASSIVE_SETTLE * 1e9:g} ns after its end, in the states its `when` names. Tolerance: output groups "
             f"max({out_tol.rel:.1%}, {out_tol.abs * 1e15:g} fJ), input pins' groups max({in_tol.rel:.1%}, "
             f"{in_tol.abs * 1e15:g} fJ) (measured: the module states why). {len(played.rows)} points, "
             f"{wall / 60:.1f} min wall clock.", "",
             "| cell | group | points | median error | worst error | worst difference | worst / tolerance |",
             "|---|---|---|---|---|---|---|"]
    groups: dict[tuple, list] = {}
    for r in played.rows:
        name = r.group if r.output else f"{r.group.split()[0]} (input, every when)"
        groups.setdefault((r.cell, not r.output, name), []).append(r)
    for (cell, _, name), rs in sorted(groups.items()):
        rel = np.array([abs(r.liberty / r.measured - 1) for r in rs])
        diff = max(abs(r.liberty - r.measured) for r in rs)
        lines.append(f"| {cell} | {name} | {len(rs)} | {_pct(float(np.median(rel)))} | {_pct(float(rel.max()))} | "
                     f"{diff * 1e15:.3f} fJ | {max(r.excess for r in rs):.2f} |")
    lines += ["", f"Beyond tolerance or refused by the structure check: {len(played.findings)}."]
    lines += ([""] + [f"* {f.line()}" for f in played.findings]) if played.findings else []
    return lines


def runtime_sentence(path: Path | None, n_cells: int, corner: str) -> str:
    import json

    if path is None:
        return "Run time: not recorded (the results were not made by `python3 -m peakcurrent.sequential run`)."
    r = json.loads(Path(path).read_text())
    runs = r.get("runs", 1)
    over = "" if runs == 1 else (f", summed over the {runs} runs that made these results (a re-run runs only the decks "
                                 f"whose inputs changed; the decks it replaced count too)")
    return (f"Run time of the characterisation at {corner} (`python3 -m peakcurrent.sequential run`, {n_cells} cells{over}): "
            f"{r['wall_s'] / 60:.1f} min wall clock on {r['workers']} ngspice worker(s), {r['cpu_s'] / 60:.1f} CPU-min "
            f"(load average {r['loadavg_start']:.1f} at the start, {r['loadavg_end']:.1f} at the end, on a shared "
            f"machine of {r['cpus']} core(s) given to the run).")


def build_report(cfg, results, plans, header, kit, lib: Path, command: str, tol: float, runtime: Path | None = None,
                 jobs: int | None = None, stress_name: str = "current_stress_sequential.md") -> str:
    from .accuracy import REL_FLOOR, compare_sequential, stats
    from .search import DROOP, LEVEL, PUSHOUT, TOL
    from .verify import EDGE_TOL

    lines = [f"# Sequential cells against the kit ({cfg.corner.name})", "",
             f"Generated by `{command}` from the run's results (cells: {', '.join(results)}; corner "
             f"{cfg.corner.name}; grid: the kit's own per-cell delay grid and constraint templates"
             + (f", reduced by the run's [grid] picks" if cfg.refine and (cfg.refine.pick_slews or
                                                                        cfg.refine.pick_constraint) else "")
             + "). Every number is from this project's ngspice runs; the kit's tables are only the reference.", "",
             runtime_sentence(runtime, len(results), cfg.corner.name), "",
             "## How the checks are measured", "",
             f"* Criterion (every setup, hold, recovery, removal and min_pulse_width point): the observed output ends "
             f"at the expected level (within {LEVEL:.0%} of Vdd), and where the passing case moves it (a capture) its "
             f"delay from the sampling edge is at most {1 + PUSHOUT:.2f} x the relaxed delay (the {PUSHOUT:.0%} "
             f"clock->Q push-out); where the passing case holds it (a latch's hold, a removal) it never moves more "
             f"than {LEVEL:.0%} of Vdd towards the other rail (no glitch). A latch's setup measures the push-out of "
             f"D->Q from the data edge.",
             f"* Root finding: pass/fail is monotone in the offset; bisection in ngspice (every point of a table in "
             f"one deck per round) until the bracket is at most {TOL * 1e12:.0f} ps wide; the written value is the "
             f"passing end (conservative by at most {TOL * 1e12:.0f} ps), as the offset between the two edges' "
             f"input-threshold crossings.",
             f"* A moved output, once within {LEVEL:.0%} of Vdd of its final rail, never falls back more than "
             f"{DROOP:.0%} of Vdd from it (no droop: a gated clock that rises and sags is a glitch). A clock gate's "
             f"enable latched open must pass the clock edge (push-out timed from the clock edge), latched shut must "
             f"hold the gated clock low (no glitch); its high clock pulse, gate open, must pass through whole (the "
             f"gated clock reaches within {LEVEL:.0%} of Vdd of the rail and returns), its low pulse must load the "
             f"enable so that the next rising edge passes within the push-out.",
             f"* min_pulse_width: a pulse narrower than its two edges is what a driver of that slew makes of it (the "
             f"second edge cuts the first off); it counts as a pulse of that slew while it still swings to within "
             f"{LEVEL:.0%} of Vdd of the far rail. The narrowest such pulse is the search's tight end: where the cell "
             f"already passes there, that is the value (the input's swing, not the cell, bounds it: the slow slews), "
             f"and the playback has no narrower pulse to try inside it.",
             "* Setup and hold are searched independently: setup with the data held long after the edge, hold with "
             "the data set up long before it (the usual characterisation). What both at once need is measured "
             "below (setup/hold interdependence).",
             "* The stored state each measurement starts from is reached by input events once per cell (the state's "
             "node voltages then seed every deck's operating point as `.nodeset`); leakage is the DC supply current "
             "of each consistent (inputs, stored state).", "",
             "## State function from the netlist", "",
             "| cell | group | outputs |", "|---|---|---|"]
    for c, cr in results.items():
        m = plans[c].seq.model
        kind, attrs = m.group()
        head = f"`{kind} (IQ,IQN)`" if kind != "statetable" else \
            f"`statetable (\"{' '.join(m.statetable()[0])}\", \"{m.node}\")` (a latch open while {m.clock} is low)"
        lines.append(f"| {c} | {head}: " + ", ".join(f"{k} {v}" for k, v in attrs) + " | "
                     + ", ".join(f"{o} = {f}" for o, f in m.outputs) + " |")
    lines += ["", "Derived by an ngspice logic playback of the transistor netlist (a seeded random walk of single "
                  "input events); the kit's Verilog model is consulted only by a test, as a cross-check.", "",
              "## Accuracy against the kit", "",
              "Delays, transitions and leakage: relative error. Checks: our value minus the kit's (ps), and the "
              f"relative error over the points where the kit's value exceeds {REL_FLOOR * 1e12:.0f} ps.", "",
              "### Every cell at once", "",
              "| quantity | points | median | p90 | worst | relative (kit > floor): median / p90 / worst |",
              "|---|---|---|---|---|---|", "SUMMARY", "",
              "### Per cell", "",
              "| cell | quantity | points | median | p90 | worst | relative (kit > floor): median / worst |",
              "|---|---|---|---|---|---|---|"]
    comps = {c: compare_sequential(cr, header, kit.liberty(cfg.corner.reference)) for c, cr in results.items()} \
        if cfg.corner.reference else {}
    details, checks_all = [], []
    for c, cl in comps.items():
        groups: dict[str, list] = {}
        for x in cl:
            groups.setdefault(x.group, []).append(x)
        for g, xs in sorted(groups.items()):
            if g in ("leakage",) or "delay" in g or "transition" in g:
                rel = np.concatenate([np.ravel(x.rel) for x in xs])
                s = stats(rel)
                lines.append(f"| {c} | {g} | {s['n']} | {_pct(s['median'])} | {_pct(s['p90'])} | {_pct(s['worst'])} | |")
            else:
                d = np.concatenate([np.ravel(x.diff) for x in xs])
                k = np.concatenate([np.ravel(x.kit) for x in xs])
                s = stats(d)
                big = np.abs(k) > REL_FLOOR
                rel = np.abs(d[big] / k[big]) if big.any() else None
                rel_text = f"{_pct(float(np.median(rel)))} / {_pct(float(rel.max()))} ({big.sum()} pts)" \
                    if rel is not None else "-"
                lines.append(f"| {c} | {g} (ours - kit) | {s['n']} | {_ps(s['median'])} | {_ps(s['p90'])} | "
                             f"{_ps(s['worst'])} | {rel_text} |")
                for x in xs:
                    o, k = np.ravel(x.ours), np.ravel(x.kit)
                    w = int(np.argmax(np.abs(o - k)))
                    details.append(f"| {c} | {g} | {x.arc} | {_pt(x.points[0])} | {_ps(o[0])} | {_ps(k[0])} | "
                                   f"{_pt(x.points[w])} | {_ps(o[w])} | {_ps(k[w])} |")
                    checks_all += [(abs(o[i] - k[i]), c, g, x.arc, x.points[i], o[i], k[i]) for i in range(o.size)]
    lines += ["", "### Check tables, ours and the kit's: the first point and the largest difference", "",
              "Points are (constrained pin transition, related pin transition) in the library's time unit (one for "
              "min_pulse_width).", "",
              "| cell | check | pin | first point | ours | kit | largest difference at | ours | kit |",
              "|---|---|---|---|---|---|---|---|---|"] + details
    lines += ["", "### The largest differences and the criterion behind them", "",
              "The kit's library states no criterion for its checks; ours is the one above. The ten largest "
              f"relative differences over the check points where the kit's value exceeds {REL_FLOOR * 1e12:.0f} ps, "
              "with what our criterion asks there:", "",
              "| cell | check | pin | point | ours | kit | ours / kit - 1 | our criterion at this point |",
              "|---|---|---|---|---|---|---|---|"]
    big = [r for r in checks_all if abs(r[6]) > REL_FLOOR]
    for _, c, g, arc, pt, o, k in sorted(big, key=lambda r: -abs(r[5] / r[6] - 1))[:10]:
        lines.append(f"| {c} | {g} | {arc} | {_pt(pt)} | {_ps(o)} | {_ps(k)} | {_pct(o / k - 1)} | "
                     f"{criterion_note(plans[c].seq.model, g, arc, o, pt, plans[c])} |")
    i = lines.index("SUMMARY")
    lines[i:i + 1] = summary_rows(comps) if comps else ["| (no kit library at this corner) | | | | | |"]
    # playback
    played = playback_all({c: plans[c] for c in results}, lib, tol, jobs)
    rows = {c: played[c][0] for c in results}
    edges = {c: played[c][1] for c in results}
    from ..liberty.check import check_library
    from ..tools.sta import read_liberty_clean

    problems = check_library(lib)
    read_liberty_clean(lib, Path(lib).parent / "sta")  # a warning or error stops the report (ToolError)
    lines += ["", "## The written library", "",
              f"`{Path(lib).name}` ({len(results)} cells): liberty-parser re-read, {len(problems)} structural "
              f"problem(s){': ' + problems[0] if problems else ''}; OpenSTA reads it with no warning."]
    lines += ["", "## ngspice playback of the written library", "",
              f"Every written check point played with the offset {tol * 1e12:.0f} ps outside the written value (must "
              f"pass the criterion) and {tol * 1e12:.0f} ps inside it (must fail); every clock arc played on its named "
              f"edge at its table's first point (delay within {EDGE_TOL:.0%} of the table).", "",
              "| cell | check points | outside passes | inside fails | at the input's swing floor | clock arcs within tolerance |",
              "|---|---|---|---|---|---|"]
    for c in results:
        r = rows[c]
        lines.append(f"| {c} | {len(r)} | {sum(x.outside_passes for x in r)} | {sum(x.inside_fails is True for x in r)} "
                     f"| {sum(x.inside_fails is None for x in r)} | {sum(e.ok for e in edges[c])} of {len(edges[c])} |")
    bad = [(c, x) for c in results for x in rows[c] if not x.ok]
    for c, x in bad:
        lines.append(f"\nNot passed: {c} {x.table} at {x.point}: written {_ps(x.value)}, outside passes "
                     f"{x.outside_passes}, inside fails {x.inside_fails}.")
    lines += power_section(plans, results, lib, jobs)
    # setup/hold interdependence
    lines += ["", "## Setup and hold at once", "",
              "The data valid only from the written setup before the sampling edge to the written hold after it, "
              "both widened by a margin: the smallest margin (bisection, 1 ps) at which the capture still passes the "
              "criterion, at the tables' first point. A positive margin is what the independently searched pair "
              "lacks when both act at once (each was found with the other side relaxed).", "",
              "| cell | captured value | setup (written) | hold (written) | margin needed on each side |",
              "|---|---|---|---|---|"]
    for c in results:
        for w in played[c][2]:
            lines.append(f"| {c} | {w.capture} | {_ps(w.setup)} | {_ps(w.hold)} | {_ps(w.margin)} |")
    # current stress of the clock-driven arcs
    lines += ["", "## Current stress of the clock pins", "",
              f"Every edge of every clock (enable) pin, timed and passive, with the supply current and the clock pin's "
              f"own current: `{stress_name}` (the same run; every grid point in "
              f"build/.../results/{cfg.corner.name}/<cell>_stress.csv)."]
    lines.append("")
    return "\n".join(lines)


def _config(args):
    from ..cli import _config as cli_config

    return cli_config(args)


def cmd_run(args) -> int:
    """``peakcurrent characterize`` of the configured cells at the corner, timed: the wall
    clock and CPU time (every worker and ngspice) go to <build>/results/<corner>/run_time.json,
    which the report prints."""
    import json
    import os

    from ..bench.runtime import RunClock
    from ..characterize.results import atomic_write
    from ..cli import main as cli_main

    cfg = _config(args)
    argv = ["characterize", "--build", args.build] + (["--config", args.config] if args.config else []) \
        + (["--corner", args.corner] if args.corner else []) + (["--jobs", str(args.jobs)] if args.jobs else []) \
        + (["--cells", *args.cells] if args.cells else [])
    with RunClock(args.jobs) as clock:
        rc = cli_main(argv)
    if rc:
        return rc
    out = Path(args.build) / "results" / cfg.corner.name / "run_time.json"
    # a re-run into the same folder runs only the decks whose inputs changed: the time that made
    # the results is the sum over the runs (an over-estimate by the decks a later run replaced)
    old = json.loads(out.read_text()) if out.exists() else {}
    if old.get("cells") != list(cfg.cells):
        old = {}
    wall, cpu = old.get("wall_s", 0.0) + clock.wall, old.get("cpu_s", 0.0) + clock.cpu
    atomic_write(out, json.dumps({"cells": list(cfg.cells), "wall_s": wall, "cpu_s": cpu, "runs": old.get("runs", 1) + 1
                                  if old else 1, "workers": clock.workers, "cpus": len(os.sched_getaffinity(0)),
                                  "loadavg_start": old.get("loadavg_start", clock.load0), "loadavg_end": clock.load1},
                                 indent=1) + "\n")
    print(f"{cfg.corner.name}: {clock.wall / 60:.1f} min wall clock, {clock.cpu / 60:.1f} CPU-min on {clock.workers} "
          f"worker(s) ({wall / 60:.1f} / {cpu / 60:.1f} over the runs into this folder) -> {out}")
    return 0


def cmd_report(args) -> int:
    from ..characterize.results import CellResult, atomic_write
    from ..characterize.run import plan_cell
    from ..cli import _grid_header
    from ..kit.header import read_header
    from ..kit.paths import find_kit
    from ..liberty.writer import LibraryOptions, write_library
    from ..report.stress import write_stress_csvs, write_stress_report

    cfg = _config(args)
    kit = find_kit(None)
    header = read_header(kit.liberty("typ"), kit.lef, Path(args.build) / "cache")
    grids = _grid_header(kit, header, cfg.corner, args.build)
    rdir = Path(args.build) / "results" / cfg.corner.name
    results = {c: CellResult.load(rdir / f"{c}.json") for c in cfg.cells}
    work = Path(args.build).resolve() / "work"
    plans = {c: plan_cell(kit, header, c, cfg.corner, cfg.sim, work, refine=cfg.refine, grid_header=grids, reuse=True)
             for c in cfg.cells}
    lib = write_library(Path(args.build) / "lib" / cfg.corner.name / "sequential.lib", list(results.values()), header,
                        cfg.library_name, LibraryOptions())
    out = args.out or f"reports/accuracy_sequential_{cfg.corner.name}.md"
    command = "python3 -m peakcurrent.sequential report " + " ".join(
        x for x in (f"--config {args.config}" if args.config else "", f"--corner {args.corner}" if args.corner else "",
                    f"--cells {' '.join(args.cells)}" if args.cells else "", f"--build {args.build}", f"--out {out}")
        if x)
    runtime = rdir / "run_time.json"
    name = Path(out).name
    stress = Path(out).parent / (name.replace("accuracy_", "current_stress_", 1) if name.startswith("accuracy_")
                                 else f"current_stress_sequential_{cfg.corner.name}.md")
    text = build_report(cfg, results, plans, header, kit, lib, command, args.tol * 1e-12,
                        runtime if runtime.exists() else None, jobs=args.jobs, stress_name=str(stress))
    write_stress_csvs(list(results.values()), rdir)
    write_stress_report(list(results.values()), stress, f"Current stress of the sequential cells at {cfg.corner.name}")
    atomic_write(Path(out), text)
    print(f"wrote {out}, {stress}")
    return 0


def cmd_arcs(args) -> int:
    from ..characterize.config import SimOptions
    from ..characterize.results import atomic_write
    from ..kit.corners import get_corner
    from ..kit.header import read_header
    from ..kit.paths import find_kit
    from .coverage import coverage, markdown, sequential_cells

    kit = find_kit(None)
    header = read_header(kit.liberty("typ"), kit.lef, Path(args.build) / "cache")
    corner = get_corner(args.corner)
    cells = sequential_cells(header, kit.cell_spice)
    rows = coverage(kit, header, corner, SimOptions(), cells, Path(args.build).resolve() / "work")
    command = f"python3 -m peakcurrent.sequential arcs --build {args.build} --out {args.out}"
    atomic_write(Path(args.out), markdown(rows, command, corner.name))
    print(f"wrote {args.out}")
    return 0


def cmd_floor(args) -> int:
    from ..characterize.results import atomic_write
    from ..kit.header import read_header
    from ..kit.paths import find_kit
    from .floor import markdown, measure

    cfg = _config(args)
    kit = find_kit(None)
    header = read_header(kit.liberty("typ"), kit.lef, Path(args.build) / "cache")
    rows = measure(kit, header, cfg, Path(args.build).resolve() / "floor", args.jobs or 1)
    command = "python3 -m peakcurrent.sequential floor " + " ".join(
        x for x in (f"--config {args.config}" if args.config else "", f"--build {args.build}",
                    f"--jobs {args.jobs}" if args.jobs else "", f"--out {args.out}") if x)
    atomic_write(Path(args.out), markdown(rows, command, cfg.corner.name))
    print(f"wrote {args.out}")
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m peakcurrent.sequential")
    sub = p.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("run", help="characterise the configured sequential cells at a corner, timed")
    r = sub.add_parser("report", help="accuracy against the kit and ngspice playback -> Markdown")
    for x in (g, r):
        x.add_argument("--config", default=None)
        x.add_argument("--corner", default=None, help="tt, ss, ff, a kit library's PVT name, sf or fs")
        x.add_argument("--build", default="build")
        x.add_argument("--jobs", type=int, default=None, help="ngspice processes at once")
        x.add_argument("--cells", nargs="+", default=None, help="these cells instead of the configured list")
    r.add_argument("--out", default=None, help="default reports/accuracy_sequential_<corner>.md")
    r.add_argument("--tol", type=float, default=2.0, help="playback offset outside/inside a written check (ps)")
    a = sub.add_parser("arcs", help="the timing groups of every sequential cell against the kit's -> Markdown")
    a.add_argument("--build", default="build")
    a.add_argument("--corner", default="tt")
    a.add_argument("--out", default="reports/sequential_arcs.md")
    f = sub.add_parser("floor", help="check tables: decks vs a converged reference -> Markdown")
    f.add_argument("--config", default=None)
    f.add_argument("--build", default="build")
    f.add_argument("--jobs", type=int, default=None)
    f.add_argument("--out", default="reports/sequential_floor.md")
    args = p.parse_args(argv)
    return run_guarded(lambda: {"arcs": cmd_arcs, "run": cmd_run, "report": cmd_report, "floor": cmd_floor}[args.cmd](args))


if __name__ == "__main__":
    sys.exit(main())
