"""Stack sizing factors in the reference paper's sense, from ngspice.

rho_X,m is the width ratio by which each transistor of an m-high series stack must
be widened so that the stack drives the same current as the inverter's single device
of the same polarity, both at |Vgs| = |Vds| = Vdd (every gate on, the whole supply
across the stack).  The reference device is sg13g2_inv_1's (W_ref), the stack
device has the cell's own L and diffusion extent, and its width is rho x W_ref;
rho is found by root finding (``rootfind.solve_ratio``) on ngspice operating points.

Alongside rho, at the same supply and corner:

* ``rho_no_body``: the same stack with each bulk tied to its own source, i.e. with
  the body effect removed (a FinFET on its own fin has none), so rho - rho_no_body
  is what the body effect of the planar bulk devices costs;
* ``kit_drive``: the current of the cell's stack at its own widths over I_ref (the
  kit's sizing: below 1 means the cell's stack is weaker than its inverter's device);
* ``v_internal``: the internal node voltages at the solution (the top device's
  source rise is its reverse body bias and its lost gate drive).

Cross-check (``delay_factor``): the inverter is first balanced (the opposite device
widened until its 50 % fall and rise delays into the load are equal); its reference
device is then replaced by the m-high stack (all gates driven together by one input)
and rho_delay is the width ratio at which the fall and rise delays are equal again.
"""
from __future__ import annotations

import itertools
import threading
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from ..decks.render import render
from ..errors import MeasureError
from ..kit.corners import Corner
from ..kit.paths import Kit
from ..spice.run import parse_records, run_ngspice, values_for
from .devices import Geometry, Stack
from .rootfind import solve_ratio
from .vth import DC_OPTIONS

TRAN_OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear"
DELAY_LOAD = 10e-15  # F: the load of the delay cross-check
_counter = itertools.count()
_lock = threading.Lock()


def _next(prefix: str) -> str:
    with _lock:
        return f"{prefix}_{next(_counter):05d}"


def stack_lines(dev: Geometry, m: int, scale: float, body: bool = True, l_scale: float = 1.0,
                top: str = "hi", bottom: str = "0", gate: str = "gate", prefix: str = "XS") -> tuple[list[str], list[str]]:
    """Instance lines of an m-high series stack from ``top`` to ``bottom`` and its internal nodes.

    nmos: drain at ``top``, source towards ``bottom`` (bulk at ``bottom``, the VSS rail);
    pmos: source at ``top`` (bulk at ``top``, the VDD rail), drain towards ``bottom``.
    ``body=False`` ties each bulk to its own source.
    """
    nodes = [top] + [f"{prefix.lower()}n{k}" for k in range(1, m)] + [bottom]
    lines = []
    for k in range(m):
        a, b = nodes[k], nodes[k + 1]
        if dev.polarity == "nmos":
            d, s, rail = a, b, bottom
        else:
            s, d, rail = a, b, top
        lines.append(dev.line(f"{prefix}{k}", d, gate, s, rail if body else s, scale, l_scale))
    return lines, nodes[1:-1]


@dataclass
class DcBench:
    """ngspice operating points of stacks at one corner and supply (one deck per point)."""

    kit: Kit
    corner: Corner
    vdd: float
    workdir: Path

    def current(self, dev: Geometry, m: int, scale: float, body: bool = True,
                l_scale: float = 1.0) -> tuple[float, dict[str, float]]:
        lines, internal = stack_lines(dev, m, scale, body, l_scale)
        what = (f"{m}-high {dev.model} stack, W={dev.w * scale:.4g} L={dev.l * l_scale:.4g}"
                f"{'' if body else ' (bulk at source)'}, {self.corner.mos} {self.corner.temperature:g} C, "
                f"Vdd {self.vdd:g} V")
        deck = render("stack_dc.sp.j2", title=what, corner=self.corner, vdd=self.vdd,
                      mos_lib=self.corner.mos_lib or self.kit.mos_lib, options=DC_OPTIONS,
                      gate_v=self.vdd if dev.polarity == "nmos" else 0.0, lines=lines, probes=internal)
        log = run_ngspice(self.kit, deck, self.workdir, _next("dc"))
        names = ["i_drive"] + [f"v_{n}" for n in internal]
        vals = values_for(parse_records(log), 0, names, what, log)
        return vals["i_drive"], {n: vals[f"v_{n}"] for n in internal}


@dataclass
class StackFactor:
    symbol: str
    cell: str
    corner: str
    temperature: float
    vdd: float
    m: int
    w_ref: float
    l: float
    i_ref: float
    rho: float
    rho_no_body: float
    kit_ratio: float
    kit_drive: float
    v_internal: dict[str, float] = field(default_factory=dict)
    rho_delay: float | None = None
    balance: float | None = None  # opposite-device width ratio of the balanced inverter

    def to_dict(self) -> dict:
        return asdict(self)


def stack_geometry(stack: Stack) -> Geometry:
    """The cell's stack device with the inverter's width: scale 1 = W_ref."""
    return replace(stack.device, w=stack.reference.w)


def dc_factor(kit: Kit, corner: Corner, vdd: float, stack: Stack, workdir: Path) -> StackFactor:
    bench = DcBench(kit, corner, vdd, Path(workdir))
    ref, dev, m = stack.reference, stack_geometry(stack), stack.m
    tag = f"{stack.spec.symbol} ({stack.spec.cell}, {corner.mos}, {corner.temperature:g} C, Vdd {vdd:g} V)"
    i_ref, _ = bench.current(ref, 1, 1.0)
    rho = solve_ratio(lambda r: bench.current(dev, m, r)[0], i_ref, f"stack factor {tag}")
    _, v_int = bench.current(dev, m, rho)
    rho_nb = solve_ratio(lambda r: bench.current(dev, m, r, body=False)[0], i_ref,
                         f"stack factor without body effect {tag}")
    i_kit, _ = bench.current(dev, m, stack.kit_ratio)
    return StackFactor(stack.spec.symbol, stack.spec.cell, corner.mos, corner.temperature, vdd, m, ref.w, dev.l,
                       i_ref, rho, rho_nb, stack.kit_ratio, i_kit / i_ref, v_int)


# ---------------------------------------------------------------- delay cross-check

@dataclass
class DelayBench:
    kit: Kit
    corner: Corner
    vdd: float
    workdir: Path
    load: float = DELAY_LOAD

    def delays(self, pull_down: list[str], pull_up: list[str], i_fall: float, i_rise: float,
               ramp: float, what: str) -> tuple[float, float]:
        """(t_fall, t_rise) 50 %-50 % of the gate; the windows follow the estimated currents."""
        t_f = self.load * self.vdd / i_fall
        t_r = self.load * self.vdd / i_rise
        t1 = ramp
        t2 = t1 + ramp + 40 * t_f
        stop = t2 + ramp + 40 * t_r
        step = min(t_f, t_r, ramp) / 100
        deck = render("stack_delay.sp.j2", title=what, corner=self.corner, vdd=self.vdd, load=self.load,
                      mos_lib=self.corner.mos_lib or self.kit.mos_lib, options=TRAN_OPTIONS, ramp=ramp,
                      t1=t1, t2=t2, stop=stop, step=step, lines=pull_down + pull_up)
        log = run_ngspice(self.kit, deck, self.workdir, _next("tran"))
        v = values_for(parse_records(log), 0, ["t_fall", "t_rise", "v_low", "v_end"], what, log)
        if v["v_low"] > 0.02 * self.vdd or v["v_end"] < 0.98 * self.vdd:
            raise MeasureError(f"{what}: output did not settle within its window (low {v['v_low']:.4g} V, "
                               f"high {v['v_end']:.4g} V at Vdd {self.vdd:g} V)")
        if not (v["t_fall"] > 0 and v["t_rise"] > 0):
            raise MeasureError(f"{what}: non-positive delay (fall {v['t_fall']:.4g} s, rise {v['t_rise']:.4g} s)")
        return v["t_fall"], v["t_rise"]


def _networks(nmos: Geometry, n_m: int, n_scale: float, pmos: Geometry, p_m: int,
              p_scale: float) -> tuple[list[str], list[str]]:
    down, _ = stack_lines(nmos, n_m, n_scale, top="out", bottom="0", gate="in", prefix="XN")
    up, _ = stack_lines(pmos, p_m, p_scale, top="vdd", bottom="out", gate="in", prefix="XP")
    return down, up


def balance_inverter(kit: Kit, corner: Corner, vdd: float, ref: Geometry, opposite: Geometry, workdir: Path,
                     load: float = DELAY_LOAD) -> float:
    """Width ratio of the inverter's opposite device at which its fall and rise delays are equal."""
    wd = Path(workdir)
    bench = DelayBench(kit, corner, vdd, wd, load)
    dcb = DcBench(kit, corner, vdd, wd)
    i_ref, _ = dcb.current(ref, 1, 1.0)
    i_opp, _ = dcb.current(opposite, 1, 1.0)
    ramp = load * vdd / i_ref
    tag = f"inverter balance ({ref.model} reference, {corner.mos}, Vdd {vdd:g} V)"

    def ratio(s: float) -> float:
        if ref.polarity == "nmos":
            down, up = _networks(ref, 1, 1.0, opposite, 1, s)
            tf, tr = bench.delays(down, up, i_ref, i_opp * s, ramp, f"opposite x{s:.4g}, {tag}")
            return tf / tr  # the pmos widened: rise speeds up, fall/rise grows
        down, up = _networks(opposite, 1, s, ref, 1, 1.0)
        tf, tr = bench.delays(down, up, i_opp * s, i_ref, ramp, f"opposite x{s:.4g}, {tag}")
        return tr / tf

    return solve_ratio(ratio, 1.0, tag)


def delay_factor(kit: Kit, corner: Corner, vdd: float, stack: Stack, opposite: Geometry, balance: float,
                 dc: StackFactor, workdir: Path, load: float = DELAY_LOAD) -> float:
    """rho_delay: the cross-check of ``dc`` by equal fall and rise delays (``balance`` from
    ``balance_inverter`` for the same reference, opposite device, corner and supply)."""
    wd = Path(workdir)
    bench = DelayBench(kit, corner, vdd, wd, load)
    dcb = DcBench(kit, corner, vdd, wd)
    dev, m = stack_geometry(stack), stack.m
    i_ref = dc.i_ref
    i_opp, _ = dcb.current(opposite, 1, 1.0)
    ramp = load * vdd / i_ref
    tag = f"{stack.spec.symbol} delay balance ({stack.spec.cell}, {corner.mos}, Vdd {vdd:g} V)"

    def gate_ratio(r: float) -> float:
        i_stack = i_ref * r / dc.rho  # window estimate only
        if dev.polarity == "nmos":
            down, up = _networks(dev, m, r, opposite, 1, balance)
            tf, tr = bench.delays(down, up, i_stack, i_opp * balance, ramp, f"stack x{r:.4g}, {tag}")
            return tr / tf  # the stack widened: fall speeds up, rise/fall grows
        down, up = _networks(opposite, 1, balance, dev, m, r)
        tf, tr = bench.delays(down, up, i_opp * balance, i_stack, ramp, f"stack x{r:.4g}, {tag}")
        return tf / tr

    return solve_ratio(gate_ratio, 1.0, tag, lo=max(0.5, dc.rho / 2), hi=dc.rho * 2)
