"""The sensitivity sweep's perturbations, measured back in ngspice (DC sweeps of
sg13g2_inv_1's own devices, a few seconds): the committed 5 mV threshold steps move
the constant-current Vth by 5 mV, and PSP's mobility factor moves the drain current."""
from __future__ import annotations

from pathlib import Path

import pytest

from peakcurrent.bench.baseline import load_baseline, load_change
from peakcurrent.bench.sensitivity import MOBILITY_PARAM, MOS_SUBCKTS, measure_vth_at

pytestmark = pytest.mark.ngspice
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("pol", ["nmos", "pmos"])
def test_committed_5mV_step_moves_the_threshold_5mV(kit, build_dir, pol):
    corner = load_baseline(ROOT / "bench" / "baseline.toml").config.corner
    ch = load_change(ROOT / "bench" / "changes" / "sensitivity" / f"sens_vth_{pol}_5mV.toml")
    work = build_dir / "sensitivity_test" / pol
    v0, i0 = measure_vth_at(kit, corner, pol, None, None, work / "base")
    v1, _ = measure_vth_at(kit, corner, pol, ch.model_card["params"], None, work / "step")
    assert (v1 - v0) * 1e3 == pytest.approx(5.0, abs=0.05)
    _, i_up = measure_vth_at(kit, corner, pol, None,
                             {"param": MOBILITY_PARAM, "factor": 1.01, "subckts": list(MOS_SUBCKTS)}, work / "mob")
    assert 0.004 < i_up / i0 - 1 < 0.011  # linear-region current; series resistance takes the rest of 1 %
