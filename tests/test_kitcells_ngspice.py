"""Integration: cells beyond the nine, characterised afresh with real ngspice.

* tie cells (tiehi, tielo), a decap and the antenna diode: leakage, pin capacitance,
  written as Liberty, merged with the CI sample's cells, read by liberty-parser and
  OpenSTA with no warning, mapped by Yosys (constants onto the tie cells, the
  sample's tristate bus onto ebufn_2), and their leakage and the antenna's pin
  capacitance played back in ngspice (a doubled capacitance caught on its pin);
  about 5 s of ngspice;
* two combinational cells outside the nine (nand3_1, a three-input stack, and
  einvn_2, an inverting tristate) on the reduced grid, their median delay error
  against the kit's tables under the mission bound; about
  100 CPU-seconds of ngspice.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from peakcurrent.characterize.run import characterize, plan_cell
from peakcurrent.characterize.grid import Refinement
from peakcurrent.config import load_config
from peakcurrent.liberty.check import check_library
from peakcurrent.liberty.merge import merge_files
from peakcurrent.liberty.writer import LibraryOptions, cell_library_name, write_library
from peakcurrent.report.accuracy import compare_cell, summary
from peakcurrent.report.accuracy_report import DELAY_BOUND
from peakcurrent.tools.sta import read_liberty_clean
from peakcurrent.tools.yosys import map_design
from peakcurrent.unmet import check_figure

from .conftest import jobs, sample_baseline, stage

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[1]
STATIC = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_decap_4", "sg13g2_antennanp")
MORE = ("sg13g2_nand3_1", "sg13g2_einvn_2")
REDUCED = Refinement(pick_slews=(0, 3, 6), pick_loads=(0, 3, 6))


def _run(kit, header, cells, out: Path, refine=None):
    cfg = load_config(None)
    plans = [plan_cell(kit, header, c, cfg.corner, cfg.sim, out / "work", refine=refine) for c in cells]
    return characterize(kit, header, plans, out / "results", jobs=min(2, jobs()), progress=False)


@pytest.fixture(scope="module")
def static_cells(kit, header, build_dir):
    with stage("characterise tie, decap, antenna cells (ngspice)"):
        return _run(kit, header, STATIC, build_dir / "kitcells")


@pytest.fixture(scope="module")
def static_library(static_cells, sample, header, build_dir):
    """Per-cell Liberty of the static cells, merged with the CI sample's cells."""
    cfg = sample_baseline().config
    out = build_dir / "kitcells" / "lib"
    results = {**sample, **static_cells}
    files = [write_library(out / "cells" / f"{c}.lib", [cr], header, cell_library_name(cfg.library_name, c),
                           LibraryOptions(), opcond=cfg.library_name) for c, cr in sorted(results.items())]
    return merge_files(files, out / f"{cfg.library_name}.lib", cfg.library_name)


def _cells(lib: Path) -> dict:
    return {str(c.args[0]).strip('"'): c for c in parse_liberty(lib.read_text()).get_groups("cell")}


def test_tie_cells_drive_their_constant_and_leak(static_cells, header):
    for cell, level in (("sg13g2_tiehi", 1), ("sg13g2_tielo", 0)):
        cr = static_cells[cell]
        assert cr.inputs == [] and cr.transitions == {} and cr.passive == {}
        assert len(cr.leakage) == 1 and cr.leakage[0].state == {}
        (out, v), = cr.leakage[0].outputs.items()
        assert abs(v - level * cr.vdd) < 1e-3 * cr.vdd, (cell, v)  # a static output at its rail
        assert cr.leakage[0].power > 0


def test_written_library_reads_cleanly(static_library, build_dir):
    assert check_library(static_library) == []
    log = read_liberty_clean(static_library, build_dir / "kitcells" / "sta")
    assert "read_liberty done" in log


def test_liberty_of_cells_without_timing(static_library):
    cells = _cells(static_library)
    for cell, pin, fn in (("sg13g2_tiehi", "L_HI", "1"), ("sg13g2_tielo", "L_LO", "0")):
        c = cells[cell]
        (p,) = c.get_groups("pin")
        assert str(p.args[0]) == pin and str(p["function"]).strip('"') == fn
        assert p.get_groups("timing") == [] and p.get_groups("internal_power") == []
        assert c["dont_use"] is None and len(c.get_groups("pg_pin")) == 2
        assert len(c.get_groups("leakage_power")) == 1 and float(c["cell_leakage_power"]) > 0
    decap = cells["sg13g2_decap_4"]
    assert decap.get_groups("pin") == [] and str(decap["is_decap_cell"]) == "true"
    assert str(decap["dont_use"]) == "true" and float(decap["cell_leakage_power"]) > 0
    ant = cells["sg13g2_antennanp"]
    (a,) = ant.get_groups("pin")
    assert str(a["direction"]).strip('"') == "input" and a.get_groups("internal_power") == []
    lo, hi = (float(x) for x in a["rise_capacitance_range"])
    assert 0 < lo <= float(a["capacitance"]) <= hi
    assert sorted(str(g["when"]).strip('"') for g in ant.get_groups("leakage_power")) == ["!A", "A"]


def test_static_cells_play_back_leakage_and_capacitance(kit, header, static_library, build_dir):
    from peakcurrent.kit.corners import get_corner
    from peakcurrent.verify import faults
    from peakcurrent.verify.power_playback import check_power

    tols, work = sample_baseline().tolerances, build_dir / "kitcells" / "power_playback"
    with stage("power playback of tie, decap, antenna cells (ngspice)"):
        clean = check_power(kit, header, static_library, get_corner("tt"), tols, work, list(STATIC))
    assert clean.findings == [], "\n".join(f.line() for f in clean.findings)
    # tiehi, tielo, decap_4: one state and the total; antennanp: two and the total, and its pin's 7 values
    assert set(clean.worst) == {"leakage_power", "input_capacitance"} and clean.checked == 2 + 2 + 2 + 3 + 7
    bad = faults.plant(static_library, build_dir / "kitcells" / "antenna_cap_x2.lib", faults.scale_pin_capacitance,
                       "sg13g2_antennanp", "A")
    assert check_library(bad) == []
    read_liberty_clean(bad, build_dir / "kitcells" / "sta_fault")
    found = check_power(kit, header, bad, get_corner("tt"), tols, work, ["sg13g2_antennanp"]).findings
    assert {(f.cell, f.arc) for f in found} == {("sg13g2_antennanp", "pin A")} and len(found) == 7


def test_yosys_maps_constants_onto_tie_cells(static_library, build_dir):
    with stage("Yosys mapping with tie cells"):
        work = build_dir / "kitcells" / "yosys"
        map_design(static_library, work / "tie", design=ROOT / "tests" / "cases" / "tie_design.v", top="tie_design")
        log = map_design(static_library, work / "bench")
    netlist = (work / "tie" / "tie_design_mapped.v").read_text()
    assert "sg13g2_tiehi" in netlist and "sg13g2_tielo" in netlist
    assert "sg13g2_ebufn_2" in log


def test_more_combinational_cells_against_the_kit(kit, header, build_dir):
    with stage("characterise nand3_1, einvn_2 on the reduced grid (ngspice)"):
        results = _run(kit, header, MORE, build_dir / "kitcells_more", REDUCED)
    medians = {}
    for cell, cr in results.items():
        comps = compare_cell(cr, header, kit.liberty("typ"))
        kinds = {c.kind for c in comps}
        assert "delay" in kinds, cell
        delay = np.concatenate([c.rel_error.ravel() for c in comps if c.kind == "delay"])
        medians[cell] = summary(delay)["median"]
    assert set(medians) == set(MORE)
    cell = max(medians, key=medians.get)
    check_figure("kit-median-delay-more-cells", medians[cell], DELAY_BOUND,
                 f"median delay error against the kit's typical tables of nand3_1 and einvn_2, worst cell {cell}")
    print("median delay error:", {c: f"{m:.4f}" for c, m in medians.items()})
