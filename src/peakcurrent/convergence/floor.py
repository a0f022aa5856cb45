"""The numerical floor: how far the characterisation decks sit from a converged run.

Why it exists: every tolerance the project states (the bench's, the solver's) is
only meaningful above the error the decks' own numerics make.  This module defines
the converged reference and measures the decks against it, per quantity.

* Converged reference (``converged``): the decks' own options with reltol 1e-6 and
  every step limit ten times finer (``step_points`` x 10; ``max_step``, ``min_step``
  and ``fixed_step`` / 10), same integration method.  ``second_opinion`` is the
  same with gear instead of trap: where trapezoidal integration rings, the two
  disagree.
* Error of one value: |deck - reference| / max(|reference|, ``SCALE_FRACTION`` x
  the largest |reference| of the same quantity on the same arc (or, for leakage,
  over the cell's states)).  The floor keeps a supply-current spike of a few uA on
  an edge whose peak is hundreds of uA from being held to 1 % of itself, as
  benchmarks/step_rule.py does.
* Per quantity (the bench's families: delay, transition, internal_power,
  passive_power, leakage_power, input_capacitance, idd_avg/rms/peak,
  iout_avg/rms/peak): the worst error, its 99th percentile, how many values, and
  where the worst sits (cell, arc, point).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..bench.quantities import Key, flatten, quantity_family
from ..characterize.config import SimOptions
from ..characterize.results import CellResult

REFERENCE_RELTOL = 1e-6
REFERENCE_REFINE = 10.0  # every step limit this many times finer
SCALE_FRACTION = 0.05  # of the arc's largest |reference| value: the smallest scale an error is taken against

# the quantities the decks produce, in report order, and their targets (fraction)
QUANTITIES = ("delay", "transition", "internal_power", "passive_power", "leakage_power", "input_capacitance",
              "idd_avg", "idd_rms", "idd_peak", "iout_avg", "iout_rms", "iout_peak")
PEAKS = ("idd_peak", "iout_peak")
TARGET = 0.005
TARGET_PEAK = 0.01


def target(quantity: str) -> float:
    return TARGET_PEAK if quantity in PEAKS else TARGET


def converged(opts: SimOptions) -> SimOptions:
    """The converged reference of the decks run with ``opts``."""
    f = REFERENCE_REFINE
    return opts.with_(reltol=min(opts.reltol, REFERENCE_RELTOL), step_points=opts.step_points * f,
                      max_step=opts.max_step / f, min_step=opts.min_step / f, fixed_step=opts.fixed_step / f)


def second_opinion(opts: SimOptions) -> SimOptions:
    """The converged reference integrated with gear instead of trap."""
    return converged(opts).with_(method="gear")


@dataclass(frozen=True)
class Worst:
    quantity: str
    worst: float
    p99: float
    n: int
    where: str  # cell, arc, point of the worst value
    value: float  # the deck's value there (SI)
    reference: float  # the reference's value there (SI)

    def to_dict(self) -> dict:
        return {"worst": self.worst, "p99": self.p99, "n": self.n, "where": self.where, "value": self.value,
                "reference": self.reference, "target": target(self.quantity)}


def _group(k: Key) -> tuple[str, str, str]:
    return (k.cell, k.arc, k.quantity)


def errors(deck: dict[Key, float], ref: dict[Key, float],
           scale_fraction: float = SCALE_FRACTION) -> dict[str, list[tuple[float, Key]]]:
    """family -> [(relative error, key)] for every value both runs have.

    A value one run has and the other lacks means the two runs did not simulate the
    same thing; that is an error, never a skipped point."""
    if set(deck) != set(ref):
        missing = sorted(map(str, set(deck) ^ set(ref)))
        raise ValueError(f"the runs compared do not hold the same values ({len(missing)} differ, e.g. {missing[0]})")
    largest: dict[tuple[str, str, str], float] = {}
    for k, v in ref.items():
        g = _group(k)
        largest[g] = max(largest.get(g, 0.0), abs(v))
    out: dict[str, list[tuple[float, Key]]] = {}
    for k, r in ref.items():
        scale = max(abs(r), scale_fraction * largest[_group(k)])
        e = abs(deck[k] - r) / scale if scale > 0 else (0.0 if deck[k] == r else float("inf"))
        out.setdefault(quantity_family(k.quantity), []).append((e, k))
    return out


def flatten_all(results: dict[str, CellResult], time_s: float, cap_f: float) -> dict[Key, float]:
    out: dict[Key, float] = {}
    for cr in results.values():
        out.update(flatten(cr, cap_f=cap_f, time_s=time_s))
    return out


def summarise(errs: dict[str, list[tuple[float, Key]]], deck: dict[Key, float],
              ref: dict[Key, float]) -> dict[str, Worst]:
    """Worst and p99 per quantity, in ``QUANTITIES`` order (families not produced are absent)."""
    out = {}
    for q in QUANTITIES:
        if q not in errs:
            continue
        vals = np.array([e for e, _ in errs[q]])
        i = int(np.argmax(vals))
        k = errs[q][i][1]
        out[q] = Worst(q, float(vals[i]), float(np.percentile(vals, 99)), len(vals),
                       f"{k.cell} {k.arc} {k.quantity} at {k.point}", deck[k], ref[k])
    return out


def figure_id(prefix: str, quantity: str) -> str:
    """The UNMET.toml id of a quantity's floor figure (``deck-floor-idd-peak``)."""
    return f"{prefix}-{quantity.replace('_', '-')}"


def check_floor(summary: dict[str, Worst], prefix: str, what: str) -> None:
    """Every quantity's worst error against its target, through the list of figures not
    yet met: a miss without a row, or a row whose figure is met, is an AssertionError."""
    from ..unmet import check_figure

    for q, w in summary.items():
        check_figure(figure_id(prefix, q), w.worst, target(q),
                     f"{what}: {q} worst {100 * w.worst:.3f} % at {w.where} (target {100 * target(q):g} %)")
