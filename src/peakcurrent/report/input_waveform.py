"""Which input shape to characterise with: the measurement behind ``[sim] input_waveform``.

Why it exists: the shape of the input edge is a choice (``decks.shapes``), and it is
made by measurement, on two questions:

1. Do the tables agree with a gate-driven stage?  One stage at transistor level: a
   linear ramp drives a kit gate (``DRIVERS``), whose output, loaded by an extra
   ``C_A`` besides the cell's own input, drives the cell; its input slew (20-80 % /
   derate) is measured at the cell's pin, its delay (50 % in to 50 % out) and output
   slew at its output, under the loads ``LOADS``.  The NLDM tables characterised with
   each shape (the cell's arc on the kit's 7 x 7 grid) are interpolated bilinearly at
   the measured input slew and the load, as OpenSTA does, and compared.
2. Does the shape remove the ramp-corner spike from the supply-current peak?  The
   same arcs at the deck's step rule against a ten times finer reference (step /
   400, reltol 1e-4, as ``benchmarks/step_rule.py``), per quantity, worst over the
   grid and at the fastest slew and largest loads of the rising input.

``python -m peakcurrent.report.input_waveform [--jobs 2]`` runs both for nand2_1 A
(B = 1) at tt and writes ``reports/driver_waveform.md``.
"""
from __future__ import annotations

import argparse
import json
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from types import SimpleNamespace
from pathlib import Path

import numpy as np

from ..characterize.config import SHAPES, SimOptions
from ..characterize.results import atomic_write
from ..characterize.jobs import TransitionJob, run_job, transition_points
from ..characterize.run import plan_cell, prepare_input_shapes
from ..decks.render import render
from ..decks.shapes import slew_span
from ..kit.corners import Corner, get_corner
from ..kit.header import Header, read_header
from ..kit.netlist import get_subckt
from ..kit.paths import Kit, find_kit
from ..spice.run import parse_records, run_ngspice, values_for

CELL, PIN, SIDE = "sg13g2_nand2_1", "A", {"B": 1}
DRIVERS = ("sg13g2_inv_1", "sg13g2_inv_4")
C_A = (0.0, 20e-15, 100e-15)  # F on the cell's input besides its own pin
LOADS = (0.0234e-12, 0.108e-12, 0.3e-12)  # F on the cell's output (kit load index values)
SOURCE_SLEW = 50e-12  # s, the linear ramp into the driver
FINE = dict(step_points=400.0, reltol=1e-4, min_step=0.01e-12)
QUANTITIES = ("delay", "slew", "e_supply", "idd_peak", "idd_rms", "iout_peak", "iout_rms")


@dataclass
class StagePoint:
    edge: str  # the cell's input edge
    driver: str
    c_a: float
    load: float  # F
    slew_in: float  # s (index slew: 20-80 % / derate)
    delay: float  # s
    slew_out: float  # s


def _stage_points(header: Header, corner: Corner) -> list[dict]:
    th, vdd = header.thresholds, corner.vdd
    pts = []
    for src_edge in ("rise", "fall"):
        a_edge = "fall" if src_edge == "rise" else "rise"  # the driver inverts
        y_edge = "fall" if a_edge == "rise" else "rise"  # so does nand2 A (B = 1)
        ramp = th.input_ramp_time(SOURCE_SLEW, src_edge)
        v0, v1 = (0.0, vdd) if src_edge == "rise" else (vdd, 0.0)
        for c_a in C_A:
            for load in LOADS:
                levels = {}
                for node, edge in (("a", a_edge), ("y", y_edge)):
                    lo, hi = slew_span(th, edge)
                    mid = (th.input_rise if edge == "rise" else 100 - th.input_fall) / 100 if node == "a" else \
                        (th.output_rise if edge == "rise" else 100 - th.output_fall) / 100
                    f = (lambda x: x * vdd) if edge == "rise" else (lambda x: (1 - x) * vdd)
                    levels.update({f"{node}_lo": f(lo), f"{node}_hi": f(hi), f"{node}_mid": f(mid), f"{node}_dir": edge})
                pts.append(dict(src_edge=src_edge, edge=a_edge, c_a=c_a, load=load,
                                pwl=f"0 {v0:g} 20e-12 {v0:g} {20e-12 + ramp:.6e} {v1:g}", step=0.1e-12, stop=8e-9,
                                **levels))
    return pts


def run_stage(kit: Kit, header: Header, corner: Corner, workdir: Path) -> list[StagePoint]:
    """The gate-driven stage at every (driver, C_A, load, edge), transistor level."""
    out = []
    sub = get_subckt(kit.cell_spice, CELL)
    for driver in DRIVERS:
        dsub = get_subckt(kit.cell_spice, driver)
        dnodes = {"A": "src", "Y": "a", "VDD": "vdd", "VSS": "vss"}
        nodes = {PIN: "a", "Y": "y", "VDD": "vdd", "VSS": "vss", **{p: p.lower() for p in SIDE}}
        pts = _stage_points(header, corner)
        deck = render("stage.sp.j2", driver=driver, cell=CELL, pin=PIN, side=[f"{k}={v}" for k, v in SIDE.items()],
                      corner=corner, mos_lib=corner.mos_lib or kit.mos_lib, res_lib=kit.res_lib,
                      cell_spice=kit.cell_spice, options="reltol=1e-4 abstol=1e-13 vntol=1e-7 method=trap",
                      points=[SimpleNamespace(**p) for p in pts], driver_ports=[dnodes[p] for p in dsub.ports],
                      side_sources=[(k, v * corner.vdd) for k, v in SIDE.items()],
                      ports=[nodes[p] for p in sub.ports])
        log = run_ngspice(kit, deck, Path(workdir) / "stage", f"stage_{driver}")
        rec = parse_records(log)
        for i, p in enumerate(pts):
            v = values_for(rec, i, ["a_lo", "a_hi", "a_mid", "y_lo", "y_hi", "y_mid"],
                           f"stage {driver} -> {CELL} {PIN} {p['edge']}, C_A {p['c_a']:g} F, load {p['load']:g} F", log)
            out.append(StagePoint(p["edge"], driver, p["c_a"], p["load"],
                                  abs(v["a_hi"] - v["a_lo"]) / header.thresholds.slew_derate,
                                  v["y_mid"] - v["a_mid"], abs(v["y_hi"] - v["y_lo"]) / header.thresholds.slew_derate))
    return out


def bilinear(x1: np.ndarray, x2: np.ndarray, table: np.ndarray, a: float, b: float) -> float:
    """OpenSTA's table lookup: bilinear in the two indices, extrapolating linearly outside."""
    from ..verify.liberty_power import reader_weights

    i, u = reader_weights(a, x1)
    j, w = reader_weights(b, x2)
    return float((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i + 1, j]
                 + (1 - u) * w * table[i, j + 1] + u * w * table[i + 1, j + 1])


def _jobs(kit: Kit, header: Header, corner: Corner, shape: str, fine: bool, workdir: Path):
    opts = SimOptions(input_waveform=shape, **(FINE if fine else {}))
    plan = plan_cell(kit, header, CELL, corner, opts, Path(workdir) / f"{shape}_{'fine' if fine else 'deck'}")
    trs = [t for t in plan.arcs.transitions if t.kind == "combinational" and t.related_pin == PIN
           and dict(t.side) == SIDE]
    return plan, [TransitionJob(plan.ctx, t, tuple(transition_points(t, plan.grid))) for t in trs]


def characterise(kit: Kit, header: Header, corner: Corner, workdir: Path, jobs: int) -> dict:
    """{(shape, 'deck'|'fine', input edge): {"slews", "loads", quantity: table}} in SI units."""
    work, plans = [], []
    for shape in SHAPES:
        for fine in (False, True):
            plan, js = _jobs(kit, header, corner, shape, fine, workdir)
            plans.append(plan)
            work += [((shape, "fine" if fine else "deck", j.transition.input_edge), j) for j in js]
    prepare_input_shapes(plans)
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(run_job, [j for _, j in work]))
    out = {}
    for (key, job), res in zip(work, results):
        slews = sorted({s for s, _ in job.points})
        loads = sorted({c for _, c in job.points})
        tabs = {q: np.zeros((len(slews), len(loads))) for q in QUANTITIES}
        for (s, c), v in zip(job.points, res.points):
            for q in QUANTITIES:
                tabs[q][slews.index(s), loads.index(c)] = v[q]
        out[key] = dict(slews=np.asarray(slews) * header.units.time_s, loads=np.asarray(loads) * header.units.capacitance_f,
                        **tabs)
    return out


def stage_errors(stage: list[StagePoint], tables: dict, shape: str) -> dict[str, np.ndarray]:
    err = {"delay": [], "slew": []}
    for p in stage:
        t = tables[(shape, "deck", p.edge)]
        d = bilinear(t["slews"], t["loads"], t["delay"], p.slew_in, p.load)
        s = bilinear(t["slews"], t["loads"], t["slew"], p.slew_in, p.load)
        err["delay"].append(d / p.delay - 1)
        err["slew"].append(s / p.slew_out - 1)
    return {k: np.asarray(v) for k, v in err.items()}


def floor_errors(tables: dict, shape: str) -> dict[str, tuple[float, float]]:
    """Per quantity: (worst over both edges and the grid, worst at the fastest slew and the
    three largest loads of the rising input), deck vs fine, relative to max(|fine|, 5 % of
    the transition's largest |fine|) as benchmarks/step_rule.py."""
    out = {}
    for q in QUANTITIES:
        worst, corner_err = 0.0, 0.0
        for edge in ("rise", "fall"):
            a, b = tables[(shape, "deck", edge)][q], tables[(shape, "fine", edge)][q]
            scale = np.maximum(np.abs(b), 0.05 * np.max(np.abs(b)))
            e = np.abs(a - b) / scale
            worst = max(worst, float(e.max()))
            if edge == "rise":
                corner_err = float(e[0, -3:].max())
        out[q] = (worst, corner_err)
    return out


def write_report(path: Path, stage: list[StagePoint], tables: dict, seconds: float, corner: Corner) -> str:
    lines = ["# Input waveform: which shape the tables are characterised with",
             "",
             "Written by `python -m peakcurrent.report.input_waveform` from this checkout's own ngspice runs "
             f"(corner {corner.name}, {seconds / 60:.0f} min). Shapes (`[sim] input_waveform`, `decks/shapes.py`): "
             "`ideal` the linear ramp; `smooth` the raised cosine (1 − cos(πt/T))/2, T set so that its 20–80 % time "
             f"is the index slew; `driver` the output of 3 × sg13g2_inv_2, each loaded so that the last one's 20–80 % "
             "time is the index slew, captured per (slew, edge, corner) (`decks/driver.py`). Every shape keeps the "
             "index slew's meaning (threshold crossing time / slew_derate_from_library).",
             "",
             f"## 1. Tables against a gate-driven stage ({CELL} {PIN}, {', '.join(f'{k}={v}' for k, v in SIDE.items())})",
             "",
             f"Transistor level: a {SOURCE_SLEW * 1e12:g} ps ramp drives {' or '.join(DRIVERS)}, whose output, "
             f"loaded by {', '.join(f'{c * 1e15:g}' for c in C_A)} fF besides the cell's pin, drives the cell; loads "
             f"{', '.join(f'{c * 1e12:g}' for c in LOADS)} pF; both edges: {len(stage)} points, cell input slews "
             f"{min(p.slew_in for p in stage) * 1e12:.0f}–{max(p.slew_in for p in stage) * 1e12:.0f} ps. Prediction: "
             "each shape's 7 × 7 tables interpolated bilinearly at the measured input slew and the load. "
             "Error = table / stage − 1.",
             "",
             "| shape | delay: median abs | delay: worst | output slew: median abs | output slew: worst |",
             "|---|---|---|---|---|"]
    scores = {}
    for shape in SHAPES:
        e = stage_errors(stage, tables, shape)
        worst = {k: v[np.argmax(np.abs(v))] for k, v in e.items()}
        med = {k: float(np.median(np.abs(v))) for k, v in e.items()}
        scores[shape] = max(abs(worst["delay"]), abs(worst["slew"]))
        lines.append(f"| {shape} | {100 * med['delay']:.2f} % | {100 * worst['delay']:+.2f} % | "
                     f"{100 * med['slew']:.2f} % | {100 * worst['slew']:+.2f} % |")
    lines += ["", "## 2. The supply-current peak: deck step against a ten times finer reference",
              "",
              "The same arc, the full 7 × 7 grid, the deck's step rule (trap, fastest edge / 40, ≤ 10 ps) against "
              "step / 400 at reltol 1e-4 with the same shape. Error relative to max(|reference|, 5 % of the "
              "transition's largest value) as `benchmarks/step_rule.py`. 'corner' = the rising input at the fastest "
              "slew (0.0186 ns) and the three largest loads, where the ideal ramp's corner spike sits "
              "(reports/characterisation.md: 6.35 %).",
              "",
              "| quantity | " + " | ".join(f"{s}: worst | {s}: corner" for s in SHAPES) + " |",
              "|---|" + "---|---|" * len(SHAPES)]
    floors = {s: floor_errors(tables, s) for s in SHAPES}
    for q in QUANTITIES:
        lines.append(f"| {q} | " + " | ".join(f"{100 * floors[s][q][0]:.2f} % | {100 * floors[s][q][1]:.2f} %"
                                             for s in SHAPES) + " |")
    peak = {s: floors[s]["idd_peak"][0] for s in SHAPES}
    best_stage = min(scores, key=scores.get)
    best_peak = min(peak, key=peak.get)
    lines += ["", "## Choice", "",
              f"Closest to the gate-driven stage (worst of delay and slew): **{best_stage}** "
              f"({', '.join(f'{s} {100 * scores[s]:.2f} %' for s in SHAPES)}). "
              f"Smallest I(VDD)-peak floor: **{best_peak}** ({', '.join(f'{s} {100 * peak[s]:.2f} %' for s in SHAPES)}).",
              ""]
    text = "\n".join(lines)
    atomic_write(Path(path), text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="reports/driver_waveform.md")
    args = ap.parse_args(argv)
    t0 = time.time()
    kit = find_kit()
    header = read_header(kit.liberty("typ"), kit.lef, Path(args.build) / "cache")
    corner = get_corner("tt")
    work = Path(args.build) / "input_waveform"
    stage = run_stage(kit, header, corner, work)
    tables = characterise(kit, header, corner, work, args.jobs)
    (work / "measured.json").write_text(json.dumps({"stage": [p.__dict__ for p in stage]}, indent=1))
    print(write_report(Path(args.out), stage, tables, time.time() - t0, corner))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
