"""The case tests/fixtures/cases/c-receiver-cap: the written receiver capacitances against
values from independent transistor-level runs (expected.json).

Its input is the library the suite writes (the CI sample at tt, ``sample_library``).  At
each of the case's points the pin's ``receiver_capacitance<1|2>_<rise|fall>`` is read in
the library's own capacitive_load_unit at the case's input slew, interpolated as a Liberty
reader does (linear between index points, the end interval's line beyond them; the case's
slews 0.0186, 0.3294 and 2.5074 ns are on the sample's index), and must lie within the
case's 15 % of ``capacitance_fF``; the same library with every receiver capacitance doubled,
and halved, must miss every point.  The case measured nand2_1 A with B = 1: the only state in
which A moves Y, so the library's median over A's output-moving edges is over that state
too.  The library's medians are over the sample's three loads, the case's over six: the
sample agrees within 11.0 % (inv_1 A receiver_capacitance2_rise at 0.3294 ns, where the
Miller charge grows with the load), the library ``make`` writes within 6.7 %.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from peakcurrent.verify import faults
from peakcurrent.verify.liberty_receiver import ReceiverTable, read_liberty_receivers

pytestmark = pytest.mark.ngspice

CASE = Path(__file__).resolve().parent / "fixtures" / "cases" / "c-receiver-cap"
TOLERANCE = 0.15  # the case's: "within 15 % of capacitance_fF"


def misses(lib: Path) -> tuple[list[str], float]:
    """The case's points the library misses, one line each; the largest relative error."""
    rm = read_liberty_receivers(lib)
    out, worst = [], 0.0
    for p in json.loads((CASE / "expected.json").read_text())["points"]:
        got = rm.cells[p["cell"]][p["pin"]].tables[p["table"]].at(p["input_net_transition_ns"] * 1e-9) / 1e-15
        want = p["capacitance_fF"]
        worst = max(worst, abs(got / want - 1))
        if abs(got - want) > TOLERANCE * want:
            out.append(f"{p['cell']} pin {p['pin']} {p['table']} at {p['input_net_transition_ns']} ns: "
                       f"library {got:.5g} fF, expected {want:.5g} fF ({100 * (got / want - 1):+.1f} %)")
    return out, worst


def test_a_receiver_table_is_read_as_a_reader_reads_it():
    import numpy as np

    t = ReceiverTable(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 30.0]))
    assert t.at(2.0) == 20.0 and t.at(3.0) == 25.0  # on the index: the value; between: linear
    assert t.at(0.5) == 5.0 and t.at(5.0) == 35.0  # beyond the ends: the end interval's line


def test_case_receiver_cap_on_the_written_library(sample_library, build_dir):
    missed, worst = misses(sample_library["merged"])
    assert missed == [], missed
    print(f"c-receiver-cap: 24 points within {100 * worst:.1f} % (case tolerance {TOLERANCE:.0%})")
    n = len(json.loads((CASE / "expected.json").read_text())["points"])
    for factor in (2.0, 0.5):
        bad = faults.plant(sample_library["merged"], build_dir / "receiver_case" / f"x{factor:g}.lib",
                           faults.scale_receiver_capacitance, factor)
        missed, _ = misses(bad)
        assert len(missed) == n, (factor, missed)
