"""From the raw .measure values of one point to the quantities the library needs.

Delay is output-threshold crossing minus input-threshold crossing; slew is the
output's lower-upper threshold time divided by slew_derate_from_library
(Liberty's convention: table x derate = measured threshold time).  Supply figures
use the current *delivered* by VDD (ngspice's i(VDD) negated); the output current
is the current into the load.  Peaks are magnitudes.  ``e_supply_gross`` is Vdd x the
integral of |I(VDD)| over the same window: the scale of the supply energy before the
charge that VDD delivers and takes back cancels in the net ``e_supply``.  All values
in SI units.
"""
from __future__ import annotations

from ..errors import MeasureError

TIMING_RAW = ["t_in", "t_out", "t_lo", "t_hi", "t_end", "q_vdd", "q_vdd_abs", "q_vss", "q_in", "q_in_ramp", "idd_avg", "idd_rms", "idd_max",
              "idd_min", "iout_avg", "iout_rms", "iout_max", "iout_min"]
DISABLE_RAW = ["t_in", "t_out", "i_on", "i_off"]
PASSIVE_RAW = ["q_vdd", "q_in", "v_out_max", "v_out_min"]
# a transition whose related pin's current is measured (``Transition.pin_current``): the pin's
# current, and in a passive window the supply current too
PIN_RAW = ["iin_avg", "iin_rms", "iin_max", "iin_min"]
PASSIVE_SUPPLY_RAW = ["idd_avg", "idd_rms", "idd_max", "idd_min"]


def pin_current_point(raw: dict[str, float], supply: bool = False) -> dict[str, float]:
    """The input pin's current (into the cell: the source's current negated) and, for a
    passive edge (``supply``), the supply current delivered by VDD: average, RMS, peak."""
    out = {"iin_avg": -raw["iin_avg"], "iin_rms": raw["iin_rms"],
           "iin_peak": max(abs(raw["iin_max"]), abs(raw["iin_min"]))}
    if supply:
        out.update({"idd_avg": -raw["idd_avg"], "idd_rms": raw["idd_rms"],
                    "idd_peak": max(abs(raw["idd_max"]), abs(raw["idd_min"]))})
    return out


def timing_point(raw: dict[str, float], t0: float, vdd: float, slew_span: float, derate: float) -> dict[str, float]:
    return {
        "delay": raw["t_out"] - raw["t_in"],
        "slew": abs(raw["t_hi"] - raw["t_lo"]) / derate,
        "e_supply": -vdd * raw["q_vdd"],
        "e_supply_gross": vdd * raw["q_vdd_abs"],
        "e_ground": vdd * raw["q_vss"],
        "q_in": abs(raw["q_in"]),
        "q_in_ramp": abs(raw["q_in_ramp"]),
        "t_window": raw["t_end"] - t0,
        "idd_avg": -raw["idd_avg"],
        "idd_rms": raw["idd_rms"],
        "idd_peak": max(abs(raw["idd_max"]), abs(raw["idd_min"])),
        "iout_avg": raw["iout_avg"],
        "iout_rms": raw["iout_rms"],
        "iout_peak": max(abs(raw["iout_max"]), abs(raw["iout_min"])),
    }


DISABLE_LEAK_FRACTION = 0.05  # the output current after disable must fall below this share
# three_state_disable: the driver counts as released when its current into the probe, which
# holds the output at the output threshold, has fallen to this share of its on-value.  The
# kit's libraries state no definition; of the probe levels (the slew threshold next to the
# driven rail, the output threshold) and the shares 50, 20, 10 and 5 % this is the rule under
# which the disable tables of the kit's six tristate cells at its six libraries are explained
# (reports/accuracy_<corner>.md, class three_state_disable).
DISABLE_RELEASE = 0.10


def disable_point(raw: dict[str, float], what: str) -> dict[str, float]:
    """Disable delay: input threshold to the driver's current into the probe (the output
    held at the output threshold) falling to ``DISABLE_RELEASE`` of its on-value.

    A disabled output makes no edge of its own, so the arc's 'slew' (its rise/fall_transition
    tables) is that same delay, as the kit's libraries write it: OpenSTA takes a disable arc's
    transition as the output pin's slew wherever it is the largest, so a release time written
    there would become the slew of every data edge through that pin."""
    if abs(raw["i_on"]) <= 0 or abs(raw["i_off"]) > DISABLE_LEAK_FRACTION * abs(raw["i_on"]):
        raise MeasureError(f"{what}: output not disabled (on {raw['i_on']:.3g} A, after {raw['i_off']:.3g} A)")
    delay = raw["t_out"] - raw["t_in"]
    return {"delay": delay, "slew": delay}


PASSIVE_SWING_LIMIT = 0.5  # of Vdd: reaching the 50 % threshold means the output switched (charge-sharing dips stay below)


def passive_point(raw: dict[str, float], vdd: float, what: str, high_z: bool) -> dict[str, float]:
    swing = raw["v_out_max"] - raw["v_out_min"]
    if not high_z and swing > PASSIVE_SWING_LIMIT * vdd:
        raise MeasureError(f"{what}: output moved {swing:.3f} V although the function says it holds")
    return {"e_supply": -vdd * raw["q_vdd"], "q_in": abs(raw["q_in"]), "v_out_swing": swing}
