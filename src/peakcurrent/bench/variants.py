"""Inputs a change set may need that are generated under build/, never committed.

* A netlist variant: the kit's subcircuit of one cell with chosen transistors'
  channel length scaled (e.g. sg13g2_buf_8's output stage with L doubled), written
  as a one-cell spice file that decks include instead of the kit's library file.
* A model-card update: a copy of the kit's cornerMOSlv.lib with one ``.param`` of
  one section changed; the sections keep including the kit's own model files by
  absolute path, so only the changed parameter differs.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..characterize.results import atomic_write
from ..errors import ConfigError
from ..kit.netlist import Subckt, get_subckt
from ..kit.paths import Kit


def output_stage(sub: Subckt, pin: str) -> list[str]:
    """Transistors whose drain or source is the output pin: the cell's output stage."""
    return [d.name for d in sub.devices if pin in (d.drain, d.source)]


def netlist_variant(kit: Kit, cell: str, devices: list[str] | str, length_factor: float, outdir: Path) -> Path:
    """Write ``cell`` with the named transistors' L scaled; returns the spice file."""
    sub = get_subckt(kit.cell_spice, cell)
    if devices == "output_stage":
        out_pins = [p for p in sub.signal_ports if any(p in (d.drain, d.source) for d in sub.devices)]
        devices = [n for p in out_pins for n in output_stage(sub, p)]
    if not devices:
        raise ConfigError(f"netlist variant of {cell}: no transistor selected")
    var = sub.with_length_scaled(list(devices), length_factor)
    path = Path(outdir) / f"{cell}_L{length_factor:g}x_{'_'.join(sorted(devices))}.spice"
    text = (f"* {cell} with {', '.join(sorted(devices))} channel length x{length_factor:g}, generated from\n"
            f"* {kit.cell_spice}\n{var.spice()}\n")
    atomic_write(path, text)
    return path


_PARAM = re.compile(r"^(\s*\.param\s+)(\S+)(\s*=\s*)([-+0-9.eE]+)(.*)$", re.IGNORECASE)


def model_card_variant(kit: Kit, section: str, param: str, factor: float, outdir: Path) -> Path:
    """A cornerMOSlv.lib copy with ``param`` in ``section`` multiplied by ``factor``."""
    src = kit.mos_lib.read_text().splitlines()
    out, inside, changed = [], False, 0
    for line in src:
        low = line.strip().lower()
        if low.startswith(".lib ") and low.split()[1] == section.lower():
            inside = True
        elif low.startswith(".endl"):
            inside = False
        m = _PARAM.match(line)
        if inside and m and m.group(2).lower() == param.lower():
            line = f"{m.group(1)}{m.group(2)}{m.group(3)}{float(m.group(4)) * factor:.6g}{m.group(5)}"
            changed += 1
        inc = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if inc and not inc.group(2).startswith("/"):
            line = f"{inc.group(1)}{kit.models_dir / inc.group(2).strip(chr(34))}"
        out.append(line)
    if changed != 1:
        raise ConfigError(f"model-card variant: parameter {param} found {changed} times in section {section} of {kit.mos_lib}")
    path = Path(outdir) / f"cornerMOSlv_{section}_{param}_x{factor:g}.lib"
    atomic_write(path, "\n".join(out) + "\n")
    return path
