"""Render the jinja2 deck templates (``templates/*.sp.j2``).

Python decides *what* is simulated (the transition, its stimulus, the points, the
thresholds as voltages); the templates hold *how* it is written for ngspice.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..arcs.derive import Transition
from ..characterize.config import SimOptions
from ..kit.corners import Corner
from ..kit.header import Thresholds
from ..measure.arc import DISABLE_RELEASE
from ..kit.paths import Kit
from .shapes import input_shapes

# the kinds timed as an output edge after an input edge (``characterize.jobs.TIMED_KINDS``)
TIMED_KINDS = ("combinational", "three_state_enable", "rising_edge", "falling_edge", "clear", "preset")
from .stimulus import Stimulus, build_stimulus
from .window import MAX_RESUMES, RESUME_STEP, TAIL, Prediction, predictions

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                          keep_trailing_newline=True)


def render(template: str, **context) -> str:
    return _ENV.get_template(template).render(**context)


@dataclass(frozen=True)
class Point:
    slew: float  # library time units
    load: float  # library capacitance units
    load_f: float  # F
    stim: Stimulus
    td: float  # s: measurements look only after this time
    coarse_step: float
    coarse_stop: float
    fine_step: float  # for fixed-window kinds (disable, passive)
    fixed_stop: float
    predict: Prediction | None = None  # edge and window from earlier points of the deck (decks.window)


@dataclass(frozen=True)
class Levels:
    """Threshold voltages and crossing directions for one transition."""

    v_in: float
    in_dir: str
    v_out: float
    v_lo: float
    v_hi: float
    v_settle: float
    dir: str
    slew_span: float  # (upper - lower) / 100
    f_out: float  # disable: the driver counts as released when its current falls to this share of its on-value
    v_probe: float  # disable: where the probe holds the output (the output threshold)
    v_over: float  # the settle band's outer edge, beyond the final rail
    over_dir: str  # the direction in which an overshoot re-enters the band
    v_rail: float = 0.0  # the output's final rail
    band: float = 0.0  # settle band half-width (V): settled = within this of the rail
    v_in_a: float = 0.0  # the input's first slew threshold in time order (receiver capacitance, measure.ccs)
    v_in_b: float = 0.0  # the input's last slew threshold in time order


def levels(tr: Transition, vdd: float, th: Thresholds, settle_fraction: float) -> Levels:
    from ..measure.ccs import receiver_levels

    in_pct = th.input_rise if tr.input_edge == "rise" else th.input_fall
    v_in_a, v_in_b = receiver_levels(th, tr.input_edge, vdd)
    edge = tr.output_edge if tr.output_edge in ("rise", "fall") else "rise"
    if edge == "rise":
        out_pct, lo, hi = th.output_rise, th.slew_lower_rise, th.slew_upper_rise
        settle = (1.0 - settle_fraction) * vdd
        over, over_dir = (1.0 + settle_fraction) * vdd, "fall"
    else:
        out_pct, lo, hi = th.output_fall, th.slew_lower_fall, th.slew_upper_fall
        settle = settle_fraction * vdd
        over, over_dir = -settle_fraction * vdd, "rise"
    return Levels(v_in=in_pct / 100 * vdd, in_dir=tr.input_edge, v_out=out_pct / 100 * vdd,
                  v_lo=lo / 100 * vdd, v_hi=hi / 100 * vdd, v_settle=settle, dir=edge,
                  slew_span=(hi - lo) / 100, f_out=DISABLE_RELEASE, v_probe=out_pct / 100 * vdd, v_over=over, over_dir=over_dir,
                  v_rail=vdd if edge == "rise" else 0.0, band=settle_fraction * vdd, v_in_a=v_in_a, v_in_b=v_in_b)


def make_points(tr: Transition, inputs: list[str], grid: list[tuple[float, float]], corner: Corner,
                th: Thresholds, time_s: float, cap_f: float, opts: SimOptions,
                enable_pins: dict[str, int] | None, kit_root: str | None = None) -> list[Point]:
    pts = []
    shapes = input_shapes(opts.input_waveform, th, tr.input_edge, sorted({s * time_s for s, _ in grid}), corner,
                          kit_root)
    timed = tr.kind in TIMED_KINDS
    preds = predictions(list(grid)) if timed else [None] * len(grid)
    for (slew, load), pred in zip(grid, preds):
        st = build_stimulus(tr, inputs, slew * time_s, corner.vdd, th, enable_pins, shapes[slew * time_s])
        # fixed-window kinds (disable, passive): internal nodes and the driver's
        # current move much faster than a slow input ramp, so the step is also
        # capped at opts.fixed_step
        fine = max(min(st.ramp / opts.step_points, opts.fixed_step), opts.min_step)
        window = opts.passive_window
        pts.append(Point(slew=slew, load=load, load_f=load * cap_f, stim=st, td=st.t0,
                         coarse_step=max(st.ramp / 10, opts.settle_window / 400), coarse_stop=st.t_in_end + opts.settle_window,
                         fine_step=fine, fixed_stop=st.t_in_end + window, predict=pred))
    return pts


def transition_deck(kit: Kit, corner: Corner, cell: str, ports: list[str], inputs: list[str], tr: Transition,
                    points: list[Point], th: Thresholds, opts: SimOptions, cell_spice: Path | None = None,
                    subckt: str | None = None, pause: bool = True, raw_name: str | None = None,
                    receiver: bool = False) -> str:
    """One deck that measures ``tr`` at every point of ``points`` in a .control loop.

    ``pause``: the measured transient pauses where the window is expected to end and
    resumes until it has (``decks.window``); without it, it runs to its stop time, as
    a deck of one point did before windows were predicted.  ``raw_name``: a timed
    point also writes the current into its load to ``<raw_name>_<point>.raw`` and
    measures its input's receiver capacitance (``measure.ccs``; ``[sim] ccs``); ``receiver``:
    a fixed-window point (three-state disable, passive) measures its input's receiver
    capacitance too."""
    first = points[0].stim
    node_ports = [p.lower() if p not in ("VDD", "VSS") else p.lower() for p in ports]
    return render(
        "arc.sp.j2", title=f"{cell} {tr.describe()}", cell=cell, transition=tr.describe(), corner=corner,
        mos_lib=corner.mos_lib or kit.mos_lib, res_lib=kit.res_lib, cell_spice=cell_spice or kit.cell_spice,
        options=opts.spice_options(), inputs=inputs, first=first, ports=node_ports, subckt=subckt or cell,
        device_includes=kit.device_includes(cell_spice or kit.cell_spice, subckt or cell),
        kind="timed" if tr.kind in TIMED_KINDS else tr.kind, out=tr.pin.lower(), related=tr.related_pin, first_load=points[0].load_f,
        points=points, m=levels(tr, corner.vdd, th, opts.settle_fraction), step_points=opts.step_points, step_input=opts.step_input,
        stop_extend=opts.stop_extend, pause=pause, tail=TAIL, max_resumes=MAX_RESUMES, resume_step=RESUME_STEP, nodeset=getattr(tr, "nodeset", ()),
        pin_current=tr.pin_current,
        min_step=opts.min_step, max_step=opts.max_step, settle_margin=opts.settle_margin, raw_name=raw_name,
        receiver=receiver)
