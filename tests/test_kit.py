"""Kit access, corners, netlists and the Liberty header as inputs."""
import pytest

from peakcurrent.errors import ConfigError, KitError, UnknownCellError
from peakcurrent.kit.corners import Corner, get_corner
from peakcurrent.kit.header import Thresholds, unit_scale
from peakcurrent.kit.netlist import get_subckt, spice_number
from peakcurrent.kit.paths import find_kit, ngspice_env


def test_missing_kit_is_one_clear_error(tmp_path, monkeypatch):
    with pytest.raises(KitError, match="no ihp-sg13g2 kit under"):
        find_kit(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        find_kit()


def test_ngspice_env_forces_kit_and_single_thread(kit, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    env = ngspice_env(kit)
    assert env["PDK"] == "ihp-sg13g2" and env["OMP_NUM_THREADS"] == "1" and env["OMP_WAIT_POLICY"] == "passive"


def test_corners_and_library_names():
    assert get_corner("tt").library_name == "peakcurrent_sg13g2_tt_1p20V_25C"
    assert get_corner("ff").library_name == "peakcurrent_sg13g2_ff_1p32V_m40C"
    with pytest.raises(ConfigError, match="unknown corner"):
        get_corner("xx")
    with pytest.raises(ConfigError, match="MOS section"):
        Corner("bad", mos="mos_zz")


def test_spice_numbers():
    assert spice_number("740.00n") == pytest.approx(740e-9)
    assert spice_number("1.12u") == pytest.approx(1.12e-6)
    assert spice_number("2.516e-13") == pytest.approx(2.516e-13)
    assert spice_number("3meg") == pytest.approx(3e6)


def test_netlist_parse_and_length_variant(kit):
    buf = get_subckt(kit.cell_spice, "sg13g2_buf_8")
    assert buf.ports == ("X", "A", "VDD", "VSS")
    n1 = next(d for d in buf.devices if d.name == "XN1")
    assert (n1.w, n1.l, n1.ng, n1.polarity) == (pytest.approx(5.92e-6), pytest.approx(130e-9), 8, "nmos")
    var = buf.with_length_scaled(["XN1", "XP1"], 2.0)
    assert next(d for d in var.devices if d.name == "XP1").l == pytest.approx(260e-9)
    assert next(d for d in var.devices if d.name == "XN0").l == pytest.approx(130e-9)
    assert "l=2.6e-07" in var.spice("sg13g2_buf_8_long")
    with pytest.raises(UnknownCellError):
        get_subckt(kit.cell_spice, "sg13g2_nosuch_1")


def test_units():
    assert unit_scale('"1ns"', "s") == 1e-9
    assert unit_scale("1pW", "W") == 1e-12
    assert unit_scale("1uA", "A") == 1e-6
    assert unit_scale("1kohm", "ohm") == 1e3


def test_header_is_read_not_assumed(header):
    th = header.thresholds
    assert (th.input_rise, th.output_fall, th.slew_lower_rise, th.slew_upper_fall, th.slew_derate) == (50, 50, 20, 80, 1)
    assert header.units.time_s == 1e-9 and header.units.capacitance_f == 1e-12
    assert header.units.energy_j == pytest.approx(1e-12)  # 1 V x 1 pF
    assert header.nom_voltage == 1.2 and header.nom_temperature == 25
    buf_slews, buf_loads = header.cell("sg13g2_buf_8").index("X", "rise")
    assert buf_loads[-1] == pytest.approx(2.4) and len(buf_slews) == 7
    e_rise = header.cell("sg13g2_ebufn_2").index("Z", "rise")[1]
    e_fall = header.cell("sg13g2_ebufn_2").index("Z", "fall")[1]
    assert e_rise[0] != e_fall[0]  # ebufn_2: per-edge load offsets
    assert header.cell("sg13g2_inv_1").area == pytest.approx(1.44 * 3.78)


def test_ramp_time_follows_thresholds_and_derate():
    th = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
    assert th.input_ramp_time(0.6e-9, "rise") == pytest.approx(1.0e-9)
    th2 = Thresholds(50, 50, 50, 50, 10, 90, 10, 90, 0.5)
    assert th2.input_ramp_time(0.8e-9, "fall") == pytest.approx(0.5e-9)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_a_corner_is_characterised_on_its_own_kit_library_grids(kit, header, corner, tmp_path):
    """ebufn_2's loads are offset by its own pin capacitance, which differs per corner:
    the corner's kit library gives the grid, so the accuracy comparison stays point for point."""
    from peakcurrent.characterize.config import SimOptions
    from peakcurrent.characterize.run import plan_cell
    from peakcurrent.cli import _grid_header
    from peakcurrent.kit.header import read_header

    c = get_corner(corner)
    own = read_header(kit.liberty(c.reference), kit.lef, tmp_path)
    grids = _grid_header(kit, header, c, tmp_path)
    plan = plan_cell(kit, header, "sg13g2_ebufn_2", c, SimOptions(), tmp_path, grid_header=grids)
    typ_plan = plan_cell(kit, header, "sg13g2_ebufn_2", c, SimOptions(), tmp_path)
    loads = list(plan.grid.index("Z", "rise")[1])
    assert loads == list(own.cell("sg13g2_ebufn_2").index("Z", "rise")[1])
    assert loads != list(typ_plan.grid.index("Z", "rise")[1])
    assert _grid_header(kit, header, get_corner("tt"), tmp_path) is header
