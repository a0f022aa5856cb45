"""The regression bench in CI: the pinned baseline regenerated for the sample, a
numerical change set that must stay quiet, and the two planted faults, each caught
by value on the named arc and quantity."""
from __future__ import annotations

from pathlib import Path

import pytest

from peakcurrent.bench.baseline import load_change
from peakcurrent.bench.quantities import flatten
from peakcurrent.bench.report import write_report
from peakcurrent.bench.run import run_change
from peakcurrent.unmet import check_figure

from .conftest import BASELINE, BENCH_BUILD, jobs, sample_baseline, stage

pytestmark = pytest.mark.ngspice
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def base_flat(sample, header):
    flat = {}
    for cr in sample.values():
        flat.update(flatten(cr, "rise", header.units.capacitance_f, header.units.time_s))
    return flat


def _run(kit, header, base_flat, name):
    change = load_change(ROOT / "bench" / "changes" / f"{name}.toml")
    with stage(f"bench change set {name}"):
        return run_change(kit, header, sample_baseline(), base_flat, change, BENCH_BUILD, jobs(), progress=False)


def test_buf8_long_output_stage_moves_peak_current_and_delay(kit, header, base_flat):
    o = _run(kit, header, base_flat, "fault_buf8_long_output_stage")
    assert set(o.simulated) <= {"sg13g2_buf_8"}  # only the variant cell is re-simulated (or cached)
    flagged = {(d.key.cell, d.key.quantity) for d in o.flags}
    assert ("sg13g2_buf_8", "idd_peak") in flagged and ("sg13g2_buf_8", "iout_peak") in flagged
    assert ("sg13g2_buf_8", "cell_rise") in flagged and ("sg13g2_buf_8", "cell_fall") in flagged
    assert {c for c, _ in flagged} == {"sg13g2_buf_8"}  # nothing else moved
    # by value: the delay grows, the peak current falls
    d = max((x for x in o.flags if x.key.quantity == "cell_fall"), key=lambda x: x.excess)
    p = max((x for x in o.flags if x.key.quantity == "iout_peak"), key=lambda x: x.excess)
    assert d.new > d.base and p.new < p.base


def test_cv2_on_fall_is_flagged_on_internal_power(kit, header, base_flat):
    o = _run(kit, header, base_flat, "fault_cv2_on_fall")
    assert o.simulated == []  # an analysis fault: the same simulations
    assert {d.key.quantity for d in o.flags} == {"rise_power", "fall_power"}
    assert all("combinational" in d.key.arc or "three_state_enable" in d.key.arc for d in o.flags)


def test_reltol_tightened_moves_nothing(kit, header, base_flat, build_dir):
    o = _run(kit, header, base_flat, "reltol_1e-4")
    worst = max(o.deltas, key=lambda d: d.excess)
    check_figure("bench-quiet-reltol", worst.excess, 1.0,
                 f"bench change set reltol_1e-4 (must move nothing), largest move over its tolerance: "
                 f"{worst.flag_line()}")
    assert o.flags == [], o.flags[0].flag_line()
    report = write_report([o], build_dir / "bench_report", "CI bench", "sample", png=True)
    assert "reltol_1e-4" in report.read_text() and "No move beyond tolerance." in report.read_text()


def test_one_pool_gives_the_numbers_of_a_cell_characterised_alone(kit, header, base_flat, tmp_path):
    """The bench runs every configuration's decks in one pool; a cell's numbers there are
    the ones it gets characterised on its own (the same decks: bytes, not a tolerance)."""
    import json

    from peakcurrent.bench.run import _cell_hash, configuration
    from peakcurrent.characterize.run import characterize, plan_cell

    o = _run(kit, header, base_flat, "reltol_1e-4")  # the sample's five cells in one pool (or the cache)
    conf = configuration(kit, sample_baseline(), o.change, BENCH_BUILD)
    cell = "sg13g2_inv_1"
    pooled = BENCH_BUILD / "cache" / _cell_hash(conf.cfg, cell, kit.cell_spice, kit) / f"{cell}.json"
    plan = plan_cell(kit, header, cell, conf.cfg.corner, conf.cfg.sim, tmp_path / "work", refine=conf.cfg.refine)
    with stage("bench: inv_1 characterised alone"):
        characterize(kit, header, [plan], tmp_path / "alone", jobs=jobs(), progress=False)
    a, b = json.loads(pooled.read_text()), json.loads((tmp_path / "alone" / f"{cell}.json").read_text())
    assert a["transitions"] and a == b



# ---------------------------------------------------------------- a model-card update below the corner library

CASE = ROOT / "tests" / "fixtures" / "cases" / "c-model-card-include"
INV = "sg13g2_inv_1"
# The bench's values agree with the case's independent transistor-level runs
# (expected.json) within 0.4 %, its moves within 0.35 percentage points (the bench captures
# its driver edge again with the change set's models, theirs is held): each value is
# asserted within VALUE_RTOL of theirs, each move within MOVE_PP percentage points (A rise ->
# Y fall: delay +5.4 .. +5.9 %, I(out) peak -5.2 .. -6.0 %, 2.3 and 8 times the bench's own
# tolerances; A fall -> Y rise under 0.4 %).
VALUE_RTOL, MOVE_PP = 0.01, 0.5


@pytest.fixture(scope="module")
def updated_kit(kit, tmp_path_factory):
    """The case's input, made by its make_kit.py: a copy of the kit (links) whose
    sg13g2_moslv_mod.lib, which the unchanged cornerMOSlv.lib includes, has every nmos
    factuo lowered to 0.9."""
    import os
    import subprocess
    import sys

    out = tmp_path_factory.mktemp("updated_kit")
    subprocess.run([sys.executable, str(CASE / "make_kit.py"), str(out)], check=True, capture_output=True,
                   env={**os.environ, "PDK_ROOT": str(kit.pdk_root)})
    return out


def _case_inputs(tmp: Path, kit, mos_lib: Path) -> tuple[Path, Path, Path]:
    """The case's overlay (inv_1 on the picked grid), its change set naming ``mos_lib``
    (expect flags), and a bench folder that already holds the installed kit's inv_1
    results (the CI sample's, from the bench's cache)."""
    import shutil

    from peakcurrent.bench.run import _cell_hash
    from peakcurrent.config import from_raw, load_toml, overlay

    ov, ch = tmp / "overlay.toml", tmp / "change.toml"
    ov.write_text(f'[cells]\nlist = ["{INV}"]\n[grid]\npick_slews = [0, 3, 6]\npick_loads = [0, 3, 6]\n')
    ch.write_text(f'name = "model_card_include"\nexpect = "flags"\n[overlay.corner]\nmos_lib = "{mos_lib}"\n')
    base = sample_baseline()
    cfg = from_raw(overlay(base.raw, load_toml(ov)), "baseline")
    held = BENCH_BUILD / "cache" / _cell_hash(cfg, INV, kit.cell_spice, kit)
    assert (held / f"{INV}.json").is_file(), "the CI sample's inv_1 results are in the bench's cache"
    shutil.copytree(held, tmp / "bench" / "cache" / held.name)
    return ov, ch, tmp / "bench"


def _bench(capsys, *args) -> tuple[int, str]:
    from peakcurrent.cli import main

    rc = main(["bench", *map(str, args), "--no-limits", "--build", str(ROOT / "build"), "--jobs", str(min(3, jobs()))])
    return rc, capsys.readouterr().out


def _outcome(kit, baseline: Path, ov: Path, ch: Path, out: Path):
    """The same bench run again through the API (everything cached now): the baseline's
    and the change set's ``Work`` and its deltas."""
    from peakcurrent.bench.baseline import load_baseline
    from peakcurrent.bench.run import run_bench
    from peakcurrent.config import from_raw, load_toml, overlay
    from peakcurrent.kit.header import read_header

    base = load_baseline(baseline)
    base.raw = overlay(base.raw, load_toml(ov))
    base.config = from_raw(base.raw, "baseline")
    header = read_header(kit.liberty("typ"), kit.lef, ROOT / "build" / "cache")
    _, (o,), work = run_bench(kit, header, base, [load_change(ch)], out, jobs(), progress=False)
    assert work.simulated == [] and o.simulated == []
    return o


def _check_case_points(o, base: str, new: str) -> None:
    """At every point of the case: A rise -> Y fall flagged on delay and I(out) peak, both
    values (baseline ``base``, change set ``new``: "installed" or "updated") those of the
    independent runs; A fall -> Y rise not flagged and within MOVE_PP of their move."""
    import json

    by = {(d.key.arc.split(" (")[0], d.key.quantity, d.key.point): d for d in o.deltas if d.key.cell == INV}
    for p in json.loads((CASE / "expected.json").read_text())["points"]:
        point = f"slew {p['input_net_transition_ns']:g} load {p['total_output_net_capacitance_pf']:g}"
        rising_out = p["arc"].endswith("rise")
        for q, exp, scale in ((f"cell_{'rise' if rising_out else 'fall'}", p["delay_ps"], 1e12),
                              ("iout_peak", p["iout_peak_uA"], 1e6)):
            d = by[(p["arc"], q, point)]
            what = f"{p['arc']} {q} at {point}: {d.flag_line()}"
            assert abs(d.base) * scale == pytest.approx(exp[base], rel=VALUE_RTOL), what
            assert abs(d.new) * scale == pytest.approx(exp[new], rel=VALUE_RTOL), what
            assert 100 * d.rel == pytest.approx(100 * (exp[new] / exp[base] - 1), abs=MOVE_PP), what
            assert d.flagged is not rising_out, what


def test_model_card_update_below_the_corner_library_is_simulated_and_flagged(kit, sample, updated_kit, tmp_path,
                                                                             capsys):
    """The case: a change set naming the updated copy's cornerMOSlv.lib (itself unchanged;
    the file it includes is the update) is simulated, not taken from the installed kit's
    results, and moves inv_1 as the independent runs do; the bench exits 1, as expected."""
    import json
    import re

    lib = updated_kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    ov, ch, out = _case_inputs(tmp_path, kit, lib)
    with stage("bench: model-card update below the corner library (inv_1)"):
        rc, text = _bench(capsys, "--overlay", ov, "--changes", ch, "--out", out)
    assert rc == 1 and re.search(r"model_card_include +\d+ flagged +expected flags +ok", text), text
    run = json.loads((out / "run_time.json").read_text())
    assert run["baseline"]["simulated"] == []  # the installed kit's results, which the folder holds
    assert run["changes"]["model_card_include"]["work"]["simulated"] == [INV]
    assert run["changes"]["model_card_include"]["as_expected"]
    o = _outcome(kit, BASELINE, ov, ch, out)
    _check_case_points(o, "installed", "updated")
    delays = [d for d in o.deltas if d.key.arc.startswith("A rise -> Y fall") and d.key.quantity == "cell_fall"]
    assert len(delays) == 9 and all(d.flagged and d.new > d.base for d in delays)  # it grows at every grid point


def test_the_updated_kit_as_the_kit_never_takes_the_installed_kits_results(kit, sample, updated_kit, tmp_path, capsys,
                                                                           monkeypatch):
    """The copy as the kit itself (PDK_ROOT pointing at it), the baseline re-pinned as the
    bench asks, in a bench folder holding the installed kit's results: its baseline is
    simulated and reads the updated values; a change set naming the installed kit's
    corner library gets the installed kit's results (the same files, by content) and is
    flagged the other way."""
    import json
    import re

    from peakcurrent.bench.baseline import load_baseline
    from peakcurrent.errors import KitError
    from peakcurrent.kit.paths import find_kit

    copy = find_kit(updated_kit)
    with pytest.raises(KitError, match="models/sg13g2_moslv_mod.lib differs from the pinned baseline"):
        load_baseline(BASELINE).verify_kit(copy)
    monkeypatch.setenv("PDK_ROOT", str(updated_kit))
    rc, pins = _bench(capsys, "--pin", "--pdk-root", updated_kit)
    text = BASELINE.read_text()
    start = text.index("[kit.sha256_16]")
    repinned = tmp_path / "baseline.toml"
    repinned.write_text(text[:start] + pins.strip() + text[text.index("\n\n", start):])
    ov, ch, out = _case_inputs(tmp_path, kit, kit.mos_lib)
    with stage("bench: the updated kit as the kit (inv_1)"):
        rc, text = _bench(capsys, "--baseline", repinned, "--pdk-root", updated_kit, "--overlay", ov, "--changes", ch,
                          "--out", out)
    assert rc == 1 and re.search(r"model_card_include +\d+ flagged +expected flags +ok", text), text
    run = json.loads((out / "run_time.json").read_text())
    assert run["baseline"]["simulated"] == [INV]  # not the installed kit's results the folder holds
    assert run["changes"]["model_card_include"]["work"]["simulated"] == []
    _check_case_points(_outcome(copy, repinned, ov, ch, out), "updated", "installed")
