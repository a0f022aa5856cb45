"""The whole stack study: Vth, supplies, stack factors and their delay cross-check.

Runs many small ngspice decks (each well under a second) from ``jobs`` threads, so at
most ``jobs`` ngspice processes run at a time, and saves one JSON under build/stack/.

* Vth of the inverter's nmos and pmos at mos_tt, mos_ss and mos_ff (25 C);
* the supplies from the tt values (``supplies.choose_supplies``);
* rho (and rho without body effect) of the four stacks at nominal, reduced and
  near-threshold supply at the three MOS corners, all at 25 C so that only the
  process moves; at tt also a supply sweep down into subthreshold (rho only);
* at tt and the three supplies, rho by equal fall and rise delays.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..characterize.results import atomic_write
from ..kit.corners import Corner
from ..kit.paths import Kit
from .devices import STACKS, load_stack, reference_device
from .factors import DcBench, StackFactor, balance_inverter, dc_factor, delay_factor, stack_geometry
from .rootfind import solve_ratio
from .supplies import NOMINAL, Supplies, choose_supplies
from .vth import VthResult, measure_vth

MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
TEMPERATURE = 25.0
SWEEP_EXTRA = (1.0, 0.6, 0.4, 0.3)  # tt only, rho only


def study_corner(mos: str) -> Corner:
    return Corner(f"stack_{mos}", mos, "res_typ", TEMPERATURE, NOMINAL, None)


def measure_all_vth(kit: Kit, workdir: Path, jobs: int = 2, mos_corners=MOS_CORNERS) -> dict[str, dict[str, VthResult]]:
    # one folder per thread: run_ngspice's .spiceinit copy is named by process id only
    tasks = [(mos, pol) for mos in mos_corners for pol in ("nmos", "pmos")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {t: pool.submit(measure_vth, kit, study_corner(t[0]), reference_device(kit.cell_spice, t[1]),
                               Path(workdir) / "vth" / f"{t[0]}_{t[1]}") for t in tasks}
        out: dict[str, dict[str, VthResult]] = {}
        for (mos, pol), f in futs.items():
            out.setdefault(mos, {})[pol] = f.result()
    return out


def supplies_from(vth: dict[str, dict[str, VthResult]]) -> Supplies:
    tt = vth["mos_tt"]
    return choose_supplies(tt["nmos"].vth_cc_lin, tt["pmos"].vth_cc_lin)


def rho_only(kit: Kit, corner: Corner, vdd: float, stack, workdir: Path) -> dict:
    bench = DcBench(kit, corner, vdd, Path(workdir))
    i_ref, _ = bench.current(stack.reference, 1, 1.0)
    dev = stack_geometry(stack)
    rho = solve_ratio(lambda r: bench.current(dev, stack.m, r)[0], i_ref,
                      f"stack factor {stack.spec.symbol} ({corner.mos}, Vdd {vdd:g} V)")
    return dict(symbol=stack.spec.symbol, corner=corner.mos, vdd=vdd, rho=rho, i_ref=i_ref)


@dataclass
class StudyResult:
    vth: dict
    supplies: dict
    factors: list[dict]
    sweep: list[dict]
    seconds: float

    def save(self, path: Path) -> Path:
        atomic_write(Path(path), json.dumps(self.__dict__, indent=1))
        return Path(path)

    @classmethod
    def load(cls, path: Path) -> "StudyResult":
        return cls(**json.loads(Path(path).read_text()))


def run_study(kit: Kit, workdir: Path, jobs: int = 2, mos_corners=MOS_CORNERS, delay_check: bool = True,
              sweep: bool = True) -> StudyResult:
    t0 = time.time()
    workdir = Path(workdir)
    vth = measure_all_vth(kit, workdir, jobs, mos_corners)
    sup = supplies_from(vth)
    supplies = (sup.nominal, sup.reduced, sup.near)
    stacks = [load_stack(kit.cell_spice, s) for s in STACKS]
    refs = {p: reference_device(kit.cell_spice, p) for p in ("nmos", "pmos")}
    other = {"nmos": "pmos", "pmos": "nmos"}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        dc = {(mos, v, st.spec.symbol): pool.submit(dc_factor, kit, study_corner(mos), v, st,
                                                    workdir / f"dc_{mos}_{v:g}_{st.spec.symbol[4]}{st.m}")
              for mos in mos_corners for v in supplies for st in stacks}
        sw = [pool.submit(rho_only, kit, study_corner("mos_tt"), v, st, workdir / f"sweep_{v:g}_{st.spec.symbol[4]}{st.m}")
              for v in (SWEEP_EXTRA if sweep else ()) for st in stacks]
        bal = {}
        if delay_check:
            tt = study_corner("mos_tt")
            bal = {(v, p): pool.submit(balance_inverter, kit, tt, v, refs[p], refs[other[p]],
                                       workdir / f"balance_{v:g}_{p}")
                   for v in supplies for p in ("nmos", "pmos")}
        factors: dict = {k: f.result() for k, f in dc.items()}
        balances = {k: f.result() for k, f in bal.items()}
        delays = {}
        if delay_check:
            tt = study_corner("mos_tt")
            delays = {(v, st.spec.symbol): pool.submit(
                delay_factor, kit, tt, v, st, refs[other[st.spec.polarity]], balances[(v, st.spec.polarity)],
                factors[("mos_tt", v, st.spec.symbol)], workdir / f"delay_{v:g}_{st.spec.symbol[4]}{st.m}")
                for v in supplies for st in stacks}
        sweep_rows = [f.result() for f in sw]
        for (v, sym), f in delays.items():
            fac: StackFactor = factors[("mos_tt", v, sym)]
            fac.rho_delay = f.result()
            fac.balance = balances[(v, fac.symbol[4].lower() + "mos")]
    sweep_rows += [dict(symbol=f.symbol, corner=f.corner, vdd=f.vdd, rho=f.rho, i_ref=f.i_ref)
                   for f in factors.values() if f.corner == "mos_tt"]
    sweep_rows.sort(key=lambda r: (r["symbol"], -r["vdd"]))
    return StudyResult(vth={mos: {p: r.to_dict() for p, r in d.items()} for mos, d in vth.items()},
                       supplies=sup.to_dict(), factors=[f.to_dict() for f in factors.values()],
                       sweep=sweep_rows, seconds=time.time() - t0)
