"""From measured transitions to Liberty tables, in the library's units.

Rules, stated once here and used by the writer, the reports and the bench:

* a ``timing()`` arc with one transition per output edge takes that transition's
  delay and slew; a default arc (no ``when``) standing for several states takes the
  pointwise **maximum** over its states for delay and slew (the conservative value
  STA uses when no state is known), and the **mean** for internal energy;
* three_state_disable: load-independent.  The output is held by a probe source at
  the output threshold; the delay runs from the input threshold to the driver's
  current through the probe falling to ``measure.arc.DISABLE_RELEASE`` (10 %) of its
  on-value (cell_rise = 0->Z, cell_fall = 1->Z), repeated over the load index;
  rise/fall_transition hold that same delay (``measure.arc.disable_point``: a disabled
  output makes no edge; the kit's libraries write their disable delays there too);
* internal energy per the paper (``measure.power.internal_energy``), C_load Vdd^2
  subtracted on output rise only;
* input pin capacitance = charge drawn through the pin while its ramp moves / Vdd,
  median over the pin's sensitising transitions (range = min..max over them).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..arcs.derive import TimingArc, Transition
from ..characterize.results import CellResult, TransitionResult
from ..kit.header import Units
from ..measure.power import CV2_EDGE, internal_energy


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: np.ndarray  # library units


def _result(cr: CellResult, tr: Transition) -> TransitionResult:
    return cr.transitions[tr.key]


def _stack(cr: CellResult, trs: list[Transition], quantity: str) -> tuple[TransitionResult, np.ndarray]:
    res = [_result(cr, t) for t in trs]
    first = res[0]
    for r in res[1:]:
        if r.slews != first.slews or r.loads != first.loads:
            raise ValueError(f"{cr.cell}: transitions of one arc on different grids")
    return first, np.stack([r.array(quantity) for r in res])


def _broadcast(first: TransitionResult, values: np.ndarray, loads: list[float]) -> np.ndarray:
    """A load-independent column repeated over ``loads``."""
    return np.repeat(values[:, :1], len(loads), axis=1)


def timing_tables(cr: CellResult, arc: TimingArc, units: Units, loads_for_edge: dict[str, list[float]]) -> dict[str, Table]:
    """cell_rise/rise_transition/cell_fall/fall_transition of one arc."""
    out = {}
    for edge, dname, sname in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
        trs = arc.for_output_edge(edge)
        if not trs:
            continue
        first, d = _stack(cr, trs, "delay")
        _, s = _stack(cr, trs, "slew")
        d, s = d.max(axis=0), s.max(axis=0)
        loads = first.loads
        if arc.timing_type == "three_state_disable":
            loads = loads_for_edge[edge]
            d, s = _broadcast(first, d, loads), _broadcast(first, s, loads)
        out[dname] = Table(first.slews, loads, d / units.time_s)
        out[sname] = Table(first.slews, loads, s / units.time_s)
    return out


def energy_table(cr: CellResult, trs: list[Transition], edge: str, units: Units, cv2_edge: str = CV2_EDGE) -> Table:
    first, e = _stack(cr, trs, "e_supply")
    c_load = np.asarray(first.loads)[None, :] * units.capacitance_f
    ei = internal_energy(e, c_load, cr.vdd, edge, cv2_edge)
    return Table(first.slews, first.loads, ei.mean(axis=0) / units.energy_j)


def power_tables(cr: CellResult, arc: TimingArc, units: Units, cv2_edge: str = CV2_EDGE) -> dict[str, Table]:
    out = {}
    for edge, name in (("rise", "rise_power"), ("fall", "fall_power")):
        trs = arc.for_output_edge(edge)
        if trs:
            out[name] = energy_table(cr, trs, edge, units, cv2_edge)
    return out


def passive_tables(cr: CellResult, pin: str, units: Units) -> dict[tuple, dict[str, Table]]:
    """Input-pin internal energy when the pin toggles and no output moves.

    Returns {side state: {rise_power/fall_power: 1-D Table}}; each is written with its
    ``when`` only.  There is deliberately no unconditional group: an output arc's
    internal power already holds the whole energy of an input edge that moves the
    output (the paper's window), so an input-pin group applied on every edge would
    count that energy twice.
    """
    by_state: dict[tuple, dict[str, TransitionResult]] = {}
    for r in cr.passive.values():
        t = r.transition
        if t.related_pin == pin:
            by_state.setdefault(tuple(sorted(t.side)), {})[t.input_edge] = r
    return {state: {f"{e}_power": Table(r.slews, None, r.array("e_supply")[:, 0] / units.energy_j)
                    for e, r in sorted(edges.items())} for state, edges in sorted(by_state.items())}


def pin_capacitance(cr: CellResult, pin: str, units: Units) -> dict[str, float]:
    """rise/fall capacitance of an input (library units) and their ranges."""
    out = {}
    for edge in ("rise", "fall"):
        vals = []
        for r in cr.transitions.values():
            t = r.transition
            if t.related_pin == pin and t.input_edge == edge and t.kind != "three_state_disable":
                vals.append(r.array("q_in_ramp").ravel() / cr.vdd)
        if not vals:
            for r in cr.passive.values():
                if r.transition.related_pin == pin and r.transition.input_edge == edge:
                    vals.append(r.array("q_in").ravel() / cr.vdd)
        v = np.concatenate(vals) / units.capacitance_f
        out[f"{edge}_capacitance"] = float(np.median(v))
        out[f"{edge}_capacitance_range"] = (float(v.min()), float(v.max()))
    out["capacitance"] = 0.5 * (out["rise_capacitance"] + out["fall_capacitance"])
    return out


def cv_capacitance(cr: CellResult, pin: str, units: Units) -> dict[str, float]:
    """Capacitance of an input measured as a C-V curve (an antenna diode, see
    ``templates/pincap.sp.j2``): the charge from 0 to Vdd over Vdd, the same for rise
    and fall (a junction has no switching threshold); range = min..max of C(V)."""
    cv = cr.pin_cv[pin]
    v, c = np.asarray(cv["v"]), np.asarray(cv["c"]) / units.capacitance_f
    mean = float(np.sum(0.5 * (c[1:] + c[:-1]) * np.diff(v)) / (v[-1] - v[0]))
    rng = (float(c.min()), float(c.max()))
    return {"capacitance": mean, "rise_capacitance": mean, "fall_capacitance": mean,
            "rise_capacitance_range": rng, "fall_capacitance_range": rng}


def input_capacitance(cr: CellResult, pin: str, units: Units) -> dict[str, float]:
    """An input's capacitance as the Liberty writes it: from its C-V curve where one was
    measured (a junction), else from the charge its switching edges drew."""
    return cv_capacitance(cr, pin, units) if pin in cr.pin_cv else pin_capacitance(cr, pin, units)


def leakage_table(cr: CellResult, units: Units) -> tuple[list[tuple[dict, float]], float]:
    """[(state, leakage in leakage_power_unit)], and cell_leakage_power = the state average.

    A cell without outputs whose inputs are junctions (an antenna diode) takes the power
    its input pins draw too: the paper's Vdd x I(VDD) assumes inputs that are gates and
    draw nothing, but a diode's reverse current on the pin is the cell's own leakage
    (on antennanp with the pin high it is all of it)."""
    junction_inputs = not cr.outputs
    states = [(s.state, (s.power + (s.input_power if junction_inputs else 0.0)) / units.leakage_power_w + 0.0)
              for s in cr.leakage]
    return states, float(np.mean([p for _, p in states]))
