"""The case tests/fixtures/cases/c-power-edge: the written internal_power against
energies from independent transistor-level runs.

Its input is the merged typical library ``make`` writes, so its cells (inv_1,
nand2_1, buf_8) are characterised afresh here with make's configuration
(config_files/grid_refined.toml: the kit's grids, refined) and written and merged as
``make`` does.  The CI sample's reduced grid (3 x 3) is too coarse for the case: its
loads 0.0234 and 0.108 pF lie between the sample's 0.001 / 0.0648 / 0.3 pF, where
linear interpolation misses the energy (8 of the 18 points, by up to 9.2 x the case's
tolerance; every point on the sample's grid agrees within 0.01 x).  At each of
the case's points the default (no when) group's rise_power / fall_power, interpolated
as a Liberty reader does (bilinear, linear beyond the ends), must equal ``energy_pJ``
within max(2 %, 0.05 fJ); the same library with rise_power and fall_power exchanged in
every group must not.  About 35 s of ngspice on 2 cores.
"""
from __future__ import annotations

import json
from importlib import resources
from pathlib import Path

import numpy as np
import pytest

from peakcurrent.verify import faults
from peakcurrent.verify.liberty_power import PowerTable, read_liberty_power, reader_weights

from .conftest import jobs, stage

pytestmark = pytest.mark.ngspice

CASE = Path(__file__).resolve().parent / "fixtures" / "cases" / "c-power-edge"
CELLS = ["sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"]


@pytest.fixture(scope="module")
def make_library(kit, header, build_dir):
    """The case's cells as ``make`` characterises, writes and merges them (tt)."""
    from peakcurrent.config import load_config
    from peakcurrent.timing import library

    cfg = load_config(str(resources.files("peakcurrent.config_files").joinpath("grid_refined.toml")))
    out = build_dir / "power_edge_case"
    for f in (out / "results").glob("*.json"):
        f.unlink()  # characterised afresh on every run
    with stage("c-power-edge: characterise inv_1, nand2_1, buf_8 on make's grid (ngspice)"):
        res = library.characterise(kit, header, CELLS, cfg.corner, cfg.refine, out, jobs=min(jobs(), 2), opts=cfg.sim)
    return library.write(res, header, cfg.library_name, out / "lib", ccs=cfg.sim.ccs)


def lookup(t: PowerTable, slew_s: float, load_f: float) -> float:
    """A 2-D table's value at (input_net_transition, total_output_net_capacitance), bilinear."""
    i, u = reader_weights(slew_s, t.index_1)
    j, w = reader_weights(load_f, t.index_2)
    v = t.values
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j] + (1 - u) * w * v[i, j + 1]
                 + u * w * v[i + 1, j + 1])


def misses(lib: Path) -> list[str]:
    """The case's points the library misses, one line each."""
    cells = read_liberty_power(lib).cells
    out = []
    for p in json.loads((CASE / "expected.json").read_text())["points"]:
        (g,) = [g for g in cells[p["cell"]].groups if g.related_pin == p["related_pin"] and g.when is None]
        got = lookup(g.tables[p["table"]], p["input_net_transition_ns"] * 1e-9,
                     p["total_output_net_capacitance_pf"] * 1e-12) / 1e-12  # pJ
        want = p["energy_pJ"]
        if abs(got - want) > max(0.02 * abs(want), 0.05e-3):
            out.append(f"{p['cell']} {p['related_pin']} {p['table']} at {p['input_net_transition_ns']} ns "
                       f"{p['total_output_net_capacitance_pf']} pF: library {got:.6g} pJ, expected {want:.6g} pJ")
    return out


def test_interpolation_is_a_readers():
    t = PowerTable(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0]), np.array([[0.0, 1.0], [2.0, 3.0], [6.0, 7.0]]))
    assert lookup(t, 2.0, 20.0) == 3.0  # on the grid: the value
    assert lookup(t, 3.0, 15.0) == 4.5  # inside: bilinear
    assert lookup(t, 5.0, 10.0) == 8.0 and lookup(t, 0.5, 10.0) == -1.0  # beyond the ends: the end interval's line


def test_case_power_edge_on_the_written_library(make_library, build_dir):
    assert misses(make_library) == []
    swapped = faults.plant(make_library, build_dir / "power_edge_case" / "exchanged.lib", faults.exchange_power_edges)
    missed = misses(swapped)
    assert any(m.startswith("sg13g2_inv_1 A rise_power at 0.0186 ns 0.001 pF") for m in missed), missed
    # every cell of the case is caught
    assert {m.split()[0] for m in missed} == set(CELLS), missed
