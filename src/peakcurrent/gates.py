"""The mission's bounds as gates: which figures each one holds, and the one wider bound a class may state.

Why it exists: the list of figures not yet met (``unmet``) records aims and misses, but a
row in it must never open a mission bound.  Every figure the mission bounds belongs to a
class here (its bound in the mission's words); a figure past its class's gate fails
``unmet.check_figure`` whatever the list says.  The gate is the mission's bound, or, where
a class states a wider bound, that one figure (at most twice the mission's) with the
measured reason for it, named with the report that measures it.  A wider bound widens only
the class of arcs whose reason was measured: a class of arcs with a reason of its own is a
class here of its own, and the broader class excludes it.  A figure between the mission's
bound and the wider bound passes only with its row in the list.
"""
from __future__ import annotations

from dataclasses import dataclass
from fnmatch import fnmatchcase

MAX_WIDENING = 2.0  # a wider bound for a class is at most this times the mission's

# the three-state classes of arcs from extracted netlists: each states its own wider bound with the
# reason measured on it; every other class of arcs from extracted netlists keeps the mission's 10 %
EXTRACTED_ENABLE = "extracted-*-class-median-three-state-enable-*"
EXTRACTED_DISABLE = "extracted-*-class-median-three-state-disable-*"


@dataclass(frozen=True)
class MissionClass:
    name: str
    bound: float  # the mission's, as a fraction
    words: str  # the mission's own words for it
    figures: tuple[str, ...]  # figure ids (fnmatch patterns) the bound holds
    wider: float | None = None  # the class's one wider bound, if any
    excludes: tuple[str, ...] = ()  # figure ids (fnmatch patterns) held by another, narrower class
    reason: str = ""  # its measured reason
    report: str = ""  # the committed report(s) that measure it

    @property
    def gate(self) -> float:
        return self.wider if self.wider is not None else self.bound

    def holds(self, fig_id: str) -> bool:
        return (any(fnmatchcase(fig_id, p) for p in self.figures)
                and not any(fnmatchcase(fig_id, p) for p in self.excludes))

    def line(self) -> str:
        wider = (f"; wider bound for the class {self.wider:.0%} ({self.reason}; {self.report})"
                 if self.wider is not None else "; no wider bound")
        return f"{self.name}: {self.bound:.0%} (mission: {self.words}){wider}"


CLASSES = (
    MissionClass(
        "kit-median-plain", 0.25,
        "median delay error of at most 25% against the shipped typical tables",
        ("kit-median-delay", "kit-median-delay-more-cells", "kit-class-median-*", "seq-kit-median-delay",
         "seq-kit-median-checks", "seq-median-delay-*", "seq-median-checks-*", "disable-class-*")),
    MissionClass(
        "kit-median-extracted", 0.10,
        "median error at most 10% (extracted netlists) against the kit's shipped timing tables",
        ("kit-median-delay-extracted", "extracted-rc-median-delay", "extracted-c-median-delay")),
    MissionClass(
        "kit-class-median-extracted", 0.10,
        "median error at most 10% (extracted netlists) against the kit's shipped timing tables, held per class of "
        "arcs",
        ("extracted-*-class-median-*",),
        excludes=(EXTRACTED_ENABLE, EXTRACTED_DISABLE)),
    MissionClass(
        "three-state-enable-class-median-extracted", 0.10,
        "median error at most 10% (extracted netlists) against the kit's shipped timing tables; a wider bound needs "
        "a measured reason, and is one figure for a class of arcs",
        (EXTRACTED_ENABLE,),
        wider=0.18,
        reason="the kit's three_state_enable cell_fall grows 1.68 x as fast with the load as its combinational "
               "cell_fall of the same output (ours 1.00 x) while its enable fall_transition is its combinational one, "
               "so our enable cell_fall reads -26.5 % (RC) / -26.6 % (C) signed against it and our enable cell_rise "
               "+1.6 % / +1.9 %: the class's median 16.0 % (RC) / 15.9 % (C), 17.3 % from the schematic",
        report="reports/extracted.md, reports/accuracy_tt.md"),
    MissionClass(
        "three-state-disable-class-median-extracted", 0.10,
        "median error at most 10% (extracted netlists) against the kit's shipped timing tables; a wider bound needs "
        "a measured reason, and is one figure for a class of arcs",
        (EXTRACTED_DISABLE,),
        wider=0.12,
        reason="the disable release, whose rule explains the kit from the schematic (cell_rise -8.3 %, cell_fall "
               "+7.0 % signed, class 7.6 %), comes later from the extracted netlists, whose wiring loads ebufn_2's "
               "internal nodes: cell_rise +10.1 % (C) / +5.3 % (RC), cell_fall +16.6 % / +20.4 %, the class's median "
               "10.2 % (C) / 9.1 % (RC)",
        report="reports/extracted.md"),
    MissionClass(
        "unseen-points", 0.05,
        "against direct transistor-level runs the worst error is at most 5% over points that the fit never saw",
        ("solver-delay", "solver-slew", "solver-idd-peak", "solver-idd-rms", "solver-iout-peak", "solver-iout-rms",
         "solver-energy", "offgrid-interpolation")),
    MissionClass(
        "whole-timed-paths", 0.10,
        "against direct transistor-level runs the worst error is at most 10% over whole timed paths",
        ("path-end-*", "random-paths-sample", "ccs-path-sample", "ccs-fixed-paths"),
        wider=0.20,
        reason="two causes outside what OpenSTA takes from a Liberty file, measured on seven paths built and "
               "simulated independently of the project (tests/fixtures/cases/c-paths-holdout, one ngspice transient "
               "each, reproduced by our own transient of the same netlist): fan-out gates that load a net with more "
               "than their Liberty pin capacitance, the Miller charge of their own switching falling inside the "
               "driver's slew window (nor3_1 into three buf_8 inputs: OpenSTA's slew at its output -14.9 % against "
               "the transient, the path's end slew -19.6 %; the charge each buf_8 input draws between its slew "
               "thresholds is its receiver_capacitance1/2, 7-15 fF, against its rise/fall_capacitance of 9.7 fF, "
               "which OpenSTA's calculators use); and a default arc, the maximum over side states the function "
               "leaves free, read where the state is known (mux2_1 A0 -> X at A1 = 1: end slew +17.8 %, the fall "
               "transition at A1 = 1 13 % below A1 = 0 in a one-stage transient); on the project's own samples "
               "the largest is 10.98 % (path_c with ccs_ceff, OpenSTA's model of a resistive wire behind a strong "
               "driver) and 7.62 % over 12 random paths (NLDM/dmp)",
        report="reports/ccs.md, reports/timing.md"),
)


def mission_class(fig_id: str) -> MissionClass | None:
    """The mission class whose bound holds ``fig_id``, or None (an aim or a bound of the project's own)."""
    found = [c for c in CLASSES if c.holds(fig_id)]
    if len(found) > 1:
        raise ValueError(f"figure {fig_id!r} is in more than one mission class: {[c.name for c in found]}")
    return found[0] if found else None


def check_classes() -> list[str]:
    """What is wrong with the table above (empty when nothing): a wider bound beyond twice the
    mission's or below it, a wider bound without its reason or report, a figure a class excludes
    that no other class holds."""
    bad = []
    for c in CLASSES:
        if c.wider is None:
            continue
        if not c.bound < c.wider <= MAX_WIDENING * c.bound:
            bad.append(f"{c.name}: wider bound {c.wider:g} is not within ({c.bound:g}, {MAX_WIDENING:g} x {c.bound:g}]")
        if not c.reason.strip() or not c.report.strip():
            bad.append(f"{c.name}: a wider bound needs its measured reason and the report that measures it")
    for c in CLASSES:  # what a class leaves out is held by exactly one other class, never by nobody
        for pattern in c.excludes:
            fid = pattern.replace("*", "x")
            holders = [o.name for o in CLASSES if o.holds(fid)]
            if len(holders) != 1 or holders[0] == c.name:
                bad.append(f"{c.name}: excluded {pattern!r} is held by {holders or 'no class'}")
    return bad


def format_gates() -> list[str]:
    """The mission's bounds and the wider bounds stated for a class, a line each (printed with the list)."""
    return ["Mission bounds (a value past the gate fails whatever UNMET.toml says):"] + ["  " + c.line() for c in CLASSES]
