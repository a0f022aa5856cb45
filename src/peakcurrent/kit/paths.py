"""Where the IHP SG13G2 kit lies, and the environment every ngspice run needs.

The kit is used where it is installed (``$PDK_ROOT/ihp-sg13g2``); nothing is copied
into the repository.  ngspice reads the kit's ``.spiceinit``, which expands
``$PDK_ROOT/$PDK`` to find the OSDI models and the model libraries, so every run
gets ``PDK=ihp-sg13g2`` whatever the caller's environment says, and is made
single-threaded so that a process pool does not oversubscribe the cores.
"""
from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from ..errors import KitError

PDK_NAME = "ihp-sg13g2"
LIBERTY_NAMES = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


@dataclass(frozen=True)
class Kit:
    """Paths into one installed ihp-sg13g2 kit."""

    root: Path  # $PDK_ROOT/ihp-sg13g2

    @property
    def pdk_root(self) -> Path:
        return self.root.parent

    @property
    def ngspice_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    @property
    def models_dir(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def mos_lib(self) -> Path:
        return self.models_dir / "cornerMOSlv.lib"

    @property
    def res_lib(self) -> Path:
        return self.models_dir / "cornerRES.lib"

    @property
    def diode_lib(self) -> Path:
        """The kit's diode models (antennanp's dantenna/dpantenna), a plain include."""
        return self.models_dir / "diodes.lib"

    def device_includes(self, cell_spice: Path, subckt: str) -> list[Path]:
        """Model files a cell needs beyond the MOS and resistor sections: the diode
        models when its subcircuit instantiates anything but MOS devices."""
        from .netlist import other_devices

        return [self.diode_lib] if other_devices(cell_spice, subckt) else []

    @property
    def stdcell_dir(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def cell_spice(self) -> Path:
        return self.stdcell_dir / "spice" / "sg13g2_stdcell.spice"

    @property
    def gds(self) -> Path:
        """The standard cells' layout (extracted by Magic, ``extract``)."""
        return self.stdcell_dir / "gds" / "sg13g2_stdcell.gds"

    @property
    def magicrc(self) -> Path:
        """The kit's own Magic startup file (loads its ihp-sg13g2 tech and device setup)."""
        return self.root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

    @property
    def netgen_setup(self) -> Path:
        """The kit's netgen LVS setup (device classes, parallel merging, W/L tolerances)."""
        return self.root / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"

    @property
    def lef(self) -> Path:
        return self.stdcell_dir / "lef" / "sg13g2_stdcell.lef"

    @property
    def doc_dir(self) -> Path:
        return self.root / "libs.doc" / "doc"

    @property
    def liberty_dir(self) -> Path:
        return self.stdcell_dir / "lib"

    def liberty(self, which: str = "typ") -> Path:
        """A kit library by its short name (typ, slow, fast) or its PVT name (typ_1p50V_25C)."""
        return self.liberty_dir / LIBERTY_NAMES.get(which, f"sg13g2_stdcell_{which}.lib")

    @cached_property
    def version(self) -> str:
        """The kit's own version line (first non-empty line of its changelog heading)."""
        changelog = self.root / "CHANGELOG.md"
        if changelog.exists():
            for line in changelog.read_text(errors="replace").splitlines():
                if line.startswith("## "):
                    return line[3:].strip()
        return "unknown"

    def required_files(self) -> list[Path]:
        return [self.spiceinit, self.mos_lib, self.res_lib, self.cell_spice, self.liberty("typ")]

    def named_files(self, mos_lib: str | os.PathLike | None = None) -> list[Path]:
        """The files the kit's decks name: the corner's MOS library (``mos_lib``, a
        corner's own copy, else the kit's), the resistor library, the diode models and
        the kit's cell netlist (the driver chain's, and every schematic cell's)."""
        return [Path(mos_lib) if mos_lib else self.mos_lib, self.res_lib, self.diode_lib, self.cell_spice]

    def model_hash(self, mos_lib: str | os.PathLike | None = None) -> str:
        """Content hash of every file ngspice reads for the kit's decks (``spice.inputs``:
        the named files, everything they include, the .spiceinit and its OSDI models),
        with ``mos_lib`` in place of the kit's MOS library when given."""
        from ..spice.inputs import content_key, read_files

        return content_key(read_files(self, self.named_files(mos_lib)))


def files_hash(paths: list[Path]) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(p.name.encode())
        h.update(Path(p).read_bytes())
    return h.hexdigest()[:16]


def find_kit(pdk_root: str | os.PathLike | None = None) -> Kit:
    """Locate the kit from ``pdk_root`` or ``$PDK_ROOT``; raise one clear error if absent."""
    root_s = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root_s:
        raise KitError("PDK_ROOT is not set; export PDK_ROOT=<folder that holds ihp-sg13g2>")
    kit = Kit(Path(root_s) / PDK_NAME)
    if not kit.root.is_dir():
        raise KitError(f"no {PDK_NAME} kit under PDK_ROOT={root_s}; set PDK_ROOT to the folder that holds {PDK_NAME}/")
    missing = [str(p) for p in kit.required_files() if not p.exists()]
    if missing:
        raise KitError(f"kit at {kit.root} is incomplete, missing {missing[0]}")
    return kit


def ngspice_env(kit: Kit) -> dict[str, str]:
    """Environment for one single-threaded ngspice process that finds this kit."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root)
    env["PDK"] = PDK_NAME
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "passive"
    return env
