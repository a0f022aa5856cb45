"""``python -m peakcurrent.stack <command>``: the DVFS corner and the stack study.

    vth       measure Vth of the inverter's nmos/pmos (tt) and print the supplies
    factors   the stack study (Vth, supplies, rho, cross-check) -> build/stack/study.json
    liberty   characterise a dvfs corner (default: reduced) into one checked Liberty
    solver    the NumPy solver against ngspice at the reduced supply (a sample of cells)
    report    reports/dvfs_stack.md from the saved study and corner runs
    all       liberty (reduced) + factors + solver + report: the one command for the whole result

Errors print one ``Error PC-...`` line and exit with status 2.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from ..cliargs import Parser, jobs_count
from ..errors import ConfigError, run_guarded

ALL_COMMAND = "python -m peakcurrent.stack all --jobs 2"


def _kit(args):
    from ..kit.paths import find_kit

    return find_kit(args.pdk_root)


def _header(kit, build: Path):
    from ..kit.header import read_header

    return read_header(kit.liberty("typ"), kit.lef, Path(build) / "cache")


def stack_dir(build) -> Path:
    return Path(build) / "stack"


def cmd_vth(args) -> int:
    from .study import measure_all_vth, supplies_from

    kit = _kit(args)
    vth = measure_all_vth(kit, stack_dir(args.build) / "work", args.jobs, ("mos_tt",))
    for pol, r in vth["mos_tt"].items():
        print(f"{pol}: Vth {r.vth_cc_lin:.3f} V (100 nA x W/L, |Vds| 50 mV), {r.vth_cc_sat:.3f} V (|Vds| 1.2 V), "
              f"{r.vth_gm_lin:.3f} V (max gm); DIBL {r.dibl:.0f} mV/V")
    s = supplies_from(vth)
    print(f"supplies: near-threshold {s.near:.2f} V, reduced {s.reduced:.2f} V, nominal {s.nominal:.2f} V")
    return 0


def cmd_factors(args) -> int:
    from .study import run_study

    kit = _kit(args)
    res = run_study(kit, stack_dir(args.build) / "work", args.jobs, delay_check=not args.no_delay,
                    sweep=not args.no_sweep)
    out = res.save(stack_dir(args.build) / "study.json")
    for f in res.factors:
        if f["corner"] == "mos_tt":
            d = f"{f['rho_delay']:.3f}" if f["rho_delay"] is not None else "-"
            print(f"{f['symbol']:8s} tt {f['vdd']:.2f} V: rho {f['rho']:.3f} (delay {d}, no body {f['rho_no_body']:.3f})")
    print(f"stack study in {res.seconds:.0f} s -> {out}")
    return 0


def cmd_liberty(args) -> int:
    from .corner import build_corner, check_supply, config_path
    from ..config import load_config
    from .study import measure_all_vth, supplies_from

    kit = _kit(args)
    cfg_path = config_path(args.config)
    which = "near" if Path(cfg_path).stem.endswith("near") else "reduced"
    sup = supplies_from(measure_all_vth(kit, stack_dir(args.build) / "work", args.jobs, ("mos_tt",)))
    check_supply(load_config(cfg_path), sup, which)
    run = build_corner(kit, _header(kit, args.build), cfg_path, Path(args.build), args.jobs, yosys=not args.no_yosys)
    out = run.save(stack_dir(args.build) / f"corner_{Path(cfg_path).stem}.json")
    print(f"{run.path}: {run.checks}; {run.seconds_total:.0f} s ({run.seconds_characterize:.0f} s ngspice) -> {out}")
    return 0


def cmd_report(args) -> int:
    from .report import write_report
    from .study import StudyResult

    sd = stack_dir(args.build)
    study_path = sd / "study.json"
    if not study_path.exists():
        raise ConfigError(f"no stack study at {study_path}; run 'python -m peakcurrent.stack factors' first")
    corners = [json.loads(p.read_text()) for p in sorted(sd.glob("corner_*.json"))]
    sp = solver_path(args.build)
    solver = json.loads(sp.read_text()) if sp.exists() else None
    out = write_report(StudyResult.load(study_path), corners, Path(args.reports) / "dvfs_stack.md", ALL_COMMAND,
                       solver)
    print(f"wrote {out}")
    return 0


# the solver's reduced-supply sample: an inverter, the nand2/nor3 stacks, a non-unate
# cell, the tristate and the strong buffer
SOLVER_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_xor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8")


def solver_path(build) -> Path:
    return stack_dir(build) / "solver_reduced.json"


def cmd_solver(args) -> int:
    """The solver's accuracy check (``python -m peakcurrent.solver accuracy``) at the reduced corner;
    exit status 1 when a value is outside its bound (the report lists it)."""
    from ..solver.__main__ import main as solver_main
    from .corner import config_path

    return solver_main(["--build", str(args.build), "--config", str(config_path("reduced")), "accuracy",
                        "--cells", *SOLVER_CELLS, "--jobs", str(args.jobs), "--out", str(solver_path(args.build))])


def cmd_all(args) -> int:
    t0 = time.time()
    args.config = "reduced"
    cmd_liberty(args)
    cmd_factors(args)
    status = cmd_solver(args)
    cmd_report(args)
    print(f"all done in {time.time() - t0:.0f} s")
    return status


def build_parser() -> argparse.ArgumentParser:
    p = Parser(prog="python -m peakcurrent.stack", description=__doc__.split("\n\n")[0])
    sub = p.add_subparsers(dest="command", required=True)

    def common(sp):
        sp.add_argument("--build", default="build", help="build folder (default: build)")
        sp.add_argument("--pdk-root", dest="pdk_root", default=None, help="folder holding ihp-sg13g2")
        sp.add_argument("--jobs", "-j", type=jobs_count, default=2, help="ngspice processes at a time (default: 2)")
        sp.add_argument("--reports", default="reports", help="report folder (default: reports)")

    for name, fn, hlp in (("vth", cmd_vth, "threshold voltages and the supplies"),
                          ("factors", cmd_factors, "the stack study"),
                          ("liberty", cmd_liberty, "characterise a dvfs corner into a checked Liberty"),
                          ("solver", cmd_solver, "the NumPy solver vs ngspice at the reduced supply"),
                          ("report", cmd_report, "write reports/dvfs_stack.md"),
                          ("all", cmd_all, "liberty + factors + solver + report")):
        sp = sub.add_parser(name, help=hlp)
        common(sp)
        sp.set_defaults(func=fn)
        if name in ("liberty", "all"):
            sp.add_argument("--no-yosys", action="store_true", help="skip the Yosys mapping check")
        if name == "liberty":
            sp.add_argument("--config", default="reduced", help="reduced (default) or a dvfs TOML path")
        if name in ("factors", "all"):
            sp.add_argument("--no-delay", action="store_true", help="skip the delay cross-check")
            sp.add_argument("--no-sweep", action="store_true", help="skip the tt supply sweep")
    return p


def main(argv: list[str] | None = None) -> int:
    def run() -> int:
        args = build_parser().parse_args(argv)
        return args.func(args)

    return run_guarded(run)


if __name__ == "__main__":
    sys.exit(main())
