"""Replay a cell's transitions with the NumPy solver and measure them like the decks do.

Why it exists: it is the solver's counterpart of ``characterize.jobs.run_transition_job``.
For a ``Transition`` and a list of (slew, load) points it builds the same stimulus
(``decks.stimulus.build_stimulus`` through ``decks.render.make_points``), the same
thresholds (``decks.render.levels``) and the same circuit (the kit's subcircuit with
VDD, VSS, PWL inputs and VLOAD/CLOAD or VPROBE), solves every point of every given
transition of the cell -- or of several cells (``replay_cells``) -- in one batch, measures the waveforms with
``measure.waveform`` (the deck's ``.measure`` rules) and converts them with
``measure.arc`` -- so its quantities carry the same names, units and checks as the
characterisation results.  A point that fails is an error naming cell, arc and point.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..arcs.derive import Transition
from ..characterize.jobs import CellContext
from ..decks.render import levels, make_points
from ..errors import MeasureError
from ..kit.netlist import Subckt, get_subckt
from ..measure import arc as measure_arc
from ..measure import waveform as wf
from .circuit import build_circuit
from .devices import DeviceSet, SolverError
from .tables import Geometry, TableSpec, build_tables
from .transient import PointSpec, Simulator, SolverOptions, Waveform

TIMED = ("combinational", "three_state_enable", "three_state_disable")


@dataclass
class ReplayResult:
    transition: Transition
    points: list[tuple[float, float]]
    quantities: list[dict[str, float]]
    raws: list[dict[str, float]] = field(default_factory=list)
    waves: list[Waveform] = field(default_factory=list)


def subckt_of(ctx: CellContext) -> Subckt:
    return get_subckt(Path(ctx.cell_spice), ctx.subckt)


def device_set(ctx: CellContext, build: Path, spec: TableSpec | None = None, sub: Subckt | None = None,
               progress: bool = False) -> DeviceSet:
    """The cell's transistors bound to their tables (swept now if not cached)."""
    return device_set_cells([ctx], build, spec, [sub] if sub else None, progress)[0]


def device_set_cells(ctxs: list[CellContext], build: Path, spec: TableSpec | None = None,
                     subs: list[Subckt] | None = None, progress: bool = False) -> tuple[DeviceSet, list[int]]:
    """The transistors of several cells (of one corner) in one set, each geometry's tables
    stored once, and the index of each cell's first transistor in it."""
    subs = subs or [subckt_of(c) for c in ctxs]
    geos = [[Geometry.of(d) for d in sub.devices] for sub in subs]
    tabs = build_tables(ctxs[0].kit, ctxs[0].corner, list(dict.fromkeys(g for gs in geos for g in gs)), Path(build),
                        spec, progress=progress)
    offsets = list(np.cumsum([0] + [len(gs) for gs in geos[:-1]]))
    devices = DeviceSet([tabs[g.key] for gs in geos for g in gs])
    devices.set_rails(ctxs[0].corner.vdd)  # the rail-source slices, part of loading the tables
    return devices, [int(x) for x in offsets]


def replay(ctx: CellContext, work: list[tuple[Transition, list[tuple[float, float]]]], devices: DeviceSet,
           opts: SolverOptions | None = None, keep_waves: bool = False, sub: Subckt | None = None) -> list[ReplayResult]:
    """Solve and measure every (transition, points) of one cell in one batch."""
    return replay_cells([(ctx, work)], devices, [0], opts, keep_waves, [sub] if sub else None)[0]


def replay_cells(cells: list[tuple[CellContext, list[tuple[Transition, list[tuple[float, float]]]]]],
                 devices: DeviceSet, offsets: list[int], opts: SolverOptions | None = None, keep_waves: bool = False,
                 subs: list[Subckt] | None = None) -> list[list[ReplayResult]]:
    """Solve and measure every (transition, points) of several cells (of one corner) in one
    batch: each circuit (a cell with one output loaded or probed) is a block of lanes
    of the same Simulator (``devices`` from ``device_set_cells``)."""
    subs = subs or [subckt_of(ctx) for ctx, _ in cells]
    opts = opts or SolverOptions()
    vdd = cells[0][0].corner.vdd
    circuits, circuit_of, items, which = [], {}, [], []
    results = []
    for ci, ((ctx, work), sub) in enumerate(zip(cells, subs)):
        enable = dict(ctx.enable_pins) or None
        res = [ReplayResult(tr, list(pts), [None] * len(pts)) for tr, pts in work]
        results.append(res)
        for wi, (tr, pts) in enumerate(work):
            if tr.kind not in TIMED:
                raise SolverError(f"{ctx.what(tr)}: the solver replays timed transitions only ({', '.join(TIMED)})")
            lv = levels(tr, vdd, ctx.thresholds, ctx.opts.settle_fraction)
            dps = make_points(tr, list(ctx.inputs), list(pts), ctx.corner, ctx.thresholds, ctx.time_s, ctx.cap_f,
                              ctx.opts, enable, kit_root=ctx.kit_root)
            probed = tr.kind == "three_state_disable"
            key = (ci, tr.pin, probed)
            if key not in circuit_of:
                circuit_of[key] = len(circuits)
                circuits.append((build_circuit(sub, list(ctx.inputs), tr.pin, probed), offsets[ci]))
            for pi, dp in enumerate(dps):
                label = ctx.what(tr, dp.slew, dp.load) + " (solver)"
                if probed:
                    # the deck reads the probe current at the start of the ramp and at the end of
                    # its window (simulating two steps beyond), and its delay (a few ps) from
                    # current crossings: the solver lands on those times and keeps the deck's own
                    # step as its largest
                    spec = PointSpec(label, dp.stim.pwl, v_probe=lv.v_probe, t_stop=dp.fixed_stop + 2 * dp.fine_step,
                                     marks=(dp.fixed_stop,), max_step=dp.fine_step)
                else:
                    spec = PointSpec(label, dp.stim.pwl, load_f=dp.load_f,
                                     t_stop=dp.stim.t_in_end + ctx.opts.settle_window,
                                     settle=(lv.v_settle, lv.dir, dp.td), hold=(ctx.opts.stop_extend, ctx.opts.settle_margin),
                                     rail=vdd if lv.dir == "rise" else 0.0)
                items.append((ci, wi, pi, tr, dp, spec, lv))
                which.append(circuit_of[key])
    sim = Simulator([c for c, _ in circuits], devices, vdd, opts, [o for _, o in circuits])
    waves = sim.run([it[5] for it in items], which)
    # the timed points' waveforms measured together (``measure.waveform.timing_raw_batch``)
    timed = [k for k, w in enumerate(which) if circuits[w][0].probe is None]
    raws = dict(zip(timed, _timing_raws([(items[k], waves[k], circuits[which[k]][0]) for k in timed])))
    for k, ((ci, wi, pi, tr, dp, spec, lv), w) in enumerate(zip(items, waves)):
        ctx, circuit = cells[ci][0], circuits[which[k]][0]
        if circuit.probe is not None:
            j_in = circuit.fixed.index(tr.related_pin)
            raw = wf.disable_raw(w.t, w.v_fixed[:, j_in], w.i_fixed[:, circuit.probe], lv, dp.stim.t0, dp.fixed_stop)
            _finite(raw, spec.label)
            q = measure_arc.disable_point(raw, spec.label)
        else:
            raw = raws[k]
            _finite(raw, spec.label)
            q = measure_arc.timing_point(raw, dp.stim.t0, vdd, lv.slew_span, ctx.thresholds.slew_derate)
            if q["delay"] <= -dp.stim.ramp or q["slew"] <= 0:
                raise MeasureError(f"{spec.label}: output edge does not follow the input (delay {q['delay']:.3g} s)")
        q["steps"] = w.steps
        q["rejected"] = w.rejected
        q["newton"] = w.newton
        res = results[ci][wi]
        res.quantities[pi] = q
        if keep_waves:
            res.raws.append(raw)
            res.waves.append(w)
    return results


def _timing_raws(points: list) -> list[dict[str, float]]:
    """The deck's raw measurements of timed points ((item, waveform, circuit) each), all at
    once: the waveforms padded into arrays (each held at its last sample)."""
    if not points:
        return []
    p, k = len(points), max(len(w.t) for _, w, _ in points)
    t, v_in, v_out, i_vdd, i_vss, i_in, i_load = (np.empty((p, k)) for _ in range(7))
    n = np.array([len(w.t) for _, w, _ in points])
    for i, ((_, _, _, tr, _, _, _), w, c) in enumerate(points):
        j = c.fixed.index(tr.related_pin)
        for a, y in ((t, w.t), (v_in, w.v_fixed[:, j]), (v_out, w.v[:, c.load]), (i_vdd, w.i_fixed[:, 0]),
                     (i_vss, w.i_fixed[:, 1]), (i_in, w.i_fixed[:, j]), (i_load, w.i_load)):
            a[i, :len(y)] = y
            a[i, len(y):] = y[-1]
    it = [x[0] for x in points]
    return wf.timing_raw_batch(t, n, v_in, v_out, i_vdd, i_vss, i_in, i_load, [x[6] for x in it],
                               np.array([x[4].stim.t0 for x in it]), np.array([x[4].stim.t_in_end for x in it]))


def _finite(raw: dict[str, float], label: str) -> None:
    for k, v in raw.items():
        if not math.isfinite(v):
            raise MeasureError(f"{label}: measurement {k} not found in the solver waveform")
