"""Threshold voltage of sg13_lv_nmos / sg13_lv_pmos, measured in ngspice.

Method: a DC sweep of |Vgs| from 0 to ``vgs_max`` in 5 mV steps on the inverter's own
device (sg13g2_inv_1: nmos W = 0.74 um, pmos W = 1.12 um, L = 0.13 um), source and
bulk at 0 V, at |Vds| = 50 mV (linear region) and at |Vds| = the nominal 1.2 V
(saturation).  Two extractions of the same curves:

* constant current (the primary value): Vth is the |Vgs| at which
  |Id| = 100 nA x W/L;
* maximum-gm linear extrapolation (linear sweep only): the tangent at the largest
  gm meets |Id| = 0 at Vgs0, and Vth = Vgs0 - |Vds|/2.

The saturation value minus the linear one, over the Vds step, is the DIBL.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..decks.render import render
from ..errors import MeasureError, SimulationError
from ..kit.corners import Corner
from ..kit.paths import Kit
from ..spice.run import parse_records, run_ngspice
from .devices import Geometry

I_PER_SQUARE = 100e-9  # A: constant-current criterion, x W/L
VDS_LIN = 0.05
VGS_STEP = 0.005
DC_OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9"


def vth_constant_current(vgs: np.ndarray, i_d: np.ndarray, w: float, l: float,
                         i_per_square: float = I_PER_SQUARE) -> float:
    """|Vgs| where |Id| first reaches i_per_square x W/L (log-linear interpolation)."""
    vgs, i_d = np.abs(np.asarray(vgs, float)), np.abs(np.asarray(i_d, float))
    target = i_per_square * w / l
    above = np.nonzero(i_d >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"constant-current Vth: |Id| never crosses {target:.3g} A inside the sweep "
                           f"({i_d.min():.3g}..{i_d.max():.3g} A)")
    k = above[0]
    y0, y1 = np.log(max(i_d[k - 1], 1e-30)), np.log(i_d[k])
    return float(vgs[k - 1] + (np.log(target) - y0) / (y1 - y0) * (vgs[k] - vgs[k - 1]))


def vth_max_gm(vgs: np.ndarray, i_d: np.ndarray, vds: float) -> float:
    """Linear extrapolation at maximum transconductance, minus |Vds|/2."""
    vgs, i_d = np.abs(np.asarray(vgs, float)), np.abs(np.asarray(i_d, float))
    gm = np.gradient(i_d, vgs)
    k = int(np.argmax(gm))
    if gm[k] <= 0:
        raise MeasureError("max-gm Vth: no positive transconductance in the sweep")
    return float(vgs[k] - i_d[k] / gm[k] - abs(vds) / 2)


@dataclass(frozen=True)
class VthResult:
    polarity: str
    model: str
    w: float
    l: float
    corner: str
    temperature: float
    vds_lin: float
    vds_sat: float
    vth_cc_lin: float
    vth_cc_sat: float
    vth_gm_lin: float

    @property
    def dibl(self) -> float:
        """mV of threshold lost per V of |Vds| (constant-current values)."""
        return (self.vth_cc_lin - self.vth_cc_sat) / (self.vds_sat - self.vds_lin) * 1e3

    def to_dict(self) -> dict:
        return asdict(self) | {"dibl_mV_per_V": self.dibl}


def device_curves(kit: Kit, corner: Corner, dev: Geometry, workdir: Path, vds_sat: float = 1.2,
                  vgs_max: float = 1.2) -> list[tuple[np.ndarray, np.ndarray]]:
    """|Vgs| and |Id| of ``dev`` swept at |Vds| = 50 mV and ``vds_sat``."""
    what = f"device sweep of {dev.model} W={dev.w:.3g} L={dev.l:.3g} at {corner.mos} {corner.temperature:g} C"
    sign = -1.0 if dev.polarity == "pmos" else 1.0
    name = f"vth_{dev.polarity}_{corner.mos}_{corner.temperature:g}C".replace("-", "m")
    sweeps = [dict(swept="VG", fixed="VD", fixed_v=sign * VDS_LIN, stop=sign * vgs_max, step=sign * VGS_STEP,
                   file=f"{name}_lin.txt"),
              dict(swept="VG", fixed="VD", fixed_v=sign * vds_sat, stop=sign * vgs_max, step=sign * VGS_STEP,
                   file=f"{name}_sat.txt")]
    deck = render("stack_vth.sp.j2", dev=dict(name=dev.polarity, model=dev.model, w=dev.w, l=dev.l,
                                               line=dev.line("XDUT", "d", "g", "0", "0")),
                  corner=corner, mos_lib=corner.mos_lib or kit.mos_lib, options=DC_OPTIONS, sweeps=sweeps)
    workdir = Path(workdir)
    for sw in sweeps:
        (workdir / sw["file"]).unlink(missing_ok=True)
    log = run_ngspice(kit, deck, workdir, name)
    recs = parse_records(log)
    curves = []
    for i, sw in enumerate(sweeps):
        p = workdir / sw["file"]
        if i not in recs or not p.exists():
            raise SimulationError(f"{what}: no result for sweep {i} ({sw['swept']} with {sw['fixed']} at "
                                  f"{sw['fixed_v']} V)")
        data = np.loadtxt(p, ndmin=2)
        expected = int(round(abs(sw["stop"] / sw["step"]))) + 1
        if data.shape[0] != expected:
            raise SimulationError(f"{what}: sweep {i} has {data.shape[0]} of {expected} points")
        curves.append((np.abs(data[:, 0]), np.abs(data[:, 1])))
    return curves


def measure_vth(kit: Kit, corner: Corner, dev: Geometry, workdir: Path, vds_sat: float = 1.2,
                vgs_max: float = 1.2) -> VthResult:
    """Sweep ``dev`` at |Vds| = 50 mV and ``vds_sat`` and extract its threshold."""
    (vl, il), (vs, isat) = device_curves(kit, corner, dev, workdir, vds_sat, vgs_max)
    vth_sat = vth_constant_current(vs, isat, dev.w, dev.l)
    return VthResult(dev.polarity, dev.model, dev.w, dev.l, corner.mos, corner.temperature, VDS_LIN, vds_sat,
                     vth_cc_lin=vth_constant_current(vl, il, dev.w, dev.l), vth_cc_sat=vth_sat,
                     vth_gm_lin=vth_max_gm(vl, il, VDS_LIN))
