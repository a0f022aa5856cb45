"""The written leakage_power groups and cell_leakage_power against a fresh DC leakage run.

The rule is restated here from the reference paper (eq. 3), not taken from the writer:
a state's leakage is Vdd x the current delivered by VDD with the inputs held in that
state (the leakage deck, ``characterize.jobs.run_leakage_job``); a cell without outputs
(an antenna diode) adds Vdd x the current each input at 1 draws, as its pins are
junctions whose reverse current is the cell's own leakage.  cell_leakage_power is the
mean over every input state (the kit's set of ``when`` states).  Each ``when`` of the
file is matched to its input state; a group without ``when`` stands for the one state of
a cell without inputs.  Tolerance: the bench's ``leakage_power``.
"""
from __future__ import annotations

import numpy as np

from ..arcs.derive import CellArcs
from ..arcs.logic import when_string
from ..kit.reference import when_key
from .entry import Entry, Leak
from .liberty_power import PowerCell
from .playback import Finding


def state_leakage(m: dict[str, float], state: dict[str, int], vdd: float, junction_inputs: bool) -> float:
    """W: Vdd x delivered supply current (+ the inputs' own current where they are junctions)."""
    p = vdd * -m["i_vdd"]
    if junction_inputs:
        p += sum(v * vdd * -m[f"i_{pin}"] for pin, v in state.items())
    return p


def leakage_entries(cell: str, pc: PowerCell, arcs: CellArcs, vdd: float) -> tuple[list[Entry], list[Finding]]:
    junction = not arcs.outputs
    states = [tuple(s.items()) for s in arcs.leakage_states()]
    by_when = {when_key(when_string(dict(s)) or None): s for s in states}

    def rule(state):
        return lambda ms: state_leakage(ms[0], dict(state), vdd, junction)

    entries, findings = [], []
    for when, value in pc.leakage:
        state = by_when.get(when_key(when))
        arc = f"when {when}" if when else "no when"
        if state is None:
            findings.append(Finding(cell, arc, "leakage_power", "DC", "present", "not an input state of the cell",
                                    float("inf")))
            continue
        entries.append(Entry(cell, arc, "leakage_power", "DC", value, "W", "leakage_power", (Leak(state),),
                             rule(state)))
    if pc.cell_leakage_power is not None:
        entries.append(Entry(
            cell, "cell", "cell_leakage_power", f"DC, mean of {len(states)} states", pc.cell_leakage_power, "W",
            "leakage_power", tuple(Leak(s) for s in states),
            lambda ms: float(np.mean([state_leakage(m, dict(s), vdd, junction) for m, s in zip(ms, states)]))))
    return entries, findings
