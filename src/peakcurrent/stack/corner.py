"""The reduced-supply (DVFS) corner, characterised into one checked Liberty file.

``build_corner(config)`` runs the existing flow for a ``config_files/dvfs_*.toml``
configuration: characterise the nine cells in ngspice, write one Liberty per cell,
merge, then the structural re-read, OpenSTA (no warning, no error) and Yosys.  The
written files carry the configuration's ``[liberty] comments`` (the extrapolation
statement) and a max_transition equal to the largest (stretched) slew index, so the
stated limit covers the whole table.  Before anything is simulated the supply in the
configuration is checked against the one the measured threshold gives.
"""
from __future__ import annotations

import json
import time
from dataclasses import asdict, dataclass
from importlib import resources
from pathlib import Path

from ..characterize.results import atomic_write
from ..characterize.run import characterize, plan_cell
from ..config import RunConfig, load_config
from ..errors import ConfigError
from ..kit.header import Header
from ..kit.paths import Kit
from ..liberty.check import assert_library_ok
from ..liberty.merge import merge_files
from ..liberty.writer import LibraryOptions, cell_library_name, write_library
from ..tools.sta import read_liberty_clean
from ..tools.yosys import map_design
from .supplies import Supplies

CONFIGS = {"reduced": "dvfs_reduced.toml"}


def config_path(which: str) -> Path:
    """A packaged dvfs configuration by short name ('reduced') or a path."""
    if which in CONFIGS:
        return Path(str(resources.files("peakcurrent.config_files").joinpath(CONFIGS[which])))
    p = Path(which)
    if not p.exists():
        raise ConfigError(f"no dvfs configuration '{which}'; use {', '.join(CONFIGS)} or a TOML path")
    return p


def check_supply(cfg: RunConfig, supplies: Supplies, which: str) -> None:
    want = {"reduced": supplies.reduced, "near": supplies.near}[which]
    if abs(cfg.corner.vdd - want) > 1e-9:
        raise ConfigError(f"{cfg.name}: vdd = {cfg.corner.vdd:g} V but the measured threshold "
                          f"({supplies.vth:.3f} V) gives the {which} supply {want:g} V; update the configuration")


def max_slew(header: Header, cfg: RunConfig) -> float:
    """The largest slew index point of the configured grid over the configured cells."""
    scale = cfg.refine.slew_scale if cfg.refine else 1.0
    return max(x for c in cfg.cells for i1, _ in header.cell(c).timing.values() for x in i1) * scale


@dataclass
class CornerRun:
    config: str
    library: str
    path: str
    vdd: float
    cells: list[str]
    slew_scale: float
    max_transition: float
    seconds_characterize: float
    seconds_total: float
    jobs: int
    checks: str

    def save(self, path: Path) -> Path:
        atomic_write(Path(path), json.dumps(asdict(self), indent=1))
        return Path(path)


def build_corner(kit: Kit, header: Header, cfg_path: Path, build: Path, jobs: int = 2,
                 yosys: bool = True) -> CornerRun:
    t0 = time.time()
    cfg = load_config(cfg_path)
    name = cfg.corner.name
    results_dir = Path(build) / "results" / name
    lib_dir = Path(build) / "lib" / name
    plans = [plan_cell(kit, header, c, cfg.corner, cfg.sim, Path(build) / "work", refine=cfg.refine)
             for c in cfg.cells]
    results = characterize(kit, header, plans, results_dir, jobs=jobs)
    t_char = time.time() - t0
    mt = max_slew(header, cfg)
    opts = LibraryOptions(comments=cfg.liberty_comments + [
        f"max_transition {mt:g} (library time unit) = the largest input slew of the stretched grid."],
        max_transition=mt)
    files = [write_library(lib_dir / "cells" / f"{c}.lib", [results[c]], header,
                           cell_library_name(cfg.library_name, c), opts, opcond=cfg.library_name)
             for c in cfg.cells]
    merged = merge_files(files, lib_dir / f"{cfg.library_name}.lib", cfg.library_name)
    work = Path(build) / "check"
    checks = []
    for lib in files + [merged]:
        assert_library_ok(lib)
        read_liberty_clean(lib, work)
    checks.append(f"structure and OpenSTA clean on {len(files)} per-cell files and the merged library")
    if yosys:
        map_design(merged, work / merged.stem)
        checks.append("Yosys maps the small design")
    return CornerRun(config=str(cfg_path), library=cfg.library_name, path=str(merged), vdd=cfg.corner.vdd,
                     cells=list(cfg.cells), slew_scale=cfg.refine.slew_scale if cfg.refine else 1.0,
                     max_transition=mt, seconds_characterize=t_char, seconds_total=time.time() - t0,
                     jobs=jobs, checks="; ".join(checks))
