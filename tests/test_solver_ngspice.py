"""The solver against real ngspice on a fixed sample, and the planted coarse-timestep fault.

inv_1 and nand2_1 (their transistor geometries swept afresh under build/test/),
every timed transition at seeded off-grid (slew, load) points, plus the one point
where the full-grid proof with the linear-ramp input found the solver's worst error
(the ramp corner's sub-picosecond I(VDD) spike) -- xor2_1 B rise -> X fall [A=1] at
slew 0.15191 ns, load 0.11248 pF -- against converged ngspice, with the run's default
input edge (the captured driver shape): the solver's worst error on delay, slew, peak and RMS current is
checked against the mission's 5 % and the 2 % aim, and its switching energy against
5 % of the point's gross supply energy (the absolute bound of energies near zero),
each through the list of figures not yet met (UNMET.toml).  Then the random points
are replayed with the solver's time step coarsened by 2, 4, 8, ... until the check
reports values outside 5 %, naming the cell, arc and quantity -- a value caught, not
a simulator error.  Cost: about 3 min on 2 cores, most of it the device sweeps.
"""
from __future__ import annotations

import pytest

from peakcurrent.solver.accuracy import (AIM, BOUND, ENERGY_Q, TIMING_Q, PointResult, check, energy_scale,
                                         load_points, references, rescore, run_accuracy, summary)
from peakcurrent.solver.transient import SolverOptions
from peakcurrent.unmet import check_figure

from .conftest import stage

CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
# the linear-ramp full-grid proof's worst point: (cell, arc, slew ns, load pF)
WORST = ("sg13g2_xor2_1", "B rise -> X fall [A=1] (combinational)", 0.15191, 0.11248)
MAX_COARSEN = 64.0  # the fault must be caught before every step limit is 64 times too coarse

pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def plans(kit, header, build_dir):
    from peakcurrent.characterize.config import SimOptions
    from peakcurrent.characterize.run import plan_cell
    from peakcurrent.kit.corners import get_corner

    return [plan_cell(kit, header, c, get_corner("tt"), SimOptions(input_waveform="driver"), build_dir / "solver" / "work")
            for c in CELLS + (WORST[0],)]


@pytest.fixture(scope="module")
def devices(plans, build_dir):
    from peakcurrent.solver.replay import device_set

    with stage("solver: device tables of inv_1, nand2_1, xor2_1 (ngspice, cached)"):
        return {p.ctx.cell: device_set(p.ctx, build_dir) for p in plans}


@pytest.fixture(scope="module")
def accuracy(plans, devices, build_dir):
    return run_accuracy(plans[:len(CELLS)], devices, build_dir, per_arc=2, per_tristate=0, seed=7, jobs=2,
                        progress=False)


@pytest.fixture(scope="module")
def worst_point(plans, devices, build_dir):
    """The full-grid proof's worst point, run as run_accuracy runs a point (deck, converged, solver)."""
    from peakcurrent.solver.accuracy import TIGHT
    from peakcurrent.solver.replay import replay

    plan = plans[-1]
    tr = next(t for t in plan.arcs.transitions if t.describe() == WORST[1])
    work = [(plan.ctx, [(tr, [WORST[2:]])])]
    with stage("solver: xor2_1 worst point, deck and converged ngspice, solver"):
        deck = references(work, build_dir / "solver" / "reference" / "deck", 1, plan.ctx.opts)
        tight = references(work, build_dir / "solver" / "reference" / "tight", 1, plan.ctx.opts.with_(**TIGHT))
        (res,) = replay(plan.ctx, work[0][1], devices[WORST[0]])
    key = (WORST[0], tr.key)
    return PointResult(WORST[0], tr.describe(), tr.key, tr.kind, *WORST[2:], res.quantities[0], deck[key][0],
                       tight[key][0])


def test_sample_points_are_off_grid(plans, accuracy, worst_point):
    pts = load_points(accuracy)
    assert len(pts) == 2 * sum(len(p.arcs.transitions) for p in plans[:len(CELLS)]) == 12
    for plan in plans:
        if plan.ctx.cell == WORST[0]:
            pts.append(worst_point)
        trs = {t.key: t for t in plan.arcs.transitions}
        for p in (x for x in pts if x.cell == plan.ctx.cell):
            slews, loads = plan.grid.index(trs[p.key].pin, trs[p.key].output_edge)
            assert min(abs(p.slew / s - 1) for s in slews) >= 0.02
            assert min(abs(p.load / c - 1) for c in loads) >= 0.02


def test_solver_matches_ngspice_within_the_bound(accuracy, worst_point):
    """Worst error per quantity over the sample, against the mission's 5 % and the 2 % aim."""
    pts = load_points(accuracy) + [worst_point]
    cells = summary(pts).values()
    for q in TIMING_Q:
        e, p = max(((e, p) for c in cells for qq, (e, p) in c.items() if qq == q), key=lambda x: abs(x[0]))
        fig = "solver-" + q.replace("_", "-")
        what = f"solver vs converged ngspice, worst {q} error ({p.cell} {p.arc} at slew {p.slew:g} load {p.load:g})"
        check_figure(fig, e, BOUND, what)
        check_figure(fig + "-aim", e, AIM, what + " against the aim")
    energy = max(abs(p.solver[ENERGY_Q] - p.reference[ENERGY_Q]) / energy_scale(p.reference)
                 for p in pts if ENERGY_Q in p.reference)
    check_figure("solver-energy", energy, BOUND, "solver vs converged ngspice, worst switching-energy error "
                                                 "as a fraction of the gross supply energy")
    # no value outside the bound: the worst per quantity above goes through the list
    assert not check(pts, BOUND), "\n".join(str(v) for v in check(pts, BOUND))


def test_ramp_corner_spike_is_gone_with_the_driver_edge(plans, worst_point):
    """With the driver edge the former worst point has no corner spike: the deck at
    characterisation settings reads the converged I(VDD) peak within 1 % (the linear
    ramp: -4.4 %), and the solver is within the 2 % aim on every quantity."""
    assert plans[-1].ctx.opts.input_waveform == "driver"
    assert abs(worst_point.deck_error("idd_peak")) < 0.01
    for q in TIMING_Q:
        assert abs(worst_point.error(q)) <= AIM, (q, worst_point.error(q))


def test_planted_coarse_timestep_is_caught_by_the_check(plans, devices, accuracy):
    coarsen, violations = 1.0, []
    while not violations:
        coarsen *= 2
        assert coarsen <= MAX_COARSEN, "a coarsened time step went unnoticed"
        # a solver error here would raise: the fault must show as values, not as a failed run
        faulty = rescore(accuracy, plans[:len(CELLS)], devices, SolverOptions(coarsen=coarsen))
        violations = check(load_points(faulty), BOUND)
    for v in violations:
        assert v.cell in CELLS and "->" in v.arc
        assert v.quantity in ("delay", "slew", "idd_peak", "idd_rms", "iout_peak", "iout_rms", "e_supply")
        assert abs(v.error) > v.bound
        assert v.arc in str(v) and f"{v.quantity} off by" in str(v)
    print(f"coarsened x{coarsen:g}: " + "; ".join(str(v) for v in violations))
