"""The committed reports/extracted.md (written by `python3 -m peakcurrent.extract study --jobs 2`):
every cell's median delay error from the extracted netlists against the mission's 10 % bound
(or on the list), and the README quoting the report's own numbers (no ngspice: well under a second)."""
from __future__ import annotations

import re
from pathlib import Path

from peakcurrent.extract.study import BOUND, CELLS, DRIVERS, read_report
from peakcurrent.unmet import check_figure

ROOT = Path(__file__).resolve().parents[1]


def _report():
    return read_report((ROOT / "reports" / "extracted.md").read_text())


def test_the_report_holds_every_cell_of_every_run():
    got = _report()
    assert set(got) == set(CELLS)
    assert all(set(v) == {"schematic", "extracted C", "extracted RC"} for v in got.values())


def test_extracted_median_delay_error_per_cell_within_the_mission_bound():
    got = _report()
    for run, fig in (("extracted RC", "extracted-rc-median-delay"), ("extracted C", "extracted-c-median-delay")):
        worst = max(got, key=lambda c: got[c][run][0])
        check_figure(fig, got[worst][run][0], BOUND,
                     f"median delay error per cell from the {run} netlists against the kit's typical tables, "
                     f"worst cell {worst} (reports/extracted.md)")


def test_the_readme_quotes_the_drivers_signed_medians_of_the_report():
    got = _report()
    readme = (ROOT / "README.md").read_text()
    for run in ("schematic", "extracted RC"):
        for fam in ("buf", "inv"):
            want = " / ".join(f"{100 * got[c][run][1]:+.1f}" for c in DRIVERS if f"_{fam}_" in c)
            assert re.search(rf"{fam}_1\.\.16 {run}: {re.escape(want)} %", readme), (fam, run, want)


def test_extracted_median_error_per_class_of_arcs_within_the_mission_bound():
    """Each class of arcs (delay and transition apart) pooled over the study's cells: the extracted runs
    against the mission's 10 % (a class gate in gates.py), the schematic run against its 25 %."""
    from peakcurrent.extract.study import read_class_table
    from peakcurrent.report.accuracy_report import DELAY_BOUND

    table = read_class_table((ROOT / "reports" / "extracted.md").read_text())
    assert {("three_state_enable", "delay"), ("three_state_disable", "delay"), ("combinational", "delay")} <= set(table)
    for (arc_type, kind), runs in table.items():
        slug = arc_type.replace(", ", "-").replace("_", "-")
        assert set(runs) == {"schematic", "extracted C", "extracted RC"}
        for run, median in runs.items():
            what = f"median {kind} error of the {arc_type} arcs, {run} netlists (reports/extracted.md)"
            if run == "schematic":
                check_figure(f"kit-class-median-extracted-study-{slug}-{kind}", median, DELAY_BOUND, what)
            else:
                tag = run.split()[-1].lower()
                check_figure(f"extracted-{tag}-class-median-{slug}-{kind}", median, BOUND, what)
