"""The committed reports and Liberty samples are what this checkout's commands write.

A committed figure that its command would no longer write is a stale figure: these tests tie
every committed accuracy report to the committed sample Liberty of its corner (the report's
per-cell figures recomputed from the sample's tables against the kit), every report's layout
to what the report writer writes now (rendered from the CI sample), every committed sample's
groups to what the Liberty writer writes now, and the tt sample's values to what the CI
sample measures afresh at the same points (within the bench's tolerances, which are three
times the decks' numerical floor).  Regenerate with `make report`, `make sample` and
`make sample CORNER=<corner> SAMPLEDIR=samples/pvt` after `make CORNER=<corner>`.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORTS = ROOT / "reports"
TT_SAMPLE = ROOT / "samples" / "peakcurrent_sg13g2_tt_1p20V_25C.lib.gz"


def _sample_for(corner: str) -> Path | None:
    """The committed sample holding a corner's tables (tt, ss and ff are the kit libraries'
    conditions typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, the same tables)."""
    from peakcurrent.kit.corners import get_corner

    same = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
    name = get_corner(same.get(corner, corner)).library_name
    for p in (ROOT / "samples" / f"{name}.lib.gz", ROOT / "samples" / "pvt" / f"{name}.lib.gz"):
        if p.exists():
            return p
    if name == "peakcurrent_sg13g2_typ_1p20V_25C":
        return TT_SAMPLE
    return None


def _report_rows(text: str) -> dict[str, tuple[int, list[float]]]:
    """{cell: (points, [delay median, p90, worst, slew median, p90, worst] in %)} of a report's first table."""
    rows = {}
    for m in re.finditer(r"^\| (sg13g2_\w+) \| (\d+) \| ((?:[\d.]+ % \| ){5}[\d.]+ %)", text, re.MULTILINE):
        rows[m.group(1)] = (int(m.group(2)), [float(x) for x in re.findall(r"([\d.]+) %", m.group(3))])
    return rows


ACCURACY = sorted(p for p in REPORTS.glob("accuracy_*.md") if "sequential" not in p.name
                  and "no kit reference" not in p.read_text())


@pytest.mark.parametrize("report", ACCURACY, ids=[p.name for p in ACCURACY])
def test_each_accuracy_report_is_its_corners_committed_sample(report, kit):
    """Every cell's delay and slew figures in reports/accuracy_<corner>.md, recomputed from the
    committed sample of that corner against the kit library the report names."""
    from peakcurrent.kit.corners import get_corner
    from peakcurrent.report.accuracy import compare_written, summary

    corner = report.name.removeprefix("accuracy_").removesuffix(".md")
    sample = _sample_for(corner)
    assert sample is not None, f"{report.name}: no committed sample of {corner} to stand for its figures"
    kit_lib = kit.liberty(get_corner(corner, kit).reference)
    assert kit_lib.name in report.read_text().splitlines()[0]
    rows = _report_rows(report.read_text())
    assert len(rows) >= 9
    for cell, (points, figures) in rows.items():
        comps = compare_written(sample, cell, kit_lib)
        got = []
        for kind in ("delay", "transition"):
            s = summary(np.concatenate([c.rel_error.ravel() for c in comps if c.kind == kind]))
            got += [100 * s["median"], 100 * s["p90"], 100 * s["worst"]]
            if kind == "delay":
                assert s["n"] == points, (report.name, cell)
        assert np.allclose(got, figures, rtol=2e-3, atol=0.1), (f"{report.name} {cell}: the report says {figures}, its sample "
                                                     f"{sample.name} gives {np.round(got, 2).tolist()}: regenerate both")


def _skeleton(text: str) -> list[str]:
    """A report's layout: headings, table headers and the sentences that state a bound, numbers masked."""
    lines = text.splitlines()
    keep = []
    for k, ln in enumerate(lines):
        header = ln.startswith("|") and k + 1 < len(lines) and lines[k + 1].startswith("|---")
        if ln.startswith("#") or header or ln.startswith("Bound"):
            ln = re.sub(r"^(# .*?) at [\w.]+", r"\1 at CORNER", ln)
            keep.append(re.sub(r"\d+(\.\d+)?", "#", re.sub(r"sg13g2_\w+", "CELL", ln)))
    return keep


@pytest.fixture(scope="module")
def fresh_reports(sample, header, kit, tmp_path_factory):
    from peakcurrent.kit.corners import get_corner
    from peakcurrent.report.accuracy_report import write_accuracy_report
    from peakcurrent.report.stress import write_stress_report

    out = tmp_path_factory.mktemp("reports")
    results = list(sample.values())
    acc = write_accuracy_report(results, header, kit, get_corner("tt"), out)
    stress = write_stress_report(results, out / "current_stress_tt.md", "Per-arc current stress at tt", header)
    return {"accuracy": acc.read_text(), "current_stress": stress.read_text()}


STRESS = sorted(p for p in list(REPORTS.glob("current_stress_*.md")) + list((REPORTS / "library").glob("current_stress_*.md"))
                if "sequential" not in p.name)
LAYOUT = [("accuracy", p) for p in ACCURACY + sorted((REPORTS / "library").glob("accuracy_*.md"))] + \
         [("current_stress", p) for p in STRESS]


@pytest.mark.ngspice
@pytest.mark.parametrize("kind, report", LAYOUT, ids=[str(p.relative_to(REPORTS)) for _, p in LAYOUT])
def test_each_report_has_the_layout_its_writer_writes_now(kind, report, fresh_reports):
    """The headings, table columns and bound sentences of a committed report are those the report
    writer gives today (rendered from the CI sample): a column or a sentence added to the writer
    fails every committed report until it is regenerated."""
    assert _skeleton(report.read_text()) == _skeleton(fresh_reports[kind]), f"{report.name}: regenerate it"


def _shape(path: Path, cells: set[str]) -> dict[str, set[str]]:
    """Per cell (and the library header), the set of group and attribute names the file holds,
    nested as paths (pin groups by name); values, table indexes and counts left out."""
    from liberty.parser import parse_liberty

    from peakcurrent.liberty.check import liberty_text

    lib = parse_liberty(liberty_text(path))

    def walk(g, prefix, out):
        for a in g.attributes:
            out.add(f"{prefix}/{a.name}")
        for sub in g.groups:
            name = sub.group_name
            if name in ("pin", "pg_pin", "bus"):
                name += f"({str(sub.args[0]).strip(chr(34))})"
            if name == "cell":
                continue
            walk(sub, f"{prefix}/{name}", out)

    shapes = {"library": set()}
    walk(lib, "library", shapes["library"])
    for c in lib.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        if name in cells:
            walk(c, "cell", shapes.setdefault(name, set()))
    return shapes


SAMPLES = [TT_SAMPLE] + sorted((ROOT / "samples" / "pvt").glob("*.lib.gz"))
LIMITS = ("em_lut_template", "electromigration", "max_capacitance")  # written by `make` from the limits flow


@pytest.mark.ngspice
@pytest.mark.parametrize("committed", SAMPLES, ids=[p.name for p in SAMPLES])
def test_each_committed_sample_holds_the_groups_this_checkout_writes(committed, sample_library, sample):
    """Every group and attribute the Liberty writer writes today for the CI sample's cells (CCS
    output_current and receiver capacitance, driver waveforms, em tables, ...) is in each
    committed sample's copy of those cells, and nothing else."""
    cells = set(sample)
    fresh = _shape(sample_library["merged"], cells)
    old = _shape(committed, cells)
    lib_only = {"library/comment", "library/date", "library/revision"}  # written per run

    def general(paths):  # the limits flow's entries: `make` writes them, the CI sample library has none
        return {p for p in paths if not any(x in p for x in LIMITS)} - lib_only

    for key in fresh:
        a, b = general(fresh[key]), general(old.get(key, set()))
        assert a == b, (f"{committed.name} {key}: missing {sorted(a - b)[:8]}, not written any more "
                        f"{sorted(b - a)[:8]}: regenerate the sample")
        if key != "library":  # and every output of every cell carries the limits `make` derives
            outs = {p.split("/")[1] for p in b if p.endswith("/direction")} - \
                {p.split("/")[1] for p in b if p.startswith("cell/pin(") and "/timing" not in p
                 and p.endswith("/capacitance")}
            for pin in outs:
                assert f"cell/{pin}/max_capacitance" in old[key], (committed.name, key, pin)


@pytest.mark.ngspice
def test_the_committed_tt_sample_holds_what_this_checkout_measures(sample_library, header):
    """At every point the CI sample characterises afresh (its cells, the kit's slews and loads 0, 3
    and 6, every kit point being on the shipped grid), each timing and internal-power table of the
    committed tt sample equals the fresh library's within the bench's tolerance: a measurement
    changed since the sample was made shows as a value past it, on its table."""
    from peakcurrent.bench.baseline import load_baseline
    from peakcurrent.report.accuracy import compare_written

    tols = load_baseline(ROOT / "bench" / "baseline.toml").tolerances
    family = {"delay": "delay", "transition": "transition", "power": "internal_power"}
    u = header.units
    scale = {"delay": u.time_s, "transition": u.time_s, "power": u.energy_j}
    bad, n = [], 0
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"):
        for c in compare_written(sample_library["merged"], cell, TT_SAMPLE, ("delay", "transition", "power")):
            for (i, j), fresh in np.ndenumerate(c.ours):
                committed = c.kit[i, j]
                slew_s, load_f = c.slews[i] * u.time_s, c.loads[j] * u.capacitance_f
                limit = tols[family[c.kind]].limit(committed * scale[c.kind], slew_s=slew_s,
                                                   cv2_j=load_f * 1.2 ** 2)
                n += 1
                if abs(fresh - committed) * scale[c.kind] > limit:
                    bad.append(f"{cell} {c.arc} {c.table} at ({c.slews[i]:g}, {c.loads[j]:g}): committed "
                               f"{committed:.5g}, this checkout {fresh:.5g}")
    assert n > 600
    assert not bad, f"{len(bad)} of {n} values of {TT_SAMPLE.name} are stale (regenerate: make && make sample):\n" \
                    + "\n".join(bad[:20])


def test_the_readme_ci_figure_counts_this_suite():
    """README's CI figure (written by `python3 benchmarks/ci_time.py`) names as many passing tests as
    this suite collects: a test added or removed since the figure was measured fails here until the
    figure is measured again."""
    import os
    import subprocess
    import sys

    text = (ROOT / "README.md").read_text()
    m = re.search(r"<!-- ci-time: written by `python3 benchmarks/ci_time.py` -->\n(.*?)\n<!-- /ci-time -->", text,
                  re.DOTALL)
    assert m, "README has no ci-time block"
    stated = re.search(r"for (\d+) tests passed", m.group(1))
    assert stated and "exit status 0" in m.group(1), m.group(1)
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src") + os.pathsep + os.environ.get("PYTHONPATH", ""))
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider"], cwd=ROOT,
                       capture_output=True, text=True, env=env)
    collected = re.search(r"^(\d+) tests? collected", p.stdout, re.MULTILINE)
    assert collected, p.stdout[-2000:] + p.stderr[-2000:]
    assert int(stated.group(1)) == int(collected.group(1)), (
        f"README states {stated.group(1)} tests, the suite collects {collected.group(1)}: "
        "measure again with python3 benchmarks/ci_time.py")


CLASS_REPORTS = ACCURACY + sorted((REPORTS / "library").glob("accuracy_*.md"))


@pytest.mark.parametrize("report", CLASS_REPORTS, ids=[str(p.relative_to(REPORTS)) for p in CLASS_REPORTS])
def test_each_class_of_arcs_in_each_committed_report_within_the_mission_bound(report):
    """The "By arc type" table of every committed accuracy report: each class of arcs (delay and
    transition apart) within the mission's median bound, a per-cell median hiding no class."""
    from peakcurrent.report.accuracy_report import DELAY_BOUND
    from peakcurrent.unmet import check_figure

    part = report.read_text().split("### By arc type", 1)[1].split("\n###", 1)[0]
    rows = re.findall(r"^\| ([a-z_, ]+) \| (delay|transition) \| (\d+) \| ([\d.]+) % \|", part, re.MULTILINE)
    assert {(t, k) for t, k, _, _ in rows} >= {("combinational", "delay"), ("three_state_disable", "delay"),
                                               ("three_state_disable", "transition")}, report.name
    tag = str(report.relative_to(REPORTS)).removesuffix(".md").replace("/", "-").replace("_", "-").lower()
    for arc_type, kind, n, median in rows:
        slug = arc_type.replace(", ", "-").replace("_", "-")
        check_figure(f"kit-class-median-{tag}-{slug}-{kind}", float(median) / 100, DELAY_BOUND,
                     f"{report.name}: median {kind} error of the {arc_type} arcs ({n} points)")
