"""ngspice playback of the written limits.

* max_capacitance: the load written in a Liberty file (read back from the file, so
  a wrong file is what gets simulated) is applied to the pin's binding transition
  at the binding input slew, with the same deck as the root finder; the binding
  criterion (output slew / max_transition, or RMS output current / limit) must be
  1 within ``maxcap_rtol``.  A pin whose written value is far off shows a ratio far
  from 1, which is reported by cell and pin.
* em_max_toggle_rate: the cell is driven with a periodic input (the related pin
  toggling, the other inputs at the table's side state) at the tabulated rate
  (``realisable`` points) or at the fastest full-swing rate (one toggle per the
  longer edge window or input ramp, for points whose tabulated rate is beyond it); the RMS output current
  over whole periods after the first is compared with the limit (realisable) or
  with the formula's prediction, which must then also lie below the limit.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..characterize.run import CellPlan
from ..decks.shapes import input_shapes
from ..errors import LibertyCheckError, MeasureError
from ..spice.run import parse_records, run_ngspice, values_for
from .evaluate import Evaluator
from .maxcap import PinLimits
from .toggle import EmTable, rms_at_rate

T_FIRST = 0.2e-9  # s before the first input edge
WARM_PERIODS = 1  # periods simulated before the measured ones
MEASURED_PERIODS = 2


@dataclass
class CheckResult:
    kind: str  # maxcap | em
    cell: str
    pin: str
    what: str  # criterion or related pin and point
    load: float  # library capacitance units
    input_slew: float  # library time units
    expected: float  # target in SI (s or A)
    measured: float
    ratio: float  # measured / expected
    rtol: float
    ok: bool
    note: str = ""
    v_out_min: float = float("nan")  # em playback: output range over the measured periods (V)
    v_out_max: float = float("nan")

    def to_dict(self) -> dict:
        return asdict(self)

    def line(self) -> str:
        return (f"{self.cell}/{self.pin} {self.kind} {self.what}: load {self.load:.6g}, input slew {self.input_slew:g}: "
                f"measured {self.measured:.5g} vs {self.expected:.5g} (ratio {self.ratio:.4f}, tolerance "
                f"{self.rtol:.1%}) {'ok' if self.ok else 'OUT OF TOLERANCE'}")


# ---- reading limits back from a written Liberty file

def read_liberty_limits(path: Path) -> dict:
    """{'default_max_transition', 'inputs': {(cell, pin): max_transition},
    'outputs': {(cell, pin): max_capacitance}, 'em': {(cell, pin, related): (i1, i2, values)}}"""
    from liberty.parser import parse_liberty

    try:
        lib = parse_liberty(Path(path).read_text())
    except Exception as e:  # noqa: BLE001 - any parse failure is the finding
        raise LibertyCheckError(f"{path}: liberty-parser cannot read it: {e}") from None
    s = lambda v: str(v).strip().strip('"')  # noqa: E731
    out = {"default_max_transition": float(lib["default_max_transition"]) if lib["default_max_transition"] is not None
           else None, "inputs": {}, "outputs": {}, "em": {}}
    for c in lib.get_groups("cell"):
        cell = s(c.args[0])
        for p in c.get_groups("pin"):
            pin = s(p.args[0])
            direction = s(p["direction"])
            if direction == "input":
                out["inputs"][(cell, pin)] = float(p["max_transition"]) if p["max_transition"] is not None else None
            elif direction == "output":
                out["outputs"][(cell, pin)] = float(p["max_capacitance"]) if p["max_capacitance"] is not None else None
                for em in p.get_groups("electromigration"):
                    for t in em.get_groups("em_max_toggle_rate"):
                        out["em"][(cell, pin, s(em["related_pin"]))] = (
                            [float(x) for x in np.ravel(t.get_array("index_1"))],
                            [float(x) for x in np.ravel(t.get_array("index_2"))],
                            np.atleast_2d(t.get_array("values")).astype(float))
    return out


# ---- max_capacitance

def check_maxcap(ev: Evaluator, pl: PinLimits, written: float | None, time_s: float, rtol: float) -> CheckResult:
    if written is None:
        return CheckResult("maxcap", pl.cell, pl.pin, pl.binding, float("nan"), float("nan"), float("nan"),
                           float("nan"), float("nan"), rtol, False, "no max_capacitance written")
    root = pl.binding_root
    if root.transition.startswith("restore:"):  # a tie output: its restore edge (limits.tie)
        from .tie import TieEvaluator

        level = int(root.transition.rsplit(":", 1)[1])
        m = TieEvaluator(ev.plan.ctx, pl.pin, level, ev.workdir).measure(written)
    else:
        tr = next((t for t in ev.plan.arcs.transitions if t.key == root.transition), None)
        if tr is None:
            raise MeasureError(f"{pl.cell}/{pl.pin}: binding transition {root.transition} is not an arc of the cell")
        m = ev.measure(tr, root.input_slew, written)
    if pl.binding == "slew":
        expected, measured = pl.max_transition * time_s, m["slew"]
        what = f"slew = max_transition ({root.describe})"
    else:
        expected, measured = pl.current["limit_a"], m["iout_rms"]
        what = f"RMS output current = limit ({root.describe})"
    ratio = measured / expected
    return CheckResult("maxcap", pl.cell, pl.pin, what, written, root.input_slew, expected, measured, ratio, rtol,
                       abs(ratio - 1) <= rtol)


# ---- em_max_toggle_rate

def _spread(points: list[tuple[int, int]], n: int) -> list[tuple[int, int]]:
    """``n`` points evenly spread over ``points`` (ordered), always including the last."""
    if len(points) <= n:
        return points
    if n == 1:
        return [points[-1]]
    return [points[k] for k in sorted({round(k * (len(points) - 1) / (n - 1)) for k in range(n)})]


def playback_points(t: EmTable, n: int) -> list[tuple[int, int]]:
    """Up to ``n`` table points ordered by (load, slew): spread over the realisable ones
    first, the rest spread over the unrealisable ones."""
    order = lambda p: (t.index_2[p[1]], t.index_1[p[0]])  # noqa: E731
    every = [(i, j) for i in range(len(t.index_1)) for j in range(len(t.index_2))]
    real = sorted((p for p in every if t.realisable[p[0]][p[1]]), key=order)
    rest = sorted((p for p in every if not t.realisable[p[0]][p[1]]), key=order)
    picked = _spread(real, n)
    return picked + _spread(rest, n - len(picked)) if len(picked) < n else picked


def _side(label: str) -> dict[str, int]:
    return {} if label == "-" else {k: int(v) for k, v in (x.split("=") for x in label.split(","))}


def periodic_deck(plan: CellPlan, t: EmTable, i: int, j: int, rate_per_s: float, step: float) -> tuple[str, float, float]:
    """A deck toggling the related pin at ``rate_per_s``; returns (deck, t_a, t_b)."""
    ctx = plan.ctx
    corner = ctx.corner
    th = ctx.thresholds
    vdd = corner.vdd
    slew_s = t.index_1[i] * ctx.time_s
    load_f = t.index_2[j] * ctx.cap_f
    half = 1.0 / rate_per_s
    side = _side(t.side[i][j])
    n_toggles = 2 * (WARM_PERIODS + MEASURED_PERIODS)
    # every edge of the shape characterised (ctx.opts.input_waveform), back to back
    shapes = {e: input_shapes(ctx.opts.input_waveform, th, e, [slew_s], corner, ctx.kit_root)[slew_s]
              for e in ("rise", "fall")}
    pts = [(0.0, 0.0)]
    level = 0
    for k in range(n_toggles):
        edge = "rise" if level == 0 else "fall"
        ramp = shapes[edge].duration
        if ramp > half * (1 + 1e-9):
            raise MeasureError(f"{t.cell}/{t.pin} related {t.related_pin}: input edge {ramp:.3g} s does not fit in a "
                               f"half period {half:.3g} s")
        t0 = T_FIRST + k * half
        pts += shapes[edge].pwl(t0, level * vdd, (1 - level) * vdd)
        level = 1 - level
    t_a = T_FIRST + 2 * WARM_PERIODS * half
    t_b = t_a + 2 * MEASURED_PERIODS * half
    mos_lib = corner.mos_lib or ctx.kit.mos_lib
    out = t.pin.lower()
    lines = [f"* em playback: {t.cell} {t.related_pin} toggling -> {t.pin}, side {t.side[i][j]}, "
             f"slew {t.index_1[i]:g} load {t.index_2[j]:g}, {rate_per_s:.6g} toggles/s",
             f'.lib "{mos_lib}" {corner.mos}', f'.lib "{ctx.kit.res_lib}" {corner.res}',
             f'.include "{ctx.cell_spice}"', f".temp {corner.temperature}", f".options {ctx.opts.spice_options()}", "",
             f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    for pin in ctx.inputs:
        if pin == t.related_pin:
            lines.append(f"V{pin} {pin.lower()} 0 PWL(" + " ".join(f"{a:.6e} {b:.6g}" for a, b in pts) + ")")
        else:
            if pin not in side:
                raise MeasureError(f"{t.cell}: input {pin} has no value in the em side state {t.side[i][j]}")
            lines.append(f"V{pin} {pin.lower()} 0 {side[pin] * vdd}")
    lines += [f"X1 {' '.join(p.lower() for p in ctx.ports)} {ctx.subckt}",
              f"VLOAD {out} {out}_load 0", f"CLOAD {out}_load 0 {load_f}", "",
              ".control", "set num_threads=1",
              f"tran {step:.6g} {t_b + step:.6g} 0 {step:.6g}",
              f"meas tran irms rms i(VLOAD) from={t_a:.6e} to={t_b:.6e}",
              f"meas tran vmax max v({out}) from={t_a:.6e} to={t_b:.6e}",
              f"meas tran vmin min v({out}) from={t_a:.6e} to={t_b:.6e}",
              'echo "@@ 0 irms=$&irms vmax=$&vmax vmin=$&vmin"', 'echo "@@ done"', "quit", ".endc", ".end", ""]
    return "\n".join(lines), t_a, t_b


def check_em_point(plan: CellPlan, t: EmTable, i: int, j: int, workdir: Path, rtol: float) -> CheckResult:
    """Play point (i, j) of ``t`` back.  The maximum step follows the characterisation
    rule: the faster of the input ramp and the output edge (0-100 %) over step_points."""
    ctx = plan.ctx
    th = ctx.thresholds
    span = min(th.slew_upper_rise - th.slew_lower_rise, th.slew_upper_fall - th.slew_lower_fall) / 100
    edge_time = t.out_slew_min[i][j] * th.slew_derate / span
    rate_tab = t.values[i][j] / t.time_unit_s  # toggles per second, as written
    rate_full = 1.0 / t.t_half_min[i][j]
    realisable = bool(t.realisable[i][j])
    rate = rate_tab if realisable else rate_full
    ramp = min(ctx.thresholds.input_ramp_time(t.index_1[i] * ctx.time_s, e) for e in ("rise", "fall"))
    step = max(min(ramp, edge_time) / ctx.opts.step_points, ctx.opts.min_step)
    deck, _, _ = periodic_deck(plan, t, i, j, rate, step)
    name = f"em_{t.pin}_{t.related_pin}_{i}_{j}"
    log = run_ngspice(ctx.kit, deck, Path(workdir) / ctx.corner.name / t.cell / "em", name)
    what = (f"related {t.related_pin} [{t.side[i][j]}] at {'tabulated' if realisable else 'full-swing'} rate "
            f"{rate * ctx.time_s:.5g}/ns")
    v = values_for(parse_records(log), 0, ["irms", "vmax", "vmin"],
                   f"{t.cell}/{t.pin} em playback {what} at slew {t.index_1[i]:g} load {t.index_2[j]:g}, corner "
                   f"{ctx.corner.name} [deck {name}.sp]", log)
    vdd = ctx.corner.vdd
    note = ""
    if v["vmax"] < 0.99 * vdd or v["vmin"] > 0.01 * vdd:  # overshoot beyond the rails is allowed
        note = f"output swing {v['vmin']:.3f}..{v['vmax']:.3f} V is not full"
    if realisable:
        expected = t.limit_a
    else:
        expected = rms_at_rate(t.s_sum[i][j], rate)
        note = (note + "; " if note else "") + (f"tabulated rate {t.values[i][j]:.5g}/ns is beyond full swing; "
                                                f"predicted RMS {expected:.4g} A vs limit {t.limit_a:.4g} A")
    ratio = v["irms"] / expected
    ok = abs(ratio - 1) <= rtol and not note.startswith("output swing") and (realisable or expected < t.limit_a)
    return CheckResult("em", t.cell, t.pin, what, t.index_2[j], t.index_1[i], expected, v["irms"], ratio, rtol, ok, note,
                       v["vmin"], v["vmax"])
