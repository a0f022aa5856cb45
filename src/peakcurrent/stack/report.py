"""reports/dvfs_stack.md from the saved study and corner runs (no simulation here)."""
from __future__ import annotations

from pathlib import Path

from ..characterize.results import atomic_write
from .devices import STACKS
from .study import StudyResult
from .supplies import KIT_LOWEST_CHARACTERISED, PAPER_NEAR, PAPER_SUPER


def _f(x, nd=2) -> str:
    return "–" if x is None else f"{x:.{nd}f}"


def _by(factors: list[dict], corner: str, vdd: float, symbol: str) -> dict | None:
    return next((f for f in factors if f["corner"] == corner and abs(f["vdd"] - vdd) < 1e-9
                 and f["symbol"] == symbol), None)


def _span(values: list[float], nd: int = 2) -> str:
    lo, hi = min(values), max(values)
    return f"{lo:.{nd}f}" if abs(hi - lo) < 0.5 * 10 ** -nd else f"{lo:.{nd}f}–{hi:.{nd}f}"


def _solver_section(solver: dict | None) -> list[str]:
    """The NumPy solver's accuracy at the reduced supply (``python -m peakcurrent.stack solver``)."""
    if solver is None:
        return ["- The NumPy solver at the reduced supply: not run (`python -m peakcurrent.stack solver`).\n"]
    from ..solver.accuracy import BOUND, check, load_points
    from ..solver.report import _table, _worst, cell_rows, violation_lines

    pts = load_points(solver)
    c = solver["corner"]
    viol = check(pts, BOUND)
    rows = cell_rows(pts)
    rows.append(("**all**", len(pts), _worst(pts, lambda p, q: p.error(q)), ""))
    L = ["", "### The NumPy solver at the reduced supply\n",
         f"The solver (Release 2) with its own device tables swept at {c['vdd']:g} V ({c['mos']}, "
         f"{c['temperature']:g} °C), against converged ngspice (reltol {solver['tight']['reltol']:g}, "
         f"{solver['tight']['step_points']:g} steps per edge) at {len(pts)} seeded off-grid (slew, load) points of "
         f"the stretched grid, every timed transition of {len(rows) - 1} cells; the same procedure and bound "
         f"({100 * BOUND:g} %; energies {100 * BOUND:g} % of the gross supply energy) as `reports/solver.md`. "
         f"Worst |error|:\n"]
    L += _table(rows)
    L.append("")
    if viol:
        L.append(f"{len(viol)} value(s) outside the bound:\n")
        L += violation_lines(viol, solver.get("explained", []))
    else:
        L.append("Every value is within the bound.")
    L.append("")
    return L


def render_report(study: StudyResult, corners: list[dict], command: str, solver: dict | None = None) -> str:
    s, fac = study.supplies, study.factors
    vn, vr, v0 = s["near"], s["reduced"], s["nominal"]
    tt = study.vth["mos_tt"]
    L = []
    L.append("# Reduced-supply (DVFS) corner and stack sizing factors\n")
    L.append(f"Produced by `{command}` from this checkout's own ngspice runs (kit models where they lie, "
             "PDK=ihp-sg13g2, the kit's .spiceinit beside every deck, single-threaded ngspice). "
             "Compared only with the reference paper's 7 nm FinFET values (its section III.A).\n")

    L.append("## Threshold voltage and supply choice\n")
    L.append("Measured on sg13g2_inv_1's own devices (nmos W = 0.74 µm, pmos W = 1.12 µm, L = 0.13 µm), "
             "source and bulk at 0 V, 25 °C, DC sweep of |Vgs| in 5 mV steps. Primary value: constant current, "
             "|Id| = 100 nA × W/L at |Vds| = 50 mV. Cross-checks: the same criterion at |Vds| = 1.2 V, and the "
             "maximum-gm linear extrapolation at |Vds| = 50 mV (minus |Vds|/2).\n")
    L.append("| corner | device | Vth, const. current, 50 mV | Vth, const. current, 1.2 V | Vth, max-gm, 50 mV | DIBL (mV/V) |")
    L.append("|---|---|---|---|---|---|")
    for mos, d in study.vth.items():
        for pol, r in d.items():
            L.append(f"| {mos} | {pol} | {r['vth_cc_lin']:.3f} V | {r['vth_cc_sat']:.3f} V | {r['vth_gm_lin']:.3f} V | "
                     f"{r['dibl_mV_per_V']:.0f} |")
    L.append("")
    L.append(f"Rule: the near-threshold supply is the larger tt threshold, max({tt['nmos']['vth_cc_lin']:.3f}, "
             f"{tt['pmos']['vth_cc_lin']:.3f}) V, rounded up to the next 50 mV: **V_NT = {vn:.2f} V**, so both "
             f"devices work at (just above) threshold. The reduced super-threshold supply keeps the paper's ratio "
             f"of its two DVFS supplies ({PAPER_SUPER:.2f} V / {PAPER_NEAR:.2f} V = 1.5), rounded up to 50 mV: "
             f"**V_R = {vr:.2f} V** (overdrive {vr - max(tt['nmos']['vth_cc_lin'], tt['pmos']['vth_cc_lin']):.2f} V). "
             f"Nominal is the kit's {v0:.1f} V.\n")
    L.append(f"**Extrapolation.** The kit states no minimum supply for its models, and its lowest characterised "
             f"library is {KIT_LOWEST_CHARACTERISED:.2f} V (slow corner). Every supply below that, here "
             f"{vr:.2f} V and {vn:.2f} V and the sweep points below 1.08 V, is an extrapolation of the model card, "
             "not a validated operating point. The same statement is in the header comment of the written "
             "Liberty file.\n")

    L.append("## Reduced-supply corner\n")
    if not corners:
        L.append("Not run yet.\n")
    for c in corners:
        L.append(f"- `{c['library']}` ({len(c['cells'])} cells: {', '.join(x.replace('sg13g2_', '') for x in c['cells'])}), "
                 f"mos_tt / res_typ, 25 °C, {c['vdd']:.2f} V → `{c['path']}`.")
        L.append(f"- Grids: the kit's per-cell index_2 loads; index_1 slews are the kit's × {c['slew_scale']:g} "
                 f"(up to {c['max_transition']:.3g} ns; the cells are about 4× slower than at 1.2 V, from the "
                 f"inverter drive currents), and max_transition is that largest slew.")
        L.append(f"- Checks: {c['checks']}.")
        L.append(f"- Run time: characterisation {c['seconds_characterize'] / 60:.1f} min, whole command "
                 f"{c['seconds_total'] / 60:.1f} min, with {c['jobs']} ngspice processes.")
    L += _solver_section(solver)

    L.append("## Stack sizing factors\n")
    L.append("ρ is the width ratio by which each device of an m-high series stack (the cell's own L and diffusion "
             "extent; widths ρ × the inverter device's W) must be widened so the stack drives the same current as "
             "sg13g2_inv_1's device of the same polarity, both at |Vgs| = |Vds| = Vdd (every gate on, the whole "
             "supply across the stack, bulks at their rails). Solved with scipy's brentq on ngspice operating "
             "points (|Δρ| < 1e-6). ρ_delay is the cross-check: the inverter is first balanced into a 10 fF load "
             "(its opposite device widened until the 50 % fall and rise delays are equal, input ramp "
             "C·Vdd/I_ref), its reference device is replaced by the stack (all stack gates on one input), and "
             "ρ_delay is the width ratio that makes fall and rise equal again. ρ without body is the stack with "
             "each bulk tied to its own source.\n")
    L.append(f"tt, 25 °C. Paper: 7 nm FinFET, near-threshold ({PAPER_NEAR:.2f} V).\n")
    L.append(f"| factor | cell (m) | paper | ρ {v0:.2f} V | ρ {vr:.2f} V | ρ {vn:.2f} V | ρ_delay {v0:.2f} / {vr:.2f} / {vn:.2f} V "
             f"| ρ without body, {v0:.2f} / {vn:.2f} V | kit cell drive / inverter, {v0:.2f} V |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for sp in STACKS:
        r = [_by(fac, "mos_tt", v, sp.symbol) for v in (v0, vr, vn)]
        if any(x is None for x in r):
            continue
        L.append(f"| {sp.symbol} | {sp.cell.replace('sg13g2_', '')} ({r[0]['m']}) | {sp.paper:g} | {_f(r[0]['rho'])} | "
                 f"{_f(r[1]['rho'])} | {_f(r[2]['rho'])} | "
                 f"{' / '.join(_f(x.get('rho_delay')) for x in r)} | {_f(r[0]['rho_no_body'])} / {_f(r[2]['rho_no_body'])} | "
                 f"{_f(r[0]['kit_drive'])} |")
    L.append("")
    others = sorted({f["corner"] for f in fac} - {"mos_tt"})
    if others:
        L.append("Other MOS corners (25 °C, so only the process moves): ρ at nominal / reduced / near-threshold.\n")
        L.append("| factor | " + " | ".join(others) + " |")
        L.append("|---|" + "---|" * len(others))
        for sp in STACKS:
            cells = []
            for mos in others:
                r = [_by(fac, mos, v, sp.symbol) for v in (v0, vr, vn)]
                cells.append(" / ".join(_f(x["rho"]) if x else "–" for x in r))
            L.append(f"| {sp.symbol} | " + " | ".join(cells) + " |")
        L.append("")
    if study.sweep:
        vs = sorted({r["vdd"] for r in study.sweep}, reverse=True)
        L.append("Supply sweep at tt (ρ only): where the factors peak.\n")
        L.append("| factor | " + " | ".join(f"{v:.2f} V" for v in vs) + " |")
        L.append("|---|" + "---|" * len(vs))
        for sp in STACKS:
            row = {r["vdd"]: r["rho"] for r in study.sweep if r["symbol"] == sp.symbol}
            L.append(f"| {sp.symbol} | " + " | ".join(_f(row.get(v)) for v in vs) + " |")
        L.append("")

    L.append("## Why the factors differ from the paper's\n")
    L.extend(reasons(study))
    L.append(f"\nStudy run time: {study.seconds / 60:.1f} min.\n")
    return "\n".join(L) + "\n"


def reasons(study: StudyResult) -> list[str]:
    s, fac = study.supplies, study.factors
    vn, vr, v0 = s["near"], s["reduced"], s["nominal"]
    tt = [f for f in fac if f["corner"] == "mos_tt"]
    get = {(f["symbol"], f["vdd"]): f for f in tt}
    out = []
    n2, p2 = get.get(("rho_N,2", v0)), get.get(("rho_P,2", v0))
    if n2 and p2:
        out.append(
            f"- **Short channel at nominal supply.** For a long-channel (square-law) device a stack of m equal "
            f"devices without body effect is one device of length m·L, so ρ = m exactly. At {v0:.1f} V the nmos "
            f"stacks need less: ρ_N,2 without body effect is {n2['rho_no_body']:.2f} < 2. The single 130 nm "
            f"device at |Vds| = {v0:.1f} V gains little current from its drain voltage beyond saturation "
            f"(velocity saturation of the electrons), while in the stack the lower device carries the same "
            f"current in its linear region at only {list(n2['v_internal'].values())[0]:.2f} V. The pmos stack, "
            f"whose holes saturate at a higher field, stays at {p2['rho_no_body']:.2f} ≈ 2. Both rise towards "
            f"and past m as the supply falls (sweep table), as the field and with it velocity saturation fall. "
            f"The paper's values are for near threshold, where this effect plays no part.")
    bodies = [f["rho"] - f["rho_no_body"] for f in tt]
    rel = [(f["rho"] - f["rho_no_body"]) / f["rho"] for f in tt]
    out.append(
        f"- **Body effect.** The planar bulk devices carry their well at the rail, so every device above the "
        f"rail device sees a reverse source-bulk bias equal to the internal node's voltage. Removing it (bulk "
        f"tied to source) lowers ρ by {_span(bodies)} ({100 * min(rel):.0f}–{100 * max(rel):.0f} %), most for "
        f"the three-high pmos stack. A FinFET on its own fin has no body effect, so this term pushes the planar "
        f"factors *up*; it does not explain why they come out *below* the paper's.")
    near = [get.get((sp.symbol, vn)) for sp in STACKS]
    if all(near):
        txt = ", ".join(f"{f['symbol']} {f['rho']:.2f} vs {sp.paper:g}" for f, sp in zip(near, STACKS))
        nb = ", ".join(f"{f['rho_no_body']:.2f}" for f in near)
        out.append(
            f"- **Near threshold.** At {vn:.2f} V: {txt}. All exceed m even without body effect ({nb}), as the "
            f"paper's do: with the current exponential in gate drive, the upper devices lose gate drive to the "
            f"internal node's rise (ρ_N,2: {1e3 * list(near[0]['v_internal'].values())[0]:.0f} mV) and the "
            f"stack's devices each see a small |Vds|, so they lose the DIBL "
            f"(measured {_span([r['dibl_mV_per_V'] for d in study.vth.values() for r in d.values()], 0)} mV/V) and the (1 - exp(-Vds/vT)) share that the single device at the full supply "
            f"keeps. The excess over m is however only {_span([f['rho'] / f['m'] for f in near])}× m here against "
            f"{_span([sp.paper / int(sp.symbol[-1]) for sp in STACKS])}× m in the paper.")
    if study.sweep:
        peaks = []
        for sp in STACKS:
            rows = [r for r in study.sweep if r["symbol"] == sp.symbol]
            if rows:
                best = max(rows, key=lambda r: r["rho"])
                peaks.append(f"{sp.symbol} {best['rho']:.2f} at {best['vdd']:.2f} V")
        out.append(
            f"- **Not a matter of supply choice.** Over the tt sweep from {v0:.1f} V down to "
            f"{min(r['vdd'] for r in study.sweep):.2f} V (deep subthreshold) the factors peak at "
            f"{'; '.join(peaks)}, and are lower again at the bottom of the sweep. No supply of this process "
            f"reaches the paper's values, and the body effect acts the other way, so the gap is neither the "
            f"supply choice nor the missing body terminal: it lies in the FinFET devices' own current-voltage "
            f"dependence (the paper's equation (1) with its fitted λ, a and slope factor), which is not available here to "
            f"measure.")
    pairs = [f for f in tt if f.get("rho_delay") is not None]
    if pairs:
        dev = [(f["rho_delay"] - f["rho"]) / f["rho"] for f in pairs]
        worst = max(pairs, key=lambda f: abs(f["rho_delay"] - f["rho"]) / f["rho"])
        out.append(
            f"- **Cross-check.** The delay balance gives ρ_delay within {100 * min(dev):+.0f} to {100 * max(dev):+.0f} % "
            f"of the current criterion (largest: {worst['symbol']} at {worst['vdd']:.2f} V, {worst['rho_delay']:.2f} "
            f"vs {worst['rho']:.2f}). The delay also has to move the stack's internal-node charge and the widened "
            f"devices' own diffusion capacitance, and the input ramp overlaps the edge, none of which the "
            f"|Vgs| = |Vds| = Vdd current criterion sees; the ordering of the factors and their growth towards "
            f"low supply are the same by both criteria.")
    kit = [get.get((sp.symbol, v0)) for sp in STACKS]
    if all(kit):
        out.append(
            "- **The kit's own sizing.** The kit's cells do not widen their stacks (each stack device has "
            + ", ".join(f"{f['kit_ratio']:.2f}" for f in kit)
            + " × the inverter's width): at nominal supply the cells' stacks deliver "
            + ", ".join(f"{f['symbol']} {f['kit_drive']:.2f}" for f in kit)
            + " of the inverter's current, so their stacked edges are slower than sg13g2_inv_1's; this is a "
              "finding about the kit, not a failure.")
    return out


def write_report(study: StudyResult, corners: list[dict], path: Path, command: str, solver: dict | None = None) -> Path:
    atomic_write(Path(path), render_report(study, corners, command, solver))
    return Path(path)
