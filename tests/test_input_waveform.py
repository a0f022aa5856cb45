"""decks.shapes: every input shape keeps the index slew's meaning.

For each shape, edge and several slews, the PWL actually written into the deck
crosses the lower and upper slew thresholds (linear interpolation between its points,
as ngspice reads a PWL) exactly slew x slew_derate_from_library apart; the smooth
shape has no corner (its end slopes are small against its middle slope); every
stimulus of one shape has the same number of PWL points at every slew.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from peakcurrent.arcs.derive import Transition
from peakcurrent.config import default_raw, from_raw, overlay
from peakcurrent.decks import shapes
from peakcurrent.decks.stimulus import build_stimulus
from peakcurrent.errors import ConfigError
from peakcurrent.kit.header import Thresholds

TH = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
# thresholds of another kind: 10-90 %, derate 0.5, asymmetric input thresholds
TH2 = Thresholds(45, 55, 50, 50, 10, 90, 30, 70, 0.5)
SLEWS = [18.6e-12, 96.6e-12, 0.6408e-9, 2.5074e-9]


def _crossing(pwl, v):
    """First time a PWL (list of (t, v)) crosses v, by linear interpolation."""
    t = np.array([p[0] for p in pwl])
    y = np.array([p[1] for p in pwl])
    for k in range(1, len(t)):
        if (y[k - 1] - v) * (y[k] - v) <= 0 and y[k] != y[k - 1]:
            return t[k - 1] + (v - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1])
    raise AssertionError(f"no crossing of {v}")


def _made(name, th, edge, slew):
    if name == "driver":  # a captured edge: any monotone sampled curve, here an RC-like tail
        t = np.linspace(0, 20 * slew, 4001)
        s = 1 - np.exp(-t / slew)
        return shapes.from_samples(th, edge, slew, t, s)
    return shapes.input_shapes(name, th, edge, [slew])[slew]


@pytest.mark.parametrize("name", ["ideal", "smooth", "driver"])
@pytest.mark.parametrize("th", [TH, TH2], ids=["20-80", "10-90-derate0.5"])
def test_every_shape_crosses_the_thresholds_one_index_slew_apart(name, th):
    vdd = 1.2
    for edge in ("rise", "fall"):
        lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if edge == "rise" else (th.slew_lower_fall, th.slew_upper_fall))
        n = None
        for slew in SLEWS:
            tr = Transition("Y", "A", (), edge, "fall" if edge == "rise" else "rise", "combinational")
            st = build_stimulus(tr, ["A"], slew, vdd, th, shape=_made(name, th, edge, slew))
            pwl = [p for p in st.pwl["A"] if p[0] >= st.t0]
            span = abs(_crossing(pwl, hi / 100 * vdd) - _crossing(pwl, lo / 100 * vdd))
            assert span / th.slew_derate == pytest.approx(slew, rel=1e-9), (name, edge, slew)
            # the edge starts at t0 on the rail it leaves and ends at t_in_end on the other
            assert pwl[0] == (st.t0, (0.0 if edge == "rise" else vdd))
            assert pwl[-1][0] == pytest.approx(st.t_in_end) and pwl[-1][1] == pytest.approx(vdd if edge == "rise" else 0.0)
            # the step rule's edge time stays the linear ramp of the same slew
            assert st.ramp == pytest.approx(th.input_ramp_time(slew, edge))
            n = n or len(st.pwl["A"])
            assert len(st.pwl["A"]) == n  # a chunked deck alters the PWL point by point


def test_ideal_is_todays_linear_ramp():
    tr = Transition("Y", "A", (), "rise", "fall", "combinational")
    assert build_stimulus(tr, ["A"], 0.3e-9, 1.2, TH).pwl == \
        build_stimulus(tr, ["A"], 0.3e-9, 1.2, TH, shape=shapes.ideal(TH, "rise", 0.3e-9)).pwl
    assert shapes.ideal(TH, "rise", 0.3e-9).times == (0.0, pytest.approx(0.5e-9))


def test_smooth_is_the_stated_raised_cosine_and_has_no_corner():
    slew = 100e-12
    s = shapes.smooth(TH, "rise", slew)
    period = slew * math.pi / (math.acos(1 - 2 * 0.8) - math.acos(1 - 2 * 0.2))
    assert s.duration == pytest.approx(period)
    for v, t in zip(s.voltages, s.times):
        assert v == pytest.approx((1 - math.cos(math.pi * t / period)) / 2, abs=1e-12)
    slope = np.diff(s.voltages) / np.diff(s.times)
    # the first and last segments are ten times flatter than the middle: no ramp corner
    assert slope[0] < 0.1 * slope.max() and slope[-1] < 0.1 * slope.max()


def test_captured_edge_is_monotone_and_ignores_the_kicks_before_it():
    slew = 50e-12
    t = np.linspace(0, 1e-9, 5001)
    p0 = 1 / (1 + np.exp(-(t - 0.3e-9) / (slew / 2.77)))
    p0 = (p0 - p0[0]) / (p0[-1] - p0[0])
    # coupling kicks before the edge: one the wrong way, one (1 %) the right way
    p = p0 - 0.06 * np.exp(-((t - 0.12e-9) / 15e-12) ** 2) + 0.01 * np.exp(-((t - 0.06e-9) / 15e-12) ** 2)
    s = shapes.from_samples(TH, "rise", slew, t, p)
    clean = shapes.from_samples(TH, "rise", slew, t, p0)
    assert s.index_slew(TH, "rise") == pytest.approx(slew, rel=1e-12)
    # the edge starts where the clean edge starts, not at the early bump
    assert s.duration == pytest.approx(clean.duration, rel=0.05)
    assert all(np.diff(s.times) > 0) and s.voltages == shapes.voltages(TH)
    with pytest.raises(ValueError):
        shapes.from_samples(TH, "rise", slew, t, 0.5 * p)  # never reaches the far rail


def test_input_waveform_is_a_sim_option():
    raw = default_raw()
    assert from_raw(raw).sim.input_waveform in shapes.SHAPES
    assert from_raw(overlay(raw, {"sim": {"input_waveform": "smooth"}})).sim.input_waveform == "smooth"
    with pytest.raises(ConfigError, match="input_waveform 'square'"):
        from_raw(overlay(raw, {"sim": {"input_waveform": "square"}}))
