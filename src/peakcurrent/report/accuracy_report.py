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
from ..liberty.tables import input_capacitance
from ..measure.arc import DISABLE_RELEASE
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


def class_errors(comps: list[Comparison]) -> dict[tuple[str, str], np.ndarray]:
    """|error| of every compared point of each class of arcs (``arc_type``), delay and transition
    apart: {(arc type, kind): errors}, sorted."""
    by_type = defaultdict(list)
    for c in comps:
        if c.kind in ("delay", "transition"):
            by_type[(arc_type(c), c.kind)].append(c.rel_error.ravel())
    return {k: np.concatenate(v) for k, v in sorted(by_type.items())}


def class_medians(comps: list[Comparison]) -> dict[tuple[str, str], dict[str, float]]:
    """Median, p90 and worst error of each class of arcs: {(arc type, kind): summary}, sorted."""
    return {k: summary(e) for k, e in class_errors(comps).items()}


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


def _signed_median(comps) -> str:
    v = [c.signed_error.ravel() for c in comps if c.kind == "delay"]
    return f"{100 * float(np.median(np.concatenate(v))):+.1f} %" if v else "-"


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


def _netlist_lines(results: list[CellResult]) -> list[str]:
    """A line naming the extracted netlists a run simulated (none for the kit's schematic)."""
    from ..extract.source import liberty_line

    seen = sorted({x for cr in results if (x := liberty_line(cr.kit.get("netlist"))) is not None})
    return [*seen, ""] if seen else []


def write_no_reference_report(results: list[CellResult], corner: Corner, outdir: Path) -> Path:
    """The accuracy report of a corner the kit ships no Liberty for (mos_sf, mos_fs):
    it says so, and points at the corner's current-stress report and Liberty."""
    path = Path(outdir) / f"accuracy_{corner.name}.md"
    atomic_write(path, "\n".join([
        f"# Accuracy at {corner.name}: no kit reference", "",
        f"Corner {corner.mos}/{corner.res}, {corner.temperature:g} C, {corner.vdd:g} V; {len(results)} cell(s). "
        "The kit ships no Liberty at this corner, so there is no table to compare against: no kit reference. "
        f"Its own tables are in `{corner.library_name}.lib` (`make CORNER={corner.name}`) and its current stress "
        f"in `current_stress_{corner.name}.md`. Produced by `peakcurrent report --corner {corner.name}`.", ""]))
    return path


def write_accuracy_report(results: list[CellResult], header: Header, kit: Kit, corner: Corner, outdir: Path) -> Path:
    ref_lib = kit.liberty(corner.reference or "typ")
    comps: list[Comparison] = []
    for cr in results:
        comps += compare_cell(cr, header, ref_lib)
    lines = [f"# Accuracy at {corner.name}: our tables vs the kit's {ref_lib.name}", "",
             f"Corner {corner.mos}/{corner.res}, {corner.temperature:g} C, {corner.vdd:g} V; "
             f"{len(results)} cell(s); every value compared at the kit's own index points "
             "(error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.", ""]
    lines += _netlist_lines(results)
    # timing per cell
    rows = []
    for cr in results:
        cc = [c for c in comps if c.cell == cr.cell]
        d, t = summary(_errs(cc, "delay")), summary(_errs(cc, "transition"))
        ok = ("yes" if d["median"] <= DELAY_BOUND else "**no**") if d["n"] else "no timing arc"
        rows.append([cr.cell, d["n"], pct(d["median"]), pct(d["p90"]), pct(d["worst"]), pct(t["median"]),
                     pct(t["p90"]), pct(t["worst"]), ok, _signed_median(cc)])
    d_all, t_all = summary(_errs(comps, "delay")), summary(_errs(comps, "transition"))
    rows.append(["**all**", d_all["n"], pct(d_all["median"]), pct(d_all["p90"]), pct(d_all["worst"]),
                 pct(t_all["median"]), pct(t_all["p90"]), pct(t_all["worst"]),
                 "yes" if d_all["median"] <= DELAY_BOUND else "**no**", _signed_median(comps)])
    lines += ["## Timing", "", f"Bound (mission): median delay error <= {DELAY_BOUND:.0%} for every cell. "
              "The last column is the median of the signed delay error (ours - kit) / kit: positive where our "
              "delays are the longer.", "",
              md_table(["cell", "points", "delay median", "delay p90", "delay worst", "slew median", "slew p90",
                        "slew worst", "median within bound", "delay signed median"], rows), ""]
    rows = []
    for (at, kind), s in class_medians(comps).items():
        rows.append([at, kind, s["n"], pct(s["median"]), pct(s["p90"]), pct(s["worst"]),
                     "yes" if s["median"] <= DELAY_BOUND else "**no**"])
    lines += ["### By arc type", "", f"Bound (mission): the median error of each class of arcs, delay and "
              f"transition, <= {DELAY_BOUND:.0%}.", "",
              md_table(["arc type", "quantity", "points", "median", "p90", "worst", "median within bound"], rows), ""]
    lines += ["### Histogram of delay and slew errors", "", "```",
              histogram_text(np.concatenate([_errs(comps, "delay"), _errs(comps, "transition")]), BINS), "```", ""]
    worst = sorted((c for c in comps if c.kind == "delay"), key=lambda c: -c.rel_error.max())[:5]
    lines += ["### Largest delay errors", "", md_table(
        ["cell", "arc", "table", "slew", "load", "ours", "kit", "error"],
        [[c.cell, c.arc, c.table, *_argmax_point(c)] for c in worst]), ""]
    lines += timing_evidence(comps)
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
    lines += power_evidence(results, header, ref_lib, comps)
    # pin capacitance
    rows = []
    for cr in results:
        ref = reference_pin_caps(ref_lib, cr.cell)
        for pin in cr.inputs:
            ours = input_capacitance(cr, pin, header.units)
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


CYCLE_BOUND = 0.15  # median error of the rise+fall cycle energy vs the kit, set from the evidence below
STATIC_BOUND = 0.10  # median error of the whole static power (VDD + input drivers) vs the kit's leakage


def symmetric_errors(results: list[CellResult], header: Header, ref_lib: Path) -> np.ndarray:
    """Per-edge errors vs the kit if each edge's energy were the mean of its
    supply-referenced (paper) and ground-referenced accounting, from the same runs."""
    from ..arcs.derive import derive_arcs
    from ..kit.reference import reference_tables, when_key
    from .accuracy import _common

    out = []
    cap = header.units.capacitance_f
    for cr in (r for r in results if not r.sequential):  # flip-flops and latches: sequential.accuracy
        refs = reference_tables(ref_lib, cr.cell)
        for arc in derive_arcs(cr.cell, cr.inputs + cr.outputs, header.cell(cr.cell).pins).arcs:
            if arc.timing_type == "three_state_disable":
                continue
            for edge in ("rise", "fall"):
                rs = [cr.transitions[t.key] for t in arc.for_output_edge(edge)]
                if not rs or "e_ground" not in rs[0].values:
                    continue
                cv2 = np.asarray(rs[0].loads)[None, :] * cap * cr.vdd ** 2
                es = np.mean([r.array("e_supply") for r in rs], axis=0) - (cv2 if edge == "rise" else 0)
                eg = np.mean([r.array("e_ground") for r in rs], axis=0) - (cv2 if edge == "fall" else 0)
                sym = (es + eg) / 2 / header.units.energy_j
                m = [t for t in refs if t.pin == arc.pin and t.related_pin == arc.related_pin
                     and t.table == f"{edge}_power" and when_key(t.when) == when_key(arc.when_string)]
                if not m:
                    continue
                oi1, ki1 = _common(rs[0].slews, m[0].index_1)
                oi2, ki2 = _common(rs[0].loads, m[0].index_2)
                if oi1 and oi2:
                    k = m[0].values[np.ix_(ki1, ki2)]
                    out.append((np.abs(sym[np.ix_(oi1, oi2)] - k) / np.abs(k)).ravel())
    return np.concatenate(out) if out else np.array([])


def pin_power_evidence(results: list[CellResult], ref_lib: Path, comps: list[Comparison]) -> list[str]:
    """For arcs whose related pin has an unconditional input-pin group in the kit: our
    rise+fall arc energy minus the kit's, against the kit's pin energy (rise+fall)."""
    from ..kit.reference import reference_tables

    out = []
    for cr in results:
        refs = reference_tables(ref_lib, cr.cell)
        for pin in cr.inputs:
            pg = {t.table: t for t in refs if t.pin == pin and t.related_pin is None and t.when is None}
            if "rise_power" not in pg or "fall_power" not in pg:
                continue
            kit_pin = (pg["rise_power"].values + pg["fall_power"].values).ravel()
            by_arc = defaultdict(dict)
            for c in comps:
                if c.kind == "power" and c.cell == cr.cell and c.arc.startswith(f"{pin}->") and " when " not in c.arc:
                    by_arc[c.arc][c.table] = c
            for arc, t in by_arc.items():
                if {"rise_power", "fall_power"} <= set(t) and t["rise_power"].ours.shape == t["fall_power"].ours.shape \
                        and t["rise_power"].loads == t["fall_power"].loads:
                    gap = (t["rise_power"].ours + t["fall_power"].ours - t["rise_power"].kit - t["fall_power"].kit).mean(axis=1)
                    n = min(len(gap), len(kit_pin))
                    out.append(f"{cr.cell} {arc}: our cycle energy exceeds the kit's by {np.median(gap[:n]) * 1e3:.1f} fJ "
                               f"(median over slews); the kit's {pin} pin energy per cycle is "
                               f"{np.median(kit_pin[:n]) * 1e3:.1f} fJ")
    return out


def leakage_errors(results: list[CellResult], header: Header, ref_lib: Path) -> tuple[np.ndarray, np.ndarray]:
    """Relative error against the kit's leakage of the paper's figure (Vdd x I(VDD)) and of
    the whole static power (the input drivers' power added), every state of every cell."""
    leak_paper, leak_total = [], []
    for cr in results:
        for s, o, k in compare_leakage(cr, header, ref_lib):
            leak_paper.append(abs(o - k) / k)
            st = next(x for x in cr.leakage if x.state == s)
            leak_total.append(abs(o + st.input_power / header.units.leakage_power_w - k) / k)
    return np.array(leak_paper), np.array(leak_total)


def power_bound_figures(results: list[CellResult], header: Header, ref_lib: Path,
                        comps: list[Comparison]) -> dict[str, float]:
    """The two figures the power bounds hold: median cycle-energy error (CYCLE_BOUND) and
    median whole-static-power error (STATIC_BOUND) against the kit."""
    return {"cycle": summary(cycle_errors(comps))["median"],
            "static": summary(leakage_errors(results, header, ref_lib)[1])["median"]}


def power_evidence(results: list[CellResult], header: Header, ref_lib: Path, comps: list[Comparison]) -> list[str]:
    """Why internal power and leakage differ from the kit, measured, and the bound set from it."""
    pe, pc = summary(_errs(comps, "power")), summary(cycle_errors(comps))
    sym = summary(symmetric_errors(results, header, ref_lib))
    lp, lt = (summary(x) for x in leakage_errors(results, header, ref_lib))
    ok = "within" if pc["median"] <= CYCLE_BOUND else "**outside**"
    ok_s = "within" if lt["median"] <= STATIC_BOUND else "**outside**"
    return [
        "### Why power differs from the kit, and the bound", "",
        "Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to "
        "the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:", "",
        f"- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and "
        f"gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the "
        f"paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge "
        f"energies can be negative). Per-edge median error: {pct(pe['median'])}. The same runs accounted "
        f"symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give {pct(sym['median'])}, "
        f"and the rise+fall cycle energy, which no partition changes, gives {pct(pc['median'])} (p90 "
        f"{pct(pc['p90'])}): the kit partitions the same energy differently, it does not measure a different one.",
        "- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without "
        "`when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge "
        "and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our "
        "pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. "
        "This is the mux2_1 S outlier in the cycle column: " + "; ".join(pin_power_evidence(results, ref_lib, comps)) + ".",
        f"- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, "
        f"including what the input drivers deliver as gate leakage. Median error of the paper's figure: "
        f"{pct(lp['median'])} (worst {pct(lp['worst'])}); with the input drivers' power added, from the same operating "
        f"points: {pct(lt['median'])} (worst {pct(lt['worst'])}).", "",
        f"Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at "
        f"most {CYCLE_BOUND:.0%} (measured {pct(pc['median'])}: {ok}); the median error of the whole static power "
        f"against the kit's leakage is at most {STATIC_BOUND:.0%} (measured {pct(lt['median'])}: {ok_s}). The "
        "per-edge energies and the paper's leakage figure are written as the paper defines them and reported "
        "against the kit without a bound: their spread is the kit's accounting convention, measured above.", ""]


def default_arc_evidence(comps: list[Comparison]) -> dict[str, np.ndarray]:
    """For default arcs (no ``when``) that stand beside ``when`` arcs of the same pins: our
    error, and where the kit's own default value lies between the kit's state tables.

    Ours is the pointwise maximum over the states (``liberty.tables``); ``position`` is
    (kit default - kit min) / (kit max - kit min) over the states, 0 = the fastest state,
    1 = the slowest, where the states differ by more than 5 %."""
    by_key = defaultdict(list)
    for c in comps:
        if c.kind in ("delay", "transition") and " when " in c.arc:
            by_key[(c.cell, c.arc.split(" when ")[0], c.table)].append(c)
    err, pos, err_at = [], [], []
    for c in comps:
        states = by_key.get((c.cell, c.arc, c.table))
        if c.kind not in ("delay", "transition") or " when " in c.arc or not states:
            continue
        if any(s.kit.shape != c.kit.shape for s in states):
            continue
        kmin = np.min([s.kit for s in states], axis=0)
        kmax = np.max([s.kit for s in states], axis=0)
        spread = (kmax - kmin) > 0.05 * np.abs(kmax)
        err.append(c.rel_error.ravel())
        pos.append(((c.kit - kmin) / np.where(spread, kmax - kmin, 1.0))[spread])
        err_at.append(c.rel_error[spread])
    cat = lambda x: np.concatenate(x) if x else np.array([])  # noqa: E731
    return {"error": cat(err), "position": cat(pos), "error_at_position": cat(err_at)}


def timing_evidence(comps: list[Comparison]) -> list[str]:
    """Where the largest timing errors sit, measured: default arcs and the three-state arcs."""
    ev = default_arc_evidence(comps)
    when = np.concatenate([c.rel_error.ravel() for c in comps if c.kind in ("delay", "transition")
                           and " when " in c.arc] or [np.array([])])
    out = ["### Where the largest timing errors sit", ""]
    pos, ea = ev["position"], ev["error_at_position"]
    if pos.size:
        e, w = summary(ev["error"]), summary(when)
        low = pos < 0.9  # the kit's default below its slowest state (by more than 10 % of the spread)
        below, at_slowest = summary(ea[low]), summary(ea[~low])
        out.append(
            f"- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): {e['n']} values, median "
            f"{pct(e['median'])}, worst {pct(e['worst'])}; the `when` arcs of the same cells, state by state: median "
            f"{pct(w['median'])}, worst {pct(w['worst'])}. Our default table is the pointwise maximum over the states "
            f"(what STA must assume when no state is known). Where the kit's states differ by more than 5 % "
            f"({pos.size} values), the kit's own default is its slowest state (within 10 % of the spread) at "
            f"{np.mean(~low):.0%} of them, as ours is; at the other {np.mean(low):.0%} it lies below (median position "
            f"{np.median(pos[low]) if low.any() else float('nan'):.2f}, 0 = fastest state, 1 = slowest), and there "
            f"our error has median {pct(below['median'])}, worst {pct(below['worst'])}, against median "
            f"{pct(at_slowest['median'])} where the kit takes the slowest state: the largest default-arc errors are "
            f"where the kit's default is not the worst case of its own state tables.")
    for tt, rule in (("three_state_enable", "from the input threshold to the output threshold, the output driven "
                      "from the opposite rail, as for a combinational arc"),
                     ("three_state_disable", "from the input threshold to the driver's current falling to "
                      f"{DISABLE_RELEASE:.0%} of its on-value, the output held at the output threshold by a probe; "
                      "its transition tables hold that same delay, as the kit's do (a disabled output makes no "
                      "edge, and OpenSTA takes a disable arc's transition as the output pin's slew)")):
        arcs = [c for c in comps if c.timing_type == tt and c.kind == "delay"]
        if not arcs:
            continue
        d = summary(np.concatenate([c.rel_error.ravel() for c in arcs]))
        neg_slews = sorted({c.slews[i] for c in arcs for i, j in zip(*np.nonzero(c.ours < 0))})
        kit_neg = sum(int((c.kit < 0).sum()) for c in arcs)
        worst_c = max(arcs, key=lambda c: c.rel_error.max())
        worst_neg = bool(worst_c.ours.ravel()[np.argmax(worst_c.rel_error)] < 0)
        out.append(
            f"- **{tt}** ({', '.join(sorted({c.cell.removeprefix('sg13g2_') for c in arcs}))}): median {pct(d['median'])}, worst {pct(d['worst'])}. Our delay runs {rule} "
            f"(`liberty.tables`); the kit's header does not state its definition. "
            + (enable_slope_evidence(comps) if tt == "three_state_enable" else "")
            + (f"{sum(int((c.ours < 0).sum()) for c in arcs)} of our {sum(c.ours.size for c in arcs)} delays are "
               f"negative (the kit's: {kit_neg}), all at input slews of {min(neg_slews):g} ns and above: under a "
               f"slow ramp the enable device switches while the input is still short of its 50 % threshold. "
               f"Liberty allows negative delays"
               + ("; the worst error of this arc is at one of these points." if worst_neg else ".")
               if neg_slews else "None of our delays is negative."))
    return [x for x in out if x] + [""] if len(out) > 2 else []


def enable_slope_evidence(comps: list[Comparison]) -> str:
    """How fast each enable delay grows with the load against the combinational delay of the same output
    edge (ours and the kit's, from the compared tables): the kit's enable fall grows faster than its own
    combinational fall although its enable fall_transition is its combinational one."""
    def slope(c: Comparison, which: str) -> np.ndarray:
        v = getattr(c, which)
        return (v[:, -1] - v[:, 0]) / (c.loads[-1] - c.loads[0])

    parts = []
    for table in ("cell_rise", "cell_fall"):
        ratios = {"ours": [], "kit": []}
        for en in (c for c in comps if c.timing_type == "three_state_enable" and c.table == table):
            comb = [c for c in comps if c.cell == en.cell and c.timing_type == "combinational" and c.table == table
                    and c.arc.split("->")[1].split()[0] == en.arc.split("->")[1].split()[0] and " when " not in c.arc
                    and c.loads == en.loads and c.slews == en.slews]
            for c in comb[:1]:
                for who in ratios:
                    ratios[who].append(np.median(slope(en, who) / slope(c, who)))
        if ratios["kit"]:
            parts.append(f"{table} {np.median(ratios['kit']):.2f} x (ours {np.median(ratios['ours']):.2f} x)")
    if not parts:
        return ""
    return ("Load slope of the enable delay over that of the combinational delay of the same output edge (median "
            "over slews): " + ", ".join(parts) + "; the enable edge is driven by the same output devices once "
            "enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where "
            "its tables and ours part. ")


def _argmax_point(c: Comparison):
    e = c.rel_error
    i, j = np.unravel_index(np.argmax(e), e.shape)
    return [f"{c.slews[i]:g}", f"{c.loads[j]:g}", f"{c.ours[i, j]:.4g}", f"{c.kit[i, j]:.4g}", pct(e[i, j])]
