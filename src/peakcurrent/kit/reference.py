"""The kit's shipped tables, read only as the reference of the accuracy reports.

Nothing here feeds a written Liberty: the values are compared point for point with
our own measurements at the same index points.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .header import _floats, _s


@dataclass
class RefTable:
    cell: str
    pin: str
    related_pin: str | None
    timing_type: str | None
    when: str | None
    table: str  # cell_rise, rise_transition, rise_power, ...
    index_1: list[float]
    index_2: list[float] | None
    values: np.ndarray


def _when_key(text: str | None) -> frozenset | None:
    """A ``when`` as a set of (pin, value) literals, so '(A1 * !A2)' equals 'A1&!A2'."""
    if text is None:
        return None
    t = text.replace("(", "").replace(")", "").replace("*", "&").replace(" ", "")
    lits = set()
    for lit in t.split("&"):
        lits.add((lit[1:], 0) if lit.startswith("!") else (lit, 1))
    return frozenset(lits)


@lru_cache(maxsize=8)
def _library(path: str):
    from liberty.parser import parse_liberty

    from ..liberty.check import liberty_text

    return parse_liberty(liberty_text(Path(path)))


def reference_tables(liberty: Path, cell: str) -> list[RefTable]:
    lib = _library(str(liberty))
    c = lib.get_group("cell", cell)
    out = []
    for p in c.get_groups("pin"):
        pin = _s(p.args[0])
        for kind in ("timing", "internal_power"):
            for g in p.get_groups(kind):
                rp = _s(g["related_pin"]) if g["related_pin"] is not None else None
                tt = _s(g["timing_type"]) if g["timing_type"] is not None else None
                when = _s(g["when"]) if g["when"] is not None else None
                for t in g.groups:
                    if t["index_1"] is None:
                        continue
                    i2 = _floats(t.get_array("index_2")) if t["index_2"] is not None else None
                    out.append(RefTable(cell, pin, rp, tt if kind == "timing" else None, when, t.group_name,
                                        _floats(t.get_array("index_1")), i2, np.atleast_2d(t.get_array("values"))))
    return out


def reference_leakage(liberty: Path, cell: str) -> dict[frozenset, float]:
    """Kit leakage per input state (output literals dropped), in the library's power unit."""
    lib = _library(str(liberty))
    c = lib.get_group("cell", cell)
    inputs = {_s(p.args[0]) for p in c.get_groups("pin") if _s(p["direction"]) == "input"}
    out = {}
    for g in c.get_groups("leakage_power"):
        if g["when"] is None:
            continue
        key = frozenset(x for x in _when_key(_s(g["when"])) if x[0] in inputs)
        out[key] = float(g["value"])
    return out


def reference_pin_caps(liberty: Path, cell: str) -> dict[str, dict[str, float]]:
    lib = _library(str(liberty))
    c = lib.get_group("cell", cell)
    out = {}
    for p in c.get_groups("pin"):
        if _s(p["direction"]) != "input":
            continue
        out[_s(p.args[0])] = {k: float(p[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if p[k] is not None}
    return out


def when_key(text: str | None) -> frozenset | None:
    return _when_key(text)
