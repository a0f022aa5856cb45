"""reports/accuracy_<corner>.md (+ a PNG of histograms): our tables against the kit's.

Timing: cell_rise/cell_fall (delay) and rise/fall_transition, median/p90/worst per
cell, per arc type and overall.  Power: internal energy per edge and per rise+fall
cycle, leakage per state; input pin capacitance.  Text histograms sit in the
Markdown so the report reads without the PNG.
"""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import numpy as np

from ..characterize.results import CellResult, atomic_write
from ..kit.corners import Corner
from ..kit.header import Header
from ..kit.paths import Kit
from ..kit.reference import reference_pin_caps
from ..liberty.tables import pin_capacitance
from .accuracy import Comparison, compare_cell, compare_leakage, summary
from .text import histogram_text, md_table, pct

BINS = [0, 0.01, 0.02, 0.05, 0.10, 0.15, 0.25, 0.5, 1.0, np.inf]
DELAY_BOUND = 0.25  # mission: median delay error against the kit's typical tables


def arc_type(c: Comparison) -> str:
    if c.timing_type != "combinational":
        return c.timing_type
    if " when " in c.arc:
        return "combinational, when"
    return "combinational"


def cycle_errors(comps: list[Comparison]) -> np.ndarray:
    """|(E_rise + E_fall) - kit's (E_rise + E_fall)| / kit's, on arcs with both on one grid."""
    by_arc = defaultdict(dict)
    for c in comps:
        if c.kind == "power":
            by_arc[(c.cell, c.arc)][c.table] = c
    out = []
    for tabs in by_arc.values():
        r, f = tabs.get("rise_power"), tabs.get("fall_power")
        if r is None or f is None or r.loads != f.loads or r.ours.shape != f.ours.shape:
            continue
        ours, kit = r.ours + f.ours, r.kit + f.kit
        out.append(np.abs(ours - kit) / np.abs(kit))
    return np.concatenate([x.ravel() for x in out]) if out else np.array([])


def _errs(comps, kind) -> np.ndarray:
    sel = [c.rel_error.ravel() for c in comps if c.kind == kind]
    return np.concatenate(sel) if sel else np.array([])


def _png(path: Path, panels: list[tuple[str, np.ndarray]]) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(panels), figsize=(3.2 * len(panels), 2.6), dpi=80)
    for ax, (title, e) in zip(np.atleast_1d(axes), panels):
        ax.hist(np.clip(e * 100, 0, 100), bins=40, range=(0, 100), color="#4a6fa5")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("|error| vs kit, % (clipped at 100)", fontsize=7)
        ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_accuracy_report(results: list[CellResult], header: Header, kit: Kit, corner: Corner, outdir: Path) -> Path:
    ref_lib = kit.liberty(corner.reference or "typ")
    comps: list[Comparison] = []
    for cr in results:
        comps += compare_cell(cr, header, ref_lib)
    lines = [f"# Accuracy at {corner.name}: our tables vs the kit's {ref_lib.name}", "",
             f"Corner {corner.mos}/{corner.res}, {corner.temperature:g} C, {corner.vdd:g} V; "
             f"{len(results)} cell(s); every value compared at the kit's own index points "
             "(error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.", ""]
    # timing per cell
    rows = []
    for cr in results:
        cc = [c for c in comps if c.cell == cr.cell]
        d, t = summary(_errs(cc, "delay")), summary(_errs(cc, "transition"))
        ok = "yes" if d["median"] <= DELAY_BOUND else "**no**"
        rows.append([cr.cell, d["n"], pct(d["median"]), pct(d["p90"]), pct(d["worst"]), pct(t["median"]),
                     pct(t["p90"]), pct(t["worst"]), ok])
    d_all, t_all = summary(_errs(comps, "delay")), summary(_errs(comps, "transition"))
    rows.append(["**all**", d_all["n"], pct(d_all["median"]), pct(d_all["p90"]), pct(d_all["worst"]),
                 pct(t_all["median"]), pct(t_all["p90"]), pct(t_all["worst"]),
                 "yes" if d_all["median"] <= DELAY_BOUND else "**no**"])
    lines += ["## Timing", "", f"Bound (mission): median delay error <= {DELAY_BOUND:.0%} for every cell.", "",
              md_table(["cell", "points", "delay median", "delay p90", "delay worst", "slew median", "slew p90",
                        "slew worst", "median within bound"], rows), ""]
    by_type = defaultdict(list)
    for c in comps:
        if c.kind in ("delay", "transition"):
            by_type[(arc_type(c), c.kind)].append(c)
    rows = []
    for (at, kind), cc in sorted(by_type.items()):
        s = summary(np.concatenate([c.rel_error.ravel() for c in cc]))
        rows.append([at, kind, s["n"], pct(s["median"]), pct(s["p90"]), pct(s["worst"])])
    lines += ["### By arc type", "", md_table(["arc type", "quantity", "points", "median", "p90", "worst"], rows), ""]
    lines += ["### Histogram of delay and slew errors", "", "```",
              histogram_text(np.concatenate([_errs(comps, "delay"), _errs(comps, "transition")]), BINS), "```", ""]
    worst = sorted((c for c in comps if c.kind == "delay"), key=lambda c: -c.rel_error.max())[:5]
    lines += ["### Largest delay errors", "", md_table(
        ["cell", "arc", "table", "slew", "load", "ours", "kit", "error"],
        [[c.cell, c.arc, c.table, *_argmax_point(c)] for c in worst]), ""]
    # power
    p_edge, p_cycle = summary(_errs(comps, "power")), summary(cycle_errors(comps))
    rows = []
    for cr in results:
        cc = [c for c in comps if c.cell == cr.cell]
        pe, pc = summary(_errs(cc, "power")), summary(cycle_errors(cc))
        lk = compare_leakage(cr, header, ref_lib)
        le = summary(np.array([abs(o - k) / abs(k) for _, o, k in lk]))
        rows.append([cr.cell, pct(pe["median"]), pct(pe["worst"]), pct(pc["median"]), pct(pc["worst"]),
                     pct(le["median"]), pct(le["worst"])])
    rows.append(["**all**", pct(p_edge["median"]), pct(p_edge["worst"]), pct(p_cycle["median"]), pct(p_cycle["worst"]),
                 "", ""])
    lines += ["## Internal power and leakage", "",
              md_table(["cell", "per-edge median", "per-edge worst", "rise+fall median", "rise+fall worst",
                        "leakage median", "leakage worst"], rows), "",
              "### Histogram of internal-energy errors (per edge, then per rise+fall cycle)", "", "```",
              histogram_text(_errs(comps, "power"), BINS), "", histogram_text(cycle_errors(comps), BINS), "```", ""]
    # pin capacitance
    rows = []
    for cr in results:
        ref = reference_pin_caps(ref_lib, cr.cell)
        for pin in cr.inputs:
            ours = pin_capacitance(cr, pin, header.units)
            k = ref.get(pin, {})
            rows.append([cr.cell, pin, f"{ours['rise_capacitance']:.5f}", f"{k.get('rise_capacitance', float('nan')):.5f}",
                         f"{ours['fall_capacitance']:.5f}", f"{k.get('fall_capacitance', float('nan')):.5f}"])
    lines += ["## Input pin capacitance (pF)", "", md_table(["cell", "pin", "rise ours", "rise kit", "fall ours",
                                                             "fall kit"], rows), ""]
    png = Path(outdir) / f"accuracy_{corner.name}.png"
    Path(outdir).mkdir(parents=True, exist_ok=True)
    _png(png, [("delay", _errs(comps, "delay")), ("transition", _errs(comps, "transition")),
               ("power per edge", _errs(comps, "power")), ("power rise+fall", cycle_errors(comps))])
    lines += [f"![error histograms]({png.name})", ""]
    out = Path(outdir) / f"accuracy_{corner.name}.md"
    atomic_write(out, "\n".join(lines))
    return out


def _argmax_point(c: Comparison):
    e = c.rel_error
    i, j = np.unravel_index(np.argmax(e), e.shape)
    return [f"{c.slews[i]:g}", f"{c.loads[j]:g}", f"{c.ours[i, j]:.4g}", f"{c.kit[i, j]:.4g}", pct(e[i, j])]
