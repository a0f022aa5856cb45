"""What is written does not depend on the order in which decks finished.

Results JSON keys are sorted, transitions are assembled in key order and the
passive internal_power groups of an input pin are written in the order of their
``when`` states.  Two checks: the same results with every table's order reversed
write the same bytes (fails on any writer that follows insertion order), and two
real runs with --jobs 1 and --jobs 2 (their decks finish in different orders) give
byte-identical results files, per-cell Liberty and merged library.

Cost: sg13g2_nor3_1 and sg13g2_inv_1 at one point, twice (about 25 s).
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from peakcurrent.cli import main

CFG = ('[cells]\nlist = ["sg13g2_nor3_1", "sg13g2_inv_1"]\n'
       '[grid]\npick_slews = [0]\npick_loads = [0]\n')


@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("determinism")
    cfg = base / "run.toml"
    cfg.write_text(CFG)
    builds = {}
    for jobs in ("1", "2"):
        b = base / f"jobs{jobs}"
        for argv in (["characterize", "--jobs", jobs], ["liberty"], ["merge"]):
            assert main([*argv, "--build", str(b), "--config", str(cfg)]) == 0
        builds[jobs] = b
    return builds


def _written(build: Path) -> dict[str, bytes]:
    return {str(p.relative_to(build)): p.read_bytes()
            for sub in ("results", "lib") for p in sorted((build / sub).rglob("*")) if p.is_file()}


@pytest.mark.ngspice
def test_jobs_do_not_change_a_byte(two_runs):
    a, b = _written(two_runs["1"]), _written(two_runs["2"])
    assert sorted(a) == sorted(b)
    assert len([k for k in a if k.endswith(".lib")]) == 3
    for name in a:
        assert a[name] == b[name], f"{name} differs between --jobs 1 and --jobs 2"


@pytest.mark.ngspice
def test_results_keys_sorted(two_runs):
    p = two_runs["1"] / "results" / "tt" / "sg13g2_nor3_1.json"
    text = p.read_text()
    assert text == json.dumps(json.loads(text), indent=1, sort_keys=True)


@pytest.mark.ngspice
def test_writer_ignores_insertion_order(two_runs, header):
    """Reversing every dict of the results (as a different completion order would)
    changes neither the JSON nor the Liberty."""
    from peakcurrent.characterize.results import CellResult
    from peakcurrent.liberty.writer import render_library

    cr = CellResult.load(two_runs["1"] / "results" / "tt" / "sg13g2_nor3_1.json")
    states_of_a = {tuple(sorted(r.transition.side)) for r in cr.passive.values() if r.transition.related_pin == "A"}
    assert len(states_of_a) >= 2  # pin A has several passive when states
    rev = CellResult.from_json(cr.to_json())
    rev.transitions = dict(reversed(list(rev.transitions.items())))
    rev.passive = dict(reversed(list(rev.passive.items())))
    assert list(rev.passive) != list(cr.passive)
    assert rev.to_json() == cr.to_json()
    assert render_library([rev], header, "x") == render_library([cr], header, "x")
