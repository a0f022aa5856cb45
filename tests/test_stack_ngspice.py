"""Stack study with real ngspice, kept short (about a minute on 2 cores): the measured
threshold gives the configured supply, a 1-high stack needs ratio 1.0, rho_N,2 at
nominal supply meets its target current, and a corner of the dvfs configuration
(two cells, reduced grid) is characterised at 0.75 V into a Liberty OpenSTA reads clean."""
from pathlib import Path

import pytest

from peakcurrent.kit.corners import Corner
from peakcurrent.stack.devices import STACKS, load_stack, reference_device
from peakcurrent.stack.factors import DcBench, dc_factor
from peakcurrent.stack.rootfind import solve_ratio

pytestmark = pytest.mark.ngspice

TT = Corner("stack_test", "mos_tt", "res_typ", 25.0, 1.2, None)


@pytest.fixture(scope="module")
def stack_work(build_dir):
    d = build_dir / "stack"
    d.mkdir(parents=True, exist_ok=True)
    return d


def test_measured_threshold_gives_the_configured_supply(kit, stack_work):
    from peakcurrent.config import load_config
    from peakcurrent.stack.corner import check_supply, config_path
    from peakcurrent.stack.study import measure_all_vth, supplies_from

    vth = measure_all_vth(kit, stack_work / "vth", jobs=2, mos_corners=("mos_tt",))
    for pol in ("nmos", "pmos"):
        r = vth["mos_tt"][pol]
        assert 0.2 < r.vth_cc_lin < 0.7 and r.vth_cc_sat < r.vth_cc_lin  # DIBL lowers it at high |Vds|
    check_supply(load_config(config_path("reduced")), supplies_from(vth), "reduced")


def test_one_high_stack_is_one_in_ngspice(kit, stack_work):
    ref = reference_device(kit.cell_spice, "nmos")
    bench = DcBench(kit, TT, 1.2, stack_work / "one")
    i_ref, _ = bench.current(ref, 1, 1.0)
    rho = solve_ratio(lambda r: bench.current(ref, 1, r)[0], i_ref, "1-high nmos stack")
    assert rho == pytest.approx(1.0, abs=1e-4)


def test_rho_n2_meets_the_inverter_current(kit, stack_work):
    spec = next(s for s in STACKS if s.symbol == "rho_N,2")
    st = load_stack(kit.cell_spice, spec)
    f = dc_factor(kit, TT, 1.2, st, stack_work / "n2")
    bench = DcBench(kit, TT, 1.2, stack_work / "n2")
    from peakcurrent.stack.factors import stack_geometry

    i_at_rho, v_int = bench.current(stack_geometry(st), 2, f.rho)
    assert i_at_rho == pytest.approx(f.i_ref, rel=1e-4)
    assert 0 < list(v_int.values())[0] < 1.2
    assert f.rho_no_body < f.rho  # the body effect of the upper device costs width


def test_reduced_supply_corner_sample(kit, header, build_dir):
    from peakcurrent.characterize.run import characterize, plan_cell
    from peakcurrent.config import load_config
    from peakcurrent.liberty.writer import LibraryOptions, cell_library_name, write_library
    from peakcurrent.stack.corner import config_path, max_slew
    from peakcurrent.tools.sta import read_liberty_clean

    cfg = load_config(config_path("reduced"), [{"cells": {"list": ["sg13g2_inv_1", "sg13g2_ebufn_2"]},
                                                "grid": {"pick_slews": [0, 6], "pick_loads": [0, 6]}}])
    out = build_dir / "stack" / "corner_sample"
    plans = [plan_cell(kit, header, c, cfg.corner, cfg.sim, out / "work", refine=cfg.refine) for c in cfg.cells]
    results = characterize(kit, header, plans, out / "results", jobs=2, progress=False)
    for c, cr in results.items():
        assert cr.vdd == pytest.approx(0.75)
        lib = write_library(out / "lib" / f"{c}.lib", [cr], header, cell_library_name(cfg.library_name, c),
                            LibraryOptions(comments=cfg.liberty_comments, max_transition=max_slew(header, cfg)),
                            opcond=cfg.library_name)
        assert "extrapolation" in Path(lib).read_text()
        read_liberty_clean(lib, out / "check")
