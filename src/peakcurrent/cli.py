"""Command line: ``peakcurrent <command>``.

    characterize  run ngspice for the configured cells and corner -> build/results/<corner>/<cell>.json
    liberty       write per-cell Liberty from those results       -> build/lib/<corner>/cells/<cell>.lib
    merge         merge per-cell files into one library           -> build/lib/<corner>/<library>.lib
    limits        max_capacitance, em_max_toggle_rate, playback    -> build/limits/<corner>/, reports/limits.md
    stack         DVFS supplies, stack factors, reduced-supply Liberty -> reports/dvfs_stack.md
    solver        NumPy replay of the arcs, its accuracy and speed  -> reports/solver.md
    convergence   the decks against a converged reference, per quantity -> reports/convergence.md, bench/floor.toml
    timing        timed paths and off-grid points vs ngspice       -> reports/timing.md
    extract       cells extracted from the kit's layout (Magic), LVS-checked (netgen);
                  schematic vs extracted against the kit's tables  -> reports/extracted.md
    designs       three designs, one mapped netlist, our library vs the kit's -> reports/designs.md
    check         structural re-read, every function against ngspice, OpenSTA and Yosys
    bench         baseline vs change sets, per-arc deltas and flags -> build/bench/report.md
                  (exit 1 when anything moved beyond tolerance, unless --report-only)
    tolerances    the bench's tolerances from the measured numerical floor -> bench/baseline.toml
    sensitivity   the smallest model change the bench flags           -> reports/bench_sensitivity.md
                  ('changes' writes bench/changes/sensitivity/, 'run' runs them)
    report        accuracy against the kit's shipped tables        -> reports/accuracy_<corner>.md
                  and per-arc current stress                       -> reports/current_stress_<corner>.md
    states        wide cells: side states merged, every state checked -> reports/wide_cells.md
    cells         every kit cell: family, kind, characterised or refused and why -> reports/cells.md
    unmet         print the list of figures not yet met (UNMET.toml)
    release       build sdist and wheel, tag v<version>; refused while UNMET.toml has a row

Any bad input or failed run prints one ``Error PC-...`` line that says what to fix
and exits with status 2; files are written through a temporary name, so nothing
half-written is left behind.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .cliargs import Parser, jobs_count, share
from .errors import ConfigError, run_guarded

BUILD = Path("build")


def _config(args):
    from .config import load_config
    from .kit.corners import get_corner

    overlays = []
    if getattr(args, "corner", None):
        c = get_corner(args.corner)
        overlays.append({"corner": {k: v for k, v in c.to_dict().items() if v is not None}})
    if getattr(args, "cells", None):
        overlays.append({"cells": {"list": _expand_cells(args)}})
    return load_config(args.config, overlays)


def _expand_cells(args) -> list[str]:
    """``--cells`` names cells, or one of the sets nine / library / sequential / all
    (every characterised kit cell of that kind, from ``peakcurrent cells``)."""
    from .kit.catalogue import expand_cells

    return expand_cells(args.cells, getattr(args, "pdk_root", None))


def _kit_and_header(args):
    from .kit.header import read_header
    from .kit.paths import find_kit

    kit = find_kit(getattr(args, "pdk_root", None))
    header = read_header(kit.liberty("typ"), kit.lef, Path(args.build) / "cache")
    return kit, header


def results_dir(build: Path, corner: str) -> Path:
    return Path(build) / "results" / corner


def lib_dir(build: Path, corner: str) -> Path:
    return Path(build) / "lib" / corner


def _grid_header(kit, header, corner, build: Path):
    """The index grids of the corner's own kit library (its per-cell offset loads follow
    the pin capacitance at that corner), so the accuracy report compares point for point;
    the typical header where the corner has no kit library of its own."""
    from .kit.header import read_header

    if not corner.reference or corner.reference == "typ":
        return header
    return read_header(kit.liberty(corner.reference), kit.lef, Path(build) / "cache")


def _build_dirs(args, *subdirs: Path) -> None:
    """The build folder, its header cache and ``subdirs`` can be written (before any work)."""
    from .outputs import output_dir

    build = Path(args.build)
    output_dir(build, "build folder (--build)")
    for d in (build / "cache", *subdirs):
        output_dir(d, "build folder")


def cmd_characterize(args) -> int:
    """Characterise under the build folder's lock; finished decks are kept under
    build/work/<corner>/<cell>/done and reused when their inputs are unchanged
    (``--fresh`` runs every deck again)."""
    import shutil

    from .characterize.lock import build_lock
    from .characterize.run import characterize, default_jobs, plan_cell
    from .extract.source import cell_netlists
    from .outputs import output_file
    from .spice.reuse import count

    cfg = _config(args)
    rdir = results_dir(args.build, cfg.corner.name)
    _build_dirs(args, Path(args.build) / "work", Path(args.build) / "extract", rdir)
    for c in cfg.cells:
        output_file(rdir / f"{c}.json", "results file")
    kit, header = _kit_and_header(args)
    grids = _grid_header(kit, header, cfg.corner, args.build)
    work = Path(args.build).resolve() / "work"
    with build_lock(args.build, "characterize"):
        floor = cfg.merge_floor()
        netlists = cell_netlists(kit, cfg.netlist, cfg.cells, args.build, args.jobs or default_jobs())
        plans = [plan_cell(kit, header, c, cfg.corner, cfg.sim, work, cell_spice=netlists[c].path, refine=cfg.refine,
                           grid_header=grids, reuse=True, merge=cfg.merge, floor=floor, netlist=netlists[c].record)
                 for c in cfg.cells]
        if args.fresh:
            for c in cfg.cells:
                shutil.rmtree(work / cfg.corner.name / c / "done", ignore_errors=True)
        stores = [work / cfg.corner.name / c / "done" for c in cfg.cells]
        before = sum(count(d) for d in stores)
        t0 = time.time()
        characterize(kit, header, plans, results_dir(args.build, cfg.corner.name), jobs=args.jobs,
                     executor=args.executor, scheduler=args.scheduler)
        ran = sum(count(d) for d in stores) - before
    print(f"characterised {len(plans)} cell(s) at {cfg.corner.name} from the {cfg.netlist.label} netlist in "
          f"{time.time() - t0:.0f} s "
          f"({ran} deck(s) run, finished ones with unchanged inputs reused) -> {results_dir(args.build, cfg.corner.name)}")
    return 0


def _load_results(build: Path, corner: str, cells):
    from .characterize.results import CellResult
    from .outputs import input_file

    out = []
    for c in cells:
        p = results_dir(build, corner) / f"{c}.json"
        if not p.exists():
            raise ConfigError(f"no results for {c} at {corner} ({p}); run 'peakcurrent characterize' first")
        input_file(p, "results file")
        try:
            out.append(CellResult.load(p))
        except (ValueError, KeyError, TypeError) as e:
            raise ConfigError(f"results file {p} is unreadable ({type(e).__name__}); rerun 'peakcurrent characterize'") from None
    return out


def _library_options(args, cfg):
    """The writer's options: with max_capacitance and em tables when the limits flow
    has derived them for every cell of this corner (build/limits/<corner>/)."""
    from .liberty.writer import LibraryOptions

    derived = Path(args.build) / "limits" / cfg.corner.name
    if not all((derived / f"{c}.limits.json").exists() for c in cfg.cells):
        max_tr = None
        if cfg.refine and cfg.refine.slew_scale != 1.0:  # a stretched grid: the limit covers the whole table
            from .stack.corner import max_slew

            _, header = _kit_and_header(args)
            max_tr = max_slew(header, cfg)
        return LibraryOptions(comments=cfg.liberty_comments, max_transition=max_tr), False
    from .limits.emit import library_options
    from .limits.flow import liberty_comments, load_limits, make_setup, pin_limits, sidecar_tables

    s = make_setup(args.config, args.corner, args.cells, args.build, getattr(args, "pdk_root", None))
    opts = library_options(s.header, pin_limits(load_limits(s)), sidecar_tables(s), liberty_comments(s),
                           s.cfg.max_transition)
    return opts, True


def cmd_cells(args) -> int:
    from .characterize.results import atomic_write
    from .characterize.run import NINE_CELLS
    from .kit.catalogue import catalogue, markdown

    kit, header = _kit_and_header(args)
    cells = catalogue(header, kit.cell_spice)
    width = max(len(c.cell) for c in cells)
    for c in cells:
        print(f"{c.cell:<{width}}  {c.family:<12} {c.kind:<13} {c.status:<13} {c.reason}")
    n_ok = sum(c.supported for c in cells)
    print(f"{len(cells)} cells: {n_ok} characterised, {len(cells) - n_ok} refused")
    if args.markdown:
        from .outputs import output_file

        out = Path(args.markdown)
        output_file(out, "cell list")
        source = f"the kit's {kit.cell_spice.name} ({kit.version})"
        atomic_write(out, "# Cells of the kit\n\nGenerated by `peakcurrent cells --markdown " + args.markdown
                     + "`. " + markdown(cells, NINE_CELLS, source))
        print(f"wrote {out}")
    return 0


def cmd_liberty(args) -> int:
    from .characterize.lock import build_lock
    from .liberty.writer import cell_library_name, write_library

    from .outputs import output_file

    cfg = _config(args)
    outdir = lib_dir(args.build, cfg.corner.name) / "cells"
    _build_dirs(args, outdir)
    for c in cfg.cells:
        output_file(outdir / f"{c}.lib", "per-cell Liberty file")
    results = _load_results(args.build, cfg.corner.name, cfg.cells)
    _, header = _kit_and_header(args)
    opts, with_limits = _library_options(args, cfg)
    with build_lock(args.build, "liberty"):
        for cr in results:
            write_library(outdir / f"{cr.cell}.lib", [cr], header, cell_library_name(cfg.library_name, cr.cell),
                          opts, opcond=cfg.library_name)
    print(f"wrote {len(cfg.cells)} per-cell Liberty file(s) -> {outdir}"
          + (" with max_capacitance and em tables" if with_limits else " (no derived limits)"))
    return 0


def cmd_delegated(args) -> int:
    """limits and stack have command lines of their own; main() hands them over before
    this parser runs, so this is reached only if that hand-over is bypassed."""
    raise ConfigError(f"run 'python -m peakcurrent.{args.command} -h' for the {args.command} commands")


def cmd_merge(args) -> int:
    """Merge exactly the configured cells: by default their per-cell files
    build/lib/<corner>/cells/<cell>.lib (other files there, left from earlier runs,
    are not read); named files must each hold only cells of the run."""
    from .characterize.lock import build_lock
    from .liberty.merge import merge_files

    from .outputs import input_file, output_file

    cfg = _config(args)
    cells_dir = lib_dir(args.build, cfg.corner.name) / "cells"
    # a run cell without its file is named by merge_files
    files = [Path(f) for f in args.files] or [cells_dir / f"{c}.lib" for c in cfg.cells
                                              if (cells_dir / f"{c}.lib").exists()]
    out = Path(args.output) if args.output else lib_dir(args.build, cfg.corner.name) / f"{cfg.library_name}.lib"
    output_file(out, "merged library")
    for f in files:
        input_file(Path(f), "per-cell Liberty file")
    with build_lock(args.build, "merge"):
        merge_files(files, out, cfg.library_name, cells=cfg.cells)
    print(f"merged {len(files)} file(s) -> {out}")
    return 0


def cmd_check(args) -> int:
    from .kit.paths import find_kit
    from .liberty.check import assert_library_ok
    from .outputs import input_file
    from .tools.sta import read_liberty_clean
    from .tools.yosys import map_design, require_mappable
    from .verify.function import assert_functions

    from .liberty.ccs_check import assert_ccs_consistent

    from liberty.parser import parse_liberty

    from .liberty.check import liberty_text

    ccs = {}
    for lib in args.libs:  # everything that needs no tool and writes nothing, first
        input_file(Path(lib), "library")
        try:
            parsed = parse_liberty(liberty_text(Path(lib)))
        except Exception:  # noqa: BLE001 - the structural check names the parse failure
            parsed = None
        assert_library_ok(Path(lib), parsed)
        ccs[lib] = assert_ccs_consistent(Path(lib), parsed=parsed)
        if args.yosys:
            require_mappable(Path(lib))
    kit = find_kit(getattr(args, "pdk_root", None))
    work = _scratch(Path(args.build) / "check")
    for lib in args.libs:
        n = assert_functions(kit, Path(lib), work / "function" / Path(lib).stem)
        read_liberty_clean(Path(lib), work)
        if args.yosys:
            map_design(Path(lib), work / Path(lib).stem)
        rep = ccs[lib]
        with_ccs = (f", {rep.vectors} CCS vectors of {rep.groups} timing groups consistent with their NLDM tables "
                    f"(worst delay {abs(rep.worst_delay.delay_err):.2%}, slew {abs(rep.worst_slew.slew_err):.2%})"
                    if rep.vectors and rep.worst_slew else "")
        print(f"{lib}: structure, function of {n} cell(s) against ngspice, OpenSTA{' and Yosys' if args.yosys else ''} "
              f"clean{with_ccs}")
    return 0


def _scratch(preferred: Path) -> Path:
    """Where a read-only command keeps its tool scripts and logs: ``preferred`` (under the
    build folder) when it can be written, else a fresh folder under the system's temp
    folder; never next to the files it reads."""
    import tempfile

    from .errors import OutputPathError
    from .outputs import output_dir

    try:
        return output_dir(preferred, "scratch folder")
    except OutputPathError:
        return Path(tempfile.mkdtemp(prefix="peakcurrent-check-"))


def cmd_report(args) -> int:
    from .report.accuracy_report import write_accuracy_report, write_no_reference_report
    from .report.stress import write_stress_csvs, write_stress_report

    from .outputs import output_dir

    cfg = _config(args)
    _build_dirs(args, results_dir(args.build, cfg.corner.name))
    output_dir(Path(args.reports), "report folder")
    results = _load_results(args.build, cfg.corner.name, cfg.cells)
    kit, header = _kit_and_header(args)
    outs = []
    if cfg.corner.reference:
        outs.append(write_accuracy_report(results, header, kit, cfg.corner, Path(args.reports)))
    else:
        outs.append(write_no_reference_report(results, cfg.corner, Path(args.reports)))
    write_stress_csvs(results, results_dir(args.build, cfg.corner.name))
    outs.append(write_stress_report(results, Path(args.reports) / f"current_stress_{cfg.corner.name}.md",
                                    f"Per-arc current stress at {cfg.corner.name}", header))
    print("wrote " + ", ".join(str(o) for o in outs))
    return 0


def cmd_bench(args) -> int:
    from .bench.baseline import kit_pins, load_baseline, load_change
    from .bench.report import write_report
    from .bench.run import run_bench
    from .config import from_raw, load_toml, overlay

    kit, header = _kit_and_header(args)
    if args.pin:
        print("[kit.sha256_16]")
        for k, v in kit_pins(kit).items():
            print(f'"{k}" = "{v}"')
        return 0
    base = load_baseline(Path(args.baseline))
    if args.overlay:
        base.raw = overlay(base.raw, load_toml(args.overlay))
        base.config = from_raw(base.raw, "baseline")
    changes = [load_change(Path(p)) for p in (args.changes or sorted(Path("bench/changes").glob("*.toml")))]
    from .bench.runtime import RunClock

    extra, screens = [], None
    with RunClock(args.jobs) as clock:
        if args.screen:
            from .bench.screen import run_screened, screen_lines

            _, outcomes, screens, base_work = run_screened(kit, header, base, changes, Path(args.out), jobs=args.jobs,
                                                           sample=args.sample)
            extra = screen_lines(screens, args.sample)
        else:
            _, outcomes, base_work = run_bench(kit, header, base, changes, Path(args.out), jobs=args.jobs,
                                               engine=args.engine,
                                               limits=args.engine == "ngspice" and not args.no_limits)
    clock.save(Path(args.out) / "run_time.json", outcomes, screens, "screen" if args.screen else args.engine,
               base_work)
    extra = clock.work_lines(base_work, outcomes) + extra
    mode = (f"screened (solver on every timed point, ngspice confirming; no max_capacitance)" if args.screen
            else f"engine {args.engine}")
    note = (f"Baseline {args.baseline}" + (f" with overlay {args.overlay}" if args.overlay else "") +
            f": {len(base.config.cells)} cell(s) at {base.config.corner.name}, reltol {base.config.sim.reltol:g}, "
            f"method {base.config.sim.method}; {mode}; kit files verified against the pinned hashes. "
            + clock.sentence(len(changes), args.screen or args.no_limits or args.engine != "ngspice"))
    report = write_report(outcomes, Path(args.out), "Regression bench report", note, extra=extra)
    if args.sample_report:
        short = Path(args.sample_report)
        write_report(outcomes, short.parent, "Regression bench: a real run",
                     note + (f" {args.note}" if args.note else ""), max_flag_lines=8, name=short.name,
                     png_for={"corner_ff", "fault_buf8_long_output_stage", "model_card"}, flag_files=False,
                     times=True, extra=extra)
    for o in outcomes:
        status = f"{len(o.flags)} flagged" if o.flags else "no move beyond tolerance"
        print(f"{o.change.name:<32} {status:<24} expected {o.change.expect:<6} {'ok' if o.as_expected else 'UNEXPECTED'}")
    print(f"report: {report}")
    flagged = any(o.flags for o in outcomes)
    if args.report_only:
        return 0
    return 1 if flagged else 0


def cmd_unmet(args) -> int:
    from .unmet import format_list, load_unmet

    print("\n".join(format_list(load_unmet(args.root))))
    return 0


def cmd_release(args) -> int:
    from .release import release

    return release(Path(args.root) if args.root else None, Path(args.dist), tag=not args.no_tag)


def cmd_tolerances(args) -> int:
    from .bench.baseline import load_baseline
    from .bench.floor import derive, load_floor, rewrite_baseline, tolerance_block

    path = Path(args.baseline)
    base = load_baseline(path)
    floor = load_floor(Path(args.floor), base.config.corner.name)
    derived = derive(floor, base.tolerances, args.multiple, args.min_rel, base.config.sim.abstol)
    command = f"peakcurrent tolerances --floor {args.floor} --multiple {args.multiple:g}"
    text = path.read_text()
    new = rewrite_baseline(text, tolerance_block(floor, base.tolerances, derived, args.multiple, args.min_rel, command))
    for d in derived:
        how = "kept (not measured by the floor)" if d.floor is None else f"{args.multiple:g} x {d.floor:.4g}"
        print(f"{d.family:<18} rel {d.rel:<8g} {how}")
    if args.check:
        if new != text:
            print(f"{path} is not what the floor gives; run: {command}", file=sys.stderr)
            return 1
        print(f"{path}: tolerances match {args.floor}")
        return 0
    if new != text:
        from .characterize.results import atomic_write

        atomic_write(path, new)
        print(f"wrote {path}")
    return 0


def _mapping_lines(kit, corner, build: Path, jobs: int) -> tuple[dict, dict, list[str]]:
    from .bench.sensitivity import MOBILITY_PARAM, measure_mapping, verify_vth_steps

    mapping = measure_mapping(kit, corner, build / "mapping", jobs)
    measured = verify_vth_steps(kit, corner, mapping, build / "verify", jobs)
    L = [f"Threshold: constant-current Vth (100 nA x W/L, |Vds| 50 mV) of sg13g2_inv_1's own devices at {corner.mos}, "
         f"{corner.temperature:g} C, against the flat-band factor; a straight line through factors "
         f"{', '.join(f'{f:g}' for f in mapping['vth']['nmos'].factors)}:", ""]
    rows = []
    for pol, m in mapping["vth"].items():
        rows.append([pol, m.param, f"{m.vth[m.factors.index(1.0)] * 1e3:.1f} mV", f"{m.slope * 10:+.3f} mV per % of factor",
                     f"{m.residual_mv:.3f} mV"] + [f"x {m.factor_for(st):.6g}: {measured[pol][st]:+.2f}"
                                                     for st in sorted(measured[pol])])
    steps = sorted(measured["nmos"])
    L.append(md_lines(["device", "parameter", "Vth", "slope", "fit residual"] +
                      [f"{st:g} mV step: factor, measured mV" for st in steps], rows))
    mob = mapping["mobility"]
    L += ["", f"Mobility: PSP's zero-field mobility factor {MOBILITY_PARAM} of both devices; measured change of the "
          f"linear-region drain current (|Vds| 50 mV, |Vgs| {corner.vdd:g} V) for {MOBILITY_PARAM} x 1.01: "
          f"nmos {100 * mob['nmos']['1.01']:+.2f} %, pmos {100 * mob['pmos']['1.01']:+.2f} % "
          f"(x 0.99: {100 * mob['nmos']['0.99']:+.2f} %, {100 * mob['pmos']['0.99']:+.2f} %; the rest of 1 % is the "
          "source/drain series resistance and velocity saturation, which the factor does not scale)."]
    return mapping, measured, L


def md_lines(header, rows) -> str:
    from .report.text import md_table

    return md_table(header, rows)


def cmd_sensitivity(args) -> int:
    from .bench.baseline import load_baseline, load_change
    from .bench.run import Configuration, run_bench, simulate
    from .bench.sensitivity import (GOALS, PASSIVE_SLEWS, cellwise, change_sets, grid_text, most_sensitive,
                                    sweep_order)
    from .bench.quantities import arc_label
    from .bench.sensitivity_report import write_sensitivity_report
    from .characterize.results import atomic_write
    from .config import from_raw, load_toml, overlay

    kit, header = _kit_and_header(args)
    base = load_baseline(Path(args.baseline))
    build = Path(args.out)
    folder = Path(args.changes)
    if args.action == "changes":
        mapping, measured, _ = _mapping_lines(kit, base.config.corner, build, args.jobs)
        command = f"peakcurrent sensitivity changes --changes {args.changes}"
        files = change_sets(base.config.corner, mapping, measured, command)
        for old in folder.glob("*.toml"):
            if old.name not in files:
                old.unlink()
        for name, text in files.items():
            atomic_write(folder / name, text)
        print(f"wrote {len(files)} change sets to {folder}")
        return 0
    changes = sweep_order([load_change(p) for p in sorted(folder.glob("*.toml"))])
    if not changes:
        raise ConfigError(f"no change sets in {folder}; run 'peakcurrent sensitivity changes' first")
    goal = [c for c in changes if c.sensitivity and c.sensitivity.get("family") in GOALS
            and abs(float(c.sensitivity["step"]) - GOALS[c.sensitivity["family"]]) < 1e-12]
    if {c.sensitivity["family"] for c in goal} != set(GOALS):
        raise ConfigError(f"{folder} lacks a goal step ({', '.join(f'{f} {g:g}' for f, g in GOALS.items())}); run "
                          "'peakcurrent sensitivity changes'")
    # the goal steps on the bench's own grid (every point of every arc of the nine cells),
    # in the bench's build folder, whose baseline they share
    full_build = Path(args.full_build)
    _, fouts, fwork = run_bench(kit, header, base, goal, full_build, jobs=args.jobs, limits=False)
    cpu_file = build / "cpu.json"
    cpu = json.loads(cpu_file.read_text()) if cpu_file.exists() else {}
    for name, w in [("full:baseline", fwork)] + [("full:" + o.change.name, o.work) for o in fouts]:
        if w.simulated:
            cpu[name] = w.cpu_s
    if args.action == "points":
        res, _ = simulate(kit, header, [Configuration("baseline", base.config)], full_build, args.jobs, False)
        arcs = {(c, arc_label(r.transition)): (r.transition.key, list(r.slews), list(r.loads))
                for c, cr in res[0].items() for r in cr.transitions.values()}
        picks = most_sensitive([(o.change.name.removeprefix("sens_"), o.deltas) for o in fouts], arcs)
        n = sum(len(p.slews) * len(p.loads) for p in picks)
        full = sum(len(s) * len(lo) for _, s, lo in arcs.values())
        head = [f"Generated by: peakcurrent sensitivity points --jobs {args.jobs}",
                "The sensitivity sweep's points, chosen by measurement: the goal steps (nmos and pmos threshold",
                "+5 mV, mobility +-1 %) were run on the bench's own grid (every point of every arc of the nine",
                "cells, bench/baseline.toml); for each timed arc, each of I(VDD) and I(out) peak and RMS and",
                "each goal step, the point where the step moves the quantity most over its tolerance",
                "(|delta| / limit) is kept, and the arc is swept at the slew positions of those points crossed",
                "with their load positions (positions in the cell's kit index; above each arc: (slew, load) of",
                "its points and the quantities and goal steps whose largest move sits there).",
                f"{len(picks)} timed arcs, {n} points of the full grid's {full}; passive arcs at the slew positions",
                f"{list(PASSIVE_SLEWS)} of their kit index, at the load the bench uses for them (position 0).", ""]
        atomic_write(Path(args.overlay), grid_text(picks, head, PASSIVE_SLEWS))
        atomic_write(cpu_file, json.dumps(cpu, indent=1))
        print(f"wrote {args.overlay}: {len(picks)} arcs, {n} of {full} points")
        return 0
    sweep = load_baseline(Path(args.baseline))
    sweep.raw = overlay(sweep.raw, load_toml(args.overlay))
    sweep.config = from_raw(sweep.raw, "baseline")
    _, outcomes, base_work = run_bench(kit, header, sweep, changes, build, jobs=args.jobs, limits=False)
    for name, w in [("baseline", base_work)] + [(o.change.name, o.work) for o in outcomes]:
        if w.simulated:
            cpu[name] = w.cpu_s
    atomic_write(cpu_file, json.dumps(cpu, indent=1))
    names = ["baseline"] + [o.change.name for o in outcomes]
    fnames = ["full:baseline"] + ["full:" + o.change.name for o in fouts]
    sweep_min = sum(cpu.get(n, 0.0) for n in names) / 60
    full_min = sum(cpu.get(n, 0.0) for n in fnames) / 60
    timed = sum(1 for n in names + fnames if n in cpu)
    _, _, mlines = _mapping_lines(kit, base.config.corner, build, args.jobs)
    # a change set that breaks ngspice on a cell: compared on the cells it did simulate, the failure stated
    failures = {o.change.name: o.error for o in list(outcomes) + list(fouts) if o.error}
    runs = [cellwise(o.change.name, o.change.sensitivity, o.deltas) for o in outcomes
            if o.change.sensitivity and o.change.sensitivity.get("family") != "numerical"]
    numerical = {o.change.name: o.deltas for o in outcomes
                 if o.change.sensitivity and o.change.sensitivity.get("family") == "numerical"}
    full = [cellwise(o.change.name, o.change.sensitivity, o.deltas) for o in fouts]
    cmd = f"peakcurrent sensitivity run --jobs {args.jobs}"
    intro = [f"Generated by `{cmd}` from a real run of this checkout: baseline bench/baseline.toml at "
             f"{base.config.corner.name} ({len(base.config.cells)} cells, reltol {base.config.sim.reltol:g}, "
             f"{base.config.sim.method}, {base.config.sim.input_waveform} input edge); max_capacitance not compared "
             "(its root finding is the bench's own, on these same results).",
             "",
             f"1. The goal steps ({', '.join(o.change.name for o in fouts)}) on the bench's own grid: every point of "
             f"every arc of the nine cells, as `peakcurrent bench` runs them ("
             + (f"{full_min:.0f} CPU-min of ngspice)." if full_min else "from the cache of an earlier run)."),
             f"2. The sweep, {len(changes)} change sets from {folder}/, at the points of {args.overlay}: per timed "
             "arc, where the goal steps move its supply and output currents most over their tolerance (chosen by "
             f"`peakcurrent sensitivity points` from step 1), every passive and leakage arc ({sweep_min:.0f} "
             f"CPU-min; {args.jobs} ngspice workers). The other quantities (delay, energy, ...) are read at the "
             "same points.",
             "",
             f"CPU time summed over the {timed} of {len(names) + len(fnames)} configurations whose last simulation "
             "was timed (a configuration already in the cache is not simulated again)."]
    out = write_sensitivity_report(Path(args.report), runs, numerical, intro, mlines, base.tolerances, full, failures)
    atomic_write(build / "summary.json", json.dumps(
        [{"name": r.name, "family": r.family, "step": r.step,
          "counts": {f"{c}|{q}": v for (c, q), v in r.counts.items()}} for r in runs + full], indent=1))
    print(f"wrote {out}")
    return 0


def build_parser() -> argparse.ArgumentParser:
    p = Parser(prog="peakcurrent", description=__doc__.split("\n\n")[0])
    sub = p.add_subparsers(dest="command", required=True)

    def common(sp, config=True):
        sp.add_argument("--build", default=str(BUILD), help="build folder (default: build)")
        sp.add_argument("--pdk-root", dest="pdk_root", default=None, help="folder holding ihp-sg13g2 (default: $PDK_ROOT)")
        if config:
            sp.add_argument("--config", default=None, help="TOML run configuration (default: embedded)")
            sp.add_argument("--corner", default=None, help="tt, ss, ff, sf, fs or a kit library's PVT name such as typ_1p50V_25C (overrides the configuration's corner)")
            sp.add_argument("--cells", nargs="+", default=None,
                            help="cells to run, or one set: nine (the default), library (every characterised "
                                 "cell without state), sequential, all")

    sp = sub.add_parser("characterize", help="run ngspice and save results as JSON")
    common(sp)
    sp.add_argument("--jobs", "-j", type=jobs_count, default=None, help="parallel ngspice processes (default: cores)")
    sp.add_argument("--fresh", action="store_true",
                    help="run every deck again instead of reusing finished decks with unchanged inputs")
    sp.add_argument("--executor", choices=("process", "dask"), default="process",
                    help="process: a local process pool (default); dask: a Dask cluster (needs the 'scale' extra)")
    sp.add_argument("--scheduler", default=None,
                    help="with --executor dask: the scheduler's address (e.g. tcp://host:8786); default a LocalCluster "
                         "of --jobs workers")
    sp.set_defaults(func=cmd_characterize)

    sp = sub.add_parser("cells", help="every kit cell: family, kind, characterised or refused and why")
    common(sp, config=False)
    sp.add_argument("--markdown", default=None, help="also write the list as Markdown (e.g. reports/cells.md)")
    sp.set_defaults(func=cmd_cells)

    sp = sub.add_parser("liberty", help="write per-cell Liberty from saved results")
    common(sp)
    sp.set_defaults(func=cmd_liberty)

    sp = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    common(sp)
    sp.add_argument("files", nargs="*", help="per-cell files (default: build/lib/<corner>/cells/*.lib)")
    sp.add_argument("-o", "--output", default=None)
    sp.set_defaults(func=cmd_merge)

    sp = sub.add_parser("check", help="structural, OpenSTA and Yosys checks of written libraries")
    common(sp, config=False)
    sp.add_argument("libs", nargs="+")
    sp.add_argument("--yosys", action="store_true", help="also map the small design with Yosys")
    sp.set_defaults(func=cmd_check)

    sp = sub.add_parser("convergence", help="the numerical floor: decks vs a converged reference per quantity "
                        "(see 'peakcurrent convergence -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("states", help="wide cells: side states merged, checked at every state, reported "
                        "(see 'peakcurrent states -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("timing", help="timed paths vs ngspice, SPEF/SDF, off-grid interpolation "
                                       "(see 'peakcurrent timing -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("extract", help="cells extracted from the kit's layout and LVS-checked; schematic vs "
                                        "extracted against the kit (see 'peakcurrent extract -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("designs", help="real designs mapped once, timed with our library and the kit's "
                                        "(see 'peakcurrent designs -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("solver", help="NumPy MNA replay: device tables, accuracy vs ngspice, speed "
                                       "(see 'peakcurrent solver -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("stack", help="threshold, DVFS supplies, stack factors, reduced-supply Liberty "
                                      "(see 'peakcurrent stack -h')", add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("limits", help="max_capacitance, em tables, playback, fault (see 'peakcurrent limits -h')",
                        add_help=False)
    sp.add_argument("rest", nargs=argparse.REMAINDER)
    sp.set_defaults(func=cmd_delegated)

    sp = sub.add_parser("bench", help="regression bench: baseline vs change sets, deltas, flags")
    common(sp, config=False)
    sp.add_argument("--baseline", default="bench/baseline.toml")
    sp.add_argument("--changes", nargs="*", default=None, help="change-set TOML files (default: bench/changes/*.toml)")
    sp.add_argument("--overlay", default=None, help="TOML applied to the baseline and every change set (e.g. a CI sample)")
    sp.add_argument("--out", default="build/bench")
    sp.add_argument("--jobs", "-j", type=jobs_count, default=None)
    sp.add_argument("--report-only", action="store_true", help="exit 0 even when moves are flagged")
    sp.add_argument("--sample-report", default=None,
                    help="also write a short report (8 flag lines per change set, 3 PNGs) to this path")
    sp.add_argument("--no-limits", action="store_true", help="skip max_capacitance (its root finding costs ngspice runs)")
    sp.add_argument("--note", default=None, help="a sentence added under the short report's heading")
    sp.add_argument("--engine", choices=("ngspice", "solver"), default="ngspice",
                    help="ngspice decks (default) or the NumPy solver (timed arcs only, fast)")
    sp.add_argument("--pin", action="store_true", help="print the hashes of every kit file the decks read (and the Liberty) for [kit.sha256_16] and stop")
    sp.add_argument("--screen", action="store_true",
                    help="the solver screens every timed point, ngspice confirms what it flags and a random sample")
    sp.add_argument("--sample", type=share, default=0.1,
                    help="with --screen: share of the unflagged (cell, arc) pairs ngspice checks (default 0.1)")
    sp.set_defaults(func=cmd_bench)

    sp = sub.add_parser("tolerances", help="the bench's tolerances from the measured numerical floor")
    sp.add_argument("--baseline", default="bench/baseline.toml")
    sp.add_argument("--floor", default="bench/floor.toml",
                    help="per-quantity floor (TOML or JSON, e.g. build/convergence/tt/floor.json)")
    sp.add_argument("--multiple", type=float, default=3.0, help="tolerance = multiple x worst floor (default 3)")
    sp.add_argument("--min-rel", dest="min_rel", type=float, default=0.001, help="smallest relative tolerance")
    sp.add_argument("--check", action="store_true", help="exit 1 if the baseline differs from what the floor gives")
    sp.set_defaults(func=cmd_tolerances)

    sp = sub.add_parser("sensitivity", help="the smallest model change the bench flags (changes | points | run)")
    common(sp, config=False)
    sp.add_argument("action", choices=("changes", "points", "run"),
                    help="changes: measure the parameter mappings and write the change sets; points: run the goal "
                         "steps on the bench's grid and write the sweep's points (--overlay); run: sweep and report")
    sp.add_argument("--baseline", default="bench/baseline.toml")
    sp.add_argument("--changes", default="bench/changes/sensitivity", help="folder of the sensitivity change sets")
    sp.add_argument("--overlay", default="bench/sensitivity_grid.toml",
                    help="the sweep's points: TOML applied to the baseline and every change set (written by 'points')")
    sp.add_argument("--out", default="build/sensitivity")
    sp.add_argument("--report", default="reports/bench_sensitivity.md")
    sp.add_argument("--jobs", "-j", type=jobs_count, default=2)
    sp.add_argument("--full-build", dest="full_build", default="build/bench",
                    help="build folder of the goal steps on the bench's own grid (default: the bench's, whose "
                         "baseline they share)")
    sp.set_defaults(func=cmd_sensitivity)

    sp = sub.add_parser("report", help="accuracy report against the kit's shipped tables")
    common(sp)
    sp.add_argument("--reports", default="reports", help="report folder (default: reports)")
    sp.set_defaults(func=cmd_report)

    sp = sub.add_parser("unmet", help="print the figures not yet met (UNMET.toml), every row")
    sp.add_argument("--root", default=None, help="folder holding UNMET.toml (default: this checkout)")
    sp.set_defaults(func=cmd_unmet)

    sp = sub.add_parser("release", help="build sdist and wheel and tag v<version>; refused while UNMET.toml has a row")
    sp.add_argument("--root", default=None, help="the checkout to release (default: this checkout)")
    sp.add_argument("--dist", default="dist", help="output folder for sdist and wheel (default: dist)")
    sp.add_argument("--no-tag", action="store_true", help="build only, do not tag")
    sp.set_defaults(func=cmd_release)
    return p


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["limits"]:  # its own command line (python -m peakcurrent.limits)
        from .limits.__main__ import main as limits_main

        return limits_main(argv[1:])
    if argv[:1] == ["stack"]:  # its own command line (python -m peakcurrent.stack)
        from .stack.__main__ import main as stack_main

        return stack_main(argv[1:])
    if argv[:1] == ["solver"]:  # its own command line (python -m peakcurrent.solver)
        from .solver.__main__ import main as solver_main

        return solver_main(argv[1:])
    if argv[:1] == ["convergence"]:  # its own command line (python -m peakcurrent.convergence)
        from .convergence.__main__ import main as convergence_main

        return convergence_main(argv[1:])
    if argv[:1] == ["designs"]:  # its own command line (python -m peakcurrent.designs)
        from .designs.__main__ import main as designs_main

        return designs_main(argv[1:])
    if argv[:1] == ["timing"]:  # its own command line (python -m peakcurrent.timing)
        from .timing.__main__ import main as timing_main

        return timing_main(argv[1:])
    if argv[:1] == ["extract"]:  # its own command line (python -m peakcurrent.extract)
        from .extract.__main__ import main as extract_main

        return extract_main(argv[1:])
    if argv[:1] == ["states"]:  # its own command line (python -m peakcurrent.states)
        from .states.__main__ import main as states_main

        return states_main(argv[1:])
    return run_guarded(lambda: _dispatch(argv))


def _dispatch(argv: list[str]) -> int:
    args = build_parser().parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
