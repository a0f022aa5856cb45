"""Measurement maths: the paper's energy rule, record parsing, stimulus."""
import numpy as np
import pytest

from peakcurrent.arcs.derive import Transition
from peakcurrent.decks.stimulus import build_stimulus
from peakcurrent.errors import MeasureError, SimulationError
from peakcurrent.kit.header import Thresholds
from peakcurrent.measure import arc as m
from peakcurrent.measure.power import internal_energy, leakage_power, load_energy_share
from peakcurrent.spice.run import parse_records, values_for

TH = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)


def test_cv2_subtracted_on_rise_only():
    # hand-checked: 10 fF at 1.2 V is C Vdd^2 = 14.4 fJ
    e_supply = np.array([20e-15])
    assert internal_energy(e_supply, 10e-15, 1.2, "rise")[0] == pytest.approx(5.6e-15)
    assert internal_energy(e_supply, 10e-15, 1.2, "fall")[0] == pytest.approx(20e-15)
    # the planted fault moves C Vdd^2 to the fall edge
    assert internal_energy(e_supply, 10e-15, 1.2, "rise", cv2_edge="fall")[0] == pytest.approx(20e-15)
    assert internal_energy(e_supply, 10e-15, 1.2, "fall", cv2_edge="fall")[0] == pytest.approx(5.6e-15)
    assert load_energy_share(np.array([-14.4e-15]), 10e-15, 1.2)[0] == pytest.approx(-1.0)


def test_leakage_is_vdd_times_average_current():
    assert leakage_power(50e-12, 1.2) == pytest.approx(60e-12)


def test_timing_point_from_raw():
    raw = dict(t_in=1.0e-9, t_out=1.05e-9, t_lo=1.04e-9, t_hi=1.07e-9, t_end=1.2e-9, q_vdd=-10e-15, q_vdd_abs=14e-15, q_vss=2e-15, q_in=-3e-15,
               q_in_ramp=-2.5e-15, idd_avg=-50e-6, idd_rms=80e-6, idd_max=1e-6, idd_min=-200e-6, iout_avg=40e-6,
               iout_rms=70e-6, iout_max=150e-6, iout_min=-5e-6)
    q = m.timing_point(raw, 0.95e-9, 1.2, 0.6, 1.0)
    assert q["delay"] == pytest.approx(50e-12)
    assert q["slew"] == pytest.approx(30e-12)
    assert q["e_supply"] == pytest.approx(12e-15)  # Vdd x delivered charge
    assert q["e_ground"] == pytest.approx(2.4e-15)  # Vdd x charge returned through VSS
    assert q["e_supply_gross"] == pytest.approx(16.8e-15)  # Vdd x charge delivered and taken back
    assert q["idd_peak"] == pytest.approx(200e-6) and q["iout_peak"] == pytest.approx(150e-6)
    assert q["t_window"] == pytest.approx(0.25e-9)
    assert m.timing_point(raw, 0.95e-9, 1.2, 0.6, 0.5)["slew"] == pytest.approx(60e-12)


def test_disable_point_requires_driver_off():
    raw = dict(t_in=1e-9, t_out=1.03e-9, i_on=-100e-6, i_off=-1e-9)
    q = m.disable_point(raw, "x")
    assert q["delay"] == pytest.approx(30e-12)
    assert q["slew"] == q["delay"]  # a disabled output makes no edge: its transition tables hold the delay
    with pytest.raises(MeasureError, match="not disabled"):
        m.disable_point({**raw, "i_off": -50e-6}, "ebufn TE_B rise")


def test_disable_levels_probe_at_the_output_threshold():
    """The probe holds a disabled output at the header's output threshold, whichever rail the driver
    held; the driver counts as released at DISABLE_RELEASE of its on-current."""
    from peakcurrent.arcs.derive import Transition
    from peakcurrent.decks.render import levels
    from peakcurrent.kit.header import Thresholds

    th = Thresholds(input_rise=50, input_fall=50, output_rise=45, output_fall=55, slew_lower_rise=20,
                    slew_upper_rise=80, slew_lower_fall=20, slew_upper_fall=80, slew_derate=1.0)
    for edge, pct in (("rise", 45), ("fall", 55)):
        tr = Transition("Z", "TE_B", (("A", 0 if edge == "rise" else 1),), "rise", edge, "three_state_disable")
        lv = levels(tr, 1.2, th, 1e-4)
        assert lv.v_probe == pytest.approx(pct / 100 * 1.2)
        assert lv.f_out == m.DISABLE_RELEASE == 0.10


def test_passive_point_rejects_a_switching_output():
    raw = dict(q_vdd=-1e-15, q_in=2e-15, v_out_max=1.2, v_out_min=0.1)
    with pytest.raises(MeasureError, match="output moved"):
        m.passive_point(raw, 1.2, "nand2 A", high_z=False)
    assert m.passive_point(raw, 1.2, "ebufn A (Z high)", high_z=True)["e_supply"] == pytest.approx(1.2e-15)


def test_parse_records_and_missing_measure():
    log = "noise\n@@ 0 t_in=1E-10 t_out=2E-10\n@@ 1 t_in=1E-10 t_out=\n@@ done\n"
    rec = parse_records(log)
    assert values_for(rec, 0, ["t_in", "t_out"], "p0", log) == {"t_in": 1e-10, "t_out": 2e-10}
    with pytest.raises(SimulationError, match=r"\.measure t_out failed for inv A rise slew 0.1"):
        values_for(rec, 1, ["t_in", "t_out"], "inv A rise slew 0.1", log)
    with pytest.raises(SimulationError, match="no result for p2"):
        values_for(rec, 2, ["t_in"], "p2", log + "Error: timestep too small\n")


def test_stimulus_ramp_and_enable_sequence():
    tr = Transition("Y", "A", (), "rise", "fall", "combinational")
    st = build_stimulus(tr, ["A"], 0.3e-9, 1.2, TH)
    (t_a, v_a), (t_b, v_b) = st.pwl["A"][-2:]
    assert (v_a, v_b) == (0.0, 1.2) and t_b - t_a == pytest.approx(0.5e-9) and t_a == st.t0
    en = Transition("Z", "TE_B", (("A", 1),), "fall", "rise", "three_state_enable")
    st = build_stimulus(en, ["A", "TE_B"], 0.1e-9, 1.2, TH, {"TE_B": 0})
    # Z is first driven to 0 (A=0, enabled), disabled, A set to 1, then enabled at t0
    assert st.pwl["A"][0][1] == 0.0 and st.pwl["A"][-1][1] == 1.2
    assert st.pwl["TE_B"][0][1] == 0.0 and st.pwl["TE_B"][-1] == (pytest.approx(st.t0 + st.ramp), 0.0)
    assert max(t for t, _ in st.pwl["A"]) < st.t0
    # every point of one transition keeps the same PWL length (the deck alters it)
    assert len(build_stimulus(en, ["A", "TE_B"], 2.0e-9, 1.2, TH, {"TE_B": 0}).pwl["TE_B"]) == len(st.pwl["TE_B"])
