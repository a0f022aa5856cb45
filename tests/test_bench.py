"""Bench units: tolerances, comparison, flag lines, change sets, variants (no simulation)."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from peakcurrent.arcs.derive import Transition
from peakcurrent.bench.baseline import load_baseline, load_change
from peakcurrent.bench.compare import Tolerance, compare, tolerances_from
from peakcurrent.bench.quantities import Key, flatten
from peakcurrent.bench.variants import included_variant, model_card_variant, netlist_variant
from peakcurrent.characterize.results import CellResult, LeakageState, TransitionResult
from peakcurrent.errors import ConfigError
from peakcurrent.kit.netlist import parse_subckts

ROOT = Path(__file__).resolve().parents[1]


def test_tolerance_limit_takes_the_largest_term():
    t = Tolerance(rel=0.01, abs=1e-13, of_slew=2e-3, of_cv2=0.002)
    assert t.limit(1e-10) == pytest.approx(1e-12)  # relative
    assert t.limit(1e-12) == pytest.approx(1e-13)  # absolute floor
    assert t.limit(1e-12, slew_s=2.5e-9) == pytest.approx(5e-12)  # slew share
    assert t.limit(1e-15, cv2_j=0.432e-12) == pytest.approx(0.864e-15)  # C Vdd^2 share


def test_compare_flags_only_beyond_tolerance_and_names_the_point():
    k1 = Key("sg13g2_inv_1", "A rise -> Y fall (combinational)", "cell_fall", "slew 0.0186 load 0.001")
    k2 = Key("sg13g2_inv_1", "A rise -> Y fall (combinational)", "cell_fall", "slew 0.0186 load 0.3")
    tols = {"delay": Tolerance(0.01, 0.0)}
    d = compare({k1: 100e-12, k2: 200e-12}, {k1: 100.5e-12, k2: 210e-12}, tols)
    flagged = [x for x in d if x.flagged]
    assert [x.key for x in flagged] == [k2]
    line = flagged[0].flag_line()
    for part in ("sg13g2_inv_1", "A rise -> Y fall", "cell_fall", "load 0.3", "base 2e-10", "new 2.1e-10", "+5.00 %"):
        assert part in line


def test_compare_refuses_different_points_and_missing_tolerance():
    k1 = Key("c", "a", "cell_rise", "p1")
    k2 = Key("c", "a", "cell_rise", "p2")
    with pytest.raises(ConfigError, match="different points"):
        compare({k1: 1.0}, {k2: 1.0}, {"delay": Tolerance(0.1, 0)})
    with pytest.raises(ConfigError, match="no tolerance"):
        compare({k1: 1.0}, {k1: 1.0}, {})
    with pytest.raises(ConfigError, match="numeric rel and abs"):
        tolerances_from({"delay": {"rel": 0.1}})


def _toy_result(cv2_energy_rise=20e-15, e_fall=2e-15) -> CellResult:
    tr_r = Transition("Y", "A", (), "fall", "rise", "combinational")
    tr_f = Transition("Y", "A", (), "rise", "fall", "combinational")
    vals = lambda e: {q: [[1e-12]] for q in ("delay", "slew", "q_in_ramp", "idd_avg", "idd_rms", "idd_peak", "iout_avg",
                                              "iout_rms", "iout_peak")} | {"e_supply": [[e]]}
    cr = CellResult("sg13g2_inv_1", {"vdd": 1.2}, {}, {}, ["A"], ["Y"], {"Y": "!A"}, {})
    cr.transitions = {tr_r.key: TransitionResult(tr_r, [0.1], [0.01], vals(cv2_energy_rise)),
                      tr_f.key: TransitionResult(tr_f, [0.1], [0.01], vals(e_fall))}
    cr.leakage = [LeakageState({"A": 0}, 40e-12, {"Y": 1.2})]
    return cr


def test_flatten_applies_the_paper_rule_and_the_planted_fault_moves_it():
    cr = _toy_result()
    ok = {k.quantity: v for k, v in flatten(cr).items() if k.quantity.endswith("_power") and "leak" not in k.quantity}
    cv2 = 0.01e-12 * 1.2 ** 2
    assert ok["rise_power"] == pytest.approx(20e-15 - cv2) and ok["fall_power"] == pytest.approx(2e-15)
    bad = {k.quantity: v for k, v in flatten(cr, cv2_edge="fall").items() if k.quantity in ("rise_power", "fall_power")}
    assert bad["rise_power"] == pytest.approx(20e-15) and bad["fall_power"] == pytest.approx(2e-15 - cv2)
    base = load_baseline(ROOT / "bench" / "baseline.toml")
    deltas = compare(flatten(cr), flatten(cr, cv2_edge="fall"), base.tolerances)
    assert {d.key.quantity for d in deltas if d.flagged} == {"rise_power", "fall_power"}


def test_baseline_and_change_sets_load(kit):
    base = load_baseline(ROOT / "bench" / "baseline.toml")
    base.verify_kit(kit)
    assert base.config.corner.mos == "mos_tt" and len(base.config.cells) == 9
    names = set()
    for p in sorted((ROOT / "bench" / "changes").glob("*.toml")):
        ch = load_change(p)
        names.add(ch.name)
        assert ch.expect in ("quiet", "flags", "any")
    assert {"corner_ff", "corner_ss", "reltol_1e-4", "method_gear", "timestep_fine", "model_card",
            "fault_buf8_long_output_stage", "fault_cv2_on_fall"} <= names


def test_changed_kit_stops_the_bench(kit, tmp_path):
    from peakcurrent.errors import KitError

    text = (ROOT / "bench" / "baseline.toml").read_text().replace('"cornerMOSlv.lib" = "', '"cornerMOSlv.lib" = "0')
    p = tmp_path / "b.toml"
    p.write_text(text)
    with pytest.raises(KitError, match="cornerMOSlv.lib differs from the pinned baseline"):
        load_baseline(p).verify_kit(kit)


def test_netlist_variant_doubles_the_output_stage_only(kit, tmp_path):
    path = netlist_variant(kit, "sg13g2_buf_8", "output_stage", 2.0, tmp_path)
    sub = parse_subckts(path.read_text())["sg13g2_buf_8"]
    lengths = {d.name: d.l for d in sub.devices}
    assert lengths["XN1"] == pytest.approx(260e-9) and lengths["XP1"] == pytest.approx(260e-9)
    assert lengths["XN0"] == pytest.approx(130e-9) and lengths["XP0"] == pytest.approx(130e-9)


def test_model_card_variant_changes_one_parameter(kit, tmp_path):
    path = model_card_variant(kit, "mos_tt", "sg13g2_lv_nmos_vfbo", 1.03, tmp_path)
    new = path.read_text().splitlines()
    old = kit.mos_lib.read_text().splitlines()
    diff = [(a, b) for a, b in zip(old, new) if a != b and ".include" not in a.lower()]
    assert len(diff) == 1 and "1.03" in diff[0][1]
    assert all(str(kit.models_dir) in b for a, b in zip(old, new) if ".include" in a.lower())
    with pytest.raises(ConfigError, match="found 0 times"):
        model_card_variant(kit, "mos_tt", "no_such_param", 1.1, tmp_path)


def test_included_variant_changes_only_the_file_the_corner_library_includes(kit, tmp_path):
    """The updated kit's corner library is the kit's word for word; what it includes differs (nmos
    factuo x 0.9 only), every other model file is the kit's; the run's input key moves with it."""
    from peakcurrent.spice.inputs import run_key

    lib = included_variant(kit, {"param": "factuo", "factor": 0.9, "subckts": ["sg13_lv_nmos"]}, tmp_path)
    assert lib.name == kit.mos_lib.name and lib.read_bytes() == kit.mos_lib.read_bytes()
    mod = lib.parent / "sg13g2_moslv_mod.lib"
    assert not mod.is_symlink()
    old, new = kit.models_dir.joinpath(mod.name).read_text().splitlines(), mod.read_text().splitlines()
    diff = [(a, b) for a, b in zip(old, new) if a != b and ".include" not in a.lower()]
    assert diff and all("factuo" in a and "0.9" in b for a, b in diff)
    others = [f for f in lib.parent.iterdir() if f.name != mod.name]
    assert others and all(f.is_symlink() for f in others if f.name != lib.name)
    assert run_key(kit, [lib]) != run_key(kit, [kit.mos_lib])


def test_screen_runs_in_ngspice_what_the_solver_cannot_see():
    from peakcurrent.bench.screen import screened_kind

    kinds = {load_change(p).name: screened_kind(load_change(p)) for p in (ROOT / "bench" / "changes").glob("*.toml")}
    assert {n for n, k in kinds.items() if k == "model"} == {"corner_ff", "corner_ss", "corner_sf", "corner_fs",
                                                            "model_card", "model_card_include"}
    assert {n for n, k in kinds.items() if k == "one_cell"} == {"fault_buf8_long_output_stage", "fault_cv2_on_fall",
                                                               "fault_nand2_one_long_transistor"}
    # an ngspice option: the solver has none, so it is never left to a sample
    assert kinds["reltol_1e-2"] == kinds["method_gear"] == kinds["timestep_fine"] == "numerical"


def test_one_pool_simulates_each_cell_once_and_says_which_configuration_paid(kit, header, tmp_path, monkeypatch):
    """Configurations that share a cell's hash (an analysis change, the cells a netlist
    variant leaves alone) share its simulation; the cache then answers a second run."""
    import peakcurrent.bench.run as run
    from peakcurrent.characterize.run import PlanWork
    from peakcurrent.errors import SimulationError

    base = load_baseline(ROOT / "bench" / "baseline.toml")
    base.raw = {**base.raw, "cells": {"list": ["sg13g2_inv_1", "sg13g2_buf_8"]}, "grid": {"pick_slews": [0],
                                                                                         "pick_loads": [0]}}
    from peakcurrent.config import from_raw

    base.config = from_raw(base.raw, "baseline")
    calls = []
    fail = ""

    def fake(kit_, header_, plans, outdirs, jobs=None, progress=True, work=None, failed=None):
        calls.append([(p.ctx.cell, Path(p.ctx.cell_spice).name) for p in plans])
        work[:] = [PlanWork(decks=2, points=3, cpu_s=1.5) for _ in plans]
        out = []
        for i, (p, d) in enumerate(zip(plans, outdirs)):
            if fail and fail in p.ctx.cell_spice and failed is not None:
                failed[i] = SimulationError(f"ngspice aborted the transient of {p.ctx.cell}")
                out.append(None)
                continue
            cr = _toy_result()
            cr.cell, cr.kit = p.ctx.cell, {"cell_spice": p.ctx.cell_spice}
            cr.save(Path(d) / f"{p.ctx.cell}.json")
            out.append(cr)
        return out

    monkeypatch.setattr(run, "characterize_all", fake)
    changes = [load_change(ROOT / "bench" / "changes" / f"{n}.toml")
               for n in ("fault_cv2_on_fall", "fault_buf8_long_output_stage", "reltol_1e-4")]
    confs = [run.Configuration("baseline", base.config)] + [run.configuration(kit, base, c, tmp_path) for c in changes]
    res, work = run.simulate(kit, header, confs, tmp_path, 2, progress=False)
    assert len(calls) == 1  # one pool
    assert sorted(calls[0]) == sorted([("sg13g2_inv_1", "sg13g2_stdcell.spice"), ("sg13g2_buf_8", "sg13g2_stdcell.spice"),
                                       ("sg13g2_buf_8", "sg13g2_buf_8_L2x_XN1_XP1.spice"),
                                       ("sg13g2_inv_1", "sg13g2_stdcell.spice"), ("sg13g2_buf_8", "sg13g2_stdcell.spice")])
    assert [w.simulated for w in work] == [["sg13g2_inv_1", "sg13g2_buf_8"], [], ["sg13g2_buf_8"],
                                           ["sg13g2_inv_1", "sg13g2_buf_8"]]
    assert work[0].decks == 4 and work[2].cpu_s == pytest.approx(1.5) and work[1].cpu_s == 0.0
    assert res[1]["sg13g2_buf_8"] is res[0]["sg13g2_buf_8"] and set(res[2]) == {"sg13g2_inv_1", "sg13g2_buf_8"}
    res2, work2 = run.simulate(kit, header, confs, tmp_path, 2, progress=False)
    assert len(calls) == 1 and all(not w.simulated for w in work2)  # the cache answers
    # a configuration whose simulation fails is an outcome of its own; the others run on
    fail = "L3x"
    changes[1].netlist = dict(changes[1].netlist, length_factor=3.0)
    confs[2] = run.configuration(kit, base, changes[1], tmp_path)
    res3, work3 = run.simulate(kit, header, confs, tmp_path, 2, progress=False, keep_going=True)
    assert "ngspice aborted the transient of sg13g2_buf_8" in work3[2].error and "sg13g2_buf_8" not in res3[2]
    assert not work3[0].error and set(res3[0]) == {"sg13g2_inv_1", "sg13g2_buf_8"}


def test_screen_counts_a_miss_and_confirms_like_for_like(kit, header, tmp_path, monkeypatch):
    """The screen's bookkeeping with stand-ins for ngspice and the solver: an ngspice
    option runs in full and is never screened, a corner is screened and confirmed against
    the baseline at the same points, and an arc ngspice flags that the solver did not is
    reported as a miss (here: the solver sees the buf_8 fault on one of its two arcs)."""
    import peakcurrent.bench.screen as screen
    from peakcurrent.bench.quantities import flatten
    from peakcurrent.bench.run import Work

    base = load_baseline(ROOT / "bench" / "baseline.toml")
    changes = [load_change(ROOT / "bench" / "changes" / f"{n}.toml")
               for n in ("corner_ff", "fault_buf8_long_output_stage", "reltol_1e-4")]

    def toy(cell, scale=1.0, arcs=("rise", "fall")):
        cr = _toy_result()
        cr.cell = cell
        for r in cr.transitions.values():
            if r.transition.output_edge in arcs:
                r.values = {q: [[v[0][0] * scale]] for q, v in r.values.items()}
        return cr

    def results(name, engine):
        if name == "corner_ff":
            return {c: toy(c, 1.3) for c in ("sg13g2_inv_1", "sg13g2_buf_8")}
        if name == "fault_buf8_long_output_stage":  # ngspice moves both buf_8 arcs, the solver one
            return {"sg13g2_inv_1": toy("sg13g2_inv_1"),
                    "sg13g2_buf_8": toy("sg13g2_buf_8", 1.5, ("rise", "fall") if engine == "ngspice" else ("rise",))}
        return {c: toy(c) for c in ("sg13g2_inv_1", "sg13g2_buf_8")}

    ran = {"ngspice": [], "confirm": []}

    def fake_simulate(kit_, header_, configs, build, jobs, progress=True):
        ran["ngspice"] += [c.name for c in configs]
        return [results(c.name, "ngspice") for c in configs], [Work(simulated=["x"]) for _ in configs]

    def fake_solver(kit_, header_, cfg, build, jobs, spice_for=None, progress=True, engine="ngspice"):
        assert engine == "solver"
        name = "corner_ff" if cfg.corner.name == "ff" else "fault_buf8_long_output_stage" if spice_for else "-"
        return results(name, "solver"), []

    def fake_confirm(kit_, header_, asks, build, jobs):
        out = []
        for conf, cv2, picks in asks:
            ran["confirm"].append(conf.name)
            flat = {}
            for cr in results(conf.name, "ngspice").values():
                flat.update(flatten(cr, cv2, header.units.capacitance_f, header.units.time_s))
            out.append({k: v for k, v in flat.items() if (k.cell, k.arc) in picks})
        return out

    monkeypatch.setattr(screen, "simulate", fake_simulate)
    monkeypatch.setattr(screen, "run_config", fake_solver)
    monkeypatch.setattr(screen, "confirm", fake_confirm)
    monkeypatch.setattr(screen, "presweep", lambda *a, **k: None)
    _, outcomes, screens, _ = screen.run_screened(kit, header, base, changes, tmp_path, 2, progress=False)
    assert ran["ngspice"] == ["baseline", "fault_buf8_long_output_stage", "reltol_1e-4"]
    assert ran["confirm"] == ["corner_ff", "baseline"]  # the corner, and the baseline at the same points
    assert "reltol_1e-4" not in screens and not outcomes[2].flags
    ff = screens["corner_ff"]
    assert ff.flagged == 4 and ff.confirmed == 4 and not ff.misses
    fault = screens["fault_buf8_long_output_stage"]
    assert fault.exact and fault.flagged == 1 and fault.misses == ["sg13g2_buf_8 | A rise -> Y fall (combinational)"]


def test_a_failing_plan_is_recorded_and_the_pool_runs_on(kit, header, tmp_path, monkeypatch):
    """characterize_all with ``failed``: a plan whose decks fail (a stand-in ngspice that
    fails every deck) is recorded with its error and returns None; without it, the first
    failure stops the run with that error."""
    import os

    from peakcurrent.characterize.config import SimOptions
    from peakcurrent.characterize.grid import Refinement
    from peakcurrent.characterize.run import characterize_all, plan_cell
    from peakcurrent.errors import SimulationError
    from peakcurrent.kit.corners import get_corner

    monkeypatch.setenv("PATH", f"{ROOT / 'tests' / 'cases' / 'fake_ngspice' / 'failing'}{os.pathsep}{os.environ['PATH']}")
    one = Refinement(pick_slews=(0,), pick_loads=(0,))
    plans = [plan_cell(kit, header, "sg13g2_inv_1", get_corner("tt"), SimOptions(input_waveform="ideal", reltol=r),
                       tmp_path / f"w{r}", refine=one) for r in (1e-3, 1e-4)]
    failed = {}
    out = characterize_all(kit, header, plans, [tmp_path / "a", tmp_path / "b"], jobs=2, progress=False, failed=failed)
    assert out == [None, None] and set(failed) == {0, 1}
    assert all(isinstance(e, SimulationError) and "sg13g2_inv_1" in str(e) for e in failed.values())
    with pytest.raises(SimulationError):
        characterize_all(kit, header, plans, [tmp_path / "a", tmp_path / "b"], jobs=2, progress=False)
