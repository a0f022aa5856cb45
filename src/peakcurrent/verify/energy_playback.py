"""The written internal_power groups against fresh ngspice runs of the arcs they describe.

What a group must hold is restated here from the reference paper (Cui et al., eq. 4)
and measured afresh, not taken from the writer (``liberty.tables``), so a fault of the
writer is not reproduced by the check:

* an output pin's group (related_pin, optional when): at each checked index point the
  internal energy of one transition is E = e_supply - C_load x Vdd^2 on an output
  *rise*, E = e_supply on an output fall, where e_supply = Vdd x the integral of the
  current delivered by VDD from the start of the input edge to the output settled
  (the deck's measurement, ``measure.arc``) and C_load the point's load;
  rise_power holds the output-rise transitions, fall_power the output-fall ones;
  a group standing for several side states (no ``when``) holds the MEAN of E over
  its states (a timing default arc holds the maximum: energy is a mean because the
  states' energies add up over a run, delay a worst case);
* an input pin's own group (no related_pin, a ``when`` only, 1-D over the input
  slew): the supply energy e_supply of that input's edge in that state while no
  output moves (rise_power = the input rising), at the load the characterisation
  used for such edges (``characterize.jobs.transition_points``).

The transitions a group stands for come from the file's own function and when
(``arcs.derive``), the points from the file's own indices.  Tolerances: the bench's
``internal_power`` (with its C_load Vdd^2 term) and ``passive_power``.
"""
from __future__ import annotations

import numpy as np

from ..arcs.derive import CellArcs, Transition
from ..arcs.logic import when_string
from ..characterize.jobs import transition_points
from ..characterize.run import CellPlan
from ..kit.header import Units
from ..kit.reference import when_key
from .entry import At, Entry
from .liberty_power import PowerCell, PowerGroup
from .playback import Finding, _positions

EDGE = {"rise_power": "rise", "fall_power": "fall"}


def deck_point(slew_s: float, load_f: float, units: Units) -> tuple[float, float]:
    """An index point (SI) in the header's units, as the decks take it."""
    return float(f"{slew_s / units.time_s:.12g}"), float(f"{load_f / units.capacitance_f:.12g}")


def internal_energy(e_supply: list[float], c_load_f: float, vdd: float, output_edge: str) -> float:
    """The paper's internal energy of a group at one point: the mean over its states of
    Vdd x supply charge, less C_load Vdd^2 when the output rises."""
    e = float(np.mean(e_supply))
    return e - c_load_f * vdd * vdd if output_edge == "rise" else e


def _output_entries(cell: str, g: PowerGroup, arcs: CellArcs, units: Units, vdd: float, picks: str):
    match = [a for a in arcs.arcs if (a.pin, a.related_pin) == (g.pin, g.related_pin)
             and a.timing_type != "three_state_disable" and when_key(a.when_string) == when_key(g.when)]
    if not match:
        return [], [Finding(cell, g.name, "internal_power", "-", "present", "not an arc of the cell's function",
                            float("inf"))]
    entries, findings = [], []
    for tname, t in g.tables.items():
        edge = EDGE[tname]
        trs = match[0].for_output_edge(edge)
        if not trs or t.index_2 is None:
            findings.append(Finding(cell, g.name, tname, "-", "present", f"no output {edge} on this arc",
                                    float("inf")))
            continue
        for i in _positions(len(t.index_1), picks):
            for j in _positions(len(t.index_2), picks):
                p = deck_point(t.index_1[i], t.index_2[j], units)
                c = float(t.index_2[j])
                entries.append(Entry(
                    cell, g.name, tname, f"slew {t.index_1[i] * 1e9:g} ns load {c * 1e12:g} pF",
                    float(t.values[i, j]), "J", "internal_power", tuple(At(tr, p) for tr in trs),
                    lambda ms, c=c, edge=edge: internal_energy([m["e_supply"] for m in ms], c, vdd, edge),
                    cv2_j=c * vdd * vdd))
    return entries, findings


def _passive(arcs: CellArcs, pin: str, when: str | None, input_edge: str) -> list[Transition]:
    return [t for t in arcs.passive if t.related_pin == pin and t.input_edge == input_edge
            and when_key(when_string(dict(sorted(t.side))) or None) == when_key(when)]


def _input_entries(cell: str, g: PowerGroup, arcs: CellArcs, plan: CellPlan, units: Units, picks: str):
    entries, findings = [], []
    for tname, t in g.tables.items():
        trs = _passive(arcs, g.pin, g.when, EDGE[tname])
        if not trs or t.index_2 is not None:
            findings.append(Finding(cell, g.name, tname, "-", "present", "no passive edge of the pin in this state",
                                    float("inf")))
            continue
        for i in _positions(len(t.index_1), picks):
            needs = tuple(At(tr, (deck_point(t.index_1[i], 0.0, units)[0], transition_points(tr, plan.grid)[0][1]))
                          for tr in trs)
            entries.append(Entry(cell, g.name, tname, f"slew {t.index_1[i] * 1e9:g} ns", float(t.values[i]), "J",
                                 "passive_power", needs, lambda ms: float(np.mean([m["e_supply"] for m in ms]))))
    return entries, findings


def energy_entries(cell: str, pc: PowerCell, arcs: CellArcs, plan: CellPlan, units: Units, vdd: float,
                   picks: str = "corners") -> tuple[list[Entry], list[Finding]]:
    """Every internal_power table of the cell at the picked index points."""
    entries, findings = [], []
    for g in pc.groups:
        e, f = (_output_entries(cell, g, arcs, units, vdd, picks) if g.related_pin is not None
                else _input_entries(cell, g, arcs, plan, units, picks))
        entries += e
        findings += f
    return entries, findings
