"""Seeded random timed paths that look like the paths of a real netlist.

The three fixed paths (``paths.PATHS``) drive one gate per stage through a fixed
wire.  A real path's stages also drive gates off the path, whose input capacitance
(and its Miller part, which a Liberty pin capacitance only approximates) loads the
edge, and the operating point is wherever the design puts it.  ``generate`` draws
such paths from a seed, so a study can be rerun exactly:

* 4-8 stages, each one of the nine cells entered by one of its inputs, its other
  inputs held at a state drawn among those that sensitise the path (the output
  follows the path input; an enable never leaves the output high-impedance);
* each stage drives 0-3 extra fan-out gates (any of the nine cells, entered by an
  input drawn the same way, their own side inputs at a sensitising state, so they
  switch as a real fan-out does) and a lumped capacitance at its net's far end,
  log-uniform between the driving cell's first load index and a quarter of its
  last one;
* the input port's slew is log-uniform over the first cell's slew index range, the
  output port's load log-uniform over the last cell's load index range: every
  operating point at the path's ends lies inside the tables, the inner ones are
  where the path puts them.

Every draw uses ``numpy.random.default_rng(seed)``; the same seed and count give
the same paths on every machine.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from ..arcs.logic import parse_function, states
from ..errors import ArcError
from ..kit.header import Header
from .netlist import Fanout, PathSpec, Stage, stage_sense
from .rc import WireRC

STAGES = (4, 8)  # inclusive range of stages per path
FANOUT = (0, 3)  # inclusive range of extra fan-out gates per stage
LUMPED_MAX = 0.25  # lumped load up to this fraction of the driving cell's last load index


@dataclass(frozen=True)
class Entry:
    """One way into a cell: the input taken, the output, a sensitising side state."""

    cell: str
    pin: str
    out: str
    side: tuple[tuple[str, int], ...]


def entries(header: Header, cell: str) -> list[Entry]:
    """Every (input, sensitising side state) of ``cell``'s single output, in a stable order."""
    g = header.cell(cell)
    outs = [p for p, i in g.pins.items() if i.direction == "output" and i.function]
    if len(outs) != 1:
        raise ArcError(f"{cell}: a random path stage needs exactly one output, found {outs}")
    out = outs[0]
    functions = {out: g.pins[out].function}
    tristate = {out: g.pins[out].three_state} if g.pins[out].three_state else None
    used = parse_function(g.pins[out].function).pins()
    if tristate:
        used |= parse_function(tristate[out]).pins()
    inputs = sorted(p for p in used if g.pins[p].direction == "input")
    found = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for st in states(others):
            side = tuple(sorted(st.items()))
            try:
                stage_sense(Stage("x", cell, pin, out, side), functions, tristate)
            except ArcError:
                continue
            found.append(Entry(cell, pin, out, side))
    return found


def _log_uniform(rng: np.random.Generator, lo: float, hi: float) -> float:
    return float(math.exp(rng.uniform(math.log(lo), math.log(hi))))


def _index(header: Header, e: Entry) -> tuple[np.ndarray, np.ndarray]:
    return header.cell(e.cell).index(e.out, "rise")


def generate(header: Header, cells: list[str], seed: int, count: int, rc: WireRC | None = None,
             prefix: str = "rp", n_stages: tuple[int, int] = STAGES, index_points: int | None = None) -> list[PathSpec]:
    """``count`` random paths from ``seed`` over ``cells`` (see the module docstring).
    ``n_stages``: the inclusive range of stages; ``index_points``: use only the first that
    many slew and load index values as the ranges (a library characterised on a picked grid)."""
    rc = rc or WireRC()
    rng = np.random.default_rng(seed)
    pool = {c: entries(header, c) for c in cells}
    cap = header.units.capacitance_f / 1e-15  # library capacitance unit -> fF

    def index(e: Entry) -> tuple[np.ndarray, np.ndarray]:
        slews, loads = _index(header, e)
        return (slews[:index_points], loads[:index_points]) if index_points else (slews, loads)

    def draw() -> Entry:
        c = cells[int(rng.integers(len(cells)))]
        return pool[c][int(rng.integers(len(pool[c])))]

    paths = []
    for k in range(count):
        n = int(rng.integers(n_stages[0], n_stages[1] + 1))
        stages = []
        first = None
        last = None
        for i in range(n):
            e = draw()
            first = first or e
            last = e
            fo = []
            for j in range(int(rng.integers(FANOUT[0], FANOUT[1] + 1))):
                f = draw()
                fo.append(Fanout(f"u{i + 1}f{j + 1}", f.cell, f.pin, f.out, f.side))
            loads = index(e)[1]
            lumped = _log_uniform(rng, float(loads[0]), LUMPED_MAX * float(loads[-1])) * cap
            stages.append(Stage(f"u{i + 1}", e.cell, e.pin, e.out, e.side, tuple(fo), round(lumped, 3)))
        slews = index(first)[0]
        loads = index(last)[1]
        slew = _log_uniform(rng, float(slews[0]), float(slews[-1]))
        load = _log_uniform(rng, float(loads[0]), float(loads[-1]))
        paths.append(PathSpec(f"{prefix}{seed}_{k + 1:02d}", tuple(stages), round(slew, 5), round(load, 6), rc=rc))
    return paths


def window(path: PathSpec, header: Header) -> float:
    """Seconds after each input edge for every node of ``path`` to settle: generous for
    long paths with slow ends (the deck checks every node is back on its rail)."""
    ts = header.units.time_s
    return 3e-9 + len(path.stages) * 0.6e-9 + 3 * path.slew * ts + 20e-9 * path.load * header.units.capacitance_f / 1e-12


def without_fanout(path: PathSpec) -> PathSpec:
    """``path`` with every fan-out gate removed (wires, lumped loads and ends unchanged):
    what the fan-out gates' transistors add, against their Liberty pin capacitance."""
    return replace(path, stages=tuple(replace(s, fanout=()) for s in path.stages))
