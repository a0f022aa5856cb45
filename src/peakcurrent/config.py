"""Run configuration: a TOML file (read with the standard library) plus overlays.

A configuration pins everything that determines the numbers: the corner (MOS and
RES sections, temperature, supply, optional model library), the ngspice options,
the cell list and the grid refinement.  ``overlay`` applies a change set (a small
TOML table of the same shape) on top of a base, which is how the regression bench
builds its variants from the pinned baseline.
"""
from __future__ import annotations

import copy
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .characterize.config import SimOptions
from .characterize.grid import Refinement
from .characterize.run import NINE_CELLS
from .errors import ConfigError
from .kit.corners import CORNERS, Corner

DEFAULT_CONFIG = "default.toml"


@dataclass(frozen=True)
class RunConfig:
    name: str
    corner: Corner
    sim: SimOptions
    cells: tuple[str, ...]
    refine: Refinement | None
    raw: dict

    @property
    def liberty_comments(self) -> list[str]:
        """Lines for the written Liberty's header comment ([liberty] comments = [...])."""
        return [str(x) for x in self.raw.get("liberty", {}).get("comments", [])]

    @property
    def library_name(self) -> str:
        return self.corner.library_name


def _merge(base: dict, over: dict) -> dict:
    out = copy.deepcopy(base)
    for k, v in over.items():
        if isinstance(v, dict) and isinstance(out.get(k), dict):
            out[k] = _merge(out[k], v)
        else:
            out[k] = copy.deepcopy(v)
    return out


def overlay(base: dict, over: dict) -> dict:
    return _merge(base, over)


def load_toml(path: Path | str) -> dict:
    p = Path(path)
    if not p.exists():
        raise ConfigError(f"configuration file {p} not found")
    try:
        return tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ConfigError(f"configuration file {p} is not valid TOML: {e}") from None


def default_raw() -> dict:
    return tomllib.loads(resources.files("peakcurrent.config_files").joinpath(DEFAULT_CONFIG).read_text())


def from_raw(raw: dict, name: str = "run") -> RunConfig:
    known = {"corner", "sim", "cells", "grid", "kit", "name", "limits", "tolerances", "bench", "liberty"}
    unknown = set(raw) - known
    if unknown:
        raise ConfigError(f"unknown configuration section(s) {', '.join(sorted(unknown))}; known: {', '.join(sorted(known))}")
    c = dict(raw.get("corner", {}))
    base = CORNERS.get(c.get("name", "tt"))
    try:
        corner = Corner(name=c.get("name", "tt"), mos=c.get("mos", base.mos if base else "mos_tt"),
                        res=c.get("res", base.res if base else "res_typ"),
                        temperature=float(c.get("temperature", base.temperature if base else 25.0)),
                        vdd=float(c.get("vdd", base.vdd if base else 1.2)),
                        reference=c.get("reference", base.reference if base else None),
                        mos_lib=c.get("mos_lib"))
    except (TypeError, ValueError) as e:
        raise ConfigError(f"corner: {e}") from None
    extra = set(c) - {"name", "mos", "res", "temperature", "vdd", "reference", "mos_lib"}
    if extra:
        raise ConfigError(f"unknown corner key(s) {', '.join(sorted(extra))}")
    sim = SimOptions.from_dict(dict(raw.get("sim", {})))
    cells = tuple(raw.get("cells", {}).get("list", NINE_CELLS))
    bad = [x for x in cells if not isinstance(x, str) or not x.startswith("sg13g2_")]
    if bad:
        raise ConfigError(f"cells: '{bad[0]}' is not an sg13g2 cell name")
    g = raw.get("grid", {})
    refine = None
    if g:
        try:
            extra = set(g) - {"slew_fractions", "slew_intervals", "load_fractions", "load_intervals", "pick_slews",
                              "pick_loads", "slew_scale"}
            if extra:
                raise ConfigError(f"unknown grid key(s) {', '.join(sorted(extra))}")
            refine = Refinement(slew_fractions=tuple(g.get("slew_fractions", ())), slew_intervals=int(g.get("slew_intervals", 0)),
                                load_fractions=tuple(g.get("load_fractions", ())), load_intervals=int(g.get("load_intervals", 0)),
                                pick_slews=tuple(int(x) for x in g.get("pick_slews", ())),
                                pick_loads=tuple(int(x) for x in g.get("pick_loads", ())),
                                slew_scale=float(g.get("slew_scale", 1.0)))
        except (TypeError, ValueError) as e:
            raise ConfigError(f"grid: {e}") from None
    return RunConfig(name=raw.get("name", name), corner=corner, sim=sim, cells=cells, refine=refine, raw=raw)


def load_config(path: Path | str | None = None, overlays: list[dict] | None = None) -> RunConfig:
    raw = default_raw() if path is None else _merge(default_raw(), load_toml(path))
    for o in overlays or []:
        raw = _merge(raw, o)
    return from_raw(raw, Path(path).stem if path else "default")
