"""The kit's cell subcircuits, parsed from sg13g2_stdcell.spice.

Decks include the kit's spice file where it lies; this module reads the same file to
know each cell's port order, its transistors (for the NumPy solver and for the
device-geometry list of the I-V/C-V sweeps), and to write netlist *variants* under
build/ (e.g. a transistor length doubled) for planted-fault checks.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..errors import UnknownCellError

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUM = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    """Parse a SPICE number with an optional scale suffix ('740.00n', '1.12u', '2.5e-13')."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SI[m.group(2).lower()]
    return value


@dataclass(frozen=True)
class Mosfet:
    """One transistor instance: terminals and geometry in SI units."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str  # sg13_lv_nmos / sg13_lv_pmos
    w: float
    l: float
    ng: int = 1
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0
    m: int = 1

    @property
    def polarity(self) -> str:
        return "pmos" if "pmos" in self.model else "nmos"

    def spice_line(self) -> str:
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.w:.6g} l={self.l:.6g} ng={self.ng} ad={self.ad:.6g} as={self.as_:.6g} "
                f"pd={self.pd:.6g} ps={self.ps:.6g} m={self.m}")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Mosfet, ...] = field(default_factory=tuple)

    @property
    def supply_ports(self) -> tuple[str, str]:
        return ("VDD", "VSS")

    @property
    def signal_ports(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in self.supply_ports)

    @property
    def internal_nodes(self) -> tuple[str, ...]:
        seen: list[str] = []
        for d in self.devices:
            for n in (d.drain, d.gate, d.source, d.bulk):
                if n not in self.ports and n not in seen:
                    seen.append(n)
        return tuple(seen)

    def spice(self, name: str | None = None) -> str:
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}"]
        lines += [d.spice_line() for d in self.devices]
        lines.append(".ends")
        return "\n".join(lines)

    def with_length_scaled(self, device_names: list[str], factor: float) -> "Subckt":
        """A variant with the named transistors' channel length multiplied by ``factor``."""
        unknown = set(device_names) - {d.name for d in self.devices}
        if unknown:
            raise UnknownCellError(f"{self.name} has no transistor {sorted(unknown)[0]}")
        devs = tuple(replace(d, l=d.l * factor) if d.name in device_names else d for d in self.devices)
        return replace(self, devices=devs)


def _logical_lines(text: str):
    buf = ""
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            buf += " " + line[1:].strip()
            continue
        if buf:
            yield buf
        buf = line
    if buf:
        yield buf


def _parse_mosfet(tokens: list[str]) -> Mosfet:
    name, d, g, s, b, model = tokens[:6]
    params = {}
    for tok in tokens[6:]:
        k, _, v = tok.partition("=")
        params[k.lower()] = v
    return Mosfet(name=name, drain=d, gate=g, source=s, bulk=b, model=model,
                  w=spice_number(params["w"]), l=spice_number(params["l"]),
                  ng=int(spice_number(params.get("ng", "1"))),
                  ad=spice_number(params.get("ad", "0")), as_=spice_number(params.get("as", "0")),
                  pd=spice_number(params.get("pd", "0")), ps=spice_number(params.get("ps", "0")),
                  m=int(spice_number(params.get("m", "1"))))


def parse_subckts(text: str) -> dict[str, Subckt]:
    cells: dict[str, Subckt] = {}
    current = None
    devices: list[Mosfet] = []
    for line in _logical_lines(text):
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            current = (tokens[1], tuple(tokens[2:]))
            devices = []
        elif key == ".ends" and current:
            cells[current[0]] = Subckt(current[0], current[1], tuple(devices))
            current = None
        elif current and key.startswith("x") and len(tokens) >= 6 and tokens[5].lower().endswith(("_nmos", "_pmos")):
            devices.append(_parse_mosfet(tokens))
    return cells


_CACHE: dict[Path, dict[str, Subckt]] = {}


def load_cells(spice_file: Path) -> dict[str, Subckt]:
    spice_file = Path(spice_file)
    if spice_file not in _CACHE:
        _CACHE[spice_file] = parse_subckts(spice_file.read_text())
    return _CACHE[spice_file]


def get_subckt(spice_file: Path, cell: str) -> Subckt:
    cells = load_cells(spice_file)
    if cell not in cells:
        raise UnknownCellError(f"cell '{cell}' is not in {spice_file}; check the cell name (e.g. sg13g2_inv_1)")
    return cells[cell]


_OTHER: dict[Path, dict[str, tuple[str, ...]]] = {}


def other_devices(spice_file: Path, cell: str) -> tuple[str, ...]:
    """Model names of a subcircuit's non-MOS instances (antennanp's ``dantenna`` and
    ``dpantenna`` diodes), which the MOS parser above leaves out: they count as devices
    (an antenna cell is not empty like a fill cell) and their models must be included."""
    spice_file = Path(spice_file)
    if spice_file not in _OTHER:
        out: dict[str, list[str]] = {}
        current = None
        for line in _logical_lines(spice_file.read_text()):
            tok = line.split()
            key = tok[0].lower()
            if key == ".subckt":
                current = tok[1]
                out[current] = []
            elif key == ".ends":
                current = None
            elif current and key[0] == "x":
                model = [t for t in tok if "=" not in t][-1]  # an instance's subcircuit: its last plain token
                if not model.lower().endswith(("_nmos", "_pmos")):
                    out[current].append(model)
        _OTHER[spice_file] = {k: tuple(v) for k, v in out.items()}
    return _OTHER[spice_file].get(cell, ())
