"""The (slew, load) grid a cell is characterised on.

By default it is the kit's own per-cell, per-edge index_1/index_2 (buf_8's loads
reach 2.4 pF; ebufn_2's rise and fall loads carry different offsets).  ``insert``
adds points between the kit's ones (every kit point is kept, so the comparison with
the kit stays point-for-point): a list of fractions of each interval of index_1 and
index_2 at which extra points go, e.g. ``{"index_2": [0, 0.25]}`` on the first load
interval only (see reports/accuracy_tt.md for the rule and its measurements).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..kit.header import CellGrid


@dataclass(frozen=True)
class Refinement:
    """Insert points into the first ``intervals`` intervals of an index at ``fractions``."""

    slew_fractions: tuple[float, ...] = ()
    slew_intervals: int = 0
    load_fractions: tuple[float, ...] = ()
    load_intervals: int = 0

    def apply(self, index: list[float], fractions: tuple[float, ...], intervals: int) -> list[float]:
        out = list(index)
        for k in range(min(intervals, len(index) - 1)):
            a, b = index[k], index[k + 1]
            out += [float(f"{a + f * (b - a):.6g}") for f in fractions if 0 < f < 1]
        return sorted(set(out))


@dataclass
class Grid:
    cell: str
    indices: dict[str, tuple[list[float], list[float]]] = field(default_factory=dict)  # "pin:edge"
    passive_slews: list[float] = field(default_factory=list)

    def index(self, pin: str, edge: str) -> tuple[list[float], list[float]]:
        return self.indices[f"{pin}:{edge}"]

    @property
    def min_load(self) -> float:
        return min(v[1][0] for v in self.indices.values())

    @classmethod
    def from_kit(cls, cg: CellGrid, refine: Refinement | None = None) -> "Grid":
        g = cls(cg.cell)
        for key, (i1, i2) in cg.timing.items():
            if refine:
                i1 = refine.apply(i1, refine.slew_fractions, refine.slew_intervals)
                i2 = refine.apply(i2, refine.load_fractions, refine.load_intervals)
            g.indices[key] = (list(i1), list(i2))
        first = next(iter(cg.timing.values()))
        g.passive_slews = list(cg.passive_power or first[0])
        return g


def on_kit_grid(values: np.ndarray, slews: list[float], loads: list[float], kit_slews, kit_loads) -> np.ndarray:
    """The sub-table of ``values`` [slew][load] at the kit's own index points."""
    si = [slews.index(s) for s in kit_slews]
    li = [loads.index(c) for c in kit_loads]
    return np.asarray(values)[np.ix_(si, li)]
