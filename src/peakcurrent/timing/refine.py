"""Choosing the grid-refinement rule by measured interpolation error.

Two rounds.  In each, one *dense* characterisation (the kit's grid with many
points inserted into its first intervals; every kit point kept) is cut down (``library.subset``) to each
candidate rule, written as Liberty, and OpenSTA's interpolation with it is
compared with direct ngspice at the same seeded off-grid probes.  Each candidate
is scored by its worst delay and slew error (overall and per load interval) and
its cost in simulated points.  Round 1 inserts loads only, into the first one to
three load intervals; round 2, after round 1 showed that load refinement alone
leaves the corner of the fastest slews and smallest loads above the bound, inserts
slews and loads into the first interval of each.  The chosen rule is the cheapest whose worst error
meets the bound with margin, and is then checked on a fresh seed with a library
characterised directly on the chosen grid (``offgrid`` in ``__main__``).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

from ..characterize.grid import Refinement
from ..characterize.results import CellResult
from ..kit.header import Header
from . import library, offgrid

DENSE = Refinement(slew_fractions=(0.1, 0.25, 0.5, 0.75), slew_intervals=1,
                   load_fractions=(0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75), load_intervals=1)


# round 1: loads only, in the first one to three load intervals
DENSE_LOADS = Refinement(load_fractions=(0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75), load_intervals=3)


def _l(fr: tuple[float, ...], n: int) -> Refinement:
    return Refinement(load_fractions=fr, load_intervals=n)


CANDIDATES_LOADS: tuple[Refinement | None, ...] = (
    None,
    _l((0.5,), 1), _l((0.25, 0.5), 1), _l((0.1, 0.25, 0.5), 1), _l((0.05, 0.15, 0.35, 0.65), 1),
    _l((0.25, 0.5), 2), _l((0.1, 0.25, 0.5), 2), _l((0.1, 0.25, 0.5), 3),
    _l((0.05, 0.15, 0.35, 0.65), 3), DENSE_LOADS,
)


def _r(loads: tuple[float, ...] = (), slews: tuple[float, ...] = ()) -> Refinement:
    return Refinement(slew_fractions=slews, slew_intervals=1 if slews else 0,
                      load_fractions=loads, load_intervals=1 if loads else 0)


# round 2: subsets of DENSE (first slew and first load interval only: on the kit grid the
# worst error outside the first load interval is already below 3 %), cheap to dense
CANDIDATES: tuple[Refinement | None, ...] = (
    None,
    _r(loads=(0.25, 0.5)),
    _r(loads=(0.1, 0.25, 0.5)),
    _r(loads=(0.05, 0.15, 0.35, 0.65)),
    _r(slews=(0.5,)),
    _r(slews=(0.25, 0.5)),
    _r(loads=(0.25, 0.5), slews=(0.5,)),
    _r(loads=(0.1, 0.25, 0.5), slews=(0.5,)),
    _r(loads=(0.25, 0.5), slews=(0.25, 0.5)),
    _r(loads=(0.1, 0.25, 0.5), slews=(0.25, 0.5)),
    _r(loads=(0.05, 0.15, 0.35, 0.65), slews=(0.25, 0.5)),
    _r(loads=(0.1, 0.25, 0.5), slews=(0.1, 0.25, 0.5)),
    _r(loads=(0.1, 0.25, 0.5), slews=(0.25, 0.5, 0.75)),
    _r(loads=(0.05, 0.1, 0.25, 0.5, 0.75), slews=(0.1, 0.25, 0.5, 0.75)),
    DENSE,
)

# (name, dense refinement, candidates, build folder of the dense run)
ROUNDS = (("loads", DENSE_LOADS, CANDIDATES_LOADS, "dense_loads3"),
          ("slews and loads", DENSE, CANDIDATES, "dense"))


def rule_text(r: Refinement | None) -> str:
    if r is None or not (r.load_fractions or r.slew_fractions):
        return "kit grid (7 x 7)"
    parts = []
    if r.load_fractions:
        parts.append(f"loads at {', '.join(f'{f:g}' for f in r.load_fractions)} of the first {r.load_intervals} interval(s)")
    if r.slew_fractions:
        parts.append(f"slews at {', '.join(f'{f:g}' for f in r.slew_fractions)} of the first {r.slew_intervals} interval(s)")
    return "; ".join(parts)


@dataclass
class CandidateScore:
    rule: str
    refine: dict
    points: int
    worst_delay: float
    worst_slew: float
    by_load: dict[int, tuple[float, float, int]]
    worst_where: str

    @property
    def worst(self) -> float:
        return max(self.worst_delay, self.worst_slew)


def score(dense: dict[str, CellResult], header: Header, library_name: str, refine: Refinement | None,
          probes: list[offgrid.ProbeResult], cell_inputs: dict[str, list[str]], workdir: Path, tag: str) -> CandidateScore:
    cut = {c: library.subset(cr, header, refine) for c, cr in dense.items()}
    lib = library.write(cut, header, library_name, Path(workdir) / tag)
    res = offgrid.evaluate(lib, probes, cell_inputs, Path(workdir) / tag, "offgrid")
    s = offgrid.summarise(res)
    wp = s.worst_slew_probe if s.worst_slew >= s.worst_delay else s.worst_delay_probe
    where = (f"{'slew' if s.worst_slew >= s.worst_delay else 'delay'} of {wp.cell} {wp.related} {wp.input_edge} -> "
             f"{wp.pin} {wp.output_edge} at slew {wp.slew:g} ns, load {wp.load:g} pF")
    return CandidateScore(rule_text(refine), asdict(refine) if refine else {}, sum(library.points(cr) for cr in cut.values()),
                          s.worst_delay, s.worst_slew, offgrid.by_interval(res, "load"), where)
