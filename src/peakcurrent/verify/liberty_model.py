"""A written Liberty file read back as plain data, in its *own* units.

The playback checks must judge the file, not our intentions: every index and value
is converted to SI with the units the file declares (time_unit,
capacitive_load_unit), every arc keeps the timing_sense the file states, and the
function/three_state the file gives are what the arcs are derived from.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.header import PinInfo, unit_scale


def _s(v) -> str:
    return str(v).strip().strip('"')


@dataclass
class LibTableSI:
    index_1: np.ndarray  # s
    index_2: np.ndarray | None  # F
    values: np.ndarray  # s (timing) or as written (others)


@dataclass
class LibArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    tables: dict[str, LibTableSI] = field(default_factory=dict)

    @property
    def name(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{w}"


@dataclass
class LibCell:
    name: str
    pins: dict[str, PinInfo]
    arcs: list[LibArc]


@dataclass
class LibModel:
    path: Path
    time_s: float
    cap_f: float
    voltage: float
    cells: dict[str, LibCell]


def read_liberty_model(path: Path) -> LibModel:
    from liberty.parser import parse_liberty

    lib = parse_liberty(Path(path).read_text())
    time_s = unit_scale(lib["time_unit"], "s")
    cap = lib["capacitive_load_unit"]
    cap_f = float(cap[0]) * unit_scale(f"1{_s(cap[1])}", "f")
    voltage = float(lib["nom_voltage"])
    cells = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        pins, arcs = {}, []
        for p in c.get_groups("pin"):
            pn = _s(p.args[0])
            pins[pn] = PinInfo(pn, _s(p["direction"]), _s(p["function"]) if p["function"] is not None else None,
                               _s(p["three_state"]) if p["three_state"] is not None else None)
            for t in p.get_groups("timing"):
                arc = LibArc(pn, _s(t["related_pin"]), _s(t["timing_type"] or "combinational"),
                             _s(t["timing_sense"]), _s(t["when"]) if t["when"] is not None else None)
                for g in t.groups:
                    if g.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        arc.tables[g.group_name] = LibTableSI(
                            g.get_array("index_1").ravel() * time_s, g.get_array("index_2").ravel() * cap_f,
                            np.atleast_2d(g.get_array("values")) * time_s)
                arcs.append(arc)
        cells[name] = LibCell(name, pins, arcs)
    return LibModel(Path(path), time_s, cap_f, voltage, cells)
