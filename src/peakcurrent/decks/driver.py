"""The "driver" input shape: the edge a chain of kit inverters delivers.

Why it exists: a cell in a real path is driven by another gate, whose output edge is
neither a straight line nor cornered; characterising with that edge makes the tables
agree with gate-driven stages, and removes the current step that a ramp corner
injects into I(VDD).  As sign-off characterisers do, the edge is taken from a chain
of kit cells: ``STAGES`` x ``DRIVER_CELL`` (each loaded by the same capacitor), the
first driven by a linear ramp of the target slew, so every later stage sees a
gate-driven edge of about the slew it delivers.  The per-stage load is found by
secant iteration on the measured output slew (``ROUNDS`` decks at most, all target
slews of one edge in each), the last stage's output is captured, normalised (0 at
the rail it leaves, 1 at the rail it reaches, ends taken ``FLOOR`` from the rails)
and resampled at ``shapes.voltages``; a last scale of its time axis (below
``SLEW_RTOL``) makes its threshold crossing time exactly slew x derate.

The capture runs once per (corner, edge, slew) and is cached as JSON under
``build/cache/driver_waveform/<key>/``, the key being a hash of the corner, the content
of every file its decks make ngspice read (``spice.inputs.read_files``), the thresholds
and this module's rule; its ngspice options are its
own (``OPTIONS``), so the stimulus, an input, does not move with a run's reltol or
method.  A slew the chain cannot deliver is an error naming it.
"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..errors import SimulationError
from ..kit.corners import Corner
from ..kit.header import Thresholds
from ..kit.netlist import get_subckt
from ..kit.paths import Kit
from ..spice.inputs import content_key, read_files
from ..spice.run import parse_records, run_ngspice, values_for
from .render import render
from .shapes import Shape, from_samples, slew_span, voltages

DRIVER_CELL = "sg13g2_inv_2"
STAGES = 3
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=trap"
FLOOR = 2e-3  # the captured edge starts and ends this far (fraction of the swing) from the rails
SLEW_RTOL = 2e-3  # secant iteration stops within this of the target; the rest is a time scale
ROUNDS = 8
LOAD_PROBES = (0.0, 0.2)  # the first two loads of every target, x slew / R_EST
T_START = 20e-12  # s before the source ramp
R_EST = 10e3  # ohm: a generous slew per load of the driver cell (sizes the window, first load guess)
RULE_VERSION = 1


def cache_root() -> Path:
    """build/cache/driver_waveform under the working folder (PEAKCURRENT_CACHE overrides build/cache)."""
    return Path(os.environ.get("PEAKCURRENT_CACHE", "build/cache")) / "driver_waveform"


def cache_key(kit: Kit, corner: Corner, th: Thresholds) -> str:
    """The corner, the content of every file the chain's decks make ngspice read
    (``spice.inputs.read_files``: the corner's MOS library and everything it includes,
    the resistor library, the kit's netlist, the .spiceinit and its OSDI models; not
    where they lie), the thresholds and this module's rule."""
    files = content_key(read_files(kit, [corner.mos_lib or kit.mos_lib, kit.res_lib, kit.cell_spice]))
    key = {"corner": {**corner.to_dict(), "mos_lib": None}, "files": files, "th": asdict(th), "cell": DRIVER_CELL,
           "stages": STAGES, "options": OPTIONS, "floor": FLOOR, "voltages": voltages(th), "rule": RULE_VERSION}
    return hashlib.sha256(json.dumps(key, sort_keys=True, default=str).encode()).hexdigest()[:16]


@dataclass
class _Point:
    edge: str  # edge of the captured (last-stage) output
    slew: float  # target index slew, s
    load: float  # F per stage
    pwl: str
    step: float
    stop: float
    v_lo: float
    v_hi: float
    dir: str
    v_end: float  # within FLOOR of the rail reached: the captured window's end
    raw: str = ""


def _point(th: Thresholds, vdd: float, edge: str, slew: float, load: float, k: int) -> _Point:
    src_edge = edge if STAGES % 2 == 0 else ("fall" if edge == "rise" else "rise")
    ramp = th.input_ramp_time(slew, src_edge)
    v0, v1 = (0.0, vdd) if src_edge == "rise" else (vdd, 0.0)
    pwl = f"0 {v0:g} {T_START:.6e} {v0:g} {T_START + ramp:.6e} {v1:g}"
    lo, hi = slew_span(th, edge)  # fractions of the swing travelled
    if edge == "rise":
        v_lo, v_hi = lo * vdd, hi * vdd
    else:
        v_lo, v_hi = (1 - lo) * vdd, (1 - hi) * vdd
    v_end = (1 - FLOOR) * vdd if edge == "rise" else FLOOR * vdd
    # each stage's edge lasts about its slew (a probe load far from the target's: about
    # R_EST x load); the last edge reaches FLOOR of its rail within ~5 of its slews
    est = max(slew, R_EST * load) * th.slew_derate
    stop = T_START + ramp + STAGES * (20e-12 + est) + 6 * est
    step = min(max(est / 100, 0.05e-12), 20e-12)
    return _Point(edge, slew, load, pwl, step, stop, v_lo, v_hi, edge, v_end, raw=f"wave_{k}.raw")


def _run(kit: Kit, corner: Corner, th: Thresholds, pts: list[_Point], workdir: Path, name: str,
         write: bool = False) -> list[float]:
    sub = get_subckt(kit.cell_spice, DRIVER_CELL)
    ports = []
    for k in range(STAGES):
        node = {"A": f"n{k}", "Y": f"n{k + 1}", "VDD": "vdd", "VSS": "vss"}
        ports.append([node[p] for p in sub.ports])
    deck = render("driver.sp.j2", cell=DRIVER_CELL, stages=STAGES, corner=corner,
                  mos_lib=corner.mos_lib or kit.mos_lib, res_lib=kit.res_lib, cell_spice=kit.cell_spice,
                  options=OPTIONS, points=pts, ports=ports, write=write)
    log = run_ngspice(kit, deck, workdir, name)
    rec = parse_records(log)
    out = []
    for i, p in enumerate(pts):
        what = f"driver waveform ({STAGES} x {DRIVER_CELL}, load {p.load:.4g} F) for {p.edge} slew {p.slew:.4g} s, corner {corner.name}"
        v = values_for(rec, i, ["t_lo", "t_hi"], what, log)  # t_end: read by the abort check
        out.append(abs(v["t_hi"] - v["t_lo"]) / th.slew_derate)
    return out


def capture(kit: Kit, corner: Corner, th: Thresholds, edge: str, slews: list[float], workdir: Path
            ) -> dict[float, tuple[Shape, float]]:
    """Simulate the chain for every slew of one edge; return {slew: (shape, load per stage)}.

    Secant iteration on the per-stage load, every round one deck over all targets not yet
    within SLEW_RTOL, each point writing its waveform; a target's best point is captured."""
    from ..solver.rawfile import read_raw

    workdir = Path(workdir)
    vdd = corner.vdd
    hist: list[list[tuple[float, float, Path]]] = [[] for _ in slews]  # (load, slew, raw) per target
    loads = [[f * s / R_EST for f in LOAD_PROBES] for s in slews]
    for rnd in range(ROUNDS):
        pts, owner = [], []
        for i, cs in enumerate(loads):
            for c in cs:
                pts.append(_point(th, vdd, edge, slews[i], c, len(pts)))
                owner.append(i)
        if not pts:
            break
        for p in pts:
            p.raw = f"r{rnd}_{p.raw}"
        got = _run(kit, corner, th, pts, workdir, f"loads_{edge}_{rnd}", write=True)
        for i, p, s in zip(owner, pts, got):
            hist[i].append((p.load, s, workdir / p.raw))
        loads = [[] for _ in slews]
        for i, target in enumerate(slews):
            h = hist[i]
            if min(abs(x[1] / target - 1) for x in h) <= SLEW_RTOL:
                continue
            fastest = min(h)
            if fastest[0] == 0.0 and fastest[1] > target * (1 + SLEW_RTOL):
                raise SimulationError(
                    f"driver waveform: {STAGES} x {DRIVER_CELL} unloaded delivers a {edge} slew of {fastest[1]:.4g} s "
                    f"at corner {corner.name}, slower than the index slew {target:.4g} s")
            # secant through the two points nearest the target (slew is near-linear in load)
            (c0, s0, _), (c1, s1, _) = sorted(h, key=lambda x: abs(x[1] - target))[:2]
            c = c1 + (target - s1) * (c1 - c0) / (s1 - s0) if s1 != s0 else 2 * c1
            loads[i] = [max(c, 0.0)]
    out = {}
    v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    for i, target in enumerate(slews):
        c, s, raw = min(hist[i], key=lambda x: abs(x[1] / target - 1))
        if abs(s / target - 1) > SLEW_RTOL:
            raise SimulationError(f"driver waveform: no load of {DRIVER_CELL} found for {edge} slew {target:.4g} s at "
                                  f"corner {corner.name} in {ROUNDS} rounds (closest {s:.4g} s)")
        plot = read_raw(raw)[-1]
        t = np.real(plot["time"])
        v = np.real(plot[f"v(n{STAGES})"])
        try:
            shape = from_samples(th, edge, target, t, (v - v_from) / (v_to - v_from), FLOOR)
        except ValueError as e:
            raise SimulationError(f"driver waveform for {edge} slew {target:.4g} s at corner {corner.name}: {e}") from None
        out[target] = (shape, c)
    return out


def _slew_name(slew: float) -> str:
    return f"{slew:.6e}"


def driver_shapes(kit_root: str, corner: Corner, th: Thresholds, edge: str, slews: list[float],
                  cache: Path | None = None) -> dict[float, Shape]:
    """The driver shape at every slew (s) of ``slews``: from the cache, the missing ones
    captured now (one batch per call) and cached."""
    kit = Kit(Path(kit_root))
    folder = Path(cache or cache_root()) / cache_key(kit, corner, th)
    out: dict[float, Shape] = {}
    missing = []
    for s in slews:
        f = folder / f"{edge}_{_slew_name(s)}.json"
        if f.exists():
            d = json.loads(f.read_text())
            out[s] = Shape(tuple(d["voltages"]), tuple(d["times"]))
        else:
            missing.append(s)
    if missing:
        work = folder / f"work_{os.getpid()}"
        got = capture(kit, corner, th, edge, sorted(set(missing)), work)
        folder.mkdir(parents=True, exist_ok=True)
        for s, (shape, load) in got.items():
            f = folder / f"{edge}_{_slew_name(s)}.json"
            tmp = f.with_suffix(f".{os.getpid()}.tmp")
            tmp.write_text(json.dumps({"edge": edge, "slew": s, "load_per_stage": load, "cell": DRIVER_CELL,
                                       "stages": STAGES, "corner": corner.name, "voltages": list(shape.voltages),
                                       "times": list(shape.times)}, indent=1))
            tmp.replace(f)
            out[s] = shape
        shutil.rmtree(work, ignore_errors=True)  # decks and waveforms of the capture; the shapes are kept
    return out


def normalized_table(kit_root: str, corner: Corner, th: Thresholds, edge: str, slews: list[float]
                     ) -> tuple[list[float], list[list[float]]]:
    """(normalised voltages, times per slew) of the driver shape, for Liberty."""
    shapes = driver_shapes(kit_root, corner, th, edge, slews)
    v = list(shapes[slews[0]].voltages)
    return v, [list(shapes[s].times) for s in slews]


__all__ = ["DRIVER_CELL", "STAGES", "capture", "driver_shapes", "cache_key", "normalized_table"]
