"""em_max_toggle_rate: the toggle rate at which the RMS output current reaches the
pin's current-density limit, per related pin, input transition and load.

A cell toggling its output ``f`` times per second (one toggle = one output edge, a
period holds a rise and a fall) carries, over a period, the squared-current
integrals of one rising and one falling event:

    I_rms^2 = (f / 2) * (S_rise + S_fall),   S = iout_rms^2 * t_window

with ``iout_rms`` and ``t_window`` the characterised RMS output current and arc
window (input ramp start to output settled within 1e-4 Vdd) of each edge.  So

    f_max = 2 * I_limit^2 / (S_rise + S_fall).

For a related pin whose two input edges drive the output from several side states
(xor2, mux2 S, a21oi B1 ...), each state's pair (input rise, input fall) is one
period; the table takes the state with the largest S_rise + S_fall at each point
(lowest rate) and records which state that was.  Three-state enable pins are not
tabulated: toggling them alternates a driven edge with a release (no output
current), which is not a periodic output toggle.

The formula holds while each event ends before the next begins: a half period
1/f no shorter than either edge's window (nor than either input ramp).  Points where f_max is faster than that
are kept (the rate is then an upper bound the cell cannot reach with full output
swings: below it, the RMS current stays under the limit) and flagged
``realisable = false``; the playback check plays realisable points at f_max and
unrealisable ones at the fastest full-swing rate (see ``playback``).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..characterize.results import CellResult, TransitionResult, atomic_write
from ..errors import MeasureError
from ..kit.header import Thresholds
from .evaluate import Evaluator

SIDECAR_FORMAT = "peakcurrent-em-1"
TEMPLATE_VARIABLES = ("input_transition_time", "total_output_net_capacitance")


@dataclass
class EmTable:
    cell: str
    pin: str
    related_pin: str
    index_1: list[float]  # input transition, library time units
    index_2: list[float]  # load, library capacitance units
    values: list[list[float]]  # toggles per library time unit
    limit_a: float
    side: list[list[str]]  # side state taken at each point, e.g. "B=0"
    s_sum: list[list[float]]  # S_rise + S_fall, A^2 s
    t_half_min: list[list[float]]  # s, the shortest half period in which each event completes
    realisable: list[list[bool]]
    time_unit_s: float
    out_slew_min: list[list[float]]  # s, the faster output slew (Liberty terms) of any state's edges

    def array(self) -> np.ndarray:
        return np.asarray(self.values, float)

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "EmTable":
        return cls(**d)


def _pairs(cr: CellResult, pin: str, related: str) -> dict[tuple, dict[str, TransitionResult]]:
    """Side state -> {input edge: result} of the combinational transitions of ``related`` on ``pin``."""
    out: dict[tuple, dict[str, TransitionResult]] = {}
    for r in cr.transitions.values():
        t = r.transition
        if t.pin == pin and t.related_pin == related and t.kind == "combinational":
            out.setdefault(t.side, {})[t.input_edge] = r
    return {s: d for s, d in out.items() if set(d) == {"rise", "fall"}}


def _on_grid(ev: Evaluator | None, r: TransitionResult, slews, loads, qty: str) -> np.ndarray:
    """``qty`` of ``r`` on (slews x loads): the characterised table when it is on that
    grid, else fresh ngspice runs of the transition there."""
    if list(r.slews) == list(slews) and list(r.loads) == list(loads):
        return r.array(qty)
    if ev is None:
        raise MeasureError(f"{r.transition.describe()}: grid differs from the em grid and no simulator was given")
    key = ("grid", r.transition.key, tuple(slews), tuple(loads))
    if key not in ev.cache:
        ev.cache[key] = ev.table(r.transition, list(slews), list(loads))
    return np.asarray([[p[qty] for p in row] for row in ev.cache[key]], float)


def em_tables(cr: CellResult, pin: str, limit_a: float, th: Thresholds, time_s: float,
              ev: Evaluator | None = None) -> list[EmTable]:
    """One table per related pin of ``pin`` (on the grid of the pin's output-rise transitions)."""
    related = sorted({r.transition.related_pin for r in cr.transitions.values()
                      if r.transition.pin == pin and r.transition.kind == "combinational"})
    grid_src = next((r for r in cr.transitions.values() if r.transition.pin == pin
                     and r.transition.kind == "combinational" and r.transition.output_edge == "rise"), None)
    if grid_src is None:
        raise MeasureError(f"{cr.cell}/{pin}: no combinational output-rise transition to take the em grid from")
    slews, loads = list(grid_src.slews), list(grid_src.loads)
    # the input edge must end within a half period: its full duration in the shape characterised
    from ..decks.shapes import input_shapes
    from ..kit.corners import Corner
    from ..kit.paths import find_kit

    shape = cr.sim.get("input_waveform", "ideal")
    kit_root, corner = (str(find_kit().root), Corner(**cr.corner)) if shape == "driver" else (None, None)
    by_edge = {e: input_shapes(shape, th, e, [s * time_s for s in slews], corner, kit_root)
               for e in ("rise", "fall")}
    ramps = np.asarray([max(by_edge[e][s * time_s].duration for e in ("rise", "fall")) for s in slews])
    out = []
    for rp in related:
        pairs = _pairs(cr, pin, rp)
        if not pairs:
            raise MeasureError(f"{cr.cell}/{pin}: related pin {rp} has no side state with both input edges")
        best_s = None
        slew_min = np.full((len(slews), len(loads)), np.inf)
        for side, d in sorted(pairs.items()):
            s_sum = np.zeros((len(slews), len(loads)))
            tw = np.repeat(ramps[:, None], len(loads), axis=1)
            for edge in ("rise", "fall"):
                rms = _on_grid(ev, d[edge], slews, loads, "iout_rms")
                win = _on_grid(ev, d[edge], slews, loads, "t_window")
                if not (np.all(np.isfinite(rms)) and np.all(rms > 0) and np.all(win > 0)):
                    raise MeasureError(f"{cr.cell}/{pin}: {d[edge].transition.describe()} has a non-positive RMS "
                                       f"current or window on the em grid")
                s_sum += rms ** 2 * win
                tw = np.maximum(tw, win)
                slew_min = np.minimum(slew_min, _on_grid(ev, d[edge], slews, loads, "slew"))
            label = ",".join(f"{p}={v}" for p, v in side) or "-"
            if best_s is None:
                best_s, best_tw = s_sum, tw
                best_side = np.full(s_sum.shape, label, dtype=object)
            else:
                take = s_sum > best_s
                best_s = np.where(take, s_sum, best_s)
                best_tw = np.where(take, tw, best_tw)
                best_side = np.where(take, label, best_side)
        f = 2.0 * limit_a ** 2 / best_s  # toggles per second
        realisable = (1.0 / f) >= best_tw
        out.append(EmTable(cell=cr.cell, pin=pin, related_pin=rp, index_1=slews, index_2=loads,
                           values=[[float(f"{x * time_s:.6g}") for x in row] for row in f],
                           limit_a=limit_a, side=best_side.tolist(), s_sum=best_s.tolist(),
                           t_half_min=best_tw.tolist(), realisable=realisable.tolist(), time_unit_s=time_s,
                           out_slew_min=slew_min.tolist()))
    return out


def rms_at_rate(s_sum: float, rate_per_s: float) -> float:
    """Predicted RMS output current (A) at ``rate_per_s`` toggles per second."""
    return float(np.sqrt(rate_per_s * s_sum / 2.0))


# ---- sidecar file: <cell>.em.json

def write_sidecar(path: Path, cell: str, tables: list[EmTable], meta: dict) -> Path:
    doc = {"format": SIDECAR_FORMAT, "cell": cell,
           "unit": {"index_1": "library time unit (ns)", "index_2": "library capacitance unit (pF)",
                    "values": "toggles per library time unit (one toggle = one output edge)"},
           "template_variables": list(TEMPLATE_VARIABLES), **meta,
           "tables": [t.to_dict() for t in tables]}
    atomic_write(Path(path), json.dumps(doc, indent=1))
    return Path(path)


def read_sidecar(path: Path) -> tuple[dict, list[EmTable]]:
    doc = json.loads(Path(path).read_text())
    if doc.get("format") != SIDECAR_FORMAT:
        raise MeasureError(f"{path}: not an em sidecar of format {SIDECAR_FORMAT}")
    tables = [EmTable.from_dict(t) for t in doc.pop("tables")]
    for t in tables:
        v = np.asarray(t.values, float)
        if v.shape != (len(t.index_1), len(t.index_2)) or not np.all(np.isfinite(v)) or not np.all(v > 0):
            raise MeasureError(f"{path}: {t.cell}/{t.pin} related {t.related_pin}: values do not fit the index "
                               f"or are not positive")
    return doc, tables
