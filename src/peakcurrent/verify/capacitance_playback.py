"""The written input pin capacitances against fresh ngspice runs of the pin's edges.

The rule is restated here, not taken from the writer: an input's rise_capacitance is the
median, over every transition in which its rising edge moves or enables an output
(combinational and three_state_enable) and every point of that transition's table in
the file, of the charge drawn through the pin while its edge moves (``q_in_ramp``) over
Vdd; rise_capacitance_range is the (min, max) of the same values; fall likewise;
``capacitance`` is the mean of rise and fall.  An input that moves no output draws the
charge of its edges in the states where no output moves (``q_in``, at the
characterisation's passive points).  An input with no gate behind it (an antenna
diode, a cell without outputs) takes its small-signal C-V curve from 0 to Vdd: the
charge over Vdd (trapezoidal), the range min..max of C(V), the same for both edges.
Every point is run because a median over a few points is not the median over the
table.  Tolerance: the bench's ``input_capacitance``.
"""
from __future__ import annotations

import numpy as np

from ..arcs.derive import CellArcs, Transition
from ..characterize.jobs import transition_points
from ..characterize.run import CellPlan
from ..kit.header import Units
from .energy_playback import deck_point
from .entry import CV, At, Entry
from .liberty_model import LibCell
from .liberty_power import PowerCell
from .playback import Finding, _match

TIMED = ("combinational", "three_state_enable")


def _edge_needs(lc: LibCell, arcs: CellArcs, plan: CellPlan, pin: str, edge: str, units: Units):
    """(needs, quantity measured) of one edge of an input: its timed transitions at every
    point of their tables in the file, else its passive edges at the characterisation's points."""
    needs: dict[tuple, At] = {}
    for la in lc.arcs:
        arc = _match(arcs.arcs, la)
        if arc is None or la.related_pin != pin or la.timing_type not in TIMED:
            continue
        for tr in arc.transitions:
            if tr.input_edge != edge:
                continue
            t = la.tables.get(f"cell_{tr.output_edge}")
            for s in (t.index_1 if t is not None else []):
                for c in t.index_2:
                    p = deck_point(s, c, units)
                    needs.setdefault((tr.key, p), At(tr, p))
    if needs:
        return tuple(needs.values()), "q_in_ramp"
    passive: list[Transition] = [t for t in arcs.passive if t.related_pin == pin and t.input_edge == edge]
    return tuple(At(t, p) for t in passive for p in transition_points(t, plan.grid)), "q_in"


def _cv_mean(m: list[dict]) -> float:
    v, c = np.array([x["v"] for x in m]), np.array([x["c"] for x in m])
    return float(np.sum(0.5 * (c[1:] + c[:-1]) * np.diff(v)) / (v[-1] - v[0]))


def _cv_entries(cell: str, pin: str, caps: dict) -> list[Entry]:
    out = []
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if k in caps:
            out.append(Entry(cell, f"pin {pin}", k, "C-V curve 0..Vdd", caps[k], "F", "input_capacitance",
                             (CV(pin),), lambda ms: _cv_mean(ms[0])))
    for k in ("rise_capacitance_range", "fall_capacitance_range"):
        for end, f in (("min", min), ("max", max)):
            if k in caps:
                out.append(Entry(cell, f"pin {pin}", f"{k} ({end})", "C-V curve 0..Vdd", caps[k][end == "max"], "F",
                                 "input_capacitance", (CV(pin),), lambda ms, f=f: f(x["c"] for x in ms[0])))
    return out


def capacitance_entries(cell: str, lc: LibCell, pc: PowerCell, arcs: CellArcs, plan: CellPlan, units: Units,
                        vdd: float) -> tuple[list[Entry], list[Finding]]:
    entries, findings = [], []
    for pin, caps in pc.pin_caps.items():
        if pin not in arcs.inputs:
            findings.append(Finding(cell, f"pin {pin}", "capacitance", "-", "present", "not an input of the netlist",
                                    float("inf")))
            continue
        if not arcs.outputs:
            entries += _cv_entries(cell, pin, caps)
            continue
        edges = {e: _edge_needs(lc, arcs, plan, pin, e, units) for e in ("rise", "fall")}
        if not all(n for n, _ in edges.values()):
            findings.append(Finding(cell, f"pin {pin}", "capacitance", "-", "present", "no edge of the pin to run",
                                    float("inf")))
            continue

        def values(ms, q):
            return np.array([m[q] for m in ms]) / vdd

        for e, (needs, q) in edges.items():
            rng = caps.get(f"{e}_capacitance_range")
            written = {f"{e}_capacitance": (caps.get(f"{e}_capacitance"), np.median, "median"),
                       f"{e}_capacitance_range (min)": (rng[0] if rng else None, np.min, "min"),
                       f"{e}_capacitance_range (max)": (rng[1] if rng else None, np.max, "max")}
            for k, (value, f, how) in written.items():
                if value is not None:
                    entries.append(Entry(cell, f"pin {pin}", k, f"{how} of {len(needs)} runs ({q})", value, "F",
                                         "input_capacitance", needs, lambda ms, f=f, q=q: float(f(values(ms, q)))))
        if "capacitance" in caps:
            (nr, qr), (nf, qf) = edges["rise"], edges["fall"]
            entries.append(Entry(
                cell, f"pin {pin}", "capacitance", "mean of rise and fall", caps["capacitance"], "F",
                "input_capacitance", nr + nf,
                lambda ms, n=len(nr), qr=qr, qf=qf: 0.5 * float(np.median(values(ms[:n], qr)) +
                                                                np.median(values(ms[n:], qf)))))
    return entries, findings
