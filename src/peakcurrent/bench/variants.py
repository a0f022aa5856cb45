"""Inputs a change set may need that are generated under build/, never committed.

* A netlist variant: the kit's subcircuit of one cell with chosen transistors'
  channel length scaled (e.g. sg13g2_buf_8's output stage with L doubled), written
  as a one-cell spice file that decks include instead of the kit's library file.
* A model-card update: a copy of the kit's cornerMOSlv.lib with one ``.param`` of
  one section changed; the sections keep including the kit's own model files by
  absolute path, so only the changed parameter differs.
* A model-card update in an included file only, as an updated kit ships it
  (``included_variant``): the kit's cornerMOSlv.lib word for word, in a folder where
  the model file it includes is the changed copy and every other file a link to the
  kit's; nothing the corner library itself says differs, only what it reads.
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
_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)
_INSTANCE = re.compile(r"^(\s*\+\s*)(\w+)(\s*=\s*)([-+0-9.eE]+)(\s*)$")


def _absolute_include(line: str, folder: Path, replace: dict[str, Path] | None = None) -> str:
    inc = _INCLUDE.match(line)
    if not inc:
        return line
    name = inc.group(2).strip(chr(34))
    if replace and name in replace:
        return f"{inc.group(1)}{replace[name]}"
    return line if name.startswith("/") else f"{inc.group(1)}{folder / name}"


def instance_variant(kit: Kit, param: str, factor: float, subckts: list[str], outdir: Path) -> Path:
    """A copy of the kit's sg13g2_moslv_mod.lib whose transistor subcircuits ``subckts``
    pass the PSP instance parameter ``param`` (e.g. factuo, the zero-field mobility
    factor) multiplied by ``factor``; its own includes point back into the kit."""
    mod = kit.models_dir / "sg13g2_moslv_mod.lib"
    out, inside, changed = [], None, 0
    want = {s.lower() for s in subckts}
    for line in mod.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt "):
            inside = low.split()[1]
        elif low.startswith(".ends"):
            inside = None
        m = _INSTANCE.match(line)
        if inside in want and m and m.group(2).lower() == param.lower():
            line = f"{m.group(1)}{m.group(2)}{m.group(3)}{float(m.group(4)) * factor:.8g}{m.group(5)}"
            changed += 1
        out.append(_absolute_include(line, kit.models_dir))
    if changed == 0:
        raise ConfigError(f"model-card variant: instance parameter {param} not found in subcircuit(s) "
                          f"{', '.join(subckts)} of {mod}")
    path = Path(outdir) / f"sg13g2_moslv_mod_{'_'.join(sorted(want))}_{param}_x{factor:.8g}.lib"
    atomic_write(path, "\n".join(out) + "\n")
    return path


def model_card_variant(kit: Kit, section: str, param: str | dict[str, float], factor: float | None, outdir: Path,
                       instance: dict | None = None) -> Path:
    """A cornerMOSlv.lib copy with ``param`` in ``section`` multiplied by ``factor``
    (or every ``{param: factor}`` of a dict), and with ``instance`` (a dict of param,
    factor, subckts) applied to a copy of the model file the section includes."""
    params = dict(param) if isinstance(param, dict) else ({param: float(factor)} if param else {})
    todo = {k.lower(): float(v) for k, v in params.items()}
    replace = None
    if instance:
        mod = instance_variant(kit, instance["param"], float(instance["factor"]),
                               list(instance.get("subckts", ["sg13_lv_nmos", "sg13_lv_pmos"])), outdir)
        replace = {"sg13g2_moslv_mod.lib": mod}
    src = kit.mos_lib.read_text().splitlines()
    out, inside = [], False
    changed = {k: 0 for k in todo}
    replaced = 0
    for line in src:
        low = line.strip().lower()
        if low.startswith(".lib ") and low.split()[1] == section.lower():
            inside = True
        elif low.startswith(".endl"):
            inside = False
        m = _PARAM.match(line)
        if inside and m and m.group(2).lower() in todo:
            f = todo[m.group(2).lower()]
            line = f"{m.group(1)}{m.group(2)}{m.group(3)}{float(m.group(4)) * f:.8g}{m.group(5)}"
            changed[m.group(2).lower()] += 1
        inc = _INCLUDE.match(line)
        if inside and replace and inc and inc.group(2).strip(chr(34)) in replace:
            replaced += 1
        out.append(_absolute_include(line, kit.models_dir, replace if inside else None))
    for k, n in changed.items():
        if n != 1:
            raise ConfigError(f"model-card variant: parameter {k} found {n} times in section {section} of {kit.mos_lib}")
    if replace and replaced != 1:
        raise ConfigError(f"model-card variant: section {section} of {kit.mos_lib} includes sg13g2_moslv_mod.lib "
                          f"{replaced} times, expected once")
    if not todo and not instance:
        raise ConfigError("model-card variant: no parameter to change")
    tag = "_".join(f"{k}_x{v:.8g}" for k, v in sorted(todo.items()))
    if instance:
        tag += ("_" if tag else "") + f"{instance['param']}_x{float(instance['factor']):.8g}"
    path = Path(outdir) / f"cornerMOSlv_{section}_{tag}.lib"
    atomic_write(path, "\n".join(out) + "\n")
    return path


def included_variant(kit: Kit, instance: dict, outdir: Path) -> Path:
    """The kit's models folder with only sg13g2_moslv_mod.lib changed (``instance``: a PSP
    instance parameter, as ``instance_variant``): cornerMOSlv.lib is the kit's, byte for byte,
    and its relative include reads the changed copy beside it; every other file of the
    folder is a link to the kit's.  Returns the folder's cornerMOSlv.lib."""
    mod = instance_variant(kit, instance["param"], float(instance["factor"]),
                           list(instance.get("subckts", ["sg13_lv_nmos", "sg13_lv_pmos"])), outdir)
    folder = Path(outdir) / f"models_{mod.stem}"
    folder.mkdir(parents=True, exist_ok=True)
    for f in sorted(kit.models_dir.iterdir()):
        dst = folder / f.name
        if f.name == "sg13g2_moslv_mod.lib":
            atomic_write(dst, mod.read_text())
        elif not dst.is_symlink():
            dst.symlink_to(f.resolve())
    return folder / kit.mos_lib.name
