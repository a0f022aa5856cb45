"""States of a sequential cell and the input events that reach them.

Why it exists: every measurement on a flip-flop or latch starts from a known stored
state, and the only way to put a netlist in one is to play input events into it.
The derived ``StateModel`` (``function.py``) is stepped over single-input moves, and
a breadth-first search from the all-zero input vector with the state unknown finds
the shortest sequence of moves that ends in a wanted (inputs, stored state); the
decks replay that sequence as fast "pre-events" (``PRE_SPACING`` apart) before the
measured edge.  A state is *consistent* when it can exist at all (a clear holds the
state at 0; a transparent latch holds its data).

``SeqTransition`` is a ``Transition`` that carries its stored state and that state's
node voltages (``snapshot.py``), so the combinational measurement (``arc.sp.j2``,
``measure.arc``) times it unchanged.
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass
from typing import ClassVar

from ..arcs.derive import Transition
from ..arcs.logic import states
from ..decks.stimulus import PRE_RAMP, PRE_SPACING, T_START, Stimulus
from ..errors import StateFunctionError
from .function import StateModel

Vector = tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class SeqTransition(Transition):
    """A transition measured from stored state ``q`` (IQ) with the inputs at ``side`` and
    the related pin at its start level; ``nodeset``: the state's node voltages
    (``snapshot.py``), which put the operating point in that state."""

    q: int = 0
    nodeset: tuple[tuple[str, float], ...] = ()
    pin_current: ClassVar[bool] = True  # the clock (any input) pin's current is measured with every edge

    @property
    def key(self) -> str:
        return f"{super().key}:IQ={self.q}"

    def describe(self) -> str:
        return f"{super().describe()} [IQ={self.q}]"


def vec(v: dict[str, int], inputs) -> Vector:
    return tuple((p, int(v[p])) for p in inputs)


def consistent(model: StateModel, v: dict[str, int], q: int) -> bool:
    """Whether stored state ``q`` can exist with inputs ``v``."""
    forced = model.async_value(v)
    if forced is not None:
        return forced[0] == q
    if model.kind in ("latch", "clock_gate") and v[model.clock] == model.active:
        from ..arcs.logic import parse_function

        return parse_function(model.next_state).eval(v) == q
    return True


def all_states(model: StateModel) -> list[tuple[dict[str, int], int]]:
    """Every consistent (inputs, stored state), inputs in binary order, q = 0 first."""
    return [(v, q) for v in states(list(model.inputs)) for q in (0, 1) if consistent(model, v, q)]


def path_to(model: StateModel, target: dict[str, int], q: int,
            start_vector: dict[str, int] | None = None) -> tuple[Vector, ...]:
    """The shortest sequence of input vectors (single-pin moves) from all-zero (or
    ``start_vector``) with the state unknown that ends at ``target`` with stored state ``q``."""
    inputs = list(model.inputs)
    start = (vec(start_vector or {p: 0 for p in inputs}, inputs), None)
    goal = (vec(target, inputs), q)
    prev = {start: None}
    todo = deque([start])
    while todo:
        node = todo.popleft()
        if node == goal:
            out = []
            while node is not None:
                out.append(node[0])
                node = prev[node]
            return tuple(reversed(out))
        v, s = dict(node[0]), node[1]
        for p in inputs:
            w = {**v, p: 1 - v[p]}
            nxt = model.step(s if s is not None else -1, v, w)
            nq = None if nxt == -1 else nxt
            n2 = (vec(w, inputs), nq)
            if n2 not in prev:
                prev[n2] = node
                todo.append(n2)
    raise StateFunctionError(f"no input sequence reaches {target} with stored state {q}")


def event_pwl(path: tuple[Vector, ...], vdd: float, extra: dict[str, list[tuple[float, float]]] | None = None,
              pad_to: int | None = None) -> tuple[dict[str, list[tuple[float, float]]], float]:
    """PWL points per input for the pre-event ``path`` (fast edges ``PRE_SPACING`` apart,
    the first vector from t = 0) and the time the path ends (where measured events
    may start).  ``extra``: points appended per pin after the path (the measured edges);
    ``pad_to``: every PWL gets this many points (repeating its last level), so one deck
    can ``alter`` every source variant by variant."""
    first = dict(path[0])
    pwl = {p: [(0.0, v * vdd)] for p, v in first.items()}
    for k in range(1, len(path)):
        te = T_START + (k - 1) * PRE_SPACING
        a, b = dict(path[k - 1]), dict(path[k])
        for p in pwl:
            if a[p] != b[p]:
                pwl[p] += [(te, a[p] * vdd), (te + PRE_RAMP, b[p] * vdd)]
    t_end = T_START + (len(path) - 1) * PRE_SPACING
    for p, pts in (extra or {}).items():
        pwl[p] += pts
    if pad_to:
        for p, pts in pwl.items():
            if len(pts) > pad_to:
                raise ValueError(f"PWL of {p} has {len(pts)} points, more than {pad_to}")
            last_t, last_v = pts[-1]
            pwl[p] = pts + [(last_t + (k + 1) * 1e-12, last_v) for k in range(pad_to - len(pts))]
    return pwl, t_end


def before_vector(tr: SeqTransition) -> dict[str, int]:
    """The inputs just before the measured edge."""
    return {**dict(tr.side), tr.related_pin: 0 if tr.input_edge == "rise" else 1}


def seq_stimulus(tr: SeqTransition, ramp: float, vdd: float, shape) -> Stimulus:
    """Every input held at the state's vector (the operating point starts in the stored
    state, see ``snapshot.py``), then the measured edge (``shape``; ``ramp`` the linear
    ramp's 0-100 % time of the same slew) at ``T_START``."""
    v = before_vector(tr)
    start = v[tr.related_pin]
    end = 1 - start
    t0 = T_START
    pwl = {p: [(0.0, x * vdd)] for p, x in v.items()}
    pwl[tr.related_pin] += shape.pwl(t0, start * vdd, end * vdd)
    return Stimulus(t0=t0, ramp=ramp, pwl=pwl, duration=shape.duration)
