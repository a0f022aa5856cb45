"""Integration: a flip-flop with clear (dfrbp_1), a transparent latch (dlhq_1) and the
two integrated clock gates (lgcp_1, slgcp_1 with its test pin),
characterised afresh with real ngspice on a reduced grid (tests/cases/seq_sample.toml:
delay arcs at the kit's first and fourth slew and load, constraint and pulse-width
tables at the first point of the kit's constraint index), written as Liberty with
the CI sample's cells, and checked:

* the ff/latch group (a clock gate's statetable) derived from the netlist,
  cross-checked against the kit's Verilog model (its UDP names: ``ihp_dff_r`` a flop
  with reset, ``ihp_latch``; a clock gate's latch on the inverted clock ANDed with it);
* structure, OpenSTA with no warning, the logic playback of the groups;
* Yosys ``dfflibmap`` maps a counter and a shift register onto the flop (a latch
  through the techmap), OpenSTA's setup and hold checks use our tables, and
  ``report_check_types -min_pulse_width`` our pulse widths;
* ngspice playback of every written check (2 ps outside passes, 2 ps inside fails)
  and of every clock arc on its named edge;
* a design behind the clock gate mapped by Yosys and timed by OpenSTA: its enable is
  a clock gating check with our setup and hold, the clock reaches the register
  through our clock -> gated clock arc;
* the written internal_power against an independent ngspice run of each group
  (``sequential/power_playback.py``; CI's subset: every output group at its table's
  first and last point, every input pin's own group at its first slew), and the case
  tests/fixtures/cases/c-seq-power (dfrbp_1's CLK -> Q energies from independent runs);
* the planted faults, each caught by value on its arc: setup and hold swapped,
  a clock arc typed falling_edge, a reset arc typed clear where the netlist presets,
  the master latch's inverter with its length doubled (setup vs the baseline), a clock
  gate's statetable row flipped (logic playback), rise_power and fall_power exchanged
  in every output group (and the clear arc then holding the edge it cannot cause), one
  output group and one input pin's group doubled.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from peakcurrent.characterize.run import characterize, plan_cell
from peakcurrent.config import load_config
from peakcurrent.liberty.check import check_library
from peakcurrent.liberty.writer import LibraryOptions, write_library
from peakcurrent.sequential.plan import seq_jobs
from peakcurrent.sequential.power_playback import TOLS, power_playback
from peakcurrent.sequential.verify import check_playback, edge_playback, window_playback
from peakcurrent.verify import faults
from peakcurrent.verify.liberty_power import read_liberty_power
from peakcurrent.tools.registered import cells_used, map_registered, sta_checks, sta_clock_gate
from peakcurrent.tools.sta import read_liberty_clean
from peakcurrent.verify.function import check_functions

from .conftest import jobs, stage
from .test_power_edge_case_ngspice import lookup

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "tests" / "cases" / "seq_sample.toml"
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1", "sg13g2_slgcp_1")
GATES = ("sg13g2_lgcp_1", "sg13g2_slgcp_1")
TOL = 2e-12  # s: playback offset outside / inside a written check (2 x the search's 1 ps)
SETUP_FAULT_TOL = 2e-12  # s: a setup moved by more than this vs the baseline is flagged
SEQ_POWER_CASE = ROOT / "tests" / "fixtures" / "cases" / "c-seq-power"


@pytest.fixture(scope="module")
def seq(kit, header, build_dir):
    """{"plans": {cell: CellPlan}, "results": {cell: CellResult}} of the CI sample."""
    cfg = load_config(str(CONFIG))
    out = build_dir / "sequential"
    with stage("characterise dfrbp_1, dlhq_1, lgcp_1, slgcp_1 reduced (ngspice)"):
        plans = {c: plan_cell(kit, header, c, cfg.corner, cfg.sim, out / "work", refine=cfg.refine) for c in CELLS}
        results = characterize(kit, header, list(plans.values()), out / "results", jobs=min(2, jobs()), progress=False)
    return {"plans": plans, "results": results, "cfg": cfg}


@pytest.fixture(scope="module")
def seq_library(seq, sample, header, build_dir):
    """One library: the CI sample's combinational cells and the two sequential cells."""
    cfg = seq["cfg"]
    results = [sample[c] for c in sorted(sample)] + [seq["results"][c] for c in CELLS]
    return write_library(build_dir / "sequential" / "lib" / f"{cfg.library_name}.lib", results, header,
                         cfg.library_name, LibraryOptions())


@pytest.fixture(scope="module")
def seq_only_library(seq, header, build_dir):
    cfg = seq["cfg"]
    return write_library(build_dir / "sequential" / "lib" / "seq_only.lib", [seq["results"][c] for c in CELLS],
                         header, cfg.library_name, LibraryOptions())


@pytest.fixture(scope="module")
def seq_power(seq, seq_only_library):
    """The internal_power playback of the four cells on the written library: every output
    group at its table's first and last point, every input pin's own group at its first
    slew (CI's subset; the report plays the first, middle and last index of every table)."""
    with stage("ngspice playback of the sequential cells' internal_power"):
        return power_playback(seq["plans"], seq_only_library, "ends", "first", jobs=min(2, jobs()))


def test_function_from_the_netlist(seq, kit):
    got = {c: seq["plans"][c].seq.model.group() for c in CELLS}
    assert got["sg13g2_dfrbp_1"] == ("ff", [("clear", '"!RESET_B"'), ("clocked_on", '"CLK"'), ("next_state", '"D"')])
    assert got["sg13g2_dlhq_1"] == ("latch", [("data_in", '"D"'), ("enable", '"GATE"')])
    assert got["sg13g2_lgcp_1"] == ("statetable", [("clock_gating_integrated_cell", '"latch_posedge"'),
                                                   ("next_state", '"GATE"'), ("state_function", '"CLK&int_GATE"')])
    assert got["sg13g2_slgcp_1"][1][0] == ("clock_gating_integrated_cell", '"latch_posedge_precontrol"')
    assert got["sg13g2_slgcp_1"][1][1] == ("next_state", '"GATE|SCE"') and seq["plans"]["sg13g2_slgcp_1"].seq.model.test == "SCE"
    # cross-check only: the kit's Verilog model of each cell instantiates the UDP of that kind
    verilog = (kit.stdcell_dir / "verilog" / "sg13g2_stdcell.v").read_text()
    body = {c: re.search(rf"module {c} .*?endmodule", verilog, re.DOTALL).group(0) for c in CELLS}
    udp = {c: re.search(r"\n\s*(ihp_\w+)\s*\(", body[c]).group(1) for c in CELLS}
    assert udp == {"sg13g2_dfrbp_1": "ihp_dff_r", "sg13g2_dlhq_1": "ihp_latch", "sg13g2_lgcp_1": "ihp_latch",
                   "sg13g2_slgcp_1": "ihp_latch"}
    for c in GATES:  # the latch is open on the inverted clock, its output ANDed with the clock
        assert re.search(r"not \(int_fwire_clk, delayed_CLK\)", body[c]) and re.search(r"and \(GCLK, delayed_CLK,", body[c])
    assert re.search(r"or \(\w+, delayed_GATE, delayed_SCE\)", body["sg13g2_slgcp_1"])


def test_leakage_per_stored_state(seq):
    for c in CELLS:
        cr = seq["results"][c]
        outs = [o for o, _ in seq["plans"][c].seq.model.outputs]
        assert len(cr.leakage) == {"sg13g2_dfrbp_1": 12, "sg13g2_dlhq_1": 6, "sg13g2_lgcp_1": 6,
                                   "sg13g2_slgcp_1": 12}[c]
        assert all(set(outs) <= set(s.state) and s.power > 0 for s in cr.leakage)
        # the stored state matters: two states with the same inputs and different Q differ
        by_inputs: dict = {}
        for s in cr.leakage:
            by_inputs.setdefault(tuple((p, s.state[p]) for p in cr.inputs), []).append(s.power)
        assert any(len(v) == 2 and abs(v[0] - v[1]) > 0.05 * max(v) for v in by_inputs.values()), c


def test_clock_pin_power_and_current_stress(seq):
    cr = seq["results"]["sg13g2_dfrbp_1"]
    clock_passive = [r for r in cr.passive.values() if r.transition.related_pin == "CLK"]
    assert clock_passive and all(np.all(r.array("e_supply") > 0) for r in clock_passive if r.transition.input_edge == "rise")
    edge = [r for r in cr.transitions.values() if r.transition.kind == "rising_edge"]
    assert len(edge) == 4
    for r in edge:
        for q in ("idd_avg", "idd_rms", "idd_peak", "iout_rms", "iout_peak"):
            assert np.all(r.array(q) > 0), (r.transition.key, q)


def test_clock_pin_currents_in_the_stress_report(seq, build_dir):
    """The clock pin's own current is measured with every clock edge, timed and passive,
    and the current-stress report has a row for each."""
    from peakcurrent.report.stress import clock_rows, write_stress_report

    for c in CELLS:
        cr = seq["results"][c]
        clock = seq["plans"][c].seq.model.clock
        edges = [r for r in list(cr.transitions.values()) + list(cr.passive.values()) if r.transition.related_pin == clock]
        assert edges and all(np.all(r.array("iin_peak") > 0) and np.all(r.array("iin_rms") > 0) for r in edges), c
        passive = [r for r in edges if r.transition.kind == "passive"]
        assert passive and all(np.all(r.array("idd_peak") > 0) for r in passive), c
        assert len(clock_rows(cr)) == len(edges)
    # a shut clock gate: the clock still toggles its input stage every cycle
    gate = [r for r in seq["results"]["sg13g2_lgcp_1"].passive.values()
            if r.transition.related_pin == "CLK" and r.transition.q == 0 and r.transition.input_edge == "rise"]
    assert gate and all(np.all(r.array("idd_peak") > 20e-6) for r in gate)
    text = write_stress_report([seq["results"][c] for c in CELLS], build_dir / "sequential" / "stress.md", "t").read_text()
    assert "## Clock pins of the sequential cells" in text and "| sg13g2_lgcp_1 | CLK rise -> GCLK steady |" in text


def test_bench_flags_clock_and_check_moves(seq):
    """The bench flattens a sequential cell's clock -> Q tables and its check tables; a setup
    moved by 5 ps and a clock -> Q delay moved by 5 % are flagged on their arcs, the
    unchanged run flags nothing."""
    import copy

    from peakcurrent.bench.compare import compare
    from peakcurrent.bench.quantities import flatten, quantity_family

    from .conftest import sample_baseline

    tols = sample_baseline().tolerances
    cr = seq["results"]["sg13g2_dfrbp_1"]
    base = flatten(cr)
    assert {quantity_family(k.quantity) for k in base} >= {"constraint", "min_pulse_width", "delay", "passive_power"}
    assert not [d for d in compare(base, flatten(copy.deepcopy(cr)), tols) if d.flagged]
    moved = copy.deepcopy(cr)
    chk = moved.sequential["checks"]["setup_rising:D:CLK:rise"]
    chk["values"] = [[v + 5e-12 for v in row] for row in chk["values"]]
    clk = next(r for r in moved.transitions.values() if r.transition.kind == "rising_edge")
    clk.values["delay"] = [[v * 1.05 for v in row] for row in clk.values["delay"]]
    flags = [d for d in compare(base, flatten(moved), tols) if d.flagged]
    assert {(d.key.quantity.split()[0], d.key.arc.split()[0]) for d in flags if "constraint" in d.key.quantity} == \
        {("setup_rising", "D")}
    assert {d.key.arc for d in flags if d.key.quantity.startswith("cell_")} == {
        f"CLK rise -> {clk.transition.pin} {clk.transition.output_edge} when D={dict(clk.transition.side)['D']},"
        f"RESET_B=1 (rising_edge)"}


def test_library_reads_cleanly(seq_library, build_dir):
    assert check_library(seq_library) == []
    assert "read_liberty done" in read_liberty_clean(seq_library, build_dir / "sequential" / "sta")
    text = seq_library.read_text()
    assert re.search(r"ff \(IQ,IQN\) \{\s*clear : \"!RESET_B\";\s*clocked_on : \"CLK\";\s*next_state : \"D\";", text)
    assert re.search(r"latch \(IQ,IQN\) \{\s*data_in : \"D\";\s*enable : \"GATE\";", text)
    assert text.count("clock : true;") == 4
    block = re.search(r"cell \(sg13g2_slgcp_1\) \{.*?/\* cell: sg13g2_slgcp_1 end", text, re.DOTALL).group(0)
    assert 'clock_gating_integrated_cell : "latch_posedge_precontrol";' in block
    assert re.search(r'statetable \("CLK GATE SCE", "int_GATE"\) \{\s*table : "L L L : - : L, \\\n', block)
    assert re.search(r'pin \(int_GATE\) \{\s*direction : internal;\s*internal_node : "int_GATE";', block)
    assert re.search(r'pin \(GCLK\) \{\s*direction : output;\s*clock_gate_out_pin : true;\s*'
                     r'state_function : "CLK&int_GATE";', block)
    for pin, attr in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"), ("SCE", "clock_gate_test_pin")):
        assert re.search(rf"pin \({pin}\) \{{[^}}]*?{attr} : true;", block), pin


def test_logic_playback_of_the_groups(seq_only_library, kit, build_dir):
    with stage("logic playback of the ff/latch groups (ngspice)"):
        found = check_functions(kit, seq_only_library, build_dir / "sequential" / "function")
    assert found == []


def test_registered_designs_mapped_and_timed(seq, seq_library, build_dir):
    work = build_dir / "sequential" / "designs"
    checks = seq["results"]["sg13g2_dfrbp_1"].sequential["checks"]
    setup = {round(np.ravel(checks[f"setup_rising:D:CLK:{e}"]["values"])[0] * 1e9, 4) for e in ("rise", "fall")}
    hold = {round(np.ravel(checks[f"hold_rising:D:CLK:{e}"]["values"])[0] * 1e9, 4) for e in ("rise", "fall")}
    mpw = {k: round(np.ravel(checks[f"min_pulse_width:CLK:CLK:{e}"]["values"])[0] * 1e9, 4)
           for k, e in (("high", "rise"), ("low", "fall"))}
    with stage("Yosys dfflibmap and OpenSTA checks on the counter and the shift register"):
        for design, top in (("counter4.v", "counter4"), ("shift4.v", "shift4")):
            netlist = map_registered(seq_library, ROOT / "tests" / "cases" / design, top, work)
            used = cells_used(netlist)
            assert used.get("sg13g2_dfrbp_1", 0) >= 4, used
            if top == "shift4":
                assert used.get("sg13g2_dlhq_1") == 1, used
            r = sta_checks(seq_library, netlist, top, work)
            # OpenSTA prints the library check as a required-time adjustment: setup negated
            assert -r["setup"][1] in setup, (top, r["setup"], setup)
            assert r["hold"][1] in hold, (top, r["hold"], hold)
            assert r["mpw"] and all(v == mpw[k] for k, v in r["mpw"]), (r["mpw"], mpw)
            for kind, sign in (("recovery", -1), ("removal", 1)):
                want = round(np.ravel(checks[f"{kind}_rising:RESET_B:CLK:rise"]["values"])[0] * 1e9, 4)
                assert sign * r[kind][1] == want, (top, kind, r[kind], want)


def test_clock_gate_timed_by_opensta(seq, seq_library, build_dir):
    """OpenSTA times the gate's enable as a clock gating check with our setup and hold and
    clocks the register through our clock -> gated clock arc; without the cell's
    clock_gating_integrated_cell it no longer calls the enable a clock gating check."""
    work = build_dir / "sequential" / "gated"
    checks = seq["results"]["sg13g2_lgcp_1"].sequential["checks"]

    def ours(kind, edge):
        return round(np.ravel(checks[f"{kind}_rising:GATE:CLK:{edge}"]["values"])[0] * 1e9, 4)

    with stage("Yosys and OpenSTA on a register behind the clock gate"):
        netlist = map_registered(seq_library, ROOT / "tests" / "cases" / "gated4.v", "gated4", work)
        used = cells_used(netlist)
        assert used.get("sg13g2_lgcp_1") == 1 and used.get("sg13g2_dfrbp_1", 0) >= 4, used
        r = sta_clock_gate(seq_library, netlist, "gated4", "icg", work)
    for kind in ("setup", "hold"):
        assert "clock gating-check end-point" in r[kind][0], r[kind]
    assert -r["setup"][1] in {ours("setup", e) for e in ("rise", "fall")}, (r["setup"], checks.keys())
    assert r["hold"][1] in {ours("hold", e) for e in ("rise", "fall")}, r["hold"]
    delays = np.concatenate([np.ravel(t.array("delay")) for t in seq["results"]["sg13g2_lgcp_1"].transitions.values()
                             if t.transition.output_edge == "rise"]) * 1e9
    assert delays.min() * 0.5 < r["gclk"] < delays.max() * 2, (r["gclk"], delays)
    text = seq_library.read_text().replace('clock_gating_integrated_cell : "latch_posedge";', "")
    stripped = _fault_library(text, build_dir / "sequential" / "lib" / "no_gating.lib")
    r2 = sta_clock_gate(stripped, netlist, "gated4", "icg", work / "stripped")
    assert "clock gating-check" not in r2["setup"][0], r2["setup"]


def test_check_playback(seq, seq_library):
    with stage("ngspice playback of the written checks"):
        rows = [r for c in CELLS for r in check_playback(seq["plans"][c], seq_library, TOL)]
    # dfrbp_1: 6 constraint tables, 3 pulse widths; dlhq_1: 4 and 1; lgcp_1: 4 and 2; slgcp_1: 8 and 2 (one point each)
    assert len(rows) == 30
    bad = [r for r in rows if not r.ok]
    assert not bad, bad


def test_edge_playback(seq, seq_library):
    rows = [r for c in CELLS for r in edge_playback(seq["plans"][c], seq_library)]
    assert len(rows) == 10  # a clock gate's clock -> gated clock arc on both edges
    bad = [r for r in rows if not r.ok]
    assert not bad, bad


def test_setup_hold_interdependence_measured(seq, seq_library):
    """Both written values at once: the margin the independent pair lacks is measured
    (reports/accuracy_sequential_tt.md states it); it is a finding, not a bound."""
    rows = [("sg13g2_dfrbp_1", w) for w in window_playback(seq["plans"]["sg13g2_dfrbp_1"], seq_library)]
    assert len(rows) == 2  # both captured values (the latch's pair: the report)
    for c, w in rows:
        print(f"{c} capture {w.capture}: setup {w.setup * 1e12:.1f} ps, hold {w.hold * 1e12:.1f} ps, "
              f"margin {w.margin * 1e12:.1f} ps")
        assert abs(w.margin) < 0.5e-9


def _fault_library(text: str, path: Path) -> Path:
    path.write_text(text)
    return path


def _swap_setup_hold(text: str) -> str:
    return text.replace("timing_type : setup_rising;", "timing_type : @@;").replace(
        "timing_type : hold_rising;", "timing_type : setup_rising;").replace("timing_type : @@;", "timing_type : hold_rising;")


def test_fault_setup_hold_swapped(seq, seq_library, build_dir):
    lib = _fault_library(_swap_setup_hold(seq_library.read_text()), build_dir / "sequential" / "lib" / "fault_swap.lib")
    rows = check_playback(seq["plans"]["sg13g2_dfrbp_1"], lib, TOL)
    caught = [r for r in rows if not r.ok]
    # the setup table now holds hold values: 2 ps outside them the data is too late (the
    # hold table, holding setup values, may also fail: its inside no longer fails)
    assert any(r.table[0] == "setup_rising" and not r.outside_passes for r in caught), rows
    assert {r.table[0] for r in caught} <= {"setup_rising", "hold_rising"}, rows
    print("setup/hold swapped: caught on", [(r.table, f"{r.value * 1e12:.1f} ps") for r in caught])


def test_fault_falling_edge(seq, seq_library, build_dir):
    text = seq_library.read_text()
    block = re.search(r"  /\* cell: sg13g2_dfrbp_1 begin \*/.*?/\* cell: sg13g2_dfrbp_1 end \*/", text, re.DOTALL)
    faulty = text[:block.start()] + block.group(0).replace("timing_type : rising_edge;", "timing_type : falling_edge;") \
        + text[block.end():]
    lib = _fault_library(faulty, build_dir / "sequential" / "lib" / "fault_edge.lib")
    rows = edge_playback(seq["plans"]["sg13g2_dfrbp_1"], lib)
    assert rows and all(r.timing_type == "falling_edge" and not r.ok for r in rows), rows


def test_fault_clear_typed_preset(seq_only_library, kit, build_dir):
    text = seq_only_library.read_text()
    faulty = text.replace("timing_type : preset;", "timing_type : clear;", 1)  # Q_N's reset arc
    assert faulty != text
    lib = _fault_library(faulty, build_dir / "sequential" / "lib" / "fault_clear.lib")
    found = check_functions(kit, lib, build_dir / "sequential" / "function_fault")
    assert found and "timing_type clear from RESET_B" in found[0].line() and "Q_N" in found[0].line()


def test_fault_clock_gate_statetable(seq_only_library, kit, build_dir):
    """A clock gate's statetable with the latch loading 1 whatever the enable (a row flipped)."""
    text = seq_only_library.read_text()
    faulty = text.replace('table : "L L : - : L, \\', 'table : "L L : - : H, \\', 1)
    assert faulty != text
    lib = _fault_library(faulty, build_dir / "sequential" / "lib" / "fault_statetable.lib")
    found = check_functions(kit, lib, build_dir / "sequential" / "function_gate")
    assert found and all("sg13g2_lgcp_1 pin GCLK" in f.line() for f in found), [f.line() for f in found]


def test_fault_master_latch_length_doubled(seq, kit, header, build_dir):
    from peakcurrent.bench.variants import netlist_variant

    cell = "sg13g2_dfrbp_1"
    cfg = seq["cfg"]
    # XN8/XP8: the master latch's inverter (net6 -> net4)
    spice = netlist_variant(kit, cell, ["XN8"], 2.0, build_dir / "sequential" / "fault_netlist")
    with stage("dfrbp_1 with the master latch's nmos length doubled: setup (ngspice)"):
        plan = plan_cell(kit, header, cell, cfg.corner, cfg.sim, build_dir / "sequential" / "fault_work",
                         cell_spice=spice, refine=cfg.refine, state_model=seq["plans"][cell].seq.model)
        tj = next(j for j in seq_jobs(plan, 1) if hasattr(j, "table") and j.table[:4] == ("setup_rising", "D", "CLK", "fall"))
        faulty = tj.run().points[0]["value"]
    base = np.ravel(seq["results"][cell].sequential["checks"]["setup_rising:D:CLK:fall"]["values"])[0]
    print(f"setup_rising D fall: baseline {base * 1e12:.1f} ps, master-latch L x2 {faulty * 1e12:.1f} ps")
    assert abs(faulty - base) > SETUP_FAULT_TOL


def test_latch_recovery_removal(kit, header, build_dir):
    """A latch with a clear (dlhr_1, function from its own playback): recovery and removal of
    the clear's release against the closing enable edge, root-found at the first point of
    the kit's constraint index, each played 2 ps outside (passes) and inside (fails)."""
    from peakcurrent.sequential.verify import play_values

    cfg = load_config(str(CONFIG))
    with stage("dlhr_1 recovery/removal and their playback (ngspice)"):
        plan = plan_cell(kit, header, "sg13g2_dlhr_1", cfg.corner, cfg.sim, build_dir / "sequential" / "dlhr",
                         refine=cfg.refine)
        assert plan.seq.model.group() == ("latch", [("clear", '"!RESET_B"'), ("data_in", '"D"'), ("enable", '"GATE"')])
        jobs = {tj.table[:4]: tj.job for tj in seq_jobs(plan, 1)
                if hasattr(tj, "table") and tj.table[0].startswith(("recovery", "removal"))}
        assert set(jobs) == {("recovery_falling", "RESET_B", "GATE", "rise"), ("removal_falling", "RESET_B", "GATE", "rise")}
        rows = []
        for key, job in sorted(jobs.items()):
            pt = job.run().points[0]
            print(f"dlhr_1 {key[0]}: {pt['value'] * 1e12:.1f} ps")
            rows += play_values(job, key, {job.searches[0].point: pt["value"]}, TOL)
    assert len(rows) == 2 and all(r.ok for r in rows), rows


def test_results_round_trip(seq, build_dir):
    from peakcurrent.characterize.results import CellResult

    for c in CELLS:
        p = build_dir / "sequential" / "results" / f"{c}.json"
        cr = CellResult.load(p)
        assert cr.to_json() == seq["results"][c].to_json()
        assert dataclasses.asdict(cr.leakage[0]) == dataclasses.asdict(seq["results"][c].leakage[0])


def test_accuracy_against_the_kit(seq, header, kit):
    from peakcurrent.report.accuracy_report import DELAY_BOUND
    from peakcurrent.sequential.accuracy import REL_FLOOR, compare_sequential
    from peakcurrent.unmet import check_figure

    delay, checks = [], []
    for c in CELLS:
        for x in compare_sequential(seq["results"][c], header, kit.liberty("typ")):
            if x.group.endswith("delay"):
                delay.append(np.ravel(x.rel))
            elif x.group != "leakage" and not x.group.endswith("transition"):
                k = np.ravel(x.kit)
                big = np.abs(k) > REL_FLOOR
                checks.append(np.abs(np.ravel(x.diff)[big] / k[big]))
    med_delay = float(np.median(np.concatenate(delay)))
    med_checks = float(np.median(np.concatenate(checks)))
    print(f"median delay error {med_delay:.4f}, median check error (kit > 50 ps) {med_checks:.4f}")
    check_figure("seq-kit-median-delay", med_delay, DELAY_BOUND,
                 "median delay error (clock->Q, clear, latch D->Q, clock->gated clock) of dfrbp_1, dlhq_1, lgcp_1 and "
                 "slgcp_1 against the kit, CI sample")
    check_figure("seq-kit-median-checks", med_checks, DELAY_BOUND,
                 "median setup/hold/recovery/removal/min_pulse_width error against the kit (points where the kit's "
                 "value exceeds 50 ps) of dfrbp_1, dlhq_1, lgcp_1 and slgcp_1, CI sample")


def test_power_playback(seq_power):
    """Every internal_power group of the four cells, read from the written file, against
    its own ngspice run: none beyond tolerance, none refused by the structure check."""
    assert seq_power.findings == [], "\n".join(f.line() for f in seq_power.findings)
    outputs = {(r.cell, r.group) for r in seq_power.rows if r.output}
    assert outputs == {("sg13g2_dfrbp_1", g) for g in ("CLK->Q", "CLK->Q_N", "RESET_B->Q", "RESET_B->Q_N")} | {
        ("sg13g2_dlhq_1", "GATE->Q"), ("sg13g2_dlhq_1", "D->Q"), ("sg13g2_lgcp_1", "CLK->GCLK"),
        ("sg13g2_slgcp_1", "CLK->GCLK")}
    inputs = {(r.cell, r.group.split()[0]) for r in seq_power.rows if not r.output}
    assert inputs == {("sg13g2_dfrbp_1", p) for p in ("CLK", "D", "RESET_B")} | {
        ("sg13g2_dlhq_1", p) for p in ("D", "GATE")} | {("sg13g2_lgcp_1", p) for p in ("CLK", "GATE")} | {
        ("sg13g2_slgcp_1", p) for p in ("CLK", "GATE", "SCE")}
    for kind in (True, False):
        rs = [r for r in seq_power.rows if r.output == kind]
        w = max(rs, key=lambda r: r.excess)
        print(f"{'output' if kind else 'input pin'} groups: {len(rs)} points, worst {w.excess:.2f} x tolerance "
              f"({w.cell} {w.group} {w.table} {w.point}: {w.liberty * 1e15:.4f} fJ written, "
              f"{w.measured * 1e15:.4f} fJ played)")


def _replayed(seq, seq_power, lib):
    """The playback of a planted library on the clean run's measurements (same points: no new deck)."""
    got = power_playback(seq["plans"], lib, "ends", "first", known=seq_power.measured)
    assert len(got.measured) == len(seq_power.measured)
    return got


def test_fault_power_edges_exchanged_in_output_groups(seq, seq_power, seq_only_library, build_dir):
    """rise_power <-> fall_power in every output group: caught by value on the named cell,
    group, table and point wherever the two edges differ by more than twice the
    tolerance, and the clear arc written with the one edge it cannot cause is refused."""
    lib = faults.plant(seq_only_library, build_dir / "sequential" / "lib" / "fault_power_edges.lib",
                       faults.exchange_power_edges, outputs_only=True)
    got = _replayed(seq, seq_power, lib)
    found = {(f.cell, f.arc, f.quantity, f.point) for f in got.findings}
    assert all("->" in f.arc for f in got.findings), [f.line() for f in got.findings]  # output groups only
    # RESET_B only lowers Q (clear) and raises Q_N (preset): each now holds the other edge alone
    assert {("sg13g2_dfrbp_1", "RESET_B->Q", t, "-") for t in ("rise_power", "fall_power")} <= found
    assert {("sg13g2_dfrbp_1", "RESET_B->Q_N", t, "-") for t in ("rise_power", "fall_power")} <= found
    must = _apart(seq_power, outputs=True)
    assert must <= found, sorted(must - found)
    assert {c for c, _, _, p in found if p != "-"} == set(CELLS)  # every cell caught by value too
    # rise_power <-> fall_power in every group, the input pins' own too: those are caught as well
    lib = faults.plant(seq_only_library, build_dir / "sequential" / "lib" / "fault_power_all.lib",
                       faults.exchange_power_edges)
    found = {(f.cell, f.arc, f.quantity, f.point) for f in _replayed(seq, seq_power, lib).findings}
    must = _apart(seq_power, outputs=False)
    assert must <= found, sorted(must - found)
    assert {c for c, _, _, _ in must} == set(CELLS)


def _apart(played, outputs: bool) -> set[tuple]:
    """(cell, group, table, point) of the output groups' (or the input pins' groups') points
    where the two edges' played energies differ by more than twice the tolerance."""
    rows = {(r.cell, r.group, r.table, r.point): r for r in played.rows if r.output == outputs}
    tol = TOLS["internal_power" if outputs else "passive_power"]
    out = set()
    for (c, g, t, p), r in rows.items():
        other = rows.get((c, g, "fall_power" if t == "rise_power" else "rise_power", p))
        if other is not None and abs(r.measured - other.measured) > 2 * tol.limit(r.measured):
            out.add((c, g, t, p))
    return out


def test_fault_power_group_doubled(seq, seq_power, seq_only_library, build_dir):
    """One output group (dfrbp_1 Q related to CLK) and one input pin's own group (lgcp_1's
    CLK when !GATE&!GCLK) doubled: caught on those groups at every point played, no other."""
    def two_groups(text):
        text = faults.scale_internal_power(text, "sg13g2_dfrbp_1", "Q", "CLK")
        return faults.scale_internal_power(text, "sg13g2_lgcp_1", "CLK", None, "!GATE&!GCLK")

    lib = faults.plant(seq_only_library, build_dir / "sequential" / "lib" / "fault_power_x2.lib", two_groups)
    got = _replayed(seq, seq_power, lib)
    groups = {("sg13g2_dfrbp_1", "CLK->Q"), ("sg13g2_lgcp_1", "CLK (input) when !GATE&!GCLK")}
    assert {(f.cell, f.arc) for f in got.findings} == groups
    played = {(r.cell, r.group, r.table, r.point) for r in seq_power.rows if (r.cell, r.group) in groups}
    assert {(f.cell, f.arc, f.quantity, f.point) for f in got.findings} == played
    assert all(1 < f.excess < float("inf") for f in got.findings)


def _case_misses(lib: Path) -> list[str]:
    """The points of tests/fixtures/cases/c-seq-power the library misses (read as a reader
    interpolates), one line each."""
    import json

    cells = read_liberty_power(lib).cells
    out = []
    for p in json.loads((SEQ_POWER_CASE / "expected.json").read_text())["points"]:
        (g,) = [g for g in cells[p["cell"]].groups if (g.pin, g.related_pin) == (p["pin"], p["related_pin"])]
        got = lookup(g.tables[p["table"]], p["input_net_transition_ns"] * 1e-9,
                     p["total_output_net_capacitance_pf"] * 1e-12) * 1e15  # fJ
        want = p["energy_fJ"]
        if abs(got - want) > max(0.02 * abs(want), 0.05):
            out.append(f"{p['cell']} {p['pin']} {p['related_pin']} {p['table']} at {p['input_net_transition_ns']} ns "
                       f"{p['total_output_net_capacitance_pf']} pF: library {got:.6g} fJ, expected {want:.6g} fJ")
    return out


def test_case_seq_power(seq_library, build_dir):
    """c-seq-power: dfrbp_1's written Q / CLK rise_power and fall_power at the case's 8 points
    within max(2 %, 0.05 fJ) of the independent runs; exchanged, they miss every point where
    the two edges differ by more than twice that."""
    import json

    assert _case_misses(seq_library) == []
    lib = faults.plant(seq_library, build_dir / "sequential" / "lib" / "case_seq_power_exchanged.lib",
                       faults.exchange_power_edges, "sg13g2_dfrbp_1", outputs_only=True)
    missed = _case_misses(lib)
    points = json.loads((SEQ_POWER_CASE / "expected.json").read_text())["points"]
    by = {(p["input_net_transition_ns"], p["total_output_net_capacitance_pf"], p["table"]): p["energy_fJ"] for p in points}
    must = {f"sg13g2_dfrbp_1 Q CLK {t} at {s} ns {c} pF" for (s, c, t), e in by.items()
            if abs(e - by[(s, c, "fall_power" if t == "rise_power" else "rise_power")]) > 2 * max(0.02 * abs(e), 0.05)}
    assert must and must <= {m.split(":")[0] for m in missed}, (missed, must)
    print(f"c-seq-power exchanged: misses {len(missed)} of {len(points)}")
