"""Schematic against extracted netlists, measured against the kit's shipped tables.

The same cells are characterised three times at tt on the kit's own index grids with
the shipped configuration, each run by the ``characterize`` command into a build
folder of its own: from the kit's schematic netlist, from the layout extracted with
wiring capacitance (``c``) and with capacitance and resistance (``rc``).  Each cell's
delay tables are compared with the kit's typical library point for point
(``report.accuracy``): median, p90 and worst |error| and the median signed error
(ours - kit) / kit, so a drive-strength trend shows as signed medians that move with
the drive.  ``write_report`` turns the three runs into ``reports/extracted.md``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterize.results import CellResult, atomic_write
from ..kit.header import Header
from ..kit.netlist import get_subckt
from ..kit.paths import Kit
from ..kit.reference import reference_pin_caps
from ..liberty.tables import input_capacitance
from ..report.accuracy import compare_cell, summary
from ..report.accuracy_report import class_errors
from ..report.text import md_table, pct

DRIVERS = tuple(f"sg13g2_{f}_{d}" for f in ("buf", "inv") for d in (1, 2, 4, 8, 16))
NINE = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
        "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8")
CELLS = tuple(dict.fromkeys(DRIVERS + NINE))
# run label -> [kit] table of its configuration
RUNS = {"schematic": {"netlist": "schematic"},
        "c": {"netlist": "extracted", "parasitics": "c"},
        "rc": {"netlist": "extracted", "parasitics": "rc"}}
TITLES = {"schematic": "schematic", "c": "extracted C", "rc": "extracted RC"}
BOUND = 0.10  # mission: median delay error against the kit's tables, extracted netlists
PLAIN_BOUND = 0.25  # mission: the same, plain (schematic) netlists
COMMAND = "python3 -m peakcurrent.extract study --jobs 2"


def run_config_text(run: str, cells=CELLS) -> str:
    k = "\n".join(f'{key} = "{v}"' for key, v in RUNS[run].items())
    return (f"# {TITLES[run]}: written by python3 -m peakcurrent.extract study\nname = \"extracted_study_{run}\"\n"
            f"[kit]\n{k}\n[cells]\nlist = [{', '.join(f'{chr(34)}{c}{chr(34)}' for c in cells)}]\n")


def characterise(build: Path, jobs: int, runs=tuple(RUNS), cells=CELLS) -> None:
    """Each run by the ``characterize`` command (the kit grid: no [grid] refinement)."""
    from ..cli import _dispatch

    for run in runs:
        folder = Path(build) / run
        folder.mkdir(parents=True, exist_ok=True)
        cfg = folder / "config.toml"
        atomic_write(cfg, run_config_text(run, cells))
        _dispatch(["characterize", "--config", str(cfg), "--build", str(folder), "--jobs", str(jobs)])


@dataclass
class CellFigures:
    """One cell of one run against the kit."""

    points: int
    delay: dict  # summary() of |error|
    signed: float  # median signed delay error
    slew_signed: float
    pin_cap_signed: float  # median signed input capacitance error over pins and edges
    netlist: dict
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    signed_smallest: np.ndarray  # signed delay errors at each table's smallest load
    signed_rest: np.ndarray  # ... at its other loads
    worst_point: tuple  # (|error|, signed error, arc, table, slew, load) of the largest |error|
    by_class: dict  # (arc type, delay | transition) -> |error| of every compared point (report.accuracy_report.class_errors)
    tristate_signed: dict  # (three-state arc type, table) -> signed error of every compared point


def figures(cr: CellResult, header: Header, kit: Kit) -> CellFigures:
    lib = kit.liberty("typ")
    comps = compare_cell(cr, header, lib)
    d = [c for c in comps if c.kind == "delay"]
    t = [c for c in comps if c.kind == "transition"]
    err = np.concatenate([c.rel_error.ravel() for c in d])
    signed = np.concatenate([c.signed_error.ravel() for c in d])
    slew = np.concatenate([c.signed_error.ravel() for c in t])
    ref = reference_pin_caps(lib, cr.cell)
    caps = []
    for pin in cr.inputs:
        ours = input_capacitance(cr, pin, header.units)
        for k in ("rise_capacitance", "fall_capacitance"):
            if k in ref.get(pin, {}):
                caps.append((ours[k] - ref[pin][k]) / ref[pin][k])
    small = np.concatenate([c.signed_error[:, 0] for c in d])
    rest = np.concatenate([c.signed_error[:, 1:].ravel() for c in d])
    worst = max(((abs(e), e, c.arc, c.table, c.slews[i], c.loads[j]) for c in d
                 for (i, j), e in np.ndenumerate(c.signed_error)), key=lambda x: x[0])
    tristate: dict = {}
    for c in d:
        if c.timing_type.startswith("three_state"):
            tristate.setdefault((c.timing_type, c.table), []).append(c.signed_error.ravel())
    return CellFigures(int(err.size), summary(err), float(np.median(signed)), float(np.median(slew)),
                       float(np.median(caps)) if caps else float("nan"), cr.kit.get("netlist", {}),
                       tuple(cr.inputs), tuple(cr.outputs), small, rest, worst,
                       class_errors(d + t), {k: np.concatenate(v) for k, v in tristate.items()})


def class_figures(res: dict[str, dict[str, CellFigures]]) -> dict[tuple[str, str], dict[str, dict]]:
    """{(arc type, kind): {run: summary()}}: every class of arcs pooled over the cells of a run."""
    out: dict = {}
    for run, figs in res.items():
        pooled: dict = {}
        for f in figs.values():
            for k, e in f.by_class.items():
                pooled.setdefault(k, []).append(e)
        for k, es in pooled.items():
            out.setdefault(k, {})[run] = summary(np.concatenate(es))
    return dict(sorted(out.items()))


def collect(build: Path, header: Header, kit: Kit, runs=tuple(RUNS), cells=CELLS) -> dict[str, dict[str, CellFigures]]:
    """{run: {cell: figures}} from each run's results (build/<run>/results/tt)."""
    from ..errors import InputPathError

    out = {}
    for run in runs:
        out[run] = {}
        for c in cells:
            f = Path(build) / run / "results" / "tt" / f"{c}.json"
            if not f.is_file():
                raise InputPathError(f"no results {f}: run '{COMMAND}' first (or without --report-only)")
            out[run][c] = figures(CellResult.load(f), header, kit)
    return out


def _spct(x: float) -> str:
    return "-" if x != x else f"{100 * x:+.1f} %"


def _ff(x: float) -> str:
    return f"{x * 1e15:.2f}"


def _trend(figs: dict[str, CellFigures], family: str) -> tuple[float, float]:
    """(signed median of drive 1, of drive 16) of a family."""
    return figs[f"sg13g2_{family}_1"].signed, figs[f"sg13g2_{family}_16"].signed


def verdict(res: dict[str, dict[str, CellFigures]]) -> list[str]:
    """What the numbers say about the drive-strength trend, from the numbers."""
    lines = []
    for fam in ("buf", "inv"):
        s1, s16 = _trend(res["schematic"], fam)
        r1, r16 = _trend(res["rc"], fam)
        c1, c16 = _trend(res["c"], fam)
        spread_s, spread_r = s16 - s1, r16 - r1
        lines.append(f"- **{fam}_1 -> {fam}_16**: the signed median moves by {100 * spread_s:+.1f} points with the "
                     f"schematic netlist ({_spct(s1)} -> {_spct(s16)}), by {100 * spread_r:+.1f} points extracted RC "
                     f"({_spct(r1)} -> {_spct(r16)}) and {100 * (c16 - c1):+.1f} points extracted C "
                     f"({_spct(c1)} -> {_spct(c16)}).")
    spread = {r: max(abs(_trend(res[r], f)[1] - _trend(res[r], f)[0]) for f in ("buf", "inv")) for r in res}
    worst_drv = {r: max(abs(res[r][c].signed) for c in DRIVERS) for r in res}
    if spread["rc"] <= 0.5 * spread["schematic"] and worst_drv["rc"] < worst_drv["schematic"]:
        lines.append(f"\nExtraction explains most of the trend: with the extracted RC netlist the strongest and "
                     f"weakest drivers' signed medians differ by at most {100 * spread['rc']:.1f} points (schematic "
                     f"{100 * spread['schematic']:.1f}), and no driver's signed median exceeds "
                     f"{100 * worst_drv['rc']:.1f} % (schematic {100 * worst_drv['schematic']:.1f} %).")
    else:
        lines.append(f"\nExtraction does not explain the trend: with the extracted RC netlist the strongest and "
                     f"weakest drivers' signed medians still differ by up to {100 * spread['rc']:.1f} points "
                     f"(schematic {100 * spread['schematic']:.1f}); the largest driver signed median is "
                     f"{100 * worst_drv['rc']:.1f} % (schematic {100 * worst_drv['schematic']:.1f} %).")
    pin = {r: float(np.median([res[r][c].pin_cap_signed for c in DRIVERS])) for r in res}
    small = {r: float(np.median(np.concatenate([f.signed_smallest for f in res[r].values()]))) for r in res}
    rest = {r: float(np.median(np.concatenate([f.signed_rest for f in res[r].values()]))) for r in res}
    lines.append(f"\nWhat extraction does not bring closer to the kit: at each table's smallest load the extracted "
                 f"netlists are the slower (signed median {_spct(small['c'])} C, {_spct(small['rc'])} RC, schematic "
                 f"{_spct(small['schematic'])}; other loads {_spct(rest['c'])}, {_spct(rest['rc'])}, "
                 f"{_spct(rest['schematic'])}), and the drivers' input pin capacitance moves further above the "
                 f"kit's (median {_spct(pin['schematic'])} schematic, {_spct(pin['c'])} C, {_spct(pin['rc'])} RC).")
    return lines


def write_report(res: dict[str, dict[str, CellFigures]], kit: Kit, path: Path, command: str = COMMAND) -> Path:
    runs = list(res)
    cells = list(next(iter(res.values())))
    rc = res["rc"]
    some = next(iter(rc.values())).netlist
    lines = ["# Schematic against extracted netlists, against the kit's typical tables", "",
             f"Written by `{command}`. {len(cells)} cells (the drivers buf_1..16 and inv_1..16, and the nine cells) "
             f"characterised at tt on the kit's own 7 x 7 index grids with the shipped configuration, three times: "
             f"from the kit's schematic netlist `{kit.cell_spice.name}` (transistors with their junction areas, no "
             f"wiring), and from each cell's layout in `{some.get('gds', kit.gds.name)}` extracted by Magic "
             f"{some.get('magic', '?')} with the kit's own ihp-sg13g2 setup (typical sheet and contact resistances), "
             f"with wiring capacitance (C) and with capacitance and resistance (RC, Magic's `extresist`). Every "
             f"extraction passed netgen {some.get('netgen', '?')} LVS against the schematic (device classes and "
             "counts after parallel merging, W and L within the kit's 1 %, nets, pins) and its parasitic netlist is "
             "the LVS netlist's circuit with resistors shorted; the input edge and its driver chain are the same "
             "in every run. Error = |ours - kit| / kit at the kit's own points; signed = the median of "
             "(ours - kit) / kit: negative where our delays are the shorter.", "",
             f"Mission bound: median delay error at most {BOUND:.0%} per cell for extracted netlists "
             f"({PLAIN_BOUND:.0%} plain).", "", "## Delay error per cell", ""]
    head = ["cell", "points"]
    for r in runs:
        head += [f"{TITLES[r]} median", "p90", "worst", "signed"]
    rows = []
    for c in cells:
        row = [c, res[runs[0]][c].points]
        for r in runs:
            f = res[r][c]
            row += [pct(f.delay["median"]), pct(f.delay["p90"]), pct(f.delay["worst"]), _spct(f.signed)]
        rows.append(row)
    lines += [md_table(head, rows), ""]
    worst = {r: max(res[r], key=lambda c: res[r][c].delay["median"]) for r in runs}
    lines += ["Largest per-cell median delay error: " + "; ".join(
        f"{TITLES[r]} {pct(res[r][worst[r]].delay['median'])} ({worst[r]})" for r in runs) + ".", ""]
    bounds = {r: (PLAIN_BOUND if r == "schematic" else BOUND) for r in runs}
    rows = [[at, kind] + [x for r in runs for x in (pct(v[r]["median"]), "yes" if v[r]["median"] <= bounds[r] else "**no**")]
            for (at, kind), v in class_figures(res).items()]
    lines += ["## Error per class of arcs", "",
              f"Median |error| of each class of arcs over every cell, delay and transition apart, against the "
              f"mission's bound ({PLAIN_BOUND:.0%} schematic, {BOUND:.0%} extracted):", "",
              md_table(["arc type", "quantity"] + [x for r in runs for x in (f"{TITLES[r]} median", "within")], rows),
              ""]
    keys = sorted({k for r in runs for f in res[r].values() for k in f.tristate_signed})
    if keys:
        lines += ["Three-state delay tables, signed median (ours - kit) / kit, " + ", ".join(TITLES[r] for r in runs)
                  + ": " + "; ".join(f"{tt} {table} " + " / ".join(_spct(float(np.median(np.concatenate(
                      [f.tristate_signed[(tt, table)] for f in res[r].values() if (tt, table) in f.tristate_signed]))))
                      for r in runs) for tt, table in keys) + ".", ""]
    lines += ["## Where the errors sit", "",
              "Signed delay error pooled over every cell, at each table's smallest kit load (0.001 pF for most "
              "cells, at or below the extracted output net's own capacitance) and at the other loads, and each "
              "run's largest error (by magnitude):", ""]
    rows = []
    for r in runs:
        small = np.concatenate([f.signed_smallest for f in res[r].values()])
        rest = np.concatenate([f.signed_rest for f in res[r].values()])
        wc = max(res[r], key=lambda c: res[r][c].worst_point[0])
        _, e, arc, table, slew, load = res[r][wc].worst_point
        rows.append([TITLES[r], _spct(float(np.median(small))), _spct(float(np.percentile(small, 90))),
                     _spct(float(np.median(rest))), _spct(float(np.percentile(rest, 90))),
                     f"{_spct(e)} ({wc} {arc} {table}, slew {slew:g} ns, load {load:g} pF)"])
    lines += [md_table(["run", "smallest load: signed median", "p90", "other loads: signed median", "p90",
                        "largest error"], rows), ""]
    lines += ["## The drive-strength trend", "",
              "Signed median delay error (and output slew, input pin capacitance) per drive strength:", ""]
    head = ["cell"] + [f"{TITLES[r]} delay" for r in runs] + [f"{TITLES[r]} slew" for r in runs] + \
        [f"{TITLES[r]} pin cap" for r in runs]
    rows = [[c] + [_spct(res[r][c].signed) for r in runs] + [_spct(res[r][c].slew_signed) for r in runs] +
            [_spct(res[r][c].pin_cap_signed) for r in runs] for c in DRIVERS if c in cells]
    lines += [md_table(head, rows), ""] + verdict(res) + [""]
    lines += ["## What extraction adds", "",
              "Per cell: the schematic's transistors and the layout's (one per finger), and the extracted capacitance "
              "on the output and input nets (fF; a coupling capacitor counted on both of its nets), C and RC; the "
              "RC netlist's resistors.", ""]
    rows = []
    for c in cells:
        nc, nr = res["c"][c].netlist, rc[c].netlist
        sch = len(get_subckt(kit.cell_spice, c).devices)
        outs, ins = rc[c].outputs, rc[c].inputs
        rows.append([c, sch, nr.get("transistors", "-"),
                     " ".join(f"{p} {_ff(nc['cap_on'].get(p, 0))}/{_ff(nr['cap_on'].get(p, 0))}" for p in outs),
                     " ".join(f"{p} {_ff(nc['cap_on'].get(p, 0))}/{_ff(nr['cap_on'].get(p, 0))}" for p in ins),
                     nr.get("resistors", "-")])
    lines += [md_table(["cell", "transistors (schematic)", "transistors (layout)", "output net C / RC (fF)",
                        "input nets C / RC (fF)", "resistors (RC)"], rows), ""]
    lines += ["Resistance is extracted with Magic's `extresist` on every cell here; on the kit's antenna cell "
              "(sg13g2_antennanp, two diodes) Magic crashes during resistance extraction (`peakcurrent extract cells "
              "--cells sg13g2_antennanp` stops with PC-620), so that cell extracts with `parasitics = \"c\"` only. "
              "The RC netlist puts each net's capacitance on its own resistor nodes, to ground, where the C netlist "
              "keeps couplings between signal nets: the same layout gives different per-net totals in the two.", ""]
    atomic_write(Path(path), "\n".join(lines))
    return Path(path)


_ROW = re.compile(r"^\| (sg13g2_\w+) \| (\d+) \|(.*)$", re.MULTILINE)


def read_class_table(text: str) -> dict[tuple[str, str], dict[str, float]]:
    """{(arc type, quantity): {run title: median}} from a written report's class table."""
    part = text.split("## Error per class of arcs", 1)[1].split("\n## ", 1)[0]
    head = next(ln for ln in part.splitlines() if ln.startswith("| arc type |"))
    titles = [h.replace(" median", "") for h in head.strip("| ").split(" | ")[2::2]]
    out = {}
    for ln in part.splitlines():
        cols = [v.strip() for v in ln.strip("| ").split("|")]
        if not ln.startswith("|") or cols[0] in ("arc type", "---") or cols[0].startswith("---"):
            continue
        out[(cols[0], cols[1])] = {t: float(cols[2 + 2 * i].rstrip(" %")) / 100 for i, t in enumerate(titles)}
    return out


def read_report(text: str) -> dict[str, dict[str, tuple[float, float]]]:
    """{cell: {run title: (median, signed median)}} from a written report's first table."""
    head = next(ln for ln in text.splitlines() if ln.startswith("| cell | points |"))
    titles = [h.replace(" median", "") for h in head.strip("| ").split(" | ")[2::4]]
    out = {}
    for m in _ROW.finditer(text.split("## The drive-strength trend")[0]):
        vals = [v.strip() for v in m.group(3).strip(" |").split("|")]
        out[m.group(1)] = {t: (float(vals[4 * i].rstrip(" %")) / 100, float(vals[4 * i + 3].rstrip(" %")) / 100)
                           for i, t in enumerate(titles)}
    return out
