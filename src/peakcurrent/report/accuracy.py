"""Compare our written tables with the kit's shipped tables at the same points.

Each of our Liberty tables (as ``liberty.tables`` computes them) is paired with the
kit table of the same pin, related_pin, timing_type, ``when`` and name; values are
compared at the index points both have (the kit's own grid).  The error of a point
is |ours - kit| / |kit|; summaries are median, p90 and worst per cell, per table
kind and overall.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..arcs.derive import derive_arcs
from ..characterize.results import CellResult
from ..kit.header import Header
from ..kit.reference import reference_leakage, reference_tables, when_key
from ..liberty.tables import leakage_table, power_tables, timing_tables

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition", "rise_power": "power", "fall_power": "power"}


@dataclass
class Comparison:
    cell: str
    arc: str  # e.g. "A->Y combinational when B"
    timing_type: str
    table: str
    kind: str
    ours: np.ndarray
    kit: np.ndarray
    slews: list[float] = field(default_factory=list)
    loads: list[float] = field(default_factory=list)

    @property
    def rel_error(self) -> np.ndarray:
        return np.abs(self.ours - self.kit) / np.abs(self.kit)

    @property
    def signed_error(self) -> np.ndarray:
        """(ours - kit) / |kit|: positive where our table is the larger (slower, for a delay)."""
        return (self.ours - self.kit) / np.abs(self.kit)

    @property
    def abs_error(self) -> np.ndarray:
        return np.abs(self.ours - self.kit)


def same_timing_type(kit: str | None, ours: str) -> bool:
    """Whether a kit table's timing_type is our arc's: equal, or its edge-specific form (the kit
    writes einvn's TE_B arcs as three_state_disable_rise / three_state_enable_rise)."""
    kit = kit or "combinational"
    return kit == ours or (ours.startswith("three_state_") and kit in (f"{ours}_rise", f"{ours}_fall"))


def _common(ours_idx: list[float], kit_idx: list[float]) -> tuple[list[int], list[int]]:
    oi, ki = [], []
    for k, v in enumerate(kit_idx):
        for o, w in enumerate(ours_idx):
            if abs(v - w) <= 1e-9 * max(1.0, abs(v)):
                oi.append(o)
                ki.append(k)
                break
    return oi, ki


def compare_cell(cr: CellResult, header: Header, kit_liberty: Path) -> list[Comparison]:
    if cr.sequential:  # a flip-flop or latch: sequential.accuracy compares its tables
        return []
    units = header.units
    refs = reference_tables(kit_liberty, cr.cell)
    arcs = derive_arcs(cr.cell, cr.inputs + cr.outputs, header.cell(cr.cell).pins)
    out: list[Comparison] = []
    for arc in arcs.arcs:
        loads_for = {}
        for r in cr.transitions.values():
            if r.transition.pin == arc.pin and r.transition.kind != "three_state_disable":
                loads_for.setdefault(r.transition.output_edge, r.loads)
        ours = dict(timing_tables(cr, arc, units, loads_for))
        if arc.timing_type != "three_state_disable":
            ours.update(power_tables(cr, arc, units))
        wk = when_key(arc.when_string)
        for name, tab in ours.items():
            is_power = KINDS[name] == "power"
            match = [t for t in refs if t.pin == arc.pin and t.related_pin == arc.related_pin and t.table == name
                     and when_key(t.when) == wk
                     and (is_power or same_timing_type(t.timing_type, arc.timing_type))]
            if not match:
                continue
            ref = match[0]
            oi1, ki1 = _common(tab.index_1, ref.index_1)
            oi2, ki2 = _common(tab.index_2, ref.index_2)
            if not oi1 or not oi2:
                continue
            o = np.asarray(tab.values)[np.ix_(oi1, oi2)]
            k = np.asarray(ref.values)[np.ix_(ki1, ki2)]
            out.append(Comparison(cr.cell, arc.name, arc.timing_type, name, KINDS[name], o, k,
                                  [ref.index_1[i] for i in ki1], [ref.index_2[i] for i in ki2]))
    return out


def compare_written(ours_liberty: Path, cell: str, kit_liberty: Path,
                    kinds: tuple[str, ...] = ("delay", "transition")) -> list[Comparison]:
    """The tables of a written Liberty file (ours, read back) against another's (the kit's), paired
    and compared as ``compare_cell`` pairs the tables it computes from results: the same pin,
    related_pin, timing_type, ``when`` and table name, at the index points both hold."""
    kit = reference_tables(kit_liberty, cell)
    out = []
    for t in reference_tables(ours_liberty, cell):
        if KINDS.get(t.table) not in kinds:
            continue
        match = [k for k in kit if (k.pin, k.related_pin, k.table) == (t.pin, t.related_pin, t.table)
                 and same_timing_type(k.timing_type, t.timing_type or "combinational")
                 and when_key(k.when) == when_key(t.when)]
        if not match:
            continue
        ref = match[0]
        if t.index_2 is None or ref.index_2 is None:  # an input pin's own 1-D group: not a table of an arc
            continue
        oi1, ki1 = _common(t.index_1, ref.index_1)
        oi2, ki2 = _common(t.index_2, ref.index_2)
        if not oi1 or not oi2:
            continue
        arc = f"{t.related_pin}->{t.pin} {t.timing_type or 'combinational'}" + (f" when {t.when}" if t.when else "")
        out.append(Comparison(cell, arc, t.timing_type or "combinational", t.table, KINDS[t.table],
                              np.asarray(t.values)[np.ix_(oi1, oi2)], np.asarray(ref.values)[np.ix_(ki1, ki2)],
                              [ref.index_1[i] for i in ki1], [ref.index_2[i] for i in ki2]))
    return out


def compare_leakage(cr: CellResult, header: Header, kit_liberty: Path) -> list[tuple[dict, float, float]]:
    """[(state, ours, kit)] in leakage_power_unit, for states the kit lists."""
    ref = reference_leakage(kit_liberty, cr.cell)
    states, _ = leakage_table(cr, header.units)
    out = []
    for s, v in states:
        key = frozenset(s.items())
        if key in ref:
            out.append((s, v, ref[key]))
    return out


def summary(values: np.ndarray) -> dict[str, float]:
    v = np.asarray(values, dtype=float).ravel()
    if v.size == 0:
        return {"n": 0, "median": float("nan"), "p90": float("nan"), "worst": float("nan")}
    return {"n": int(v.size), "median": float(np.median(v)), "p90": float(np.percentile(v, 90)),
            "worst": float(v.max())}
