"""The solver against real ngspice on a fixed sample, and the planted coarse-timestep fault.

inv_1 and nand2_1 (their two transistor geometries swept afresh under build/test/),
every timed transition at seeded off-grid (slew, load) points, against converged
ngspice: the solver's worst error on delay, slew, peak and RMS current must stay
within the mission's 5 %, and its switching energy within 5 % of the point's gross
supply energy (the absolute bound of energies near zero).  Then the same points are replayed with the solver's time step coarsened by
2, 4, 8, ... until the check reports values outside 5 %, naming the cell, arc and
quantity -- a value caught, not a simulator error.
"""
from __future__ import annotations

import pytest

from peakcurrent.solver.accuracy import BOUND, check, load_points, rescore, run_accuracy, summary
from peakcurrent.solver.transient import SolverOptions

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
MAX_COARSEN = 64.0  # the fault must be caught before every step limit is 64 times too coarse

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def plans(kit, header, build_dir):
    from peakcurrent.characterize.config import SimOptions
    from peakcurrent.characterize.run import plan_cell
    from peakcurrent.kit.corners import get_corner

    return [plan_cell(kit, header, c, get_corner("tt"), SimOptions(), build_dir / "solver" / "work") for c in CELLS]


@pytest.fixture(scope="module")
def devices(plans, build_dir):
    from peakcurrent.solver.replay import device_set

    return {p.ctx.cell: device_set(p.ctx, build_dir) for p in plans}


@pytest.fixture(scope="module")
def accuracy(plans, devices, build_dir):
    return run_accuracy(plans, devices, build_dir, per_arc=2, per_tristate=0, seed=7, jobs=2, progress=False)


def test_sample_points_are_off_grid(plans, accuracy):
    pts = load_points(accuracy)
    assert len(pts) == 2 * sum(len(p.arcs.transitions) for p in plans) == 12
    for plan in plans:
        for p in (x for x in pts if x.cell == plan.ctx.cell):
            slews, loads = plan.grid.index("Y", "rise")
            assert min(abs(p.slew / s - 1) for s in slews) >= 0.02
            assert min(abs(p.load / c - 1) for c in loads) >= 0.02


def test_solver_matches_ngspice_within_the_bound(accuracy):
    pts = load_points(accuracy)
    violations = check(pts, BOUND)
    worst = {q: max(abs(e) for c in summary(pts).values() for qq, (e, _) in c.items() if qq == q)
             for q in ("delay", "slew", "idd_peak", "idd_rms", "iout_peak", "iout_rms")}
    assert not violations, "\n".join(str(v) for v in violations)
    assert max(worst.values()) <= BOUND, worst


def test_planted_coarse_timestep_is_caught_by_the_check(plans, devices, accuracy):
    coarsen, violations = 1.0, []
    while not violations:
        coarsen *= 2
        assert coarsen <= MAX_COARSEN, "a coarsened time step went unnoticed"
        # a solver error here would raise: the fault must show as values, not as a failed run
        faulty = rescore(accuracy, plans, devices, SolverOptions(coarsen=coarsen))
        violations = check(load_points(faulty), BOUND)
    for v in violations:
        assert v.cell in CELLS and "->" in v.arc
        assert v.quantity in ("delay", "slew", "idd_peak", "idd_rms", "iout_peak", "iout_rms", "e_supply")
        assert abs(v.error) > v.bound
        assert v.arc in str(v) and f"{v.quantity} off by" in str(v)
    print(f"coarsened x{coarsen:g}: " + "; ".join(str(v) for v in violations))
