"""Run the baseline and the change sets, compare, report, and say whether anything moved.

Results are cached under build/bench/cache/<hash>/<cell>.json where the hash covers
everything that determines a cell's numbers (``_cell_hash``: corner, ngspice options,
grid, the deck and measurement code, the ngspice executable, and the content of every
file ngspice reads for the cell, the corner libraries followed through every file they
include, the netlists, the .spiceinit and its OSDI models, plus the kit Liberty the
header comes from), so a change set only re-simulates the cells it really changes (a
netlist variant of buf_8 re-runs buf_8 alone; an analysis-only change re-runs
nothing; a model file edited two includes below the corner library re-runs every
cell).  Below that, every
deck's log is kept under build/bench/work/<configuration>/ keyed by the deck's own
text and the files it reads (``spice.reuse``): a cell whose hash changed with code
that leaves its decks' text alone is measured again from the logs, without ngspice.
"""
from __future__ import annotations

import hashlib
import json
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..characterize.results import CellResult, atomic_write
from ..characterize.run import PlanWork, characterize_all, plan_cell
from ..config import RunConfig
from ..errors import ConfigError, SimulationError
from ..kit.header import Header
from ..kit.paths import Kit, files_hash
from ..spice.inputs import content_key, executable_hash
from ..spice.run import NGSPICE, worker_init
from .baseline import Baseline, ChangeSet, change_config, computed_from
from .compare import Delta, compare
from .quantities import Key, flatten
from .variants import included_variant, model_card_variant, netlist_variant


@dataclass
class ChangeOutcome:
    change: ChangeSet
    deltas: list[Delta]
    seconds: float
    simulated: list[str]
    work: "Work | None" = None

    @property
    def error(self) -> str:
        return self.work.error if self.work else ""

    @property
    def flags(self) -> list[Delta]:
        return [d for d in self.deltas if d.flagged]

    @property
    def as_expected(self) -> bool:
        if self.error:
            return self.change.expect == "any"
        return self.change.expect == "any" or (self.change.expect == "flags") == bool(self.flags)


def code_version() -> str:
    """Hash of the deck templates and the measurement code: a cached result made by
    other decks is never reused."""
    pkg = Path(__file__).resolve().parents[1]
    files = [pkg / "decks" / "templates" / "arc.sp.j2", pkg / "decks" / "templates" / "leakage.sp.j2",
             pkg / "measure" / "arc.py", pkg / "decks" / "stimulus.py",
             pkg / "decks" / "shapes.py", pkg / "decks" / "driver.py", pkg / "decks" / "templates" / "driver.sp.j2",
             pkg / "decks" / "render.py", pkg / "characterize" / "jobs.py"]
    return files_hash(files)


def _cell_hash(cfg: RunConfig, cell: str, cell_spice: Path, kit: Kit) -> str:
    """The key of a cell's cached results: the cell, corner, ngspice options, grid, deck
    and measurement code, the content of every file they are computed from
    (``baseline.computed_from``: every file ngspice reads for the cell's decks and the
    driver chain's, through every include, the .spiceinit and its OSDI models, and the
    Liberty header) and the ngspice executable."""
    key = {"cell": cell, "corner": cfg.corner.to_dict(), "sim": cfg.sim.to_dict(),
           "grid": asdict(cfg.refine) if cfg.refine else None,
           "files": content_key(computed_from(kit, cfg.corner.mos_lib, Path(cell_spice))),
           "ngspice": executable_hash(NGSPICE), "code": code_version()}
    key["corner"]["mos_lib"] = None  # its content is in "files"
    return hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()[:16]


def _limits_hash(cfg: RunConfig, cell: str, cell_spice: Path, kit: Kit) -> str:
    """The key of a cell's cached max_capacitance: its results' key, the ``[limits]``
    settings and the files the current limit is read from (the LEF's metal1 widths,
    the process specification's metal1 rule when no current limit is configured)."""
    from ..limits.current import LimitConfig
    from ..limits.density import SPEC_NAME

    lim = LimitConfig.from_raw(cfg.raw)
    files = [kit.lef] + ([kit.doc_dir / SPEC_NAME] if lim.current_limit_ma is None else [])
    key = {"cell": _cell_hash(cfg, cell, cell_spice, kit), "limits": lim.to_dict(),
           "files": content_key(p for p in files if p.is_file())}
    return hashlib.sha256(json.dumps(key, sort_keys=True).encode()).hexdigest()[:16]


def solver_result(kit: Kit, header: Header, cfg: RunConfig, cell: str, spice: Path, build: Path) -> CellResult:
    """A CellResult of the timed transitions replayed by the NumPy solver on the
    configured grid (no passive transitions, no leakage: the bench then compares only
    what both runs of an ``--engine solver`` comparison have)."""
    from ..characterize.jobs import transition_points
    from ..characterize.results import TransitionResult
    from ..solver.replay import device_set, replay

    plan = plan_cell(kit, header, cell, cfg.corner, cfg.sim, Path(build) / "work", cell_spice=spice, refine=cfg.refine)
    devices = device_set(plan.ctx, Path(build) / "solver")
    work = [(t, transition_points(t, plan.grid)) for t in plan.arcs.transitions]
    cr = CellResult(cell=cell, corner=cfg.corner.to_dict(), sim=cfg.sim.to_dict(),
                    kit={"version": kit.version, "model_hash": kit.model_hash(cfg.corner.mos_lib), "engine": "solver"},
                    inputs=list(plan.arcs.inputs), outputs=list(plan.arcs.outputs),
                    functions=dict(plan.arcs.functions), three_state=dict(plan.arcs.three_state))
    for rr in replay(plan.ctx, work, devices):
        slews = sorted({p[0] for p in rr.points})
        loads = sorted({p[1] for p in rr.points})
        table = {q: [[None] * len(loads) for _ in slews] for q in rr.quantities[0] if q not in ("steps", "rejected", "newton")}
        for (sl, c), q in zip(rr.points, rr.quantities):
            for k in table:
                table[k][slews.index(sl)][loads.index(c)] = q[k]
        cr.transitions[rr.transition.key] = TransitionResult(rr.transition, slews, loads, table)
    return cr


@dataclass
class Work:
    """What one configuration (the baseline or a change set) cost this run: the cells it
    simulated itself (a cell another configuration of the run already simulated, or the
    cache holds, costs nothing), their decks, (slew, load) points and CPU time, and
    the max_capacitance root findings it ran with their ngspice evaluations and CPU time."""

    simulated: list[str] = field(default_factory=list)
    decks: int = 0
    points: int = 0
    cpu_s: float = 0.0
    roots: list[str] = field(default_factory=list)
    root_runs: int = 0
    root_cpu_s: float = 0.0
    per_deck: list = field(default_factory=list)  # (kind, points, CPU seconds, deck_cost) of every deck it ran
    per_root: list = field(default_factory=list)  # (cell, ngspice runs, CPU seconds) of every root finding
    error: str = ""  # a simulation of this configuration failed (the change set breaks ngspice): its message
    failed: list[str] = field(default_factory=list)  # the cells whose simulation failed

    def to_dict(self) -> dict:
        return asdict(self)


@dataclass
class Configuration:
    """One run of the cells: the baseline or a change set, with the netlist each changed cell reads."""

    name: str
    cfg: RunConfig
    spice_for: dict[str, Path] = field(default_factory=dict)

    def spice(self, kit: Kit, cell: str) -> Path:
        return self.spice_for.get(cell, kit.cell_spice)


def netlists(kit: Kit, configs: list[Configuration], build: Path, jobs: int | None) -> list[dict[str, tuple]]:
    """Per configuration {cell: (netlist, its record)}: a netlist variant where the
    configuration has one (made from the schematic), else what its ``[kit] netlist``
    names (``extract.source``: the kit's schematic, or the cell extracted from the
    layout and checked, once per parasitics setting for the whole run)."""
    from ..extract.source import SCHEMATIC, cell_netlists

    extracted: dict[str, dict] = {}
    out = []
    for c in configs:
        src = c.cfg.netlist
        if src.extracted:
            have = extracted.setdefault(src.parasitics, {})
            missing = [x for x in c.cfg.cells if x not in c.spice_for and x not in have]
            have.update(cell_netlists(kit, src, missing, build, jobs or 1))
        out.append({cell: (c.spice_for[cell], dict(SCHEMATIC)) if cell in c.spice_for else
                    ((extracted[src.parasitics][cell].path, extracted[src.parasitics][cell].record) if src.extracted
                     else (kit.cell_spice, dict(SCHEMATIC))) for cell in c.cfg.cells})
    return out


def simulate(kit: Kit, header: Header, configs: list[Configuration], build: Path, jobs: int | None,
             progress: bool = True, keep_going: bool = False) -> tuple[list[dict[str, CellResult]], list[Work]]:
    """CellResults of every cell of every configuration, in ngspice: what the cache
    (build/cache/<hash>/) lacks is simulated once (two configurations with the same
    hash for a cell share it), every deck of every configuration in one pool, the
    longest first, so no worker idles between configurations.  ``keep_going``: a
    configuration whose simulation fails gets the error in its ``Work`` and lacks that
    cell; the others run on (without it the first failure stops the run)."""
    cache = Path(build) / "cache"
    out: list[dict[str, CellResult]] = [{} for _ in configs]
    work = [Work() for _ in configs]
    todo: dict[str, tuple[int, str, Path, dict]] = {}  # hash -> (first configuration, cell, netlist, its record)
    need: list[dict[str, str]] = [{} for _ in configs]  # configuration -> cell -> hash
    for k, (c, nets) in enumerate(zip(configs, netlists(kit, configs, build, jobs))):
        for cell in c.cfg.cells:
            spice, record = nets[cell]
            h = _cell_hash(c.cfg, cell, spice, kit)
            f = cache / h / f"{cell}.json"
            if f.exists():
                out[k][cell] = CellResult.load(f)
            else:
                need[k][cell] = h
                todo.setdefault(h, (k, cell, spice, record))
    if todo:
        hashes = sorted(todo, key=lambda h: (todo[h][0], configs[todo[h][0]].cfg.cells.index(todo[h][1])))
        # each configuration's decks in a folder of its name, every finished deck's log kept
        # there (``spice.reuse``, keyed by the deck's text and the files it reads): a run after a
        # change of the code that leaves a deck's text alone measures its log again, and runs
        # no ngspice for it
        plans = [plan_cell(kit, header, todo[h][1], configs[todo[h][0]].cfg.corner, configs[todo[h][0]].cfg.sim,
                           Path(build) / "work" / _folder(configs[todo[h][0]].name), cell_spice=todo[h][2],
                           refine=configs[todo[h][0]].cfg.refine, reuse=True, netlist=todo[h][3])
                 for h in hashes]
        if progress:
            print(f"simulating {len(plans)} (configuration, cell) pair(s) of {len(configs)} configuration(s) "
                  "in one pool", file=sys.stderr)
        pw: list[PlanWork] = []
        failed: dict = {}
        done = characterize_all(kit, header, plans, [cache / h for h in hashes], jobs=jobs, progress=progress, work=pw,
                                failed=failed if keep_going else None)
        by_hash = dict(zip(hashes, done))
        errors = {hashes[i]: e for i, e in failed.items()}
        for h, w in zip(hashes, pw):
            k, cell, *_ = todo[h]
            work[k].simulated.append(cell)
            work[k].decks += w.decks
            work[k].points += w.points
            work[k].cpu_s += w.cpu_s
            work[k].per_deck += w.per_deck
        for k in range(len(configs)):
            for cell, h in need[k].items():
                if h in errors:
                    work[k].error = work[k].error or " ".join(str(errors[h]).split())
                    work[k].failed.append(cell)
                else:
                    out[k][cell] = by_hash[h]
            if len(work[k].failed) > 1:
                work[k].error += f" (cells that failed: {', '.join(c.removeprefix('sg13g2_') for c in work[k].failed)})"
    return [{c: r[c] for c in configs[k].cfg.cells if c in r} for k, r in enumerate(out)], work


def _folder(name: str) -> str:
    return "".join(c if c.isalnum() or c in "._-" else "_" for c in name) or "_"


def run_config(kit: Kit, header: Header, cfg: RunConfig, build: Path, jobs: int | None,
               spice_for: dict[str, Path] | None = None, progress: bool = True,
               engine: str = "ngspice") -> tuple[dict[str, CellResult], list[str]]:
    """CellResults of every configured cell, simulating only what the cache lacks.
    ``spice_for``: a netlist variant per cell; every other cell simulates the netlist
    ``cfg.netlist`` names (``netlists``)."""
    from ..errors import ExtractedSolverError

    spice_for = spice_for or {}
    if engine == "solver" and cfg.netlist.extracted:
        raise ExtractedSolverError("the NumPy solver replays the transistors only, not an extracted netlist's "
                                   "wiring capacitance and resistance: use --engine ngspice with [kit] netlist = "
                                   '"extracted", or the schematic netlist with the solver')
    if engine != "solver":
        res, work = simulate(kit, header, [Configuration(cfg.name, cfg, spice_for)], build, jobs, progress)
        return res[0], work[0].simulated
    cache = Path(build) / "cache"
    results, todo = {}, []
    for cell in cfg.cells:
        spice = spice_for.get(cell, kit.cell_spice)
        h = _cell_hash(cfg, cell, spice, kit) + "_solver"
        f = cache / h / f"{cell}.json"
        if f.exists():
            results[cell] = CellResult.load(f)
        else:
            todo.append((cell, spice, h))
    for cell, spice, h in todo:
        if progress:
            print(f"solver: {cell}", file=sys.stderr)
        results[cell] = solver_result(kit, header, cfg, cell, spice, build)
        results[cell].save(cache / h / f"{cell}.json")
    return results, [c for c, _, _ in todo]


def _derive(s, cr: CellResult) -> tuple[dict, float]:
    """One cell's max_capacitance root finding (``limits.flow``) and its CPU time (the
    worker and its ngspice runs)."""
    from ..characterize.jobs import _cpu
    from ..limits.flow import _derive_cell

    c0 = _cpu()
    d = _derive_cell(s, cr)
    return d, _cpu() - c0


def max_capacitance_all(kit: Kit, header: Header, configs: list[Configuration], results: list[dict[str, CellResult]],
                        build: Path, jobs: int | None, work: list[Work] | None = None) -> list[dict[Key, float]]:
    """max_capacitance of every output (F) of every configuration, by the limits flow's
    root finding, cached per cell with the results it is derived from
    (build/limits/<hash>/, ``_limits_hash``: the results' key, the ``[limits]`` settings
    and the files the current limit comes from): a configuration whose cell results are
    another's (the same hash: an analysis change, or the cells a netlist variant leaves
    alone) finds no root again.  The root findings still to
    do, of every configuration, run in one pool, the largest cells first."""
    from concurrent.futures import ProcessPoolExecutor
    from dataclasses import replace

    from ..characterize.run import default_jobs
    from ..limits.current import LimitConfig
    from ..limits.density import read_metal1_rule
    from ..limits.flow import Setup
    from ..limits.lef import read_lef

    limits = Path(build) / "limits"
    tags = [{c: _limits_hash(cf.cfg, c, Path(r.kit["cell_spice"]), kit) for c, r in res.items()}
            for cf, res in zip(configs, results)]
    todo: dict[str, tuple[int, str]] = {}
    for k, t in enumerate(tags):
        for c, tag in t.items():
            if not (limits / tag / "max_capacitance.json").exists():
                todo.setdefault(tag, (k, c))
    if todo:
        rule = lef = None
        tasks = []
        for tag, (k, c) in todo.items():
            cfg = configs[k].cfg
            lim = LimitConfig.from_raw(cfg.raw)
            if rule is None and lim.current_limit_ma is None:
                rule = read_metal1_rule(kit.doc_dir)
            lef = lef or read_lef(kit.lef)
            root = limits / ("run_" + tag)
            s = Setup(kit, header, replace(cfg, cells=(c,)), lim, root,
                      None if lim.current_limit_ma is not None else rule, lef, root / "results")
            tasks.append((tag, k, c, s, results[k][c]))
        # the longest root findings first: a cell's runs grow with its transistors
        tasks.sort(key=lambda t: -_devices(kit, t[4]))
        n = max(1, min(jobs or default_jobs(), len(tasks)))
        with ProcessPoolExecutor(n, initializer=worker_init) as pool:
            futs = [(t, pool.submit(_derive, t[3], t[4])) for t in tasks]
            for (tag, k, c, s, cr), f in futs:
                d, cpu = f.result()
                atomic_write(limits / tag / "max_capacitance.json",
                             json.dumps({f"{c}:{p['pin']}": p["max_capacitance"] * header.units.capacitance_f
                                         for p in d["pins"]}))
                if work is not None:
                    work[k].roots.append(c)
                    work[k].root_runs += d["runs"]
                    work[k].root_cpu_s += cpu
                    work[k].per_root.append((c, d["runs"], cpu))
    out = []
    for t in tags:
        caps: dict[Key, float] = {}
        for c in sorted(t):
            for key, v in json.loads((limits / t[c] / "max_capacitance.json").read_text()).items():
                caps[Key(key.split(":")[0], f"{key.split(':')[1]} output", "max_capacitance", "-")] = v
        out.append(caps)
    return out


def _devices(kit: Kit, cr: CellResult) -> int:
    from ..kit.netlist import get_subckt

    return len(get_subckt(Path(cr.kit.get("cell_spice") or kit.cell_spice), cr.cell).devices)


def change_setup(kit: Kit, base: Baseline, change: ChangeSet, build: Path) -> tuple[RunConfig, dict[str, Path]]:
    """The run configuration of a change set and the netlist each changed cell reads."""
    mos_lib = None
    if change.model_card:
        mc = change.model_card
        if mc.get("included_only"):
            if not mc.get("instance") or mc.get("params") or mc.get("param"):
                raise ConfigError(f"change set {change.name}: [model_card] included_only changes the included model "
                                  "file alone: give its instance parameter and no .param")
            mos_lib = included_variant(kit, mc["instance"], Path(build).resolve() / "variants")
        else:
            mos_lib = model_card_variant(kit, mc["section"], mc.get("params") or mc.get("param"),
                                         float(mc["factor"]) if "factor" in mc else None,
                                         Path(build).resolve() / "variants", mc.get("instance"))
    cfg = change_config(base, change, mos_lib)
    spice_for = {}
    if change.netlist:
        nl = change.netlist
        spice_for[nl["cell"]] = netlist_variant(kit, nl["cell"], nl.get("devices", "output_stage"),
                                                float(nl["length_factor"]), Path(build).resolve() / "variants")
    return cfg, spice_for


def configuration(kit: Kit, base: Baseline, change: ChangeSet, build: Path) -> Configuration:
    cfg, spice_for = change_setup(kit, base, change, build)
    return Configuration(change.name, cfg, spice_for)


def flat_values(results: dict[str, CellResult], cv2_edge: str, header: Header) -> dict[Key, float]:
    flat: dict[Key, float] = {}
    for cr in results.values():
        flat.update(flatten(cr, cv2_edge, header.units.capacitance_f, header.units.time_s))
    return flat


def run_change(kit: Kit, header: Header, base: Baseline, base_flat: dict, change: ChangeSet, build: Path,
               jobs: int | None, progress: bool = True, engine: str = "ngspice", limits: bool = False) -> ChangeOutcome:
    """One change set against a baseline already flattened (``base_flat``)."""
    t0 = time.time()
    conf = configuration(kit, base, change, build)
    if engine == "solver":
        results, simulated = run_config(kit, header, conf.cfg, build, jobs, conf.spice_for, progress, engine)
        work = Work(simulated=simulated)
    else:
        res, ws = simulate(kit, header, [conf], build, jobs, progress)
        results, work = res[0], ws[0]
    flat = flat_values(results, change.cv2_edge, header)
    if limits:
        flat.update(max_capacitance_all(kit, header, [conf], [results], build, jobs, [work])[0])
    return ChangeOutcome(change, compare(base_flat, flat, base.tolerances), time.time() - t0, work.simulated, work)


def run_bench(kit: Kit, header: Header, base: Baseline, changes: list[ChangeSet], build: Path,
              jobs: int | None = None, progress: bool = True, engine: str = "ngspice",
              limits: bool = False) -> tuple[dict, list[ChangeOutcome], "Work"]:
    """The baseline and every change set.  With ngspice, every cell of every
    configuration that the cache lacks is simulated in one pool, then every
    max_capacitance root finding still to do in one pool.  Returns the baseline's
    flattened values, one outcome per change set (``ChangeOutcome.work``: what it cost)
    and the baseline's own ``Work``."""
    base.verify_kit(kit)
    t0 = time.time()
    configs = [Configuration("baseline", base.config)] + [configuration(kit, base, ch, build) for ch in changes]
    if progress:
        print(f"baseline: {len(base.config.cells)} cell(s) at {base.config.corner.name} and {len(changes)} change "
              f"set(s) ({engine})", file=sys.stderr)
    if engine == "solver":
        results, work = [], []
        for c in configs:
            r, sim = run_config(kit, header, c.cfg, build, jobs, c.spice_for, progress, engine)
            results.append(r)
            work.append(Work(simulated=sim))
    else:
        results, work = simulate(kit, header, configs, build, jobs, progress, keep_going=True)
    if work[0].error:
        raise SimulationError(f"the baseline could not be simulated: {work[0].error}")
    ok = [k for k in range(len(configs)) if not work[k].error]
    flats = [flat_values(r, "rise" if k == 0 else changes[k - 1].cv2_edge, header) for k, r in enumerate(results)]
    if limits:
        if progress:
            print("max_capacitance root finding", file=sys.stderr)
        caps = max_capacitance_all(kit, header, [configs[k] for k in ok], [results[k] for k in ok], build, jobs,
                                   [work[k] for k in ok])
        for k, c in zip(ok, caps):
            flats[k].update(c)
    seconds = time.time() - t0
    outcomes = []
    for k, ch in enumerate(changes, 1):
        base_flat = flats[0]
        if work[k].error:  # the cells it did simulate, and no max_capacitance: the error says what is missing
            base_flat = {key: v for key, v in flats[0].items()
                         if key.cell in results[k] and key.quantity != "max_capacitance"}
        outcomes.append(ChangeOutcome(ch, compare(base_flat, flats[k], base.tolerances, scale_from=flats[0]), seconds,
                                      work[k].simulated, work[k]))
    return flats[0], outcomes, work[0]
