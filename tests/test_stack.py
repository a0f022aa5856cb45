"""Stack study: root finder, threshold extraction, supply rule, geometry and the dvfs
configuration (no ngspice here; see test_stack_ngspice.py)."""
import math

import numpy as np
import pytest

from peakcurrent.config import load_config
from peakcurrent.errors import ConfigError, MeasureError
from peakcurrent.stack.corner import CONFIGS, check_supply, config_path
from peakcurrent.stack.devices import STACKS, Geometry, load_stack, reference_device, series_chain
from peakcurrent.stack.factors import stack_lines
from peakcurrent.stack.rootfind import solve_ratio
from peakcurrent.stack.supplies import KIT_LOWEST_CHARACTERISED, choose_supplies, round_up
from peakcurrent.stack.vth import vth_constant_current, vth_max_gm


# ---------------------------------------------------------------- root finder

def _series_current(m: int, vdd: float = 1.0, g0: float = 1e-4):
    """An m-high stack of linear devices of conductance g0 x rho: I = g0 rho vdd / m."""
    return lambda rho: g0 * rho * vdd / m


def test_one_high_stack_gives_one():
    i_ref = _series_current(1)(1.0)
    assert solve_ratio(_series_current(1), i_ref, "1-high") == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("m", [2, 3, 5])
def test_linear_stack_gives_its_height(m):
    i_ref = _series_current(1)(1.0)
    assert solve_ratio(_series_current(m), i_ref, f"{m}-high") == pytest.approx(m, rel=1e-6)


def test_root_outside_first_bracket_is_found():
    # a square-law-like drive that needs a ratio of 100 and one that needs 1/40
    assert solve_ratio(lambda r: r ** 2, 1e4, "wide") == pytest.approx(100.0, rel=1e-6)
    assert solve_ratio(lambda r: 40 * r, 1.0, "narrow") == pytest.approx(1 / 40, abs=1e-6)


def test_decreasing_quantity():
    # a delay that falls as 1/rho: equal to 0.25 at rho = 4
    assert solve_ratio(lambda r: 1 / r, 0.25, "delay", increasing=False) == pytest.approx(4.0, rel=1e-6)


def test_unreachable_target_is_an_error():
    with pytest.raises(MeasureError, match="never reaches"):
        solve_ratio(lambda r: 1 - math.exp(-r), 2.0, "saturating drive")
    with pytest.raises(MeasureError, match="non-positive"):
        solve_ratio(lambda r: r - 4.0, 1.0, "bad drive")


# ---------------------------------------------------------------- threshold extraction

def test_constant_current_on_exponential_curve():
    w, l = 0.74e-6, 0.13e-6
    n_vt = 1.3 * 0.025852
    v1, i1 = 0.30, 1e-9
    vgs = np.arange(0, 1.2001, 0.005)
    i_d = i1 * np.exp((vgs - v1) / n_vt)
    want = v1 + n_vt * math.log(100e-9 * w / l / i1)
    assert vth_constant_current(vgs, i_d, w, l) == pytest.approx(want, abs=1e-9)
    # a pmos curve is read by magnitude
    assert vth_constant_current(-vgs, -i_d, w, l) == pytest.approx(want, abs=1e-9)


def test_max_gm_on_square_law_linear_region():
    vt, vds, k = 0.45, 0.05, 2e-4
    vgs = np.arange(0, 1.2001, 0.005)
    i_d = k * np.maximum(vgs - vt - vds / 2, 0) * vds + 1e-12
    assert vth_max_gm(vgs, i_d, vds) == pytest.approx(vt, abs=1e-6)


def test_curve_that_never_conducts_is_an_error():
    vgs = np.arange(0, 1.2001, 0.005)
    with pytest.raises(MeasureError, match="never crosses"):
        vth_constant_current(vgs, np.full_like(vgs, 1e-12), 0.74e-6, 0.13e-6)


# ---------------------------------------------------------------- supplies

def test_supply_rule():
    s = choose_supplies(0.4565, -0.4502)
    assert (s.near, s.reduced, s.nominal) == (0.5, 0.75, 1.2)
    assert s.extrapolated() == [0.75, 0.5]
    assert round_up(0.45) == 0.45 and round_up(0.4501) == 0.5
    with pytest.raises(ConfigError):
        choose_supplies(0.9, 0.9)


# ---------------------------------------------------------------- geometry from the kit netlist

def test_stacks_from_cell_netlists(kit):
    want = {"rho_N,2": (2, ("XN1", "XN0")), "rho_N,3": (3, ("XN2", "XN1", "XN0")),
            "rho_P,2": (2, ("XP0", "XP1")), "rho_P,3": (3, ("XP0", "XP1", "XP2"))}
    for spec in STACKS:
        st = load_stack(kit.cell_spice, spec)
        assert (st.m, st.names) == want[spec.symbol]
        assert st.device.l == pytest.approx(130e-9)
        assert st.reference.polarity == spec.polarity
    assert reference_device(kit.cell_spice, "nmos").w == pytest.approx(0.74e-6)
    assert reference_device(kit.cell_spice, "pmos").w == pytest.approx(1.12e-6)
    with pytest.raises(Exception, match="not a single series chain"):
        series_chain(kit.cell_spice, "sg13g2_nand2_1", "pmos")


def test_stack_lines_bulk_and_order():
    g = Geometry("sg13_lv_nmos", 0.74e-6, 0.13e-6, 0.34e-6)
    lines, internal = stack_lines(g, 2, 2.0)
    assert internal == ["xsn1"]
    assert lines[0].split()[:5] == ["XS0", "hi", "gate", "xsn1", "0"]
    assert lines[1].split()[:5] == ["XS1", "xsn1", "gate", "0", "0"]
    assert "w=1.48e-06" in lines[0] and "as=5.032e-13" in lines[0] and "pd=3.64e-06" in lines[0]
    nb, _ = stack_lines(g, 2, 1.0, body=False)
    assert nb[0].split()[4] == "xsn1"  # bulk at its own source
    p = Geometry("sg13_lv_pmos", 1.12e-6, 0.13e-6, 0.34e-6)
    pl, _ = stack_lines(p, 3, 1.0)
    assert [x.split()[1:5] for x in pl] == [["xsn1", "gate", "hi", "hi"], ["xsn2", "gate", "xsn1", "hi"],
                                             ["0", "gate", "xsn2", "hi"]]


# ---------------------------------------------------------------- dvfs configuration

@pytest.mark.parametrize("which", sorted(CONFIGS))
def test_dvfs_configs_are_valid(which):
    p = config_path(which)
    cfg = load_config(p)
    assert cfg.corner.vdd < KIT_LOWEST_CHARACTERISED
    assert cfg.corner.reference in ("", None)
    assert len(cfg.cells) == 9
    assert cfg.refine is not None and cfg.refine.slew_scale > 1
    assert any("extrapolation" in c for c in cfg.liberty_comments)
    assert cfg.library_name == f"peakcurrent_sg13g2_{cfg.corner.name}_{cfg.corner.vdd:.2f}V_25C".replace(".", "p")
    supplies = choose_supplies(0.4565, 0.4502)
    check_supply(cfg, supplies, which)
    with pytest.raises(ConfigError, match="update the configuration"):
        check_supply(cfg, choose_supplies(0.36, 0.36), which)


def test_unknown_dvfs_config_is_an_error(tmp_path):
    with pytest.raises(ConfigError, match="no dvfs configuration"):
        config_path(str(tmp_path / "missing.toml"))
