"""Load limits, integration: inv_1 and buf_8 characterised afresh on a reduced grid,
max_capacitance root-found in ngspice, Liberty with limits and em tables written
and read by OpenSTA, the sidecar played back in ngspice, and the planted fault
(max_capacitance x1000) caught by playback and by OpenSTA, naming cell and pin."""
from __future__ import annotations

import json

import numpy as np
import pytest

from peakcurrent.limits.playback import read_liberty_limits
from peakcurrent.unmet import check_figure

from .conftest import jobs, stage

pytestmark = pytest.mark.ngspice

CELLS = ["sg13g2_inv_1", "sg13g2_buf_8"]
GRID = {"grid": {"pick_slews": [0, 3, 6], "pick_loads": [0, 3, 6]}}


@pytest.fixture(scope="module")
def flow(kit, header, build_dir):
    """The whole limits flow on the sample, run once for this module."""
    from peakcurrent.characterize.run import characterize, plan_cell
    from peakcurrent.config import load_config
    from peakcurrent.limits import flow as lf

    root = build_dir / "limits"
    cfg = load_config(None, [GRID, {"cells": {"list": CELLS}}])
    plans = [plan_cell(kit, header, c, cfg.corner, cfg.sim, root / "work", refine=cfg.refine) for c in CELLS]
    n = min(2, jobs())
    with stage("limits: characterise inv_1, buf_8 (3x3, ngspice)"):
        characterize(kit, header, plans, root / "results", jobs=n, progress=False)
    s = lf.make_setup(None, "tt", CELLS, root, results_dir=root / "results", em_points=2)
    with stage("limits: derive max_capacitance and em tables (ngspice)"):
        derived = lf.derive(s, n)
    with stage("limits: write Liberty"):
        merged = lf.write_liberty(s)
    with stage("limits: playback and OpenSTA checks (ngspice)"):
        checks = lf.check_library(s, merged, "written", n)
    with stage("limits: planted fault max_capacitance x1000 (ngspice)"):
        fault = lf.plant_fault(s, merged, n)
    return {"setup": s, "derived": derived, "merged": merged, "checks": checks, "fault": fault}


def _pin(flow, cell):
    return flow["derived"][cell]["pins"][0]


def test_max_capacitance_roots_and_binding_criteria(flow):
    inv, buf = _pin(flow, "sg13g2_inv_1"), _pin(flow, "sg13g2_buf_8")
    # inv_1's RMS output current stays well below the 0.36 mA Metal1 limit: the slew binds
    assert inv["binding"] == "slew" and 0.3 < inv["max_capacitance"] < 1.5
    assert all(r["load"] is None and r["ratio"] < 1 for r in inv["current_roots"])
    # buf_8's RMS output current over the arc window reaches the limit long before its slew does
    assert buf["binding"] == "current" and buf["max_capacitance"] < 0.2
    assert min(r["load"] for r in buf["slew_roots"]) > 10 * buf["max_capacitance"]
    for p in (inv, buf):
        assert p["current"]["limit_a"] == pytest.approx(0.36e-3)
        roots = [r for r in p["slew_roots"] + p["current_roots"] if r["load"] is not None]
        assert all(abs(r["ratio"] - 1) < 1e-3 for r in roots)


def test_liberty_carries_limits_and_opensta_reads_it_cleanly(flow, build_dir):
    from peakcurrent.liberty.check import check_library
    from peakcurrent.tools.sta import read_liberty_clean

    lib = flow["merged"]
    assert check_library(lib) == []
    assert "read_liberty done" in read_liberty_clean(lib, build_dir / "limits" / "sta_read")
    vals = read_liberty_limits(lib)
    assert vals["default_max_transition"] == pytest.approx(2.5074)
    assert all(v == pytest.approx(2.5074) for v in vals["inputs"].values())
    for cell in CELLS:
        out = _pin(flow, cell)
        assert vals["outputs"][(cell, out["pin"])] == pytest.approx(out["max_capacitance"], rel=1e-5)
        (key,) = [k for k in vals["em"] if k[0] == cell]
        i1, i2, v = vals["em"][key]
        assert v.shape == (3, 3) and np.all(v > 0)
    text = lib.read_text()
    assert "em_lut_template (EM_TOGGLE_3x3)" in text and text.count("electromigration ()") == 2


def test_sidecar_exists_and_playback_passes(flow):
    s, checks = flow["setup"], flow["checks"]
    for cell in CELLS:
        doc = json.loads((s.limits_dir / "em" / f"{cell}.em.json").read_text())
        assert doc["format"] == "peakcurrent-em-1" and doc["tables"]
    assert checks["problems"] == []
    for kind in ("maxcap", "em"):
        cs = [c for c in checks["playback"] if c["kind"] == kind]
        worst = max(cs, key=lambda c: abs(c["ratio"] - 1))
        assert {c["rtol"] for c in cs} == {worst["rtol"]}
        check_figure(f"limits-{kind}-playback", worst["ratio"] - 1, worst["rtol"],
                     f"ngspice playback of the {kind} limit, worst deviation: {worst['cell']}/{worst['pin']} "
                     f"{worst['what']} ratio {worst['ratio']:.4f}")
    bad = [c for c in checks["playback"] if not c["ok"]]
    assert not bad, bad  # the playback's own verdict agrees with the figures above
    kinds = {(c["cell"], c["kind"]) for c in checks["playback"]}
    assert kinds == {(c, k) for c in CELLS for k in ("maxcap", "em")}
    # buf_8 reaches the limit at full swing: its tabulated rate is played back and gives the limit
    tab = [c for c in checks["playback"] if c["cell"] == "sg13g2_buf_8" and "tabulated" in c["what"]]
    assert tab and all(abs(c["measured"] / 0.36e-3 - 1) <= c["rtol"] for c in tab)
    assert all(c["ok"] for c in checks["sta"]) and len(checks["sta"]) == 4


def test_planted_maxcap_x1000_is_caught_by_value(flow):
    from peakcurrent.limits.flow import caught_pins

    fault = flow["fault"]
    caught = caught_pins(fault)
    for cell in CELLS:
        pin = _pin(flow, cell)["pin"]
        lines = caught.get((cell, pin), [])
        assert any(" maxcap " in ln and "OUT OF TOLERANCE" in ln for ln in lines), (cell, lines)
        assert any("OpenSTA" in ln and "CAUGHT" in ln for ln in lines), (cell, lines)
        (pb,) = [c for c in fault["playback"] if c["cell"] == cell and c["kind"] == "maxcap"]
        # a measured value (the run succeeded), far outside the 1 % tolerance
        assert np.isfinite(pb["measured"]) and abs(pb["ratio"] - 1) > 1.0
        assert pb["load"] == pytest.approx(1000 * _pin(flow, cell)["max_capacitance"], rel=1e-5)
