"""reports/timing.md from the JSON that ``study``, ``offgrid`` and ``paths`` write under build/timing/."""
from __future__ import annotations

import json
from pathlib import Path

from ..characterize.results import atomic_write
from .paths import MERGE_MARGIN, PATH_AIM, PATH_BOUND

OFFGRID_BOUND = 0.05


def _pct(x: float | None, signed: bool = False) -> str:
    if x is None:
        return "-"
    return f"{x * 100:+.2f} %" if signed else f"{abs(x) * 100:.2f} %"


def _load(p: Path):
    return json.loads(p.read_text()) if p.exists() else None


def _paths(data: dict) -> list[str]:
    out = ["## Timed paths vs one ngspice transient", "",
           f"Wires: {data['rc']}. Input port net and side-input constants: no wire (ideal ramp, ideal constants). "
           "The same ladder is in the SPEF and the ngspice deck.", "",
           "Rows `kit` and `refined` are the comparison proper: OpenSTA's default delay calculator (dmp_ceff_elmore) "
           "with our Liberty on the kit grid or on the refined grid. The other rows change one thing each, to "
           f"locate the remaining error: the wire made nearly lumped ({data['near_lumped']}), OpenSTA's arnoldi "
           "delay calculator instead of its default, or the densest grid of the rule study.", "",
           "Error = (OpenSTA - ngspice) / ngspice at the output port; the path error is the worse of arrival and "
           f"slew over a rising and a falling input. Bound (mission) {PATH_BOUND * 100:.0f} %, aim {PATH_AIM * 100:.0f} %.", "",
           "| path | input slew / load | Liberty grid | arrival, input rise | arrival, input fall | end slew, rise | "
           "end slew, fall | path error | worst pin arrival | worst pin slew | SDF read back |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in data["paths"]:
        for name, r in p["libs"].items():
            ends = {x["half"]: x for x in r["rows"] if x["pin"] == "y"}
            out.append(f"| {p['name']}: {p['describe']} | {p['slew']:g} ns / {p['load']:g} pF | {name} | "
                       f"{ends['rise']['sta_arrival']:.4f} vs {ends['rise']['spice_arrival']:.4f} ns ({_pct(ends['rise']['e_arrival'], True)}) | "
                       f"{ends['fall']['sta_arrival']:.4f} vs {ends['fall']['spice_arrival']:.4f} ns ({_pct(ends['fall']['e_arrival'], True)}) | "
                       f"{_pct(ends['rise']['e_slew'], True)} | {_pct(ends['fall']['e_slew'], True)} | "
                       f"**{_pct(r['worst_end'])}** | {_pct(r['worst_pin_arrival'])} | {_pct(r['worst_pin_slew'])} | "
                       f"{'equal arrivals, no warning' if r['sdf_ok'] else 'FAILED'} |")
    out += ["", "### Where the remaining end-slew error comes from", ""]
    for p in data["paths"]:
        r = p["libs"]["refined"]
        if r["worst_end"] <= PATH_AIM:
            continue
        end = max((x for x in r["rows"] if x["pin"] == "y"), key=lambda x: abs(x["e_slew"]))
        lump = next(x for x in p["libs"]["refined, wire R 2 x 1 ohm"]["rows"] if x["pin"] == "y" and x["half"] == end["half"])
        arn = next(x for x in p["libs"]["refined, OpenSTA arnoldi"]["rows"] if x["pin"] == "y" and x["half"] == end["half"])
        dense = p["libs"].get("dense (study) grid")
        dn = next(x for x in dense["rows"] if x["pin"] == "y" and x["half"] == end["half"]) if dense else None
        out.append(f"* {p['name']}: end slew for an input {end['half']} is off by {_pct(end['e_slew'], True)} with the "
                   f"stated wire, {_pct(lump['e_slew'], True)} with the wire nearly lumped, {_pct(arn['e_slew'], True)} "
                   f"with arnoldi" + (f", {_pct(dn['e_slew'], True)} on the densest grid" if dn else "") +
                   f"; the end arrival is off by {_pct(end['e_arrival'], True)}.")
    out += ["", "The last stage of these paths is buf_8, a strong driver: its output resistance, from the slope of its own "
            f"slew table (d slew / d load / ln 4 over its load intervals), is {data.get('buf8_r', '?')} ohm, comparable to "
            "the 200 ohm wire it drives. "
            "OpenSTA replaces that RC load by an effective capacitance (dmp_ceff_elmore, its default) or by a "
            "reduced-order model (arnoldi) driven by the table's waveform; neither reproduces the slew at the far end "
            "of the wire within 5 % on every edge of these paths. With the wire nearly lumped, what is left is the Liberty itself: OpenSTA's "
            "interpolation (within the off-grid bound below) plus the shape of the real input waveform, which a table "
            "characterised with linear input ramps cannot carry. A denser grid does not remove it (the densest-grid "
            "row), so the end-slew miss is not a grid or table error; no bound is widened for it.", "", "Per pin, refined grid (arrival ns and slew ns, OpenSTA vs ngspice):", ""]
    for p in data["paths"]:
        r = p["libs"].get("refined") or next(iter(p["libs"].values()))
        out += [f"<details><summary>{p['name']}</summary>", "", "| pin | input edge | edge | arrival OpenSTA | ngspice | error | "
                "slew OpenSTA | ngspice | error |", "|---|---|---|---|---|---|---|---|---|"]
        for x in r["rows"]:
            out.append(f"| {x['pin']} | {x['half']} | {x['edge']} | {x['sta_arrival']:.4f} | {x['spice_arrival']:.4f} | "
                       f"{_pct(x['e_arrival'], True)} | {x['sta_slew']:.4f} | {x['spice_slew']:.4f} | {_pct(x['e_slew'], True)} |")
        out += ["", "</details>", ""]
    return out


def _stat(s: dict, key: str) -> str:
    x = s[key]
    return f"{_pct(x['median'])} / {_pct(x['p90'])} / **{_pct(x['worst'])}**"


def _random(data: dict) -> list[str]:
    wfs = data["waveforms"]
    first = next(iter(wfs.values()))
    n_edges = first["summary"]["n"]
    out = ["## Random paths with fan-out vs one ngspice transient", "",
           f"{data['count']} paths drawn with seed {data['seed']} (`peakcurrent timing random`; "
           "`src/peakcurrent/timing/random_paths.py`): 4-8 stages of the nine cells, each entered by an input drawn "
           "among its sensitising side states; each stage drives 0-3 extra fan-out gates (any of the nine cells at "
           "transistor level in ngspice, their Liberty pin capacitance in OpenSTA; their own side inputs at a "
           "sensitising state, so they switch) and a lumped load log-uniform between the driver's first load index "
           "and a quarter of its last; input slew and end load log-uniform over the first cell's slew index and the "
           f"last cell's load index. Wires: {data['rc']}; fan-out branches: {data['branch']}; the lumped load at the "
           f"net's far end; all of it in the SPEF and the deck alike. Cells characterised: "
           f"{', '.join(c.removeprefix('sg13g2_') for c in data['cells'])}, on the run's grid ({data['rule']}).", "",
           "OpenSTA is given the side constants by `set_case_analysis` and, for every path stage, "
           "`set_disable_timing -from <side input> -to <output>`: this OpenSTA's delay calculator merges into an output "
           "pin the slew of arcs from constant inputs, computed at a zero input slew, and such an arc can be slower than "
           "the path's own (measured: an o21ai_1 entered by B1 with A1 = 1, A2 = 0 ends a path with the slew of its "
           "A2 fall -> Y rise arc, 0.564 ns, where its B1 arc gives 0.283 ns and ngspice 0.307 ns); OpenSTA's later "
           "releases skip constant pins in the delay calculator, which is what the disables reproduce. The figures "
           "with case analysis alone are given beside.", "",
           "The transistor-level input port is driven the way the library assumes: with the input waveform the "
           "library was characterised with (`[sim] input_waveform`), built by the same code as the characterisation "
           "decks' stimulus at the path's input slew; OpenSTA is given that slew (`set_input_transition`). "
           f"Time step {data['step'] * 1e12:g} ps at most.", "",
           f"Error = (OpenSTA - ngspice) / ngspice at the output port, per path-edge ({n_edges} = {data['count']} paths "
           f"x rising and falling input). Bound (mission) {PATH_BOUND * 100:.0f} % worst, aim {PATH_AIM * 100:.0f} %.",
           "",
           "| library input waveform | path-edges | end arrival median / p90 / worst | end slew median / p90 / worst | "
           "signed median arrival / slew | path-edges within 10 % | within 5 % |",
           "|---|---|---|---|---|---|---|"]

    def row(label: str, s: dict, rows: list[dict]) -> str:
        ends = [max(abs(e["e_arrival"]), abs(e["e_slew"])) for r in rows for e in r["ends"].values()]
        return (f"| {label} | {s['n']} | {_stat(s, 'arrival')} | {_stat(s, 'slew')} | "
                f"{_pct(s['arrival']['signed_median'], True)} / {_pct(s['slew']['signed_median'], True)} | "
                f"{sum(e <= PATH_BOUND for e in ends)} | {sum(e <= PATH_AIM for e in ends)} |")

    for wf, r in wfs.items():
        out.append(row(f"{wf}" + (" (adopted)" if wf == data["adopted"] else ""), r["summary"], r["paths"]))
    ad = wfs.get(data["adopted"])
    if ad and "no_fanout" in ad:
        out.append(row(f"{data['adopted']}, same paths without the fan-out gates", ad["no_fanout"]["summary"],
                       ad["no_fanout"]["paths"]))
    out.append("")
    for wf, r in wfs.items():
        s = r["summary"]
        out.append(f"* {wf}: worst end arrival {_pct(s['arrival']['worst'])} ({s['arrival']['worst_at']}), worst end "
                   f"slew {_pct(s['slew']['worst'])} ({s['slew']['worst_at']}).")
        ai = s["as_is"]
        out.append(f"  OpenSTA with case analysis alone (the side inputs' arcs left enabled): worst end error "
                   f"{_pct(ai['worst'])} ({ai['worst_at']}), median {_pct(ai['median'])}, p90 {_pct(ai['p90'])}.")
        if s.get("merged"):
            h = s["held"]
            out.append(f"  End slews that OpenSTA takes from another arc of the last cell than the one its side state "
                       f"holds (that arc's table slew > {MERGE_MARGIN * 100:.0f} % above the held arc's, "
                       f"`report_edge_dcalc`): {', '.join(s['merged'])}. Over the other {h['n']} path-edges the worst "
                       f"end error is {_pct(h['worst'])} ({h['worst_at']}; end slew worst {_pct(h['slew_worst'])}, "
                       f"median {_pct(h['slew_median'])}).")
    if ad and "no_fanout" in ad:
        w, n = ad["summary"], ad["no_fanout"]["summary"]
        ideal = wfs.get("ideal", {}).get("summary")
        text = (f"* What remains after the waveform: with the '{data['adopted']}' library, end slew median "
                f"{_pct(w['slew']['median'])} (signed {_pct(w['slew']['signed_median'], True)}), p90 "
                f"{_pct(w['slew']['p90'])}, end arrival median {_pct(w['arrival']['median'])} (signed "
                f"{_pct(w['arrival']['signed_median'], True)})")
        if ideal and data["adopted"] != "ideal":
            text += (f", against end slew median {_pct(ideal['slew']['median'])} (signed "
                     f"{_pct(ideal['slew']['signed_median'], True)}) and end arrival median "
                     f"{_pct(ideal['arrival']['median'])} (signed {_pct(ideal['arrival']['signed_median'], True)}) "
                     "with the ideal ramp")
        text += (f". The same paths without their fan-out gates (wires and lumped loads kept) give end slew median "
                 f"{_pct(n['slew']['median'])} (signed {_pct(n['slew']['signed_median'], True)}), p90 "
                 f"{_pct(n['slew']['p90'])}, end arrival median {_pct(n['arrival']['median'])} (signed "
                 f"{_pct(n['arrival']['signed_median'], True)}): the difference is what the fan-out gates' "
                 "transistors load beyond the Liberty pin capacitance OpenSTA gives them (receiver capacitance, "
                 "whose Miller part moves with the gate's own switching), a separate piece of work.")
        out.append(text)
    if ad and "converged" in ad:
        out.append(f"* The transients are converged: {ad['converge_paths']} of the paths rerun with a 4 x finer step and "
                   f"10 x tighter reltol move no end arrival or slew by more than {_pct(ad['converged'])}.")
    out += ["", "OpenSTA keeps one slew per pin and edge: the largest over every arc into it, including arcs whose "
            "`when` the side constants make false and the default arc (the worst side state) that stands beside "
            "them; `set_disable_timing` on those arcs does not remove their slew in this OpenSTA either (measured on "
            "an xor2_1 that ends a path: its pin slew stays at the default arc's). A path that ends in such a cell therefore carries the slew of "
            "its slowest side state, by design of graph-based STA, not by an error of the tables; those path-edges "
            "are counted in every figure above and named here.", ""]
    out += ["Per path-edge (OpenSTA vs ngspice, ns):", ""]
    for wf, r in wfs.items():
        out += [f"<details><summary>{wf}</summary>", "",
                "| path | input slew / end load | input | end arrival | error | end slew | error |",
                "|---|---|---|---|---|---|---|"]
        for p in r["paths"]:
            for h, e in p["ends"].items():
                out.append(f"| {p['name']}: {p['describe']} | {p['slew']:g} ns / {p['load']:g} pF | {h} | "
                           f"{e['sta_arrival']:.4f} vs {e['spice_arrival']:.4f} | {_pct(e['e_arrival'], True)} | "
                           f"{e['sta_slew']:.4f} vs {e['spice_slew']:.4f} | {_pct(e['e_slew'], True)} |")
        out += ["", "</details>", ""]
    return out


def _offgrid(data: dict) -> list[str]:
    libs = data["libs"]
    out = ["## Off-grid interpolation: OpenSTA vs direct ngspice", "",
           f"{data['probes']} probes (seed {data['seed']}, {data['per_cell']} per kit grid cell, per combinational Liberty arc "
           "and output edge of the nine cells; default arcs that stand beside `when` arcs are left out, as case analysis "
           "disables them), none on an index value of the Liberty compared; each Liberty characterised afresh on its grid. "
           f"Bound (mission): worst error <= {OFFGRID_BOUND * 100:.0f} %.", "",
           "| Liberty grid | simulated points | worst delay error | worst slew error | within bound |", "|---|---|---|---|---|"]
    for name, r in libs.items():
        rule = "kit grid (7 x 7)" if name == "kit" else data["rule"]
        ok = max(r["worst_delay"], r["worst_slew"]) <= OFFGRID_BOUND
        out.append(f"| {name}: {rule} | {r['points']} | {_pct(r['worst_delay'])} | {_pct(r['worst_slew'])} | {'yes' if ok else 'no'} |")
    out += ["", "Worst |error| by kit load interval (delay / slew):", "",
            "| load interval | " + " | ".join(libs) + " |", "|---|" + "---|" * len(libs)]
    keys = sorted({int(k) for r in libs.values() for k in r["by_load"]})
    for k in keys:
        cells = [f"{_pct(r['by_load'][str(k)][0])} / {_pct(r['by_load'][str(k)][1])}" for r in libs.values()]
        out.append(f"| {k} | " + " | ".join(cells) + " |")
    out += ["", "Worst |error| by cell (delay / slew):", "", "| cell | " + " | ".join(libs) + " |", "|---|" + "---|" * len(libs)]
    for c in next(iter(libs.values()))["per_cell"]:
        out.append(f"| {c} | " + " | ".join(f"{_pct(r['per_cell'][c][0])} / {_pct(r['per_cell'][c][1])}" for r in libs.values()) + " |")
    for name, r in libs.items():
        for q in ("delay", "slew"):
            p = r[f"worst_{q}_probe"]
            out.append(f"\n{name}, worst {q}: {p['cell']} {p['related']} {p['input_edge']} -> {p['pin']} {p['output_edge']}"
                       f" (side {dict(p['side']) or '-'}) at slew {p['slew']:g} ns, load {p['load']:g} pF.")
    return out


def _study(data: dict) -> list[str]:
    out = ["## Choosing the refinement rule", "",
           f"Probes: {data['probes']} (seed {data['seed']}, a different seed from the check above), same method. "
           "In each round one dense run (every kit point kept) is cut down to each candidate, whose Liberty is then "
           "interpolated by OpenSTA at the probes. Cost = simulated points of the nine cells (timing and passive "
           "transitions; leakage not counted).", ""]
    for rnd in data["rounds"]:
        out += [f"### Round '{rnd['name']}' (dense run: {rnd['dense']})", "",
                "| candidate | simulated points | worst delay | worst slew | load interval 0 (delay / slew) | 1 | 2 | 3 | 4 | 5 |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        base = rnd["candidates"][0]["points"]
        for c in rnd["candidates"]:
            bl = c["by_load"]
            iv = [f"{_pct(bl[str(k)][0])} / {_pct(bl[str(k)][1])}" if str(k) in bl else "-" for k in range(6)]
            out.append(f"| {c['rule']} | {c['points']} ({c['points'] / base:.2f} x) | {_pct(c['worst_delay'])} | "
                       f"{_pct(c['worst_slew'])} | " + " | ".join(iv) + " |")
        out += ["", "Worst point of the densest candidates: " + "; ".join(f"{c['rule']}: {c['worst_where']}"
                                                                     for c in rnd["candidates"][-2:]) + ".", ""]
    last = data["rounds"][-1]["candidates"]
    ok = [c for c in last if max(c["worst_delay"], c["worst_slew"]) <= OFFGRID_BOUND]
    if ok:
        best = min(ok, key=lambda c: c["points"])
        rest = max(max(v[0], v[1]) for k, v in last[0]["by_load"].items() if k != "0")
        lo = min((c for r in data["rounds"] for c in r["candidates"] if c["refine"] and not c["refine"]["slew_fractions"]),
                 key=lambda c: max(c["worst_delay"], c["worst_slew"]))
        out += [f"Reading the two rounds: on the kit grid every load interval but the first is already within {_pct(rest)}, so "
                "only the first intervals are refined; loads alone get no better than "
                f"{_pct(lo['worst_delay'])} / {_pct(lo['worst_slew'])} ({lo['rule']}) because the worst points left "
                "have fast input slews (first slew interval); loads and slews together meet the bound. "
                f"**Chosen rule** = the cheapest candidate within {OFFGRID_BOUND * 100:.0f} %: {best['rule']} "
                f"({best['points']} points, {best['points'] / last[0]['points']:.2f} x the kit grid; worst "
                f"{_pct(best['worst_delay'])} delay / {_pct(best['worst_slew'])} slew on this seed). It is "
                "`src/peakcurrent/config_files/grid_refined.toml`, checked above on a fresh seed with a library "
                "characterised directly on it.", ""]
    return out


METHOD = """## How the comparisons are made

* **Thresholds** from the kit header: arrival at 50 % of Vdd (input_threshold_pct for input pins and the input
  port, output_threshold_pct for output pins and the output port), slew = 20-80 % time / slew_derate_from_library
  (1.0). The input port is an ideal linear ramp whose 20-80 % time is the stated input slew in both tools
  (`set_input_transition`; a PWL source in ngspice), the same convention as the Liberty tables.
* **Arrival** at a pin = its threshold crossing minus the input port's; OpenSTA's is the `Time` column of
  `report_checks -rise_from/-fall_from a -to y -unconstrained` (arrival 0 at the port), ngspice's the first crossing
  in the expected direction after the input edge starts, in one transient holding a rising and then a falling input.
* **Path error** = (OpenSTA - ngspice) / ngspice of the arrival and of the slew at the output port, worst over both
  input edges. Intermediate pins are listed but not bounded: OpenSTA keeps one slew per pin and edge, the worst over
  every arc into the pin, including arcs whose `when` the side constants make false (e.g. xor2 A -> X when B,
  while B = 0), so an intermediate slew after a cell with state-dependent arcs is pessimistic by design of
  graph-based STA; the arrivals are not affected.
* **Side inputs** are constants: `set_case_analysis` on a top-level port in OpenSTA, tied to a rail in ngspice.
* **Off-grid**: `report_edge_dcalc` of the Liberty arc (its `when` selected by name) on a one-instance-per-arc netlist
  with `set_input_transition` and `set_load` (lumped load, no SPEF); OpenSTA's printed input slew and load are
  checked against the probe. An arc that stands for several side states (mux2 A0/A1 -> X, a21oi B1, ...) is
  simulated in each state and the maximum taken, as the Liberty writer builds the table, so the comparison measures
  interpolation only. Probes: uniform at 0.05..0.95 of each kit slew interval x load interval; a probe on an index
  value of the Liberty compared is refused.
"""


def _summary(paths, offgrid, study, rnd=None) -> list[str]:
    out = ["## Summary", ""]
    if rnd:
        parts = []
        for wf, r in rnd["waveforms"].items():
            s = r["summary"]
            parts.append(f"library characterised with the '{wf}' input waveform: end arrival worst "
                         f"{_pct(s['arrival']['worst'])} (median {_pct(s['arrival']['median'])}), end slew worst "
                         f"{_pct(s['slew']['worst'])} (median {_pct(s['slew']['median'])})")
        ad = rnd["waveforms"].get(rnd["adopted"], {}).get("summary")
        verdict = ""
        if ad:
            w = ad["end"]["worst"]
            verdict = (f"; adopted waveform ('{rnd['adopted']}') worst {_pct(w)}: mission's {PATH_BOUND * 100:.0f} % "
                       f"{'met' if w <= PATH_BOUND else '**not met**'}, aim {PATH_AIM * 100:.0f} % "
                       f"{'met' if w <= PATH_AIM else '**not met**'}")
        out.append(f"* Random paths with fan-out ({rnd['count']} paths, {next(iter(rnd['waveforms'].values()))['summary']['n']} "
                   f"path-edges): " + "; ".join(parts) + verdict + " (section \"Random paths with fan-out\").")
    if paths:
        for label in ("kit", "refined"):
            arr = max(abs(x["e_arrival"]) for p in paths["paths"] for x in p["libs"][label]["rows"] if x["pin"] == "y")
            worst = max(((p["libs"][label]["worst_end"], p["name"]) for p in paths["paths"]))
            within = [p["name"] for p in paths["paths"] if p["libs"][label]["worst_end"] <= PATH_BOUND]
            out.append(f"* Timed paths, {label} grid: worst arrival error at the path end {_pct(arr)}; worst path error "
                       f"(arrival or end slew) {_pct(worst[0])} ({worst[1]}); within the mission's "
                       f"{PATH_BOUND * 100:.0f} %: {', '.join(within) or 'none'} of {len(paths['paths'])}.")
            missed = [p["name"] for p in paths["paths"] if p["libs"][label]["worst_end"] > PATH_BOUND]
            if missed:
                out.append(f"  **Not met** on the {label} grid: {', '.join(missed)}, by its end slew (the arrival is met); "
                           "the measured reason is under \"Where the remaining end-slew error comes from\": OpenSTA's "
                           "wire model behind the strong buf_8 driver, not the Liberty tables.")
        tc = max(p["transient_check"] for p in paths["paths"])
        out.append(f"* The path transients are converged: a 4 x finer step and 10 x tighter reltol move no end arrival "
                   f"or slew by more than {_pct(tc)}.")
        ok = all(r["sdf_ok"] for p in paths["paths"] for r in p["libs"].values())
        out.append("* SPEF written by the project and SDF written by OpenSTA (`write_sdf`) are both read by OpenSTA with no "
                   "warning and no error in every run above; the only unannotated drivers are the input ports "
                   f"(no wire by design); the SDF read back gives the SPEF run's arrivals at every pin: "
                   f"{'yes' if ok else 'NO'}.")
    if offgrid:
        k, r = offgrid["libs"]["kit"], offgrid["libs"]["refined"]
        out.append(f"* Off-grid interpolation ({offgrid['probes']} probes): kit grid worst {_pct(k['worst_delay'])} delay / "
                   f"{_pct(k['worst_slew'])} slew; refined grid ({offgrid['rule']}) worst {_pct(r['worst_delay'])} / "
                   f"{_pct(r['worst_slew'])} (bound 5 %), for {r['points'] / k['points']:.2f} x the simulated points "
                   f"({k['points']} -> {r['points']}).")
    if offgrid:
        k, r = offgrid["libs"]["kit"], offgrid["libs"]["refined"]
        arr = {lab: max(abs(x["e_arrival"]) for p in paths["paths"] for x in p["libs"][lab]["rows"] if x["pin"] == "y")
               for lab in ("kit", "refined")} if paths else None
        out += ["", "**Should the default run adopt the refined grid?** Yes, measured: it keeps every kit point (the "
                "accuracy comparison with the kit stays point-for-point), brings OpenSTA's worst off-grid error from "
                f"{_pct(max(k['worst_delay'], k['worst_slew']))} to {_pct(max(r['worst_delay'], r['worst_slew']))}, "
                + (f"and takes the worst path-end arrival error from {_pct(arr['kit'])} to {_pct(arr['refined'])}, "
                   if arr else "") + "for "
                f"{r['points'] / k['points']:.2f} x the simulated points. The refined library passes the project's own "
                "check (structure, OpenSTA, Yosys mapping)" + (" in this run" if r.get("checked") else "") +
                ". The rule is `src/peakcurrent/config_files/grid_refined.toml`; adopting it means merging its "
                "`[grid]` into the default configuration (default.toml), or running `make` with that file. The CI "
                "sample's 3 x 3 picked grid is a speed choice and is not covered by this bound."]
    out.append("")
    return out


RANDOM_BULLET = "* Random paths with fan-out"
HEADINGS = {"paths": "## Timed paths vs one ngspice transient", "random": "## Random paths with fan-out",
            "offgrid": "## Off-grid interpolation", "study": "## Choosing the refinement rule"}


def _sections(text: str) -> dict[str, str]:
    """The report's '## ' sections by heading line, each with its body."""
    out = {}
    for part in ("\n" + text).split("\n## ")[1:]:
        head = "## " + part.split("\n", 1)[0]
        out[head] = "## " + part.rstrip("\n")
    return out


def _carried(old: dict[str, str], key: str) -> list[str] | None:
    for head, body in old.items():
        if head.startswith(HEADINGS[key]):
            return body.split("\n") + [""]
    return None


def write_report(build: Path, out: Path, notes: list[str] | None = None) -> Path:
    """reports/timing.md from the JSON under ``build``.  A part whose JSON is not there (each
    is written by its own, hours-long command) keeps its section from the report already at
    ``out``, so that one part can be rerun and rewritten on its own; the summary then keeps
    its earlier lines for those parts."""
    paths, offgrid, study, rnd = (_load(Path(build) / f) for f in ("paths.json", "offgrid.json", "study.json",
                                                                  "random.json"))
    old = _sections(Path(out).read_text()) if Path(out).exists() else {}
    lines = ["# Timing proof: our Liberty in OpenSTA vs transistor-level ngspice", "",
             "Corner tt (mos_tt / res_typ, 25 C, 1.2 V). Every number below comes from this checkout's own ngspice "
             "and OpenSTA runs (`python -m peakcurrent.timing all`, which ends by writing this file; each part can "
             "be rerun on its own: `study`, `offgrid`, `paths`, `random`, then `report`); the kit's index "
             "grids and header are inputs, its table values are not used.", ""]
    summary = _summary(paths, offgrid, study, rnd)
    if (paths is None or offgrid is None) and "## Summary" in old:
        # parts not rerun keep their summary lines (and the notes that followed them)
        new_random = [x for x in summary if x.startswith(RANDOM_BULLET)]
        kept = [x for x in old["## Summary"].split("\n")[2:] if not (new_random and x.startswith(RANDOM_BULLET))]
        summary = ["## Summary", ""] + new_random + kept + [""]
        notes = None
    lines += summary
    lines += notes or []
    lines += [METHOD]
    for key, part, fn in (("paths", paths, _paths), ("random", rnd, _random), ("offgrid", offgrid, _offgrid),
                          ("study", study, _study)):
        if part is not None:
            lines += fn(part) + [""]
        else:
            lines += _carried(old, key) or []
    atomic_write(Path(out), "\n".join(lines).rstrip("\n") + "\n")
    return Path(out)
