"""Unit tests of the NumPy solver's maths (seconds, no ngspice).

* tricubic B-splines: exact not-a-knot interpolation and consistent gradients;
* charges from a capacitance field: the least-squares potential recovers a known Q;
* MNA + trapezoidal + Newton on an RC driven by a ramp, against its closed form,
  with the settle stop and charge conservation;
* the table cache: saved, found again by its key, and a changed key misses;
* the binary raw reader.
"""
from __future__ import annotations

import math
import struct

import numpy as np
import pytest
from scipy.interpolate import make_interp_spline

from peakcurrent.kit.corners import get_corner
from peakcurrent.kit.netlist import Mosfet, Subckt
from peakcurrent.solver import tables as T
from peakcurrent.solver.circuit import build_circuit
from peakcurrent.solver.devices import SolverError
from peakcurrent.solver.rawfile import read_raw
from peakcurrent.solver.spline import SplineBank, coefficients
from peakcurrent.solver.transient import PointSpec, Simulator, SolverOptions


def _f(x, y, z):
    return np.sin(3 * x) * np.cos(2 * y) + z ** 3 * x + np.exp(2 * z) * y


def test_spline_is_the_not_a_knot_tensor_spline_with_exact_gradients():
    n = 9
    x = np.linspace(0.0, 1.0, n)
    X, Y, Z = np.meshgrid(x, x, x, indexing="ij")
    f = _f(X, Y, Z)
    bank = SplineBank(np.stack([coefficients(np.stack([f, -2 * f], axis=-1))]), 0.0, 1.0 / (n - 1))
    rng = np.random.default_rng(1)
    v = rng.uniform(0, 1, (40, 3))
    val, grad = bank.evaluate(np.zeros(40, dtype=int), v)
    ref = []
    for p in v:
        g = make_interp_spline(x, f, k=3, axis=0)(p[0])
        g = make_interp_spline(x, g, k=3, axis=0)(p[1])
        ref.append(make_interp_spline(x, g, k=3, axis=0)(p[2]))
    ref = np.array(ref)
    assert np.abs(val[:, 0] - ref).max() < 1e-12
    assert np.abs(val[:, 1] + 2 * ref).max() < 1e-12
    # exact at the nodes
    node = np.array([[x[2], x[5], x[8]]])
    assert bank.evaluate(np.zeros(1, dtype=int), node)[0][0, 0] == pytest.approx(f[2, 5, 8], abs=1e-12)
    # gradients are the derivatives of the same spline (central differences)
    for k in range(3):
        d = np.zeros(3)
        d[k] = 1e-6
        num = (bank.evaluate(np.zeros(40, dtype=int), v + d)[0] - bank.evaluate(np.zeros(40, dtype=int), v - d)[0]) / 2e-6
        assert np.abs(num - grad[:, :, k]).max() < 1e-7
    # and a smooth function is interpolated closely
    assert np.abs(val[:, 0] - _f(v[:, 0], v[:, 1], v[:, 2])).max() < 2e-3


def test_partial_derivatives_and_rail_terminals_read_the_same_spline():
    # without d/d(source) asked for, a source on a grid node (as on a rail) is read from
    # the first z row only: the shortcut must give the full values
    n = 9
    x = np.linspace(0.0, 1.0, n)
    X, Y, Z = np.meshgrid(x, x, x, indexing="ij")
    f = _f(X, Y, Z)
    bank = SplineBank(np.stack([coefficients(np.stack([f, -2 * f], axis=-1))]), 0.0, 1.0 / (n - 1))
    rng = np.random.default_rng(3)
    v = rng.uniform(0, 1, (50, 3))
    v[:, 2] = x[rng.integers(0, n, 50)]  # every source on a node, as on a rail
    banks = np.zeros(50, dtype=int)
    val, grad = bank.evaluate(banks, v)
    val_d, grad_d = bank.evaluate(banks, v, (False, True, False))
    assert np.abs(val_d - val).max() < 1e-12
    assert np.abs(grad_d[..., :2] - grad[..., :2]).max() < 1e-10
    assert not grad_d[..., 2].any()
    # a node approached from below by rounding is read from the cell that starts there
    v2 = v.copy()
    v2[:, 2] = np.nextafter(v2[:, 2], -1.0).clip(0, None)
    assert np.abs(bank.evaluate(banks, v2, (False, True, False))[0] - val).max() < 1e-9


def test_rail_source_slice_is_the_3d_spline_at_the_rail():
    # a transistor whose source sits on its bulk rail is read from the 3-D tables sliced
    # at the rail, its charges split onto the current's finer grid: the same values and
    # gradients as the 3-D read, at a rail on a grid node (0 V) and off one (1.08 V)
    from peakcurrent.solver.devices import DeviceSet

    v_i = np.round(np.arange(-0.5, 1.7 + 1e-9, 0.1), 9)
    v_q = np.round(np.arange(-0.5, 1.7 + 1e-9, 0.2), 9)
    tabs = []
    for model, sign in (("sg13_lv_nmos", 1.0), ("sg13_lv_pmos", -1.0)):
        gi = np.meshgrid(v_i, v_i, v_i, indexing="ij")
        gq = np.meshgrid(v_q, v_q, v_q, indexing="ij")
        geo = T.Geometry(model, 1e-6, 1.3e-7, 1, 1e-13, 1e-13, 2e-6, 2e-6)
        q = np.stack([_f(*gq), -0.5 * _f(gq[1], gq[0], gq[2]), np.sin(gq[2] + gq[0])], axis=-1) * 1e-15
        tabs.append(T.DeviceTable(geo, v_i, sign * 1e-4 * _f(*gi), v_q, q, {}))
    ds = DeviceSet(tabs)
    rng = np.random.default_rng(5)
    for vdd in (1.2, 1.08):
        ds.set_rails(vdd)
        for dev, rail in ((0, 0.0), (1, vdd)):
            v = np.column_stack([rng.uniform(-0.4, 1.6, 60), rng.uniform(-0.4, 1.6, 60), np.full(60, rail)])
            val, grad = ds.rail_pairs(v, np.full(60, dev))
            ref, ref_grad = ds.pairs(v, np.full(60, dev), np.full(60, ds.categories(np.ones((1, 3), bool), np.zeros(1, bool))[0]))
            for k in range(3):  # I, Qg, Qd, each against its own scale
                assert np.abs(val[:, k] - ref[:, k]).max() <= 1e-11 * np.abs(ref[:, k]).max()
                assert np.abs(grad[:, k, :2] - ref_grad[:, k, :2]).max() <= 1e-9 * np.abs(ref_grad[:, k, :2]).max()
            assert not grad[:, :, 2].any()


def test_charges_are_the_potential_of_the_capacitance_field():
    v = np.linspace(-0.5, 1.7, 12)
    G, D, S = np.meshgrid(v, v, v, indexing="ij")
    # a known, smooth 'charge' per terminal and its exact Jacobian
    q = np.stack([G ** 2 * D - S, np.sin(D) * G + S ** 2, G * D * S], axis=-1)
    c = np.zeros(q.shape + (3,))
    c[..., 0, 0], c[..., 0, 1], c[..., 0, 2] = 2 * G * D, G ** 2, -1.0
    c[..., 1, 0], c[..., 1, 1], c[..., 1, 2] = np.sin(D), np.cos(D) * G, 2 * S
    c[..., 2, 0], c[..., 2, 1], c[..., 2, 2] = D * S, G * S, G * D
    fit = T._integrate_charges(v, c)
    fit -= fit[0, 0, 0]
    ref = q - q[0, 0, 0]
    assert np.abs(fit - ref).max() < 2e-3 * np.abs(ref).max()
    assert max(T._gradient_mismatch(v, fit, c)) < 1e-4
    # a field that is not a gradient is reported as such
    c_bad = c.copy()
    c_bad[..., 1, 0] += D  # curl: d(D)/dVd != d(0)/dVg
    fit_bad = T._integrate_charges(v, c_bad)
    assert T._gradient_mismatch(v, fit_bad, c_bad)[1] > 0.02


class _RC:
    """A linear 'transistor': a conductance between drain and source, a capacitance
    from drain to bulk (nonlinear if c1 != 0); stands in for the tables."""

    def __init__(self, g: float, c0: float, c1: float = 0.0):
        self.g, self.c0, self.c1 = g, c0, c1
        self.D, self.v_lo, self.v_hi = 1, -2.0, 3.0

    def set_rails(self, vdd):
        pass

    def categories(self, free, source_on_bulk, rails=False):
        return np.zeros(len(free), dtype=np.intp)

    def pairs(self, v, dev, kind):
        p = v.shape[0]
        vg, vd, vs = v[:, 0], v[:, 1], v[:, 2]
        val = np.zeros((p, 4))
        grad = np.zeros((p, 4, 3))
        val[:, 0] = self.g * (vd - vs)
        grad[:, 0, 1], grad[:, 0, 2] = self.g, -self.g
        val[:, 2] = self.c0 * vd + 0.5 * self.c1 * vd ** 2
        grad[:, 2, 1] = self.c0 + self.c1 * vd
        return val, grad


def _rc_circuit():
    dev = Mosfet("XR", drain="Y", gate="A", source="A", bulk="VSS", model="sg13_lv_nmos", w=1e-6, l=1e-7)
    return build_circuit(Subckt("rc", ("Y", "A", "VDD", "VSS"), (dev,)), ["A"], "Y")


def test_trapezoidal_newton_rc_ramp_matches_closed_form():
    r, c, cl = 10e3, 5e-15, 15e-15  # tau = R (C + C_load) = 200 ps
    tau = r * (c + cl)
    t0, tr = 0.1e-9, 50e-12
    circuit = _rc_circuit()
    sim = Simulator(circuit, _RC(1 / r, c), 1.2, SolverOptions())
    spec = PointSpec("rc", {"A": [(0.0, 0.0), (t0, 0.0), (t0 + tr, 1.0)]}, load_f=cl, t_stop=20e-9,
                     settle=(1 - 1e-4, "rise", t0), rail=1.0)
    w = sim.run([spec])[0]

    def exact(t):
        s = np.clip(t - t0, 0, None)
        ramp = (s - tau * (1 - np.exp(-s / tau))) / tr
        after = 1 - tau / tr * (1 - math.exp(-tr / tau)) * np.exp(-(s - tr) / tau)
        return np.where(s <= tr, ramp, after)

    v = w.v[:, circuit.index("Y")]
    assert np.abs(v - exact(w.t)).max() < 1e-3
    # stopped after the output entered the settle band, at the decks' hold rule
    t_c = t0 + tr + tau * math.log(tau / tr * (1 - math.exp(-tr / tau)) / 1e-4)
    assert w.t[-1] == pytest.approx(t_c + 2 * (t_c - t0), rel=0.02)
    # charge conservation: what the input delivered is what the capacitors hold
    q_in = -np.trapezoid(w.i_fixed[:, circuit.fixed.index("A")], w.t)
    assert q_in == pytest.approx((c + cl) * v[-1], rel=1e-3)
    # the load current is C_load dv/dt
    q_load = np.trapezoid(w.i_load, w.t)
    assert q_load == pytest.approx(cl * (v[-1] - v[0]), rel=1e-3)
    assert w.newton <= 3 * (w.steps + w.rejected)


def test_nonlinear_charge_is_conserved_and_timestep_matters():
    circuit = _rc_circuit()
    spec = PointSpec("nl", {"A": [(0.0, 0.0), (0.1e-9, 0.0), (0.12e-9, 1.2)]}, load_f=1e-15, t_stop=10e-9,
                     settle=(1.2 - 1.2e-4, "rise", 0.1e-9), rail=1.2)
    dev = _RC(1 / 20e3, 2e-15, 3e-15)
    fine = Simulator(circuit, dev, 1.2, SolverOptions()).run([spec])[0]
    coarse = Simulator(circuit, dev, 1.2, SolverOptions(coarsen=20)).run([spec])[0]
    for w in (fine, coarse):
        v = w.v[:, 0]
        q_in = -np.trapezoid(w.i_fixed[:, circuit.fixed.index("A")], w.t)
        q_end = 2e-15 * v[-1] + 1.5e-15 * v[-1] ** 2 + 1e-15 * v[-1]
        assert q_in == pytest.approx(q_end, rel=2e-3)
    assert coarse.steps < fine.steps / 3


def test_node_outside_the_tables_is_an_error():
    circuit = _rc_circuit()
    dev = _RC(1 / 10e3, 5e-15)
    dev.v_hi = 0.8
    spec = PointSpec("sg13g2_x A rise at slew 1 load 2", {"A": [(0.0, 0.0), (0.1e-9, 0.0), (0.15e-9, 1.0)]},
                     load_f=1e-15, t_stop=5e-9, settle=(1 - 1e-4, "rise", 0.1e-9), rail=1.0)
    with pytest.raises(SolverError, match="sg13g2_x A rise at slew 1 load 2.*outside the device tables"):
        Simulator(circuit, dev, 1.2, SolverOptions()).run([spec])


def test_bulk_off_its_rail_is_refused():
    dev = Mosfet("XN", drain="Y", gate="A", source="VSS", bulk="Y", model="sg13_lv_nmos", w=1e-6, l=1e-7)
    with pytest.raises(SolverError, match="bulk"):
        build_circuit(Subckt("bad", ("Y", "A", "VDD", "VSS"), (dev,)), ["A"], "Y")


def test_table_cache_is_found_by_key_and_missed_when_the_key_changes(tmp_path, monkeypatch):
    class FakeKit:
        def model_hash(self, mos_lib=None):
            return "abc123"

    geo = T.Geometry("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1, 2.516e-13, 2.516e-13, 2.16e-6, 2.16e-6)
    spec = T.TableSpec()
    corner = get_corner("tt")
    folder = T.cache_dir(tmp_path, FakeKit(), corner, spec)
    folder.mkdir(parents=True)
    v = spec.grid(corner.vdd, spec.dc_step)
    vq = spec.grid(corner.vdd, spec.ac_step)
    tab = T.DeviceTable(geo, v, np.ones((len(v),) * 3), vq, np.zeros((len(vq),) * 3 + (3,)), {"geometry": {}})
    tab.meta["geometry"] = {k: getattr(geo, k) for k in ("model", "w", "l", "ng", "ad", "as_", "pd", "ps")}
    T.save_table(folder / f"{geo.key}.npz", tab)

    def no_ngspice(*a, **k):
        raise AssertionError("the cache should have been used")

    monkeypatch.setattr(T, "run_ngspice", no_ngspice)
    got = T.build_tables(FakeKit(), corner, [geo, geo], tmp_path, spec)
    assert list(got) == [geo.key]
    assert np.array_equal(got[geo.key].i_d, tab.i_d) and got[geo.key].geometry == geo
    # another corner, model hash or sweep setting is another folder
    assert T.cache_dir(tmp_path, FakeKit(), get_corner("ss"), spec) != folder
    assert T.cache_dir(tmp_path, FakeKit(), corner, T.TableSpec(dc_step=0.025)) != folder

    class OtherModels(FakeKit):
        def model_hash(self, mos_lib=None):
            return "def456"

    assert T.cache_dir(tmp_path, OtherModels(), corner, spec) != folder


def test_sweep_grid_covers_the_margin():
    spec = T.TableSpec()
    for name in ("tt", "ss", "ff"):
        vdd = get_corner(name).vdd
        v = spec.grid(vdd, spec.dc_step)
        assert v[0] == pytest.approx(-spec.margin)
        assert v[-1] >= vdd + spec.margin - 1e-9
        assert np.allclose(np.diff(v), spec.dc_step)


def _raw_bytes(names, rows, complex_=False):
    head = ["Title: t", "Date: d", "Plotname: p", f"Flags: {'complex' if complex_ else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode()
    for row in rows:
        for x in row:
            blob += struct.pack("<dd", x.real, x.imag) if complex_ else struct.pack("<d", x)
    return blob


def test_raw_reader_reads_appended_real_and_complex_plots(tmp_path):
    f = tmp_path / "x.raw"
    f.write_bytes(_raw_bytes(["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.0)])
                  + _raw_bytes(["frequency", "i(v1)"], [(1.0 + 0j, 2.0 - 3.0j)], complex_=True))
    plots = read_raw(f)
    assert len(plots) == 2
    assert np.allclose(plots[0]["v(a)"], [1.0, 2.0])
    assert plots[1]["i(v1)"][0] == 2.0 - 3.0j
    with pytest.raises(KeyError, match="no vector"):
        plots[0]["v(b)"]


def _point(kind: str, solver: dict, reference: dict):
    from peakcurrent.solver.accuracy import PointResult

    return PointResult("sg13g2_inv_1", "A rise -> Y fall (combinational)", "k", kind, 0.1, 0.01, solver, reference)


def test_energy_near_zero_is_held_to_five_percent_of_its_gross_supply_energy():
    from peakcurrent.solver.accuracy import BOUND, check

    timing = dict(delay=1e-11, slew=2e-11, idd_peak=1e-4, idd_rms=5e-5, iout_peak=1e-4, iout_rms=5e-5)
    ref = dict(timing, e_supply=1e-17, e_supply_gross=2e-15)  # a net that nearly cancels
    # 9e-17 J off a 1e-17 J net: 900 % of the net, 4.5 % of the 2 fJ that flowed -> within
    assert check([_point("combinational", dict(timing, e_supply=1e-16), ref)], BOUND) == []
    # 1.1e-16 J off: 5.5 % of the gross -> caught, naming the quantity and its absolute bound
    (v,) = check([_point("combinational", dict(timing, e_supply=1.2e-16), ref)], BOUND)
    assert v.quantity == "e_supply" and v.bound == pytest.approx(BOUND * 2e-15)
    assert "absolute bound 1e-16 J" in str(v)
    # a reference without the gross figure falls back to the plain relative bound
    plain = dict(timing, e_supply=1e-15)
    assert check([_point("combinational", dict(timing, e_supply=1.04e-15), plain)], BOUND) == []
    assert len(check([_point("combinational", dict(timing, e_supply=1.06e-15), plain)], BOUND)) == 1


def test_speed_summary_counts_the_table_sweep_separately():
    from peakcurrent.solver.speed import summarise

    rows = [{"points": 98, "ngspice_seconds": 50.0, "solver_seconds": 1.0, "ngspice_cpu_seconds": 40.0,
             "solver_cpu_seconds": 1.0},
            {"points": 98, "ngspice_seconds": 10.0, "solver_seconds": 1.0, "ngspice_cpu_seconds": 8.0,
             "solver_cpu_seconds": 0.5}]
    s = summarise(rows, sweep_seconds=580.0, load_seconds=3.0, peak_rss=1.5e9)
    assert s["ratio"] == pytest.approx(30.0) and s["cpu_ratio"] == pytest.approx(32.0)
    # the sweep is paid back when the time saved per point (58 s / 196 points) has covered it
    assert s["break_even_points"] == pytest.approx(580.0 / (58.0 / 196))
    assert summarise(rows[:1], 10.0, 0.0, 0.0)["points"] == 98


def test_sampled_smooth_edge_takes_no_restart_per_point_and_does_not_ring():
    """A raised-cosine edge sampled at 23 points (as the driver shape is replayed): its
    inner corners are soft, the run takes far fewer steps than with a restart at every
    point, and the input current, the capacitive current that a trapezoidal step across
    a slope change would leave ringing, agrees with a run of every corner hard and ten
    times finer steps."""
    from peakcurrent.solver.transient import soft_corners

    t0, period = 0.1e-9, 200e-12
    vs = [(1 - math.cos(math.pi * k / 22)) / 2 for k in range(23)]
    edge = [(t0 + period / math.pi * math.acos(1 - 2 * v), 1.2 * v) for v in vs]
    assert soft_corners([(0.0, 0.0), (t0, 0.0), (t0 + 50e-12, 1.2)], 0.25) == set()
    assert soft_corners(edge, 0.25) == {t for t, _ in edge}  # its ends leave and reach the rails slowly
    circuit = _rc_circuit()
    spec = PointSpec("sm", {"A": [(0.0, 0.0)] + edge}, load_f=1e-15, t_stop=10e-9,
                     settle=(1.2 - 1.2e-4, "rise", t0), rail=1.2)
    dev = _RC(1 / 20e3, 2e-15, 3e-15)
    soft = Simulator(circuit, dev, 1.2, SolverOptions()).run([spec])[0]
    hard = Simulator(circuit, dev, 1.2, SolverOptions(kink_tol=0.0)).run([spec])[0]
    ref = Simulator(circuit, dev, 1.2, SolverOptions(kink_tol=0.0, lte_tol=2e-6, ramp_steps=280)).run([spec])[0]
    assert soft.steps < 0.85 * hard.steps  # 162 against 209
    a = circuit.fixed.index("A")
    i_ref = np.interp(soft.t, ref.t, ref.i_fixed[:, a])
    peak = np.abs(ref.i_fixed[:, a]).max()
    assert np.abs(soft.i_fixed[:, a] - i_ref).max() < 0.02 * peak
    assert np.abs(soft.i_fixed[:, a]).max() == pytest.approx(peak, rel=0.01)


def test_committed_speed_figure_is_checked_against_the_aim():
    # the speed benchmark is too long for CI: its committed report stands for it, and its
    # figure (the smaller of the wall-clock and CPU-time ratios, tables not counted) is
    # held to the 50x aim through the list of figures not yet met
    import re
    from pathlib import Path

    from peakcurrent.unmet import check_figure

    text = (Path(__file__).resolve().parents[1] / "reports" / "solver.md").read_text()
    m = re.search(r"the figure is the smaller, ([\d.]+)x", text)
    assert m, "reports/solver.md states no speed figure: regenerate it (python -m peakcurrent.solver report)"
    check_figure("solver-speed", float(m.group(1)), 50.0,
                 "solver speed against the ngspice decks, each cell's first combinational arc on the kit's 7 x 7 "
                 "grid, all nine cells (the smaller of the wall-clock and CPU-time ratios, device tables not counted; "
                 "reports/solver.md)", at_least=True)
