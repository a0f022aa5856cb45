"""Playback of written Liberty in ngspice, and the planted faults of the CI paragraph:
rise/fall swapped on an arc, a unit off by 1000, a wrong timing sense, one
transistor's length doubled, a default arc holding the minimum over its states,
rise_power and fall_power exchanged in every internal_power group, one group's
internal power doubled, one input pin's capacitance doubled, and every receiver
capacitance doubled, halved or its two segments exchanged -- each caught by a value
outside tolerance on the named arc or pin and quantity, never by a simulator error or
a parse failure."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from peakcurrent.bench.baseline import load_change
from peakcurrent.bench.quantities import flatten
from peakcurrent.bench.run import run_change
from peakcurrent.kit.corners import get_corner
from peakcurrent.liberty.check import check_library
from peakcurrent.tools.sta import read_liberty_clean
from peakcurrent.verify import faults
from peakcurrent.verify.liberty_model import read_liberty_model
from peakcurrent.verify.playback import check_logic, check_tables
from peakcurrent.verify.liberty_receiver import TABLES
from peakcurrent.verify.power_playback import QUANTITIES, check_power
from peakcurrent.verify.receiver_playback import TOLERANCE, check_receivers

from .conftest import BENCH_BUILD, jobs, sample_baseline, stage

pytestmark = pytest.mark.ngspice
ROOT = Path(__file__).resolve().parents[1]
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]
SAMPLE_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]


@pytest.fixture(scope="module")
def tols():
    return sample_baseline().tolerances


def _tables(kit, header, lib, tols, build_dir, cells=CELLS):
    return check_tables(kit, header, read_liberty_model(lib), get_corner("tt"), tols, build_dir / "playback", cells)


def _power(kit, header, lib, tols, build_dir, cells):
    return check_power(kit, header, lib, get_corner("tt"), tols, build_dir / "power_playback", cells)


def test_written_library_plays_back_clean(kit, header, sample_library, tols, build_dir):
    with stage("Liberty playback (tables and logic)"):
        found = _tables(kit, header, sample_library["merged"], tols, build_dir,
                        ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_ebufn_2"])
        found += check_logic(kit, header, read_liberty_model(sample_library["merged"]), get_corner("tt"),
                             build_dir / "playback")
    with stage("Liberty playback (internal power, leakage, pin capacitance)"):
        power = _power(kit, header, sample_library["merged"], tols, build_dir, SAMPLE_CELLS)
    found += power.findings
    assert found == [], "\n".join(f.line() for f in found)
    # every kind of entry was compared: output and input internal power, leakage, capacitance
    assert set(power.worst) == set(QUANTITIES) and power.checked > 300
    for family, (excess, where) in sorted(power.worst.items()):
        print(f"power playback worst {family}: {excess:.4f} x tolerance at {where}")


def _planted(sample_library, build_dir, name, fault, *args):
    dst = faults.plant(sample_library["merged"], build_dir / "faults" / f"{name}.lib", fault, *args)
    assert check_library(dst) == []  # still well-formed Liberty ...
    read_liberty_clean(dst, build_dir / "faults" / "sta")  # ... that OpenSTA reads with no warning
    return dst


def test_fault_rise_fall_swapped_is_caught_on_that_arc(kit, header, sample_library, tols, build_dir):
    lib = _planted(sample_library, build_dir, "swap", faults.swap_rise_fall, "sg13g2_inv_1", "A")
    found = _tables(kit, header, lib, tols, build_dir, ["sg13g2_inv_1"])
    assert found, "swapped tables not caught"
    assert {f.cell for f in found} == {"sg13g2_inv_1"}
    assert {f.quantity for f in found} & {"cell_rise", "cell_fall"}
    assert all(f.arc.startswith("A->Y combinational") and f.excess > 1 for f in found)


def test_fault_unit_off_by_1000_is_caught_by_value(kit, header, sample_library, tols, build_dir):
    lib = _planted(sample_library, build_dir, "unit", faults.unit_off_by_1000, "capacitive_load_unit")
    found = _tables(kit, header, lib, tols, build_dir, ["sg13g2_inv_1"])
    assert found and all(f.quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") for f in found)
    assert max(f.excess for f in found) > 10
    assert any("A->Y" in f.arc for f in found)


def test_fault_wrong_timing_sense_is_caught_by_logic_playback(kit, header, sample_library, build_dir):
    lib = _planted(sample_library, build_dir, "sense", faults.flip_sense, "sg13g2_nand2_1", "A")
    found = check_logic(kit, header, read_liberty_model(lib), get_corner("tt"), build_dir / "playback",
                        ["sg13g2_nand2_1"])
    assert [(f.cell, f.arc, f.quantity, f.liberty, f.measured) for f in found] == [
        ("sg13g2_nand2_1", "A->Y combinational", "timing_sense", "positive_unate", "negative_unate")]


def test_fault_one_transistor_length_doubled_is_caught_against_baseline(kit, header, sample):
    base_flat = {}
    for cr in sample.values():
        base_flat.update(flatten(cr, "rise", header.units.capacitance_f, header.units.time_s))
    change = load_change(ROOT / "bench" / "changes" / "fault_nand2_one_long_transistor.toml")
    with stage("bench change set fault_nand2_one_long_transistor"):
        o = run_change(kit, header, sample_baseline(), base_flat, change, BENCH_BUILD, jobs(), progress=False)
    assert set(o.simulated) <= {"sg13g2_nand2_1"}  # only the variant cell is re-simulated (or cached)
    flagged = {(d.key.cell, d.key.arc.split(" ")[0], d.key.quantity) for d in o.flags}
    assert ("sg13g2_nand2_1", "A", "cell_fall") in flagged
    assert {c for c, _, _ in flagged} == {"sg13g2_nand2_1"}


def test_current_statistics_play_back_and_a_planted_error_is_caught(kit, header, sample, tols, build_dir):
    import csv

    from peakcurrent.report.stress import write_stress_csvs
    from peakcurrent.verify.stress_playback import check_stress_csv

    out = build_dir / "stress"
    [path] = write_stress_csvs([sample["sg13g2_buf_8"]], out)
    with stage("current statistics playback"):
        assert check_stress_csv(kit, header, path, get_corner("tt"), tols, build_dir / "stressplay") == []
    # plant: one RMS output current 10 % high on one row
    rows = list(csv.DictReader(open(path)))
    victim = next(r for r in rows if r["input_edge"] == "rise" and float(r["load_pf"]) == max(float(x["load_pf"]) for x in rows))
    victim["iout_rms_A"] = f"{1.1 * float(victim['iout_rms_A']):.6e}"
    bad = out / "bad.csv"
    with open(bad, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    found = check_stress_csv(kit, header, bad, get_corner("tt"), tols, build_dir / "stressplay")
    assert [(f.cell, f.quantity) for f in found] == [("sg13g2_buf_8", "iout_rms")]
    assert f"load {victim['load_pf']}" in found[0].point and "A rise" in found[0].arc


def test_fault_power_edges_exchanged_is_caught_on_every_arc(kit, header, sample_library, tols, build_dir):
    lib = _planted(sample_library, build_dir, "power_edges", faults.exchange_power_edges)
    found = _power(kit, header, lib, tols, build_dir, ["sg13g2_inv_1", "sg13g2_nand2_1"]).findings
    assert {f.quantity for f in found} == {"rise_power", "fall_power"}
    caught = {(f.cell, f.arc, f.quantity) for f in found}
    for cell, arc in (("sg13g2_inv_1", "A->Y"), ("sg13g2_nand2_1", "A->Y"), ("sg13g2_nand2_1", "B->Y"),
                      ("sg13g2_nand2_1", "A (input) when !B"), ("sg13g2_nand2_1", "B (input) when !A")):
        assert {(cell, arc, "rise_power"), (cell, arc, "fall_power")} <= caught, (cell, arc)
    # inv_1 A->Y at the fastest slew and smallest load: rise +4.277 fJ, fall -1.238 fJ, read the other way round
    at = {f.quantity: f for f in found if (f.cell, f.arc) == ("sg13g2_inv_1", "A->Y")
          and f.point == "slew 0.0186 ns load 0.001 pF"}
    assert at["rise_power"].liberty.startswith("-1.238e-15") and at["rise_power"].measured.startswith("4.277e-15")


def test_fault_one_group_doubled_is_caught_on_that_group(kit, header, sample_library, tols, build_dir):
    def two_groups(text):  # an output's group and an input pin's own group
        text = faults.scale_internal_power(text, "sg13g2_nand2_1", "Y", "B")
        return faults.scale_internal_power(text, "sg13g2_nand2_1", "A", None, "!B")

    lib = _planted(sample_library, build_dir, "power_x2", two_groups)
    found = _power(kit, header, lib, tols, build_dir, ["sg13g2_nand2_1"]).findings
    assert {(f.cell, f.arc) for f in found} == {("sg13g2_nand2_1", "B->Y"), ("sg13g2_nand2_1", "A (input) when !B")}
    assert {f.quantity for f in found} == {"rise_power", "fall_power"}
    assert all(1 < f.excess < float("inf") for f in found)


def test_fault_default_arc_min_is_caught_by_timing_playback(kit, header, sample_library, tols, build_dir):
    lib = _planted(sample_library, build_dir, "default_min", faults.default_arc_min, "sg13g2_xor2_1", "A")
    found = _tables(kit, header, lib, tols, build_dir, ["sg13g2_xor2_1"])
    assert found and {f.arc for f in found} == {"A->X combinational"}  # the default arc, no other
    assert {f.quantity for f in found} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    # the file holds the smaller value: the playback's is the maximum over the when states
    assert all(float(f.liberty.split()[0]) < float(f.measured.split()[0]) for f in found)


def test_fault_pin_capacitance_doubled_is_caught_on_that_pin(kit, header, sample_library, tols, build_dir):
    lib = _planted(sample_library, build_dir, "pincap_x2", faults.scale_pin_capacitance, "sg13g2_nand2_1", "B")
    found = _power(kit, header, lib, tols, build_dir, ["sg13g2_nand2_1"]).findings
    assert {(f.cell, f.arc) for f in found} == {("sg13g2_nand2_1", "pin B")}
    assert {f.quantity for f in found} == {
        "capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range (min)",
        "rise_capacitance_range (max)", "fall_capacitance_range (min)", "fall_capacitance_range (max)"}
    assert all(f.excess > 100 for f in found)


SAMPLE_INPUTS = {("sg13g2_inv_1", "A"), ("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "B"), ("sg13g2_xor2_1", "A"),
                 ("sg13g2_xor2_1", "B"), ("sg13g2_ebufn_2", "A"), ("sg13g2_ebufn_2", "TE_B"), ("sg13g2_buf_8", "A")}


@pytest.fixture(scope="module")
def receivers(kit, header, sample_library, build_dir):
    """Every receiver capacitance of the sample played back once; the planted copies (the same
    indices and waveforms, other values) are judged against the same runs."""
    with stage("receiver capacitance playback (ngspice)"):
        return check_receivers(kit, header, sample_library["merged"], get_corner("tt"), build_dir / "receiver_playback",
                               jobs=jobs())


def _receivers_of(kit, header, lib, receivers, build_dir):
    return check_receivers(kit, header, lib, get_corner("tt"), build_dir / "receiver_playback",
                           measured=receivers.measured).findings


def test_receiver_capacitances_play_back_clean(receivers):
    assert receivers.findings == [], "\n".join(f.line() for f in receivers.findings)
    # every table of every input pin of the sample, at every slew of its index (3)
    assert {(c, p, t) for c, p, t, *_ in receivers.points} == {(c, p, t) for c, p in SAMPLE_INPUTS for t in TABLES}
    assert len(receivers.points) == len(SAMPLE_INPUTS) * len(TABLES) * 3
    for (cell, pin), e in sorted(receivers.errors().items()):
        print(f"receiver playback {cell} {pin}: worst {100 * abs(e).max():.3f} %, median {100 * np.median(abs(e)):.3f} %")


def _every_point(receivers) -> set[tuple[str, str, str, str]]:
    return {(c, f"pin {p}", t, pt) for c, p, t, pt, *_ in receivers.points}


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_fault_receiver_capacitance_scaled_is_caught_on_every_pin_and_table(kit, header, sample_library, receivers,
                                                                           build_dir, factor):
    lib = _planted(sample_library, build_dir, f"receiver_x{factor:g}", faults.scale_receiver_capacitance, factor)
    found = _receivers_of(kit, header, lib, receivers, build_dir)
    assert {(f.cell, f.arc, f.quantity, f.point) for f in found} == _every_point(receivers)
    # by value: |factor - 1| over the tolerance, give or take the written values' own error
    assert all(0.9 * abs(factor - 1) / TOLERANCE.rel < f.excess < 1.1 * abs(factor - 1) / TOLERANCE.rel
               for f in found)


def test_fault_receiver_segments_exchanged_is_caught_where_they_differ(kit, header, sample_library, receivers,
                                                                      build_dir):
    lib = _planted(sample_library, build_dir, "receiver_exchanged", faults.exchange_receiver_segments)
    found = {(f.cell, f.arc, f.quantity, f.point) for f in _receivers_of(kit, header, lib, receivers, build_dir)}
    played = {(c, p, t, pt): ref for c, p, t, pt, _, ref in receivers.points}
    apart, close = set(), set()
    for (c, p, t, pt), c1 in played.items():
        if t.startswith("receiver_capacitance1_"):
            c2 = played[(c, p, t.replace("1_", "2_"), pt)]
            pair = {(c, f"pin {p}", t, pt), (c, f"pin {p}", t.replace("1_", "2_"), pt)}
            (apart if abs(c2 - c1) > 2 * TOLERANCE.rel * min(c1, c2) else close).update(pair)
    # wherever the two segments differ by more than twice the tolerance, both tables are caught ...
    assert apart <= found, sorted(apart - found)
    assert found <= apart | close
    # ... which is every pin of the sample, at its slowest slew at least (the second segment carries the Miller
    # charge of the output switching while the input is past its threshold)
    assert {(c, a) for c, a, _, _ in found} == {(c, f"pin {p}") for c, p in SAMPLE_INPUTS}
    print(f"c1/c2 exchanged: {len(found)} of {len(played)} points caught; {len(apart)} differ by more than "
          f"{2 * TOLERANCE.rel:.1%}, {len(close)} by less ({len(close & found)} of those caught)")
