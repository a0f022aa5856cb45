"""The accuracy report's measured evidence on where the kit and we differ (no ngspice)."""
from __future__ import annotations

import numpy as np

from peakcurrent.report.accuracy import Comparison
from peakcurrent.report.accuracy_report import default_arc_evidence, timing_evidence


def _c(arc: str, ours, kit, timing_type: str = "combinational", table: str = "cell_rise") -> Comparison:
    return Comparison("sg13g2_xor2_1", arc, timing_type, table, "delay", np.array([ours], float), np.array([kit], float),
                      [0.0186], [0.001, 0.01])


def test_default_arc_position_between_the_kits_state_tables():
    states = [_c("B->X combinational when A", [1.0, 1.0], [1.0, 1.0]),
              _c("B->X combinational when !A", [2.0, 2.0], [2.0, 2.0])]
    # the kit's default is its fastest state at the first load and its slowest at the second; ours the maximum
    default = _c("B->X combinational", [2.0, 2.0], [1.0, 2.0])
    ev = default_arc_evidence(states + [default])
    assert list(ev["position"]) == [0.0, 1.0]
    assert list(ev["error_at_position"]) == [1.0, 0.0]
    text = "\n".join(timing_evidence(states + [default]))
    assert "slowest state (within 10 % of the spread) at 50%" in text


def test_negative_tristate_delays_are_counted_and_located():
    arc = _c("TE_B->Z three_state_disable", [-0.02, 0.01], [0.09, 0.01], timing_type="three_state_disable")
    arc.slews = [2.5074]
    text = "\n".join(timing_evidence([arc]))
    assert "1 of our 2 delays are negative (the kit's: 0), all at input slews of 2.5074 ns" in text
    assert "worst error of this arc is at one of these points" in text
