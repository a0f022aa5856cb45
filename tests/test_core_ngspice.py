"""Integration: the CI sample characterised with real ngspice, written as Liberty
and read back by liberty-parser, OpenSTA and Yosys; accuracy against the kit;
the paper's energy rule checked by conservation; chunked decks equal single decks."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from peakcurrent.kit.corners import get_corner
from peakcurrent.liberty.check import check_library
from peakcurrent.measure.conservation import cycle_energy
from peakcurrent.measure.power import internal_energy
from peakcurrent.report.accuracy import compare_cell, summary
from peakcurrent.report.accuracy_report import DELAY_BOUND
from peakcurrent.tools.sta import read_liberty_clean, run_sta
from peakcurrent.tools.yosys import map_design
from peakcurrent.unmet import check_figure

from .conftest import stage

pytestmark = pytest.mark.ngspice


def test_every_written_liberty_is_structurally_sound(sample_library):
    for f in sample_library["cells"] + [sample_library["merged"]]:
        assert check_library(f) == [], f


def test_opensta_reads_every_written_liberty_cleanly(sample_library, build_dir):
    with stage("OpenSTA read of sample Liberty files"):
        for f in sample_library["cells"] + [sample_library["merged"]]:
            log = read_liberty_clean(f, build_dir / "sta")
            assert "read_liberty done" in log


def test_yosys_maps_small_design_with_tristate_bus(sample_library, build_dir):
    with stage("Yosys mapping"):
        log = map_design(sample_library["merged"], build_dir / "yosys")
    assert "sg13g2_ebufn_2" in log and "sg13g2_nand2_1" in log


def test_median_delay_error_against_mission_bound(sample, header, kit):
    medians = {}
    for cell, cr in sample.items():
        comps = compare_cell(cr, header, kit.liberty("typ"))
        delay = np.concatenate([c.rel_error.ravel() for c in comps if c.kind == "delay"])
        assert delay.size > 0, cell
        medians[cell] = summary(delay)["median"]
    cell = max(medians, key=medians.get)
    check_figure("kit-median-delay", medians[cell], DELAY_BOUND,
                 f"median delay error against the kit's typical tables, worst cell {cell}")


def test_each_class_of_arcs_within_the_mission_bound(sample, header, kit):
    """The median error of every class of arcs (combinational, with `when`, three_state_enable,
    three_state_disable), delay and transition apart, against the mission's bound: a per-cell
    median must not hide a class."""
    from peakcurrent.report.accuracy_report import class_medians

    comps = [c for cr in sample.values() for c in compare_cell(cr, header, kit.liberty("typ"))]
    classes = class_medians(comps)
    assert {(t, k) for t in ("combinational", "combinational, when", "three_state_enable", "three_state_disable")
            for k in ("delay", "transition")} <= set(classes)
    for (arc_type, kind), s in classes.items():
        slug = arc_type.replace(", ", "-").replace("_", "-")
        check_figure(f"kit-class-median-{slug}-{kind}", s["median"], DELAY_BOUND,
                     f"median {kind} error of the {arc_type} arcs against the kit's typical tables ({s['n']} points)")


def test_disable_class_case_on_the_written_library(sample_library, kit):
    """tests/fixtures/cases/c-disable-class: ebufn_2 TE_B -> Z three_state_disable as written, at the
    case's points of its four tables, against the kit's values read where the kit lies; the median
    over the delay tables and over the transition tables each within the mission's bound."""
    import json
    from pathlib import Path

    from peakcurrent.kit.reference import reference_tables
    from peakcurrent.verify.liberty_model import read_liberty_model

    case = json.loads((Path(__file__).parent / "fixtures" / "cases" / "c-disable-class" / "points.json").read_text())
    lib = read_liberty_model(sample_library["merged"])
    [arc] = [a for a in lib.cells[case["cell"]].arcs if (a.pin, a.related_pin, a.timing_type) ==
             (case["pin"], case["related_pin"], case["timing_type"])]
    assert arc.timing_sense == case["timing_sense"]
    refs = {t.table: t for t in reference_tables(kit.liberty("typ"), case["cell"])
            if (t.pin, t.related_pin, t.timing_type) == (case["pin"], case["related_pin"], case["timing_type"])}
    errors = {"delay": [], "transition": []}
    for table, points in case["tables"].items():
        ours, ref = arc.tables[table], refs[table]
        for p in points:
            s, c = p["input_net_transition_ns"], p["total_output_net_capacitance_pf"]
            i = int(np.argmin(np.abs(ours.index_1 / lib.time_s - s)))
            j = int(np.argmin(np.abs(ours.index_2 / lib.cap_f - c)))
            assert ours.index_1[i] / lib.time_s == pytest.approx(s) and ours.index_2[j] / lib.cap_f == pytest.approx(c)
            ki, kj = ref.index_1.index(s), ref.index_2.index(c)
            value, kit_value = ours.values[i, j] / lib.time_s, ref.values[ki, kj]
            errors["transition" if "transition" in table else "delay"].append(abs(value - kit_value) / abs(kit_value))
    assert [len(v) for v in errors.values()] == [18, 18]
    for kind, e in errors.items():
        check_figure(f"disable-class-{kind}", float(np.median(e)), DELAY_BOUND,
                     f"{case['cell']} {case['related_pin']} -> {case['pin']} {case['timing_type']}, median {kind} error "
                     f"against the kit at the case's {len(e)} points")


def test_opensta_takes_a_disable_arcs_transition_as_the_output_pins_slew(sample_library, build_dir):
    """Why a disable arc's transition tables hold its delay: OpenSTA merges every arc's slew into
    the output pin, the disable arc's too. ebufn_2 with a slow TE_B and a fast data input A: the
    slew OpenSTA reports at Z is the larger of the data arc's and the disable arc's, read from the
    written tables; with the disable transition x 10 (a release time's size) Z's falling slew is
    that value."""
    from peakcurrent.verify import faults
    from peakcurrent.verify.liberty_model import read_liberty_model

    work = build_dir / "disable_slew"
    work.mkdir(parents=True, exist_ok=True)
    (work / "t.v").write_text("module t (a, te_b, y);\n  input a, te_b; output y;\n  wire z;\n"
                              "  sg13g2_ebufn_2 u1 (.A(a), .TE_B(te_b), .Z(z));\n"
                              "  sg13g2_buf_8 u2 (.A(z), .X(y));\nendmodule\n")
    big = faults.plant(sample_library["merged"], work / "disable_x10.lib", faults.scale_timing_tables,
                       "sg13g2_ebufn_2", "TE_B", "three_state_disable", ("rise_transition", "fall_transition"), 10.0)

    def z_fall(lib):
        log = run_sta(f"read_liberty {lib}\nread_verilog {work / 't.v'}\nlink_design t\n"
                      "set_input_transition 2.5074 [get_ports te_b]\nset_input_transition 0.0186 [get_ports a]\n"
                      "set_load 0.01 [get_ports y]\nreport_slews -digits 5 [get_pins u1/Z]\n", work, Path(lib).stem)
        return float(re.search(r"u1/Z \^ \S+ v [\d.]+:([\d.]+)", log).group(1))

    def disable_fall(lib):
        m = read_liberty_model(lib)
        [arc] = [a for a in m.cells["sg13g2_ebufn_2"].arcs if a.timing_type == "three_state_disable"]
        t = arc.tables["fall_transition"]
        return float(t.values[list(np.round(t.index_1 / m.time_s, 6)).index(2.5074), 0] / m.time_s)

    ours, planted = disable_fall(sample_library["merged"]), disable_fall(big)
    assert planted == pytest.approx(10 * ours, rel=1e-4)
    assert z_fall(big) == pytest.approx(planted, rel=1e-3)  # OpenSTA's slew at Z is the disable arc's
    assert z_fall(sample_library["merged"]) < 0.5 * planted


def test_power_medians_against_their_bounds(sample, header, kit):
    """The power bounds of the accuracy report (measured reason there) on the CI sample."""
    from peakcurrent.report.accuracy_report import CYCLE_BOUND, STATIC_BOUND, power_bound_figures

    results = list(sample.values())
    comps = [c for cr in results for c in compare_cell(cr, header, kit.liberty("typ"))]
    fig = power_bound_figures(results, header, kit.liberty("typ"), comps)
    check_figure("kit-median-cycle-energy", fig["cycle"], CYCLE_BOUND,
                 "median rise+fall cycle-energy error against the kit's tables")
    check_figure("kit-median-static-power", fig["static"], STATIC_BOUND,
                 "median whole-static-power error against the kit's leakage")


def test_leakage_has_every_input_state(sample):
    for cell, cr in sample.items():
        assert len(cr.leakage) == 2 ** len(cr.inputs), cell
        assert all(s.power > 0 for s in cr.leakage), cell


def test_current_statistics_are_consistent(sample):
    """avg <= rms <= peak on every point of every arc (supply and output)."""
    for cell, cr in sample.items():
        for key, r in cr.transitions.items():
            if r.transition.kind == "three_state_disable":
                continue
            for who in ("idd", "iout"):
                avg, rms, peak = (np.abs(r.array(f"{who}_{q}")) for q in ("avg", "rms", "peak"))
                assert np.all(avg <= rms * (1 + 1e-6)) and np.all(rms <= peak * (1 + 1e-6)), (cell, key, who)


def _inverter_transitions(cr):
    rise = next(r for r in cr.transitions.values() if r.transition.output_edge == "rise")
    fall = next(r for r in cr.transitions.values() if r.transition.output_edge == "fall")
    return rise, fall


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_buf_8"])
def test_energy_conservation_over_a_cycle(sample, kit, header, build_dir, cell):
    """E_rise + C Vdd^2 = Vdd Q(rise) and E_fall = Vdd Q(fall) from an independent cycle run."""
    from peakcurrent.characterize.config import SimOptions
    from peakcurrent.characterize.run import plan_cell

    cr = sample[cell]
    vdd = cr.vdd
    plan = plan_cell(kit, header, cell, get_corner("tt"), SimOptions(), build_dir / "cycle")
    rise, fall = _inverter_transitions(cr)
    si, li = 1, 2  # a middle slew, the largest load of the sample grid
    slew, load = rise.slews[si], rise.loads[li]
    c = load * header.units.capacitance_f
    cyc = cycle_energy(plan.ctx, fall.transition if fall.transition.input_edge == "rise" else rise.transition, slew, load)
    e_rise = float(internal_energy(rise.array("e_supply")[si, li], c, vdd, "rise"))
    e_fall = float(internal_energy(fall.array("e_supply")[si, li], c, vdd, "fall"))
    e_q = {cyc.first_output_edge: cyc.e_first, ("fall" if cyc.first_output_edge == "rise" else "rise"): cyc.e_second}
    cv2 = c * vdd * vdd
    tol = 0.01 * cv2  # numerical: windows of two different runs; a wrong edge is off by 1.0 x C Vdd^2
    assert e_rise + cv2 == pytest.approx(e_q["rise"], abs=tol)
    assert e_fall == pytest.approx(e_q["fall"], abs=tol)
    assert e_rise + e_fall + cv2 == pytest.approx(cyc.e_cycle, abs=tol)
    # the planted fault (C Vdd^2 on the fall) violates both edge balances by C Vdd^2
    bad_rise = float(internal_energy(rise.array("e_supply")[si, li], c, vdd, "rise", cv2_edge="fall"))
    bad_fall = float(internal_energy(fall.array("e_supply")[si, li], c, vdd, "fall", cv2_edge="fall"))
    assert abs(bad_rise + cv2 - e_q["rise"]) > 50 * tol
    assert abs(bad_fall - e_q["fall"]) > 50 * tol


def test_chunked_loop_equals_one_point_per_deck(kit, header, build_dir):
    from peakcurrent.characterize.config import SimOptions
    from peakcurrent.characterize.jobs import TransitionJob, run_job
    from peakcurrent.characterize.run import plan_cell

    plan = plan_cell(kit, header, "sg13g2_nand2_1", get_corner("tt"), SimOptions(), build_dir / "chunk")
    tr = plan.arcs.transitions[0]
    pts = ((0.0186, 0.001), (0.3294, 0.0648), (2.5074, 0.3))
    chunked = run_job(TransitionJob(plan.ctx, tr, pts, chunk=0)).points
    single = [run_job(TransitionJob(plan.ctx, tr, (p,), chunk=10 + k)).points[0] for k, p in enumerate(pts)]
    for a, b in zip(chunked, single):
        for q in a:
            assert a[q] == pytest.approx(b[q], rel=1e-6, abs=1e-24), q


def test_sta_reports_a_path_and_power(sample_library, build_dir):
    lib = sample_library["merged"].resolve()
    netlist = build_dir / "path.v"
    netlist.write_text("""module path(input a, input b, input en, output y, output z);
  wire n1, n2, n3;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(b), .Y(n2));
  sg13g2_xor2_1 u3 (.A(n2), .B(a), .X(n3));
  sg13g2_buf_8 u4 (.A(n3), .X(y));
  sg13g2_ebufn_2 u5 (.A(n3), .TE_B(en), .Z(z));
endmodule
""")
    log = run_sta(f"""read_liberty {lib}
read_verilog {netlist.resolve()}
link_design path
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.05 [all_outputs]
set_power_activity -input -activity 0.2 -duty 0.5
report_checks -path_delay max -fields {{slew cap}} -digits 4
report_power -digits 6
""", build_dir / "sta_path", "path")
    assert "data arrival time" in log and "(sg13g2_xor2_1)" in log
    assert "Total" in log and "Internal" in log


def test_opensta_drives_an_input_with_the_librarys_driver_waveform(sample, sample_library, header, kit, build_dir):
    """A consumer used it: OpenSTA's write_path_spice puts on the path's input the PWL of
    the pin's driver_waveform at the input slew, point for point the shape the tables
    were characterised with (3 significant digits as OpenSTA prints them)."""
    from peakcurrent.decks.shapes import input_shapes
    from peakcurrent.kit.corners import Corner
    from peakcurrent.tools.sta import driver_waveform_source

    cr = sample["sg13g2_nand2_1"]
    shape_name = cr.sim["input_waveform"]
    slew = next(iter(cr.transitions.values())).slews[1]  # an index slew of the library
    vdd = cr.vdd
    for edge in ("rise", "fall"):
        pwl = driver_waveform_source(sample_library["merged"], "sg13g2_nand2_1", ["A", "B"], "Y", "A", edge, slew,
                                     vdd, kit.cell_spice, build_dir / "sta_driver_waveform" / edge)
        want = input_shapes(shape_name, header.thresholds, edge, [slew * header.units.time_s], Corner(**cr.corner),
                            str(kit.root))[slew * header.units.time_s]
        # OpenSTA: (0, rail), then the table's points, then the rail held
        got = pwl[1:-1]
        assert len(got) == len(want.times), (edge, len(got), len(want.times))
        v_from = 0.0 if edge == "rise" else vdd
        v_to = vdd - v_from
        for (t, v), tw, vw in zip(got, want.times, want.voltages):
            assert t == pytest.approx(tw, rel=2e-3, abs=1e-15), (edge, t, tw)
            assert v == pytest.approx(v_from + (v_to - v_from) * vw, abs=2e-3 * vdd), (edge, v, vw)
