"""Energy conservation over one full input cycle, independent of the arc decks.

One ngspice run moves the related input up and back down (each edge a ramp of the
same slew, far enough apart for the output to settle) and integrates the supply
current over each edge's window and over the whole cycle.  With the paper's rule
the per-edge internal energies E_rise and E_fall measured by the characterisation
must satisfy

    E_rise + C_load Vdd^2 = Vdd x Q(rise window)
    E_fall                = Vdd x Q(fall window)
    E_rise + E_fall + C_load Vdd^2 = Vdd x Q(cycle)

so a C_load Vdd^2 taken on the wrong edge is off by C_load Vdd^2 on both edges.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..arcs.derive import Transition
from ..characterize.jobs import CellContext
from ..decks.render import levels, render
from ..spice.run import parse_records, run_ngspice, values_for

GAP = 10e-9  # s between the two input edges (the output settles well inside it)


@dataclass
class CycleEnergy:
    e_first: float  # J, Vdd x supply charge over the first edge's window
    e_second: float
    e_cycle: float
    first_output_edge: str


def cycle_energy(ctx: CellContext, tr: Transition, slew: float, load: float) -> CycleEnergy:
    """Run one cycle of ``tr``'s related pin (its edge, then the opposite one)."""
    th, corner, vdd = ctx.thresholds, ctx.corner, ctx.corner.vdd
    ramp = th.input_ramp_time(slew * ctx.time_s, tr.input_edge)
    start = 0.0 if tr.input_edge == "rise" else vdd
    end = vdd - start
    t1, t2 = 0.1e-9, 0.1e-9 + ramp + GAP
    pwl = f"0 {start} {t1:.6e} {start} {t1 + ramp:.6e} {end} {t2:.6e} {end} {t2 + ramp:.6e} {start}"
    lv1 = levels(tr, vdd, th, ctx.opts.settle_fraction)
    back = Transition(tr.pin, tr.related_pin, tr.side, "fall" if tr.input_edge == "rise" else "rise",
                      "fall" if tr.output_edge == "rise" else "rise", tr.kind)
    lv2 = levels(back, vdd, th, ctx.opts.settle_fraction)
    step = max(ramp / ctx.opts.step_points, ctx.opts.min_step)
    deck = render("cycle.sp.j2", cell=ctx.cell, corner=corner, mos_lib=corner.mos_lib or ctx.kit.mos_lib,
                  res_lib=ctx.kit.res_lib, cell_spice=ctx.cell_spice, options=ctx.opts.spice_options(),
                  static={p: v * vdd for p, v in tr.side}, related=tr.related_pin, pwl=pwl,
                  ports=[p.lower() for p in ctx.ports], subckt=ctx.subckt, out=tr.pin.lower(),
                  load_f=load * ctx.cap_f, step=step, stop=t2 + ramp + GAP, t1=t1, t2=t2,
                  settle1=lv1.v_settle, dir1=lv1.dir, settle2=lv2.v_settle, dir2=lv2.dir)
    log = run_ngspice(ctx.kit, deck, Path(ctx.workdir) / corner.name / ctx.cell / "cycle", "cycle")
    what = f"{ctx.cell} {tr.related_pin} cycle at slew {slew:g} load {load:g}, corner {corner.name}"
    v = values_for(parse_records(log), 0, ["q1", "q2", "q_cycle"], what, log)
    return CycleEnergy(-vdd * v["q1"], -vdd * v["q2"], -vdd * v["q_cycle"], tr.output_edge)
