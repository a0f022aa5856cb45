"""Direct ngspice runs of a transition that also keep their waveforms.

Why it exists: to prove that ``measure.waveform`` reproduces the deck's ``.measure``
values, and to look at a solver point next to ngspice, the very deck that
characterisation runs (``decks.render.transition_deck``) is rendered and one line is
added before each point's result line: a binary ``write`` of the vectors the
measurements read (time, input, output, i(VDD), i(VSS), i(V<pin>), i(VLOAD) or
i(VPROBE), plus any extra vectors asked for).  Everything else of the deck -- its
two-pass time step rule, options and measurements -- is untouched.
"""
from __future__ import annotations

from pathlib import Path

from ..arcs.derive import Transition
from ..characterize.jobs import CellContext
from ..decks.render import make_points, transition_deck
from ..spice.run import parse_records, run_ngspice
from .rawfile import Plot, read_raw


def waveform_vectors(ctx: CellContext, tr: Transition, extra: list[str] | None = None) -> list[str]:
    out = tr.pin.lower()
    vecs = [tr.related_pin.lower(), out, "vdd#branch", "vss#branch", f"v{tr.related_pin.lower()}#branch"]
    vecs.append("vprobe#branch" if tr.kind == "three_state_disable" else "vload#branch")
    return vecs + list(extra or [])


# how the written vectors are named in the raw file
def vector_names(ctx: CellContext, tr: Transition) -> dict[str, str]:
    pin, out = tr.related_pin.lower(), tr.pin.lower()
    return {"v_in": f"v({pin})", "v_out": f"v({out})", "i_vdd": "i(vdd)", "i_vss": "i(vss)", "i_in": f"i(v{pin})",
            "i_load": "i(vload)", "i_probe": "i(vprobe)"}


def run_with_waveforms(ctx: CellContext, tr: Transition, points: list[tuple[float, float]], workdir: Path,
                       name: str = "reference", extra: list[str] | None = None
                       ) -> tuple[dict[int, dict[str, str]], list[Plot]]:
    """Run the transition deck at ``points``; return its '@@' records and one waveform plot per point."""
    enable = dict(ctx.enable_pins) or None
    pts = make_points(tr, list(ctx.inputs), list(points), ctx.corner, ctx.thresholds, ctx.time_s, ctx.cap_f,
                      ctx.opts, enable, kit_root=ctx.kit_root)
    deck = transition_deck(ctx.kit, ctx.corner, ctx.cell, list(ctx.ports), list(ctx.inputs), tr, pts,
                           ctx.thresholds, ctx.opts, Path(ctx.cell_spice), ctx.subckt)
    vecs = " ".join(waveform_vectors(ctx, tr, extra))
    lines = []
    for line in deck.splitlines():
        if line.startswith('echo "@@ ') and not line.startswith('echo "@@ done'):
            idx = line.split()[2]
            lines.append(f"write wave_{idx}.raw {vecs}")
        lines.append(line)
    deck = "\n".join(lines) + "\n"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("wave_*.raw"):
        old.unlink()
    if "set filetype=binary" not in deck:
        deck = deck.replace("set num_threads=1", "set num_threads=1\nset filetype=binary", 1)
    log = run_ngspice(ctx.kit, deck, workdir, name)
    records = parse_records(log)
    plots = [read_raw(workdir / f"wave_{i}.raw")[-1] for i in range(len(points))]
    return records, plots
