"""The numerical floor's arithmetic, and the committed floor against its targets."""
from __future__ import annotations

from pathlib import Path

import pytest

from peakcurrent.bench.floor import load_floor
from peakcurrent.bench.quantities import Key
from peakcurrent.characterize.config import SimOptions
from peakcurrent.convergence.floor import (QUANTITIES, check_floor, converged, errors, figure_id, second_opinion,
                                           summarise, target)
from peakcurrent.convergence.report import render, render_toml
from peakcurrent.unmet import check_figure

ROOT = Path(__file__).resolve().parents[1]


def _k(q: str, point: str, arc: str = "A rise -> Y fall") -> Key:
    return Key("sg13g2_nand2_1", arc, q, point)


def test_reference_is_ten_times_finer_at_reltol_1e_6():
    d = SimOptions()
    c = converged(d)
    assert c.reltol == 1e-6 and c.method == d.method
    assert c.step_points == pytest.approx(10 * d.step_points)
    for name in ("max_step", "min_step", "fixed_step"):
        assert getattr(c, name) == pytest.approx(getattr(d, name) / 10)
    assert second_opinion(d) == c.with_(method="gear")


def test_error_is_relative_to_the_value_floored_at_a_share_of_the_arc_largest():
    ref = {_k("idd_peak", "a"): 100e-6, _k("idd_peak", "b"): 1e-6}
    deck = {_k("idd_peak", "a"): 101e-6, _k("idd_peak", "b"): 2e-6}
    e = dict((k.point, x) for x, k in errors(deck, ref)["idd_peak"])
    assert e["a"] == pytest.approx(0.01)
    # 1 uA off a 1 uA value, taken against 5 % of the arc's 100 uA: 20 %, not 100 %
    assert e["b"] == pytest.approx(1e-6 / 5e-6)
    s = summarise(errors(deck, ref), deck, ref)["idd_peak"]
    assert s.worst == pytest.approx(0.2) and s.n == 2 and s.where.endswith("idd_peak at b")


def test_runs_that_do_not_hold_the_same_values_are_an_error():
    with pytest.raises(ValueError, match="same values"):
        errors({_k("cell_fall", "a"): 1.0}, {_k("cell_fall", "b"): 1.0})


def test_families_and_targets():
    ref = {_k("cell_fall", "a"): 1e-10, _k("fall_transition", "a"): 2e-10, _k("fall_power", "a"): 1e-15}
    deck = {k: v * 1.001 for k, v in ref.items()}
    assert set(summarise(errors(deck, ref), deck, ref)) == {"delay", "transition", "internal_power"}
    assert target("idd_peak") == 0.01 and target("iout_peak") == 0.01 and target("delay") == 0.005


def test_check_floor_names_the_quantity_that_misses(tmp_path):
    ref = {_k("idd_peak", "a"): 100e-6}
    deck = {_k("idd_peak", "a"): 103e-6}
    s = summarise(errors(deck, ref), deck, ref)
    with pytest.raises(AssertionError, match="idd_peak"):
        check_floor(s, "floor-test-only", "planted")


def test_committed_floor_against_its_targets():
    """bench/floor.toml (written by 'peakcurrent convergence report') holds every
    quantity; each one above its target has its row on the list, and no met one has."""
    floor = load_floor(ROOT / "bench" / "floor.toml")
    assert set(floor.quantities) == set(QUANTITIES)
    for q, v in floor.quantities.items():
        check_figure(figure_id("deck-floor", q), v.worst, target(q),
                     f"numerical floor of {q} (bench/floor.toml, reports/convergence.md): worst {100 * v.worst:.2f} % "
                     f"at {v.where}")


def test_report_and_toml_render():
    w = {"worst": 0.002, "p99": 0.001, "n": 3, "where": "sg13g2_inv_1 A rise -> Y fall cell_fall at slew 0.0186 load 0.001",
         "value": 1.0, "reference": 1.0, "target": 0.005}
    o = SimOptions().to_dict()
    floor = {"corner": "tt", "cells": ["sg13g2_inv_1"], "grid": "g", "source": "peakcurrent convergence run",
             "options": {"deck": o, "converged": converged(SimOptions()).to_dict()}, "seconds": {"deck": 60.0},
             "quantities": {"delay": w, "idd_peak": dict(w, worst=0.02, target=0.01)}, "second_opinion": {}}
    md = render(floor)
    assert "| delay | 0.5 % | 0.20 % |" in md and "| idd_peak | 1.0 % | 2.00 % ✗" in md and "idd_peak." in md
    toml = render_toml(floor)
    assert "[quantities.idd_peak]" in toml and "worst = 0.02" in toml
