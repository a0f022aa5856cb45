"""Timing proof, unit level (seconds): the SPEF writer (read back by OpenSTA with no
warning), the path netlist and its ngspice deck, the parsers of OpenSTA's reports.

OpenSTA needs a Liberty to link a netlist; these format checks link against the
kit's own Liberty where it lies (an input: its cells and pins, no value of it is
checked).  The checks of our own Liberty, SPEF and SDF together are in
test_timing_ngspice.py.
"""
from __future__ import annotations

import re

import pytest

from peakcurrent.errors import ArcError
from peakcurrent.timing.netlist import PathSpec, Stage, pin_edges, stage_sense
from peakcurrent.timing.paths import PATHS
from peakcurrent.timing.rc import WireRC
from peakcurrent.timing.spef import write_spef_text


def _functions(header, cells):
    f = {c: {p: i.function for p, i in header.cell(c).pins.items() if i.function} for c in cells}
    t = {c: {p: i.three_state for p, i in header.cell(c).pins.items() if i.three_state} for c in cells}
    return f, t


def test_rc_ladder_needs_one_more_capacitor_than_resistors():
    with pytest.raises(ValueError, match="needs 3 capacitors"):
        WireRC((100.0, 100.0), (1.0, 2.0))
    rc = WireRC()
    assert rc.total_r == 200 and rc.total_c_ff == 8 and "2-segment" in rc.describe()


def test_spef_text_holds_the_ladder_of_every_wired_net():
    p = PATHS[0]
    text = write_spef_text(p)
    assert text.startswith('*SPEF "IEEE 1481-1998"')
    assert "*C_UNIT 1 FF" in text and "*R_UNIT 1 OHM" in text
    nets = re.findall(r"^\*D_NET (\S+) (\S+)$", text, re.M)
    assert [n for n, _ in nets] == ["n1", "n2", "n3", "n4", "y"]
    assert all(float(c) == pytest.approx(8.0) for _, c in nets)
    block = text.split("*D_NET n2 ")[1].split("*END")[0]
    assert "*I u2:Y O *D sg13g2_nand2_1" in block and "*I u3:A I *D sg13g2_xor2_1" in block
    assert "1 u2:Y n2:1 100" in block and "2 n2:1 u3:A 100" in block
    assert "1 u2:Y 2" in block and "2 n2:1 4" in block and "3 u3:A 2" in block
    out = text.split("*D_NET y ")[1]
    assert "*P y O" in out and "2 y:1 y 100" in out


@pytest.mark.parametrize("path", PATHS, ids=lambda p: p.name)
def test_spef_read_by_opensta_with_no_warning(kit, path, build_dir):
    from peakcurrent.timing.sta import read_spef_clean

    log = read_spef_clean(kit.liberty("typ"), path, build_dir / "timing_unit" / path.name)
    assert "Found 0 partially unannotated drivers." in log


def test_a_broken_spef_is_refused(kit, build_dir):
    """The clean-read check is not blind: a SPEF naming a pin the netlist lacks fails on OpenSTA's warning."""
    from peakcurrent.errors import ToolError
    from peakcurrent.timing.sta import write_inputs
    from peakcurrent.tools.sta import run_sta

    p = PATHS[0]
    work = build_dir / "timing_unit" / "broken"
    v, s = write_inputs(p, work)
    s.write_text(s.read_text().replace("u3:A", "u3:Q"))
    with pytest.raises(ToolError):
        run_sta(f"read_liberty {kit.liberty('typ')}\nread_verilog {v.resolve()}\nlink_design {p.name}\n"
                f"read_spef {s.resolve()}\n", work, "broken")


def test_verilog_of_a_path(header):
    p = PATHS[1]
    v = p.verilog()
    assert v.startswith("module path_b (a, t_u2_a2, t_u2_b1,")
    assert "sg13g2_ebufn_2 u5 (.A(n4), .TE_B(t_u5_te_b), .Z(y));" in v
    assert "wire n1, n2, n3, n4;" in v


def test_pin_edges_follow_the_functions(header):
    f, t = _functions(header, {c for p in PATHS for c in p.cells})
    assert pin_edges(PATHS[0], "rise", f, t) == ["fall", "rise", "rise", "rise", "rise"]
    assert pin_edges(PATHS[1], "rise", f, t) == ["fall", "rise", "fall", "rise", "rise"]
    assert pin_edges(PATHS[2], "rise", f, t) == ["fall", "rise", "rise", "fall", "fall"]


def test_a_side_state_that_blocks_the_path_is_an_error(header):
    f, t = _functions(header, ["sg13g2_nand2_1", "sg13g2_ebufn_2"])
    with pytest.raises(ArcError, match="does not reach"):
        stage_sense(Stage("u1", "sg13g2_nand2_1", "A", "Y", (("B", 0),)), f["sg13g2_nand2_1"])
    with pytest.raises(ArcError, match="high-impedance"):
        stage_sense(Stage("u1", "sg13g2_ebufn_2", "A", "Z", (("TE_B", 1),)), f["sg13g2_ebufn_2"], t["sg13g2_ebufn_2"])
    with pytest.raises(ArcError, match="not given a constant"):
        stage_sense(Stage("u1", "sg13g2_nand2_1", "A", "Y"), f["sg13g2_nand2_1"])


def test_path_deck_matches_the_spef_and_the_kit_netlist(kit, header):
    from peakcurrent.kit.corners import get_corner
    from peakcurrent.timing.deck import build_deck

    p = PATHS[0]
    d = build_deck(kit, get_corner("tt"), header, p)
    text = d.text
    assert f'.include "{kit.cell_spice}"' in text
    # kit port order: inv_1 "Y A VDD VSS"; nand2 "Y A B VDD VSS"; the side input B tied high
    assert "Xu1 n1_0 a vdd vss sg13g2_inv_1" in text
    assert "Xu2 n2_0 n1_2 vdd vdd vss sg13g2_nand2_1" in text
    assert "Rn1_0 n1_0 n1_1 100" in text and "Rn1_1 n1_1 n1_2 100" in text
    assert "Cn1_1 n1_1 0 4e-15" in text and "Cy_2 y_2 0 2e-15" in text
    assert "CLOAD y_2 0 6e-14" in text
    # ramp: 20-80 % = 0.12 ns -> 0-100 % = 0.2 ns
    assert d.ramp == pytest.approx(0.2e-9)
    assert d.step <= 0.5e-12 + 1e-18
    # 12 pins per input edge (port, 5 x (in, out), port)
    assert len(d.measures) == 24 and len(re.findall(r"^echo \"@@ \d+ ", text, re.M)) == 24
    m = next(x for x in d.measures if x.pin == "u1/Y" and x.half == "rise")
    assert m.edge == "fall" and m.node == "n1_0" and m.v50 == pytest.approx(0.6)


def test_path_report_and_dcalc_parsers(kit, build_dir):
    """Both parsers on OpenSTA's own output for a path linked against the kit's Liberty."""
    from peakcurrent.timing.sta import DCALC_PROC, parse_dcalc, path_timing, same_condition
    from peakcurrent.tools.sta import run_sta

    p = PATHS[0]
    work = build_dir / "timing_unit" / "parse"
    r = path_timing(kit.liberty("typ"), p, work, write_sdf=False)
    rise = r.pins["rise"]
    assert [x.pin for x in rise] == ["a", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/X", "u4/A0", "u4/X", "u5/A",
                                     "u5/X", "y"]
    assert all(b.arrival >= a.arrival for a, b in zip(rise, rise[1:]))
    assert rise[0].slew == pytest.approx(p.slew)
    log = run_sta(f"read_liberty {kit.liberty('typ')}\nread_verilog {work / (p.name + '.v')}\nlink_design {p.name}\n"
                  f"set_case_analysis 0 [get_ports t_u3_b]\nset_input_transition 0.2 [get_ports a]\n{DCALC_PROC}\n"
                  "pc_dcalc u3/A u3/X 6\n", work, "dcalc")
    arcs = parse_dcalc(log)
    conds = {a.cond for a in arcs}
    assert conds == {"", "B", "!B"}
    pos = [a for a in arcs if same_condition(a.cond, {"B": 0})]
    assert {(a.from_edge, a.to_edge) for a in pos} == {("rise", "rise"), ("fall", "fall")}
    assert all(a.delay > 0 and a.slew > 0 for a in arcs)
    assert same_condition("A1&!A2", {"A1": 1, "A2": 0}) and not same_condition("!B", {"B": 1})


# ---- random paths with fan-out -------------------------------------------------------

NINE = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_xor2_1",
        "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]


def test_random_paths_are_seeded_sensitised_and_inside_the_index_range(header):
    from peakcurrent.timing import random_paths as rp

    a = rp.generate(header, NINE, 7, 12)
    assert [p.describe() for p in a] == [p.describe() for p in rp.generate(header, NINE, 7, 12)]
    assert [p.describe() for p in a] != [p.describe() for p in rp.generate(header, NINE, 8, 12)]
    f, t = _functions(header, NINE)
    for p in a:
        assert 4 <= len(p.stages) <= 8 and all(0 <= len(s.fanout) <= 3 for s in p.stages)
        assert len(pin_edges(p, "rise", f, t)) == len(p.stages)  # every stage sensitised
        for fo in p.fanouts:
            stage_sense(fo, f[fo.cell], t.get(fo.cell))  # fan-out gates switch too
        slews, _ = header.cell(p.stages[0].cell).index(p.stages[0].out, "rise")
        _, loads = header.cell(p.stages[-1].cell).index(p.stages[-1].out, "rise")
        assert slews[0] <= p.slew <= slews[-1] and loads[0] <= p.load <= loads[-1]
        for s in p.stages:
            _, ld = header.cell(s.cell).index(s.out, "rise")
            assert ld[0] * 1e3 * 0.99 <= s.lumped_ff <= rp.LUMPED_MAX * ld[-1] * 1e3 * 1.01
    assert sum(len(p.fanouts) for p in a) > 0
    # the entries: every way in that sensitises, e.g. mux2_1 by S needs A0 != A1, ebufn_2 only by A, enabled
    mux = {(e.pin, e.side) for e in rp.entries(header, "sg13g2_mux2_1")}
    assert ("S", (("A0", 0), ("A1", 1))) in mux and ("S", (("A0", 1), ("A1", 1))) not in mux and len(mux) == 6
    assert [(e.pin, e.side) for e in rp.entries(header, "sg13g2_ebufn_2")] == [("A", (("TE_B", 0),))]


def _fanout_path():
    from peakcurrent.timing.netlist import Fanout

    return PathSpec("fo", (
        Stage("u1", "sg13g2_inv_1", "A", "Y", (), (Fanout("u1f1", "sg13g2_nand2_1", "B", "Y", (("A", 1),)),
                                                   Fanout("u1f2", "sg13g2_inv_1", "A", "Y")), 12.5),
        Stage("u2", "sg13g2_nand2_1", "A", "Y", (("B", 1),), (), 3.0),
    ), slew=0.1, load=0.01)


def test_spef_and_verilog_carry_the_fanout_gates_and_lumped_loads(kit, build_dir):
    from peakcurrent.timing.sta import read_spef_clean

    p = _fanout_path()
    text = write_spef_text(p)
    n1 = text.split("*D_NET n1 ")[1].split("*END")[0]
    assert n1.startswith("22.5\n")  # 8 fF ladder + 12.5 fF lumped + 2 x 1 fF branches
    assert "*I u1f1:B I *D sg13g2_nand2_1" in n1 and "*I u1f2:A I *D sg13g2_inv_1" in n1
    assert "3 u2:A 14.5" in n1  # far-end capacitor: 2 fF of ladder + 12.5 fF lumped
    assert "3 u2:A u1f1:B 50" in n1 and "4 u2:A u1f2:A 50" in n1
    assert "*D_NET u1f1_y 2" in text and "1 u1f1:Y 2" in text
    v = p.verilog()
    assert "sg13g2_nand2_1 u1f1 (.B(n1), .A(t_u1f1_a), .Y(u1f1_y));" in v and "u1f2_y" in v
    log = read_spef_clean(kit.liberty("typ"), p, build_dir / "timing_unit" / "fanout")
    assert "Found 0 partially unannotated drivers." in log


def test_path_deck_instantiates_the_fanout_gates_and_the_input_waveform(kit, header):
    from peakcurrent.kit.corners import get_corner
    from peakcurrent.timing.deck import InputEdge, build_deck

    p = _fanout_path()
    text = build_deck(kit, get_corner("tt"), header, p).text
    # nand2_1 ports "Y A B VDD VSS": the fan-out enters by B, A tied high, its output loaded by 2 fF
    assert "Xu1f1 u1f1_y vdd n1_f0 vdd vss sg13g2_nand2_1" in text and "Cu1f1_y u1f1_y 0 2e-15" in text
    assert "Rn1_f0 n1_2 n1_f0 50" in text and "Cn1_f1 n1_f1 0 1e-15" in text
    assert "Cn1_lumped n1_2 0 1.25e-14" in text and "Cy_lumped y_2 0 3e-15" in text
    # the ideal ramp: 0.1 ns 20-80 % -> 1/6 ns 0-100 %
    assert "VIN a 0 PWL(0 0 1e-10 0 2.66666667e-10 1.2 " in text
    shaped = InputEdge((0.0, 1e-10, 3e-10), (0.0, 0.5, 1.0))
    d = build_deck(kit, get_corner("tt"), header, p, drive=lambda h, s, e: shaped)
    assert "1e-10 0 2e-10 0.6 4e-10 1.2" in d.text and d.ramp == pytest.approx(3e-10)
    with pytest.raises(ValueError):
        InputEdge((0.0, 1e-10), (0.0, 0.9))


def _random_rows(n: int = 5, cols=("NLDM/dmp", "NLDM/arnoldi")) -> list[dict]:
    def ends(k, scale):
        return {"rise": {"sta_arrival": 1.0, "sta_slew": 0.1, "e_arrival": scale * 0.01 * k, "e_slew": -scale * 0.02 * k},
                "fall": {"sta_arrival": 1.0, "sta_slew": 0.1, "e_arrival": -scale * 0.005 * k, "e_slew": 0.0}}

    rows = []
    for k in range(1, n + 1):
        rows.append({"name": f"p{k}", "describe": "inv_1(A)", "stages": 4, "fanouts": 2, "slew": 0.1, "load": 0.01,
                     "spice": {h: {"edge": h, "arrival": 1.0, "slew": 0.1} for h in ("rise", "fall")},
                     "columns": {c: {"sdf_ok": True, "ends": ends(k, 1 + j)} for j, c in enumerate(cols)},
                     "cases": {"case": {h: {"e_arrival": 0.0, "e_slew": 2 * e["e_slew"]} for h, e in ends(k, 1).items()},
                               "cond_default": None if k == 2 else ends(k, 1)},
                     "sensitised": {"rise": {"merged": k == 5}, "fall": {"merged": False}}})
    return rows


def test_random_path_summary_per_column_and_case():
    from peakcurrent.timing.random_study import summary

    rows = _random_rows()
    s = summary(rows)
    assert s["n"] == 10 and s["column"] == "NLDM/dmp"
    assert s["arrival"]["worst"] == pytest.approx(0.05) and s["slew"]["worst"] == pytest.approx(0.10)
    assert s["slew"]["worst_at"] == "p5 input rise" and s["end"]["worst"] == pytest.approx(0.10)
    assert s["arrival"]["median"] == pytest.approx(0.02)  # |e| of 0.005..0.025 and 0.01..0.05
    assert summary(rows, "NLDM/arnoldi")["slew"]["worst"] == pytest.approx(0.20)
    assert s["cases"]["case"]["worst"] == pytest.approx(0.20) and s["cases"]["case"]["worst_at"] == "p5 input rise"
    assert s["cases"]["cond_default"]["no_path"] == ["p2"] and s["cases"]["cond_default"]["n"] == 8
    assert s["merged"] == ["p5 input rise"]


def test_random_path_report_has_one_column_group_per_calculator():
    from peakcurrent.timing.random_study import summary
    from peakcurrent.timing.report import _random

    cols = ("NLDM/dmp", "NLDM/arnoldi", "CCS/prima")
    rows = _random_rows(cols=cols)
    ideal = {"paths": rows, "summary": {c: summary(rows, c) for c in cols}}
    short = _random_rows(cols=cols[:2])  # a library without the third column's kind
    driver = {"paths": short, "summary": {c: summary(short, c) for c in cols[:2]},
              "remains": {"no_fanout": {"paths": short, "summary": {c: summary(short, c) for c in cols[:2]}}}}
    data = {"seed": 1, "count": 5, "cells": ["sg13g2_inv_1"], "rc": "rc", "branch": "br", "step": 2.5e-12,
            "adopted": "driver", "rule": "rule", "near_lumped": "nl", "near_lumped_branch": "nb",
            "columns": [{"label": c, "library": c.split("/")[0], "delay_calc": "x"} for c in cols],
            "waveforms": {"ideal": ideal, "driver": driver}}
    text = "\n".join(_random(data))
    head = next(x for x in text.split("\n") if x.startswith("| library input waveform |"))
    assert all(f"{c}: end slew median / p90 / worst" in head for c in cols)
    assert "| ideal | 10 | 2.00 % /" in text and "| 10 / 7 |" in text  # within 10 % / 5 %, NLDM/dmp
    assert "| driver, same paths without the fan-out gates | 10 |" in text
    row = next(x for x in text.split("\n") if x.startswith("| driver (adopted) |"))
    assert row.endswith("| - | - | - |")  # no CCS library for this waveform
    assert "| p2 |" in text or ", p2" in text or "| p2" in text  # named among the paths cond_default loses


def test_timing_columns_are_data():
    from peakcurrent.errors import ColumnSpecError
    from peakcurrent.timing import columns

    assert columns.parse(None) == columns.DEFAULT
    assert [c.delay_calc for c in columns.DEFAULT] == ["dmp_ceff_elmore", "arnoldi", "ccs_ceff", "prima"]
    assert [c.library for c in columns.DEFAULT] == ["NLDM", "NLDM", "CCS", "CCS"]
    assert set(columns.WRITERS) >= {"NLDM", "CCS"}
    cols = columns.parse("NLDM/dmp=NLDM:dmp_ceff_elmore, CCS/prima=CCS:prima")
    assert [(c.label, c.library, c.delay_calc) for c in cols] == [("NLDM/dmp", "NLDM", "dmp_ceff_elmore"),
                                                                    ("CCS/prima", "CCS", "prima")]
    assert columns.parse(columns.spec_text(cols)) == cols
    for bad, why in (("NLDM/x=NLDM", "label=library:calculator"), ("a=NLDM:spice", "not one of OpenSTA"),
                     ("a=NLDM:arnoldi,a=NLDM:prima", "unique")):
        with pytest.raises(ColumnSpecError, match=why) as e:
            columns.parse(bad)
        assert str(e.value).startswith("Error PC-450")
    unknown = columns.parse("E/prima=ECSM:prima")  # a kind no writer is registered for
    with pytest.raises(ColumnSpecError, match="no library of kind 'ECSM'"):
        columns.libraries(unknown, {}, None, "lib", "/nonexistent")
    assert columns.libraries(unknown, {}, None, "lib", "/nonexistent", strict=False) == {}


def test_timing_cli_refuses_a_bad_column(tmp_path):
    import os
    import subprocess
    import sys

    from .conftest import ROOT

    out = tmp_path / "timing.md"
    out.write_text("kept\n")
    p = subprocess.run([sys.executable, "-m", "peakcurrent.timing", "report", "--columns", "x=NLDM:spice",
                        "--build", str(tmp_path), "--reports", str(tmp_path)], capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert p.returncode == 2 and p.stderr.startswith("Error PC-450") and len(p.stderr.strip().splitlines()) == 1
    assert out.read_text() == "kept\n"


def test_side_constants_in_opensta_three_ways():
    from peakcurrent.timing.sta import CASES, _constraints

    p = PATHS[1]
    case = _constraints(p, "case")
    held = _constraints(p)
    cond = _constraints(p, "cond_default")
    assert CASES[0] == "held"
    assert not any("set_disable_timing" in x or "pc_hold" in x for x in case + cond)
    assert "set sta_cond_default_arcs_enabled 0" in cond and "set sta_cond_default_arcs_enabled 0" not in held
    assert "set_disable_timing -from A2 -to Y [get_cells u2]" in held
    assert "set_disable_timing -from TE_B -to Z [get_cells u5]" in held
    assert [x for x in held if x.startswith("pc_hold_side_state")] == [f"pc_hold_side_state {s.inst} {s.pin} {s.out}"
                                                                       for s in p.stages]
    with pytest.raises(ValueError):
        _constraints(p, "sometimes")


def test_held_arcs_proof_catches_an_arc_left_enabled():
    from peakcurrent.errors import ToolError
    from peakcurrent.timing.sta import DcalcArc, held_arcs

    def arc(cond, disabled):
        return DcalcArc(cond, "rise", "rise", 0.1, 0.01, 0.1, 0.05, disabled)

    ok = [arc("", True), arc("B", True), arc("!B", False)]
    assert [a.cond for a in held_arcs(ok, {"B": 0}, "u3")] == ["!B"]
    with pytest.raises(ToolError, match="'B'"):
        held_arcs([arc("", True), arc("B", False), arc("!B", False)], {"B": 0}, "u3")
    with pytest.raises(ToolError, match="'default'"):
        held_arcs([arc("", False), arc("B", True), arc("!B", False)], {"B": 0}, "u3")
    assert len(held_arcs([arc("", False)], {}, "u1")) == 1  # a pin pair with no conditional arc keeps its arc


def test_opensta_holds_the_side_state_of_every_stage(kit, build_dir):
    """OpenSTA with the side constants held (the default) on the kit's Liberty: every stage of
    the three paths keeps only the arcs its side state holds (proved from report_edge_dcalc),
    while case analysis alone leaves xor2_1's default and 'when B' arcs enabled."""
    from peakcurrent.timing.sta import held_arcs, path_timing

    for p in PATHS:
        r = path_timing(kit.liberty("typ"), p, build_dir / "timing_unit" / "held" / p.name, write_sdf=False,
                        stage_arcs=True)
        for s in p.stages:
            held_arcs(r.stage_arcs[s.inst], s.side_dict, f"{p.name} {s.inst}")
    c = path_timing(kit.liberty("typ"), PATHS[0], build_dir / "timing_unit" / "held" / "case", write_sdf=False,
                    stage_arcs=True, case="case")
    assert {a.cond for a in c.stage_arcs["u3"] if not a.disabled} == {"", "B", "!B"}


def test_timing_report_keeps_the_parts_not_rerun(tmp_path):
    from peakcurrent.timing.report import write_report

    out = tmp_path / "timing.md"
    out.write_text("# old\n\n## Summary\n\n* Timed paths, kit grid: 4.72 %\n* Random paths with fan-out: old\n\n"
                   "## How the comparisons are made\n\nold method\n\n## Timed paths vs one ngspice transient\n\n"
                   "| path_a | 5.86 % |\n\n## Off-grid interpolation: OpenSTA vs direct ngspice\n\n17.81 %\n")
    (tmp_path / "build").mkdir()
    text = write_report(tmp_path / "build", out).read_text()
    assert "* Timed paths, kit grid: 4.72 %" in text and "| path_a | 5.86 % |" in text and "17.81 %" in text
    assert "old method" not in text and "## How the comparisons are made" in text  # the method is rewritten
    assert "Random paths with fan-out: old" in text  # kept with its (carried) section


def test_timed_path_report_has_one_column_group_per_calculator(tmp_path):
    """The path table from a paths.json: a column group per calculator, an empty group where a
    row's library has no such kind, the case-analysis comparison and the summary lines."""
    import json

    from peakcurrent.timing.report import write_report

    def comp(e):
        rows = [{"pin": "u1/Y", "half": h, "edge": "fall", "sta_arrival": 0.1, "spice_arrival": 0.1, "e_arrival": 0.0,
                 "sta_slew": 0.05, "spice_slew": 0.05, "e_slew": 3 * e} for h in ("rise", "fall")]
        rows += [{"pin": "y", "half": h, "edge": "rise", "sta_arrival": 0.5, "spice_arrival": 0.5, "e_arrival": e / 2,
                  "sta_slew": 0.05, "spice_slew": 0.05, "e_slew": -e} for h in ("rise", "fall")]
        return {"worst_end": e, "worst_pin_arrival": e / 2, "worst_pin_slew": 3 * e, "sdf_ok": True, "rows": rows}

    cols = [{"label": "NLDM/dmp", "library": "NLDM", "delay_calc": "dmp_ceff_elmore"},
            {"label": "CCS/prima", "library": "CCS", "delay_calc": "prima"}]
    paths = [{"name": n, "describe": "inv_1(A)", "slew": 0.1, "load": 0.01, "transient_check": 0.0002,
              "rows": {"kit": {"columns": {"NLDM/dmp": comp(0.04)}, "case": comp(0.05)},
                       "refined": {"columns": {"NLDM/dmp": comp(e), "CCS/prima": comp(e / 4)}, "case": comp(0.3)},
                       "refined, wire R 2 x 1 ohm": {"columns": {"NLDM/dmp": comp(0.02), "CCS/prima": comp(0.01)},
                                                     "case": comp(0.02)}}}
             for n, e in (("path_a", 0.12), ("path_b", 0.03))]
    build = tmp_path / "build"
    build.mkdir()
    (build / "paths.json").write_text(json.dumps({"rc": "rc", "near_lumped": "nl", "buf8_r": "247-360",
                                                  "waveform": "driver", "drive": "the 'driver' input waveform",
                                                  "columns": cols, "rule": "r", "paths": paths}))
    out = tmp_path / "timing.md"
    out.write_text("# old\n\n## Summary\n\n* Off-grid interpolation: kept 17.81 %\n\nCI: took 99 s.\n\n"
                   "## Off-grid interpolation: OpenSTA vs direct ngspice\n\n17.81 %\n")
    text = write_report(build, out).read_text()
    head = next(x for x in text.split("\n") if x.startswith("| path | input slew / load |"))
    assert "NLDM/dmp: path error" in head and "CCS/prima: path error" in head
    kit = next(x for x in text.split("\n") if x.startswith("| path_a: inv_1(A) | 0.1 ns / 0.01 pF | kit |"))
    assert kit.endswith("**4.00 %** | - | - | - |")
    assert "| path_a | +36.00 % (u1/Y, input rise) | +90.00 % (u1/Y, input rise) | 12.00 % | 30.00 % |" in text
    assert "* Timed paths (driver input waveform), refined grid, NLDM/dmp: worst arrival error at the path end " \
           "6.00 %; worst path error (arrival or end slew) 12.00 % (path_a); within the mission's 10 %: path_b of 2." \
           in text
    assert "**Not met** on the refined grid: path_a" in text and "With CCS/prima: worst path error 3.00 % (path_a)" in text
    assert "* path_a: end slew for an input rise: -12.00 % with NLDM/dmp, -3.00 % with CCS/prima" in text
    assert "* Off-grid interpolation: kept 17.81 %" in text and "CI: took 99 s." in text  # parts not rerun are kept


def test_rule_study_report_names_its_waveform_and_the_committed_rule(tmp_path):
    """The rule-study section from a study.json: the input waveform it was run with, the cheapest
    candidate within the bound, and whether that is the committed grid_refined.toml rule."""
    import json

    from peakcurrent.timing.refine import CANDIDATES, rule_text
    from peakcurrent.timing.report import _committed_rule, write_report

    def cand(r, points, worst):
        return {"rule": rule_text(r), "refine": {"slew_fractions": list(r.slew_fractions) if r else [],
                                                 "load_fractions": list(r.load_fractions) if r else []},
                "points": points, "worst_delay": worst, "worst_slew": worst / 2, "worst_where": "w",
                "by_load": {str(k): [worst if k == 0 else 0.02, 0.01] for k in range(6)}}

    committed = next(r for r in CANDIDATES if r and rule_text(r) == _committed_rule())
    cheaper = next(r for r in CANDIDATES if r and r.slew_fractions and rule_text(r) != _committed_rule())
    build = tmp_path / "build"
    build.mkdir()
    out = tmp_path / "timing.md"
    for cheap_worst, chosen in ((0.08, "It is `src/peakcurrent/config_files/grid_refined.toml`"),
                                (0.04, "**It is not the committed rule**")):
        rounds = [{"name": "slews and loads", "dense": "d",
                   "candidates": [cand(None, 3332, 0.17), cand(cheaper, 4000, cheap_worst), cand(committed, 5200, 0.03)]}]
        (build / "study.json").write_text(json.dumps({"seed": 1, "per_cell": 1, "probes": 10, "waveform": "driver",
                                                      "rounds": rounds}))
        text = write_report(build, out).read_text()
        assert "with the 'driver' input waveform" in text
        assert chosen in text
    assert f"{rule_text(cheaper)} (4000 points" in text and "5200 points, worst 3.00 % delay" in text


def test_given_paths_refuse_a_file_that_is_not_one(tmp_path):
    """A file of given paths that lacks a field, or names fan-out copies of a stage after the last,
    is one Error PC line naming the file, not a traceback or a path built half-way."""
    import json

    from peakcurrent.errors import ConfigError
    from peakcurrent.timing.given_paths import read_paths

    stage = {"cell": "sg13g2_inv_1", "input_pin": "A", "output_pin": "Y", "side_inputs": {}, "lumped_cap_pF": 0.002,
             "fanout_copies_of_next_stage": 0}
    ref = {h: {"end_arrival_ns": 0.1, "end_slew_ns": 0.05} for h in ("rise", "fall")}
    good = {"paths": [{"name": "p", "stages": [stage, stage], "input_slew_ns": 0.1, "end_load_pF": 0.002,
                       "reference": ref}]}
    f = tmp_path / "paths.json"
    f.write_text(json.dumps(good))
    (g,) = read_paths(f)
    assert [s.lumped_ff for s in g.path.stages] == [2.0, 0.0] and g.path.load == 0.002
    for bad in ({"paths": [{**good["paths"][0], "reference": {}}]},
                {"paths": [{**good["paths"][0], "stages": [stage, {**stage, "fanout_copies_of_next_stage": 2}]}]}):
        f.write_text(json.dumps(bad))
        with pytest.raises(ConfigError, match="PC-.*paths.json"):
            read_paths(f)
