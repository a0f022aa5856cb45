"""Command line of the convergence study: ``python -m peakcurrent.convergence <command>``
(or ``peakcurrent convergence <command>``).

    run     characterise the configured cells three ways -- the decks as configured,
            the converged reference and its gear second opinion -- and write the
            per-quantity floor -> build/convergence/<corner>/floor.json
            (each way's results under build/convergence/<corner>/<mode>/<cell>.json;
            ``--reuse`` keeps results whose simulation options match)
    report  reports/convergence.md and the committed compact copy bench/floor.toml
            (the bench derives its tolerances from it) from floor.json
    check   exit 1 if a quantity of floor.json is above its target

By default the nine cells at tt on the kit's own 7x7 grids (``--config`` for
another grid, ``--cells`` for fewer).  ``--set name=value`` changes the decks'
options only (the reference stays the converged run of the configuration's decks):
how a step rule is compared against the same reference.

Errors print one ``Error PC-...`` line and exit with status 2.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import replace
from pathlib import Path

from ..errors import BenchError, ConfigError

MODES = ("deck", "converged", "gear")


def _parse_set(items: list[str]) -> dict:
    out = {}
    for it in items:
        name, sep, value = it.partition("=")
        if not sep:
            raise ConfigError(f"--set {it}: expected name=value")
        try:
            out[name] = {"true": True, "false": False}.get(value.lower(), None)
            if out[name] is None:
                out[name] = float(value)
        except ValueError:
            out[name] = value
    return out


def mode_options(cfg_sim, mode: str, deck_set: dict):
    from ..characterize.config import SimOptions
    from .floor import converged, second_opinion

    if mode == "deck":
        return SimOptions.from_dict({**cfg_sim.to_dict(), **deck_set})
    return converged(cfg_sim) if mode == "converged" else second_opinion(cfg_sim)


def run_modes(args) -> dict:
    from ..characterize.results import CellResult
    from ..characterize.run import characterize, plan_cell
    from ..cli import _config, _grid_header, _kit_and_header
    from .floor import errors, flatten_all, summarise

    cfg = _config(args)
    if args.waveform:
        cfg = replace(cfg, sim=cfg.sim.with_(input_waveform=args.waveform))
    kit, header = _kit_and_header(args)
    grids = _grid_header(kit, header, cfg.corner, args.build)
    base = Path(args.build) / "convergence" / cfg.corner.name
    deck_set = _parse_set(args.set)
    results, seconds, options = {}, {}, {}
    for mode in args.modes:
        opts = mode_options(cfg.sim, mode, deck_set)
        options[mode] = opts.to_dict()
        folder = base / (args.tag if mode == "deck" and args.tag else mode)
        paths = {c: folder / f"{c}.json" for c in cfg.cells}
        if args.reuse and all(p.exists() for p in paths.values()):
            loaded = {c: CellResult.load(p) for c, p in paths.items()}
            if all(r.sim == opts.to_dict() for r in loaded.values()):
                results[mode], seconds[mode] = loaded, None
                print(f"{mode}: reusing {folder}", file=sys.stderr)
                continue
        plans = [plan_cell(kit, header, c, cfg.corner, opts, Path(args.build) / "work" / "convergence" / mode,
                           refine=cfg.refine, grid_header=grids) for c in cfg.cells]
        t0 = time.time()
        print(f"{mode}: {len(plans)} cell(s), reltol {opts.reltol:g}, step / {opts.step_points:g} "
              f"<= {opts.max_step:g} s, {opts.method}", file=sys.stderr)
        results[mode] = characterize(kit, header, plans, folder, jobs=args.jobs, progress=not args.quiet)
        seconds[mode] = time.time() - t0
    ts, cf = header.units.time_s, header.units.capacitance_f
    flat = {m: flatten_all(r, ts, cf) for m, r in results.items()}
    ref = flat["converged"]
    floor = {"corner": cfg.corner.name, "cells": list(cfg.cells), "grid": cfg.name,
             "source": "peakcurrent convergence " + " ".join(args.argv), "options": options, "seconds": seconds,
             "quantities": {}, "second_opinion": {}}
    if "deck" in flat:
        floor["quantities"] = {q: w.to_dict() for q, w in summarise(errors(flat["deck"], ref), flat["deck"], ref).items()}
    if "gear" in flat:
        floor["second_opinion"] = {q: w.to_dict() for q, w in
                                   summarise(errors(flat["gear"], ref), flat["gear"], ref).items()}
    return floor


def print_floor(floor: dict) -> None:
    for title, qs in (("deck vs converged", floor["quantities"]), ("gear vs trap, converged", floor["second_opinion"])):
        if not qs:
            continue
        print(f"{title} ({floor['corner']}, {len(floor['cells'])} cell(s)):")
        for q, w in qs.items():
            mark = "" if w["worst"] <= w["target"] else f"  > target {100 * w['target']:g} %"
            print(f"  {q:<18} worst {100 * w['worst']:7.3f} %  p99 {100 * w['p99']:7.3f} %  n {w['n']:5d}  "
                  f"({w['where']}){mark}")


def above_target(floor: dict) -> list[str]:
    return [q for q, w in floor["quantities"].items() if w["worst"] > w["target"]]


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="peakcurrent convergence", description=__doc__.split("\n\n")[0])
    ap.add_argument("command", choices=("run", "report", "check"))
    ap.add_argument("--corner", default=None)
    ap.add_argument("--config", default=None, help="run configuration (default: the kit's 7x7 grids)")
    ap.add_argument("--cells", nargs="+", default=None)
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--build", default="build")
    ap.add_argument("--waveform", default=None, help="input edge shape for every mode (ideal | smooth | driver)")
    ap.add_argument("--modes", nargs="+", choices=MODES, default=list(MODES))
    ap.add_argument("--set", action="append", default=[], help="a deck option name=value (the decks only)")
    ap.add_argument("--tag", default=None, help="folder name of the decks' results (with --set)")
    ap.add_argument("--reuse", action="store_true", help="keep results whose simulation options match")
    ap.add_argument("--floor", default=None, help="floor.json (default build/convergence/<corner>/floor.json)")
    ap.add_argument("--reports", default="reports")
    ap.add_argument("--toml", default="bench/floor.toml", help="committed compact copy of the floor")
    ap.add_argument("--compare", action="append", default=[],
                    help="report: label=path of another run's floor.json, shown beside (e.g. another step rule)")
    ap.add_argument("--note", action="append", default=[], help="report: a paragraph added at the end")
    ap.add_argument("--quiet", action="store_true")
    args = ap.parse_args(argv)
    args.argv = argv
    try:
        corner = args.corner or "tt"
        floor_path = Path(args.floor or Path(args.build) / "convergence" / corner / "floor.json")
        if args.command == "run":
            if "converged" not in args.modes:
                raise ConfigError("the converged reference is what every mode is compared with: include it in --modes")
            floor = run_modes(args)
            floor_path.parent.mkdir(parents=True, exist_ok=True)
            floor_path.write_text(json.dumps(floor, indent=1))
            print_floor(floor)
            print(f"-> {floor_path}")
            return 0
        if not floor_path.exists():
            raise ConfigError(f"{floor_path} not found; run 'peakcurrent convergence run' first")
        floor = json.loads(floor_path.read_text())
        if args.command == "report":
            from .report import write_report, write_toml

            compare = {}
            for c in args.compare:
                label, sep, path = c.partition("=")
                if not sep or not Path(path).exists():
                    raise ConfigError(f"--compare {c}: expected label=path of an existing floor.json")
                compare[label] = json.loads(Path(path).read_text())
            md = write_report(floor, Path(args.reports) / "convergence.md", compare, args.note)
            toml = write_toml(floor, Path(args.toml))
            print(f"-> {md}, {toml}")
            return 0
        print_floor(floor)
        bad = above_target(floor)
        if bad:
            print(f"above target: {', '.join(bad)}")
        return 1 if bad else 0
    except BenchError as e:
        print(str(e), file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
