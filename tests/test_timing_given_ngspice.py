"""Whole paths built and simulated outside this project, timed by OpenSTA with the library this suite writes.

``tests/fixtures/cases/c-paths-holdout``: seven paths of 4-8 stages of the nine cells (side inputs tied, real
fan-out copies and lumped loads on every net) with one transistor-level transient each, made independently of
the project.  The nine cells are characterised afresh here on the committed refined grid (the one `make`
uses, every point of it: the paths' slews and loads span the grid), written as Liberty, and every path's end
arrival and end slew from OpenSTA (side constants held, ``timing.sta``) is held to the whole-path gate
(``gates.py``: the mission's 10 %, or the class's stated wider bound with a row in UNMET.toml).  The check
fails on a library whose slew tables are off: the same library with one control path's last arc's transition
tables x 1.25 is past the gate.
"""
from __future__ import annotations

from importlib import resources

import pytest

from peakcurrent.unmet import check_figure

from .conftest import ROOT, jobs, stage

pytestmark = pytest.mark.ngspice

CASE = ROOT / "tests" / "fixtures" / "cases" / "c-paths-holdout" / "expected.json"


@pytest.fixture(scope="module")
def given():
    from peakcurrent.timing.given_paths import read_paths

    return read_paths(CASE)


@pytest.fixture(scope="module")
def full_grid_lib(kit, header, build_dir, given):
    from peakcurrent.config import load_config
    from peakcurrent.timing import library

    cfg = load_config(str(resources.files("peakcurrent.config_files").joinpath("grid_refined.toml")))
    cells = sorted({c for g in given for c in g.path.all_cells})
    out = build_dir / "timing_full"
    for f in (out / "results").glob("*.json"):
        f.unlink()  # written afresh on every run
    with stage(f"timing: characterise {len(cells)} cells on the whole refined grid (ngspice)"):
        res = library.characterise(kit, header, cells, cfg.corner, cfg.refine, out, jobs=min(jobs(), 2), opts=cfg.sim)
    return library.write(res, header, cfg.library_name, out / "lib")


def _worst(errs):
    w = max(errs, key=lambda e: e.worst)
    kind = "arrival" if abs(w.e_arrival) >= abs(w.e_slew) else "slew"
    return w.e_arrival if kind == "arrival" else w.e_slew, f"{w.path} input {w.half}, end {kind}"


def test_the_case_reads_as_the_paths_it_describes(given):
    names = [g.path.name for g in given]
    assert names == ["s4_p1", "s4_p4", "s4_p5", "s4_p8", "s4_p7", "s5_p6", "s5_p3"]
    s5_p6 = next(g.path for g in given if g.path.name == "s5_p6")
    assert [s.cell for s in s5_p6.stages] == ["sg13g2_ebufn_2", "sg13g2_buf_8", "sg13g2_nor3_1", "sg13g2_buf_8"]
    # nor3_1 drives the path's buf_8 and two copies; the end load is the port's, not a lumped net as well
    assert [f.cell for f in s5_p6.stages[2].fanout] == ["sg13g2_buf_8"] * 2
    assert s5_p6.stages[2].lumped_ff == pytest.approx(2.209) and s5_p6.stages[-1].lumped_ff == 0.0
    assert s5_p6.load == pytest.approx(0.021211)


def test_given_paths_within_the_whole_path_gate(full_grid_lib, given, build_dir):
    """Every end arrival and end slew of the seven paths, OpenSTA with this suite's library against the
    independent transients: the worst is the figure held to the gate."""
    from peakcurrent.timing.given_paths import time_paths
    from peakcurrent.timing.paths import PATH_BOUND

    with stage("timing: seven given paths in OpenSTA"):
        errs = time_paths(full_grid_lib, given, build_dir / "timing_full" / "given")
    assert len(errs) == 14
    e, what = _worst(errs)
    for x in errs:
        print(f"{x.path} input {x.half}: end arrival {x.e_arrival:+.2%}, end slew {x.e_slew:+.2%}")
    check_figure("path-end-given", e, PATH_BOUND, f"given paths vs their independent transients, worst {what} "
                 f"{e:+.2%}")


def test_a_planted_slew_fault_on_a_control_path_is_past_the_gate(full_grid_lib, given, build_dir):
    """s4_p7 agrees within 0.3 % end slew; its last arc's transition tables x 1.25 put its end slew past
    the gate, and the check names that path-edge."""
    from peakcurrent.timing.given_paths import time_paths
    from peakcurrent.timing.paths import PATH_BOUND
    from peakcurrent.verify.faults import plant, scale_timing_tables

    control = next(g for g in given if g.path.name == "s4_p7")
    last = control.path.stages[-1]
    bad = plant(full_grid_lib, build_dir / "timing_full" / "planted.lib", scale_timing_tables, last.cell, last.pin,
                "combinational", ("rise_transition", "fall_transition"), 1.25)
    errs = time_paths(bad, [control], build_dir / "timing_full" / "given_planted")
    e, what = _worst(errs)
    assert "s4_p7" in what and "slew" in what and e > 0.20, (e, what)
    with pytest.raises(AssertionError, match="mission gate"):
        check_figure("path-end-given", e, PATH_BOUND, f"planted: {what} {e:+.2%}")
