"""A written Liberty's power and capacitance entries read back as plain data, in SI.

The playback of internal_power, leakage_power and pin capacitance must judge the file,
not the results it was written from, so every number is converted with the units the
file itself declares: internal_power tables in voltage_unit x capacitive_load_unit
(Liberty's energy unit: 1 V x 1 pF = 1 pJ), leakage in leakage_power_unit, pin
capacitances in capacitive_load_unit, table indices in time_unit and
capacitive_load_unit.  Timing groups are read by ``liberty_model``.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.header import unit_scale

CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def _s(v) -> str:
    return str(v).strip().strip('"')


def file_units(lib) -> tuple[float, float]:
    """(time_unit in s, capacitive_load_unit in F) of a liberty-parser tree: the units a
    table's indices and capacitances are read in."""
    cap = lib["capacitive_load_unit"]
    return unit_scale(lib["time_unit"], "s"), float(cap[0]) * unit_scale(f"1{_s(cap[1])}", "f")


def reader_weights(x: float, index: np.ndarray) -> tuple[int, float]:
    """The interval of ``index`` a Liberty reader interpolates ``x`` in (the end one beyond
    the ends, so it extrapolates linearly) and x's place in it (0 at its start, 1 at its end)."""
    k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    return k, (x - index[k]) / (index[k + 1] - index[k])


@dataclass
class PowerTable:
    index_1: np.ndarray  # s
    index_2: np.ndarray | None  # F (None: a 1-D table over the input slew)
    values: np.ndarray  # J


@dataclass
class PowerGroup:
    """One ``internal_power`` group of a pin: an output's (related_pin set) or an
    input's own (related_pin None, when only)."""

    pin: str
    related_pin: str | None
    when: str | None
    tables: dict[str, PowerTable] = field(default_factory=dict)  # rise_power / fall_power

    @property
    def name(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return (f"{self.related_pin}->{self.pin}" if self.related_pin else f"{self.pin} (input)") + w


@dataclass
class PowerCell:
    name: str
    groups: list[PowerGroup]
    leakage: list[tuple[str | None, float]]  # (when, W)
    cell_leakage_power: float | None  # W
    pin_caps: dict[str, dict[str, float | tuple[float, float]]]  # input pin -> capacitance attributes (F)


@dataclass
class PowerModel:
    path: Path
    voltage_v: float  # voltage_unit
    cells: dict[str, PowerCell]


def _table(g, time_s: float, cap_f: float, energy_j: float) -> PowerTable:
    i2 = g.get_array("index_2").ravel() * cap_f if g["index_2"] is not None else None
    values = np.asarray(g.get_array("values"), dtype=float) * energy_j
    values = values.ravel() if i2 is None else np.atleast_2d(values)
    return PowerTable(g.get_array("index_1").ravel() * time_s, i2, values)


def read_liberty_power(path: Path, lib=None) -> PowerModel:
    """The file at ``path`` (``lib``: its liberty-parser tree, when the caller has read it already)."""
    from liberty.parser import parse_liberty

    lib = lib if lib is not None else parse_liberty(Path(path).read_text())
    time_s, cap_f = file_units(lib)
    volt = unit_scale(lib["voltage_unit"], "V")
    leak_w = unit_scale(lib["leakage_power_unit"], "W")
    energy_j = volt * cap_f
    cells = {}
    for c in lib.get_groups("cell"):
        groups, caps = [], {}
        for p in c.get_groups("pin"):
            pn = _s(p.args[0])
            for ip in p.get_groups("internal_power"):
                g = PowerGroup(pn, _s(ip["related_pin"]) if ip["related_pin"] is not None else None,
                               _s(ip["when"]) if ip["when"] is not None else None)
                for t in ip.groups:
                    if t.group_name in ("rise_power", "fall_power"):
                        g.tables[t.group_name] = _table(t, time_s, cap_f, energy_j)
                groups.append(g)
            if _s(p["direction"]) == "input" and p["capacitance"] is not None:
                caps[pn] = {k: float(p[k]) * cap_f for k in CAPACITANCES if p[k] is not None}
                caps[pn].update({k: tuple(float(x) * cap_f for x in p[k]) for k in RANGES if p[k] is not None})
        leakage = [(_s(g["when"]) if g["when"] is not None else None, float(g["value"]) * leak_w)
                   for g in c.get_groups("leakage_power")]
        total = float(c["cell_leakage_power"]) * leak_w if c["cell_leakage_power"] is not None else None
        cells[_s(c.args[0])] = PowerCell(_s(c.args[0]), groups, leakage, total, caps)
    return PowerModel(Path(path), volt, cells)
