"""The pinned baseline and the change sets compared against it.

The baseline is one committed TOML file (bench/baseline.toml) that pins everything
that determines the numbers: the kit files by content hash (``computed_from``: every
file ngspice reads for the kit's decks, followed through their includes, the
.spiceinit and its OSDI models, and the Liberty whose header gives the grid and
thresholds; the same files key the bench's caches), the corner, the ngspice options,
the input waveform rule, the cells, the grid and the tolerances.  Its *results* are
regenerated, never committed.  A run whose kit does not hash to the pins, or reads a
file they do not pin, stops with an error naming the file, so a silently changed kit
cannot pass as "no change".

A change set (bench/changes/*.toml) is a small overlay:

    name = "reltol_1e-4"
    description = "..."
    expect = "quiet" | "flags"   # what a healthy kit and bench must show
    [overlay.sim]                 # merged onto the baseline configuration
    reltol = 1e-4
    [netlist]                     # optional: a cell variant generated under build/
    cell = "sg13g2_buf_8"; devices = "output_stage"; length_factor = 2.0
    [model_card]                  # optional: a cornerMOSlv.lib copy with one .param changed
    section = "mos_tt"; param = "sg13g2_lv_nmos_ctl"; factor = 1.1
    params = { sg13g2_lv_nmos_vfbo = 1.001 }   # or several .params at once
    instance = { param = "factuo", factor = 1.01, subckts = ["sg13_lv_nmos", "sg13_lv_pmos"] }
                                  # a PSP instance parameter, in a copy of the model file
    included_only = true          # with instance alone: the kit's cornerMOSlv.lib word for word
                                  # beside the changed model file it includes (as an updated kit)
    [sensitivity]                 # optional: where the change sits in the sensitivity sweep
    family = "vth_nmos"; step = 5.0; unit = "mV"
    [analysis]                    # optional: how results are turned into quantities
    cv2_edge = "fall"             # (planted fault only)
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..config import RunConfig, from_raw, load_toml, overlay
from ..errors import ConfigError, KitError
from ..kit.paths import Kit, files_hash
from ..spice.inputs import read_files
from .compare import Tolerance, tolerances_from


def computed_from(kit: Kit, mos_lib: str | Path | None = None, cell_spice: Path | None = None) -> list[Path]:
    """Every file a bench result is computed from: what ngspice reads for the decks of a
    cell (``spice.inputs.read_files`` of the files the kit's decks name, with ``mos_lib``
    for the kit's MOS library and ``cell_spice`` for a netlist of the cell's own) and the
    kit Liberty whose header gives the grid, thresholds and units."""
    named = kit.named_files(mos_lib) + ([Path(cell_spice)] if cell_spice else [])
    return read_files(kit, named) + [kit.liberty("typ")]


def pinned_files(kit: Kit) -> dict[str, Path]:
    """The kit files a baseline pins, by name (the file name; the path in the kit when
    two files share one)."""
    out: dict[str, Path] = {}
    for p in computed_from(kit):
        out[_in_kit(kit, p) if p.name in out else p.name] = p
    return out


def kit_pins(kit: Kit) -> dict[str, str]:
    return {name: files_hash([p]) for name, p in pinned_files(kit).items()}


def _in_kit(kit: Kit, p: Path) -> str:
    return str(p.relative_to(kit.root)) if p.is_relative_to(kit.root) else str(p)


@dataclass
class Baseline:
    path: Path
    raw: dict
    config: RunConfig
    tolerances: dict[str, Tolerance]

    def verify_kit(self, kit: Kit) -> None:
        pins = self.raw.get("kit", {}).get("sha256_16", {})
        if not pins:
            raise ConfigError(f"{self.path} pins no kit files; run 'peakcurrent bench --pin' once and commit it")
        files = pinned_files(kit)
        now = {name: files_hash([p]) for name, p in files.items()}
        repin = "compare it as a change set or re-pin the baseline ('peakcurrent bench --pin' prints the pins)"
        for name, want in pins.items():
            if name not in now:
                raise KitError(f"{self.path} pins kit file {name}, which the kit's decks no longer read; {repin}")
            if now[name] != want:
                raise KitError(f"kit file {_in_kit(kit, files[name])} differs from the pinned baseline "
                               f"({now[name]} != {want}); {repin}")
        unpinned = [name for name in now if name not in pins]
        if unpinned:
            raise KitError(f"kit file {_in_kit(kit, files[unpinned[0]])} is read by the decks but {self.path} does "
                           f"not pin it; {repin}")


@dataclass
class ChangeSet:
    name: str
    description: str
    expect: str
    overlay: dict = field(default_factory=dict)
    netlist: dict | None = None
    model_card: dict | None = None
    analysis: dict = field(default_factory=dict)
    sensitivity: dict | None = None

    @property
    def cv2_edge(self) -> str:
        return self.analysis.get("cv2_edge", "rise")


def load_baseline(path: Path) -> Baseline:
    raw = load_toml(path)
    tol = raw.get("tolerances")
    if not tol:
        raise ConfigError(f"{path} has no [tolerances]")
    return Baseline(Path(path), raw, from_raw(raw, "baseline"), tolerances_from(tol))


def load_change(path: Path) -> ChangeSet:
    raw = load_toml(path)
    unknown = set(raw) - {"name", "description", "expect", "overlay", "netlist", "model_card", "analysis",
                          "sensitivity"}
    if unknown:
        raise ConfigError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    expect = raw.get("expect", "any")
    if expect not in ("quiet", "flags", "any"):
        raise ConfigError(f"{path}: expect must be quiet, flags or any")
    return ChangeSet(name=raw.get("name", Path(path).stem), description=raw.get("description", ""), expect=expect,
                     overlay=raw.get("overlay", {}), netlist=raw.get("netlist"), model_card=raw.get("model_card"),
                     analysis=raw.get("analysis", {}), sensitivity=raw.get("sensitivity"))


def change_config(base: Baseline, change: ChangeSet, mos_lib: Path | None = None) -> RunConfig:
    raw = overlay(base.raw, change.overlay)
    if mos_lib is not None:
        raw = overlay(raw, {"corner": {"mos_lib": str(mos_lib)}})
    return from_raw(raw, change.name)
