"""Integration: the numerical floor on a small fixed sample, with real ngspice.

nand2_1 and xor2_1, every arc at the fastest index slew and the smallest and largest
load, plus their passive transitions and leakage states: the shipped decks (the
default configuration: driver input edge, default step rule)
against the converged reference (reltol 1e-6, every step limit ten times finer),
each quantity's worst error checked against its target through UNMET.toml.  Two
planted faults must be caught by value: a coarse step in the decks, and an ideal
ramp corner in the converged mode (trapezoidal integration rings on the current
step the corner injects, so gear and trap disagree on the supply-current peak).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from peakcurrent.characterize.grid import Refinement
from peakcurrent.characterize.run import characterize, plan_cell
from peakcurrent.config import load_config
from peakcurrent.convergence.floor import (check_floor, converged, errors, figure_id, flatten_all, second_opinion,
                                           summarise, target)

from .conftest import stage

pytestmark = pytest.mark.ngspice

CELLS = ("sg13g2_nand2_1", "sg13g2_xor2_1")
# the shipped configuration: its decks' rule is the one the floor is stated for
STUDY = None
SAMPLE = Refinement(pick_slews=(0,), pick_loads=(0, 6))


def _run(kit, header, opts, tag: str, build: Path, cells=CELLS, refine=SAMPLE):
    cfg = load_config()
    plans = [plan_cell(kit, header, c, cfg.corner, opts, build / "work" / tag, refine=refine) for c in cells]
    res = characterize(kit, header, plans, build / tag, jobs=2, progress=False)
    return flatten_all(res, header.units.time_s, header.units.capacitance_f)


@pytest.fixture(scope="module")
def floor_runs(kit, header, build_dir):
    base = build_dir / "convergence"
    deck = load_config(STUDY).sim
    with stage("convergence sample: decks and converged reference"):
        return {"deck": _run(kit, header, deck, "deck", base), "converged": _run(kit, header, converged(deck), "converged", base)}


def test_deck_floor_on_sample_within_targets(floor_runs):
    s = summarise(errors(floor_runs["deck"], floor_runs["converged"]), floor_runs["deck"], floor_runs["converged"])
    assert set(s) >= {"delay", "transition", "internal_power", "passive_power", "leakage_power", "input_capacitance",
                      "idd_avg", "idd_rms", "idd_peak", "iout_avg", "iout_rms", "iout_peak"}
    # the rows of UNMET.toml this check measures are among the figures it names
    # the rows of UNMET.toml this check measures are among the figures it names
    assert {figure_id("floor-sample", q) for q in s} >= {"floor-sample-idd-avg", "floor-sample-iout-avg"}
    check_floor(s, "floor-sample", "decks vs converged on the CI sample (nand2_1, xor2_1)")


def test_planted_coarse_step_is_caught(kit, header, build_dir, floor_runs):
    """Decks with a ten times coarser step (step / 10 of the edge, 50 ps cap): the floor
    check sees it on the output transition."""
    deck = load_config(STUDY).sim
    coarse = deck.with_(step_points=deck.step_points / 10, max_step=50e-12)
    with stage("convergence sample: planted coarse step"):
        flat = _run(kit, header, coarse, "coarse", build_dir / "convergence")
    s = summarise(errors(flat, floor_runs["converged"]), flat, floor_runs["converged"])
    print({q: round(100 * w.worst, 3) for q, w in s.items()})
    assert s["transition"].worst > target("transition"), s["transition"]
    with pytest.raises(AssertionError, match="transition"):
        check_floor({"transition": s["transition"]}, "floor-sample", "planted coarse step")


def test_planted_ideal_corner_in_converged_mode_is_caught(kit, header, build_dir):
    """The converged reference with the ideal ramp (a corner in the input's slope):
    trap and gear, both at reltol 1e-6 and ten times the decks' resolution, disagree on
    the I(VDD) peak beyond its target, while with a smooth edge they agree."""
    inv = Refinement(pick_slews=(0,), pick_loads=(6,))
    deck = load_config(STUDY).sim
    with stage("convergence sample: ideal corner, trap vs gear"):
        runs = {}
        for shape in ("smooth", "ideal"):
            o = deck.with_(input_waveform=shape)
            runs[shape] = [_run(kit, header, f(o), f"{f.__name__}_{shape}", build_dir / "convergence",
                                cells=("sg13g2_inv_1",), refine=inv) for f in (converged, second_opinion)]
    peak = {k: summarise(errors(g, t), g, t)["idd_peak"] for k, (t, g) in runs.items()}
    print({k: round(100 * w.worst, 3) for k, w in peak.items()})
    assert peak["smooth"].worst <= target("idd_peak"), peak["smooth"]
    assert peak["ideal"].worst > target("idd_peak"), peak["ideal"]
