"""The list of figures not yet met (UNMET.toml): well-formed, enforced both ways,
tied to the committed reports, printed, gating releases; and nothing else in the
suite skips, xfails or exempts a check."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from peakcurrent.errors import BenchError
from peakcurrent.gates import CLASSES, check_classes, mission_class
from peakcurrent.unmet import MEASURED, UnmetListError, check_figure, format_list, load_unmet, printed_in

ROOT = Path(__file__).resolve().parents[1]

ROW = """
[[unmet]]
id = "{id}"
figure = "a figure"
bound = {bound}
unit = "fraction"
source = "{source}"
measured = {measured}
reason = "a measured reason"
command = "peakcurrent something"
"""


def row(id, bound, measured, source="aim"):
    return ROW.format(id=id, bound=bound, measured=measured, source=source)


def write_list(tmp_path, text):
    (tmp_path / "UNMET.toml").write_text(text)
    return tmp_path


# ---- the committed list -----------------------------------------------------------------

def test_committed_list_is_well_formed():
    rows = load_unmet(ROOT)
    for r in rows.values():
        assert not r.met(r.measured), r.id
        assert r.reason.strip() and r.command.strip()
        assert r.unit in ("fraction", "x", "min") or r.unit.isalpha()
        if r.report:
            assert (ROOT / r.report).is_file(), f"{r.id}: report {r.report} is not committed"


def test_committed_report_rows_print_their_recorded_value():
    """A row re-measured outside CI carries the value its command printed in the committed report."""
    rows = [r for r in load_unmet(ROOT).values() if r.report]
    for r in rows:
        text = (ROOT / r.report).read_text()
        assert printed_in(r, text), f"{r.id}: {r.fmt(r.measured)} is not printed in {r.report}: re-measure it " \
                                    f"({r.command}) and update the row"


def test_every_row_is_measured_by_a_test_or_a_report():
    """A row is either checked by a check_figure call in the suite or tied to a committed report."""
    sources = "\n".join(p.read_text() for p in (ROOT / "tests").glob("test_*.py") if p.name != "test_unmet.py")
    for r in load_unmet(ROOT).values():
        assert r.report or f'"{r.id}"' in sources, f"{r.id}: no test measures it and it names no report"


def test_no_test_or_source_skips_or_xfails():
    pat = re.compile(r"pytest\.skip|pytest\.xfail|mark\.xfail|mark\.skip|skipif|importorskip")
    hits = []
    for top in ("tests", "src"):
        for p in (ROOT / top).rglob("*.py"):
            if p.name == "test_unmet.py":
                continue
            for n, line in enumerate(p.read_text().splitlines(), 1):
                if pat.search(line):
                    hits.append(f"{p.relative_to(ROOT)}:{n}: {line.strip()}")
    assert not hits, "skips or xfails (a figure not met belongs in UNMET.toml):\n" + "\n".join(hits)


def test_pytest_configuration_does_not_deselect_or_skip():
    text = (ROOT / "pyproject.toml").read_text()
    ini = text.split("[tool.pytest.ini_options]", 1)[-1].split("\n[", 1)[0]
    assert not re.search(r"addopts|-m\s|--deselect|-k\s|ignore", ini), ini


# ---- check_figure, both ways ------------------------------------------------------------

def test_met_without_row_passes(tmp_path):
    check_figure("x-met", 0.04, 0.05, "worst x", root=write_list(tmp_path, ""))
    check_figure("x-met", -0.05, 0.05, "worst x", root=tmp_path)


def test_miss_without_row_fails_naming_the_figure(tmp_path):
    with pytest.raises(AssertionError, match=r"worst delay of nand2_1.*no\s+row 'x-miss'"):
        check_figure("x-miss", -0.0536, 0.05, "worst delay of nand2_1", root=write_list(tmp_path, ""))


def test_miss_with_row_passes_and_is_recorded(tmp_path):
    root = write_list(tmp_path, row("x-listed", 0.05, 0.0536))
    check_figure("x-listed", 0.0541, 0.05, "worst x", root=root)
    assert MEASURED.pop("x-listed") == 0.0541
    lines = format_list(load_unmet(root), {"x-listed": 0.0541})
    assert any("x-listed" in ln and "5.36 %" in ln and "this run 5.41 %" in ln for ln in lines)
    assert any("not measured by this run" in ln for ln in format_list(load_unmet(root), {}, set()))
    assert not any("not measured" in ln for ln in format_list(load_unmet(root), {}, {"x-listed"}))


def test_stale_row_fails(tmp_path):
    root = write_list(tmp_path, row("x-stale", 0.05, 0.0536))
    with pytest.raises(AssertionError, match="now met.*delete its row"):
        check_figure("x-stale", 0.049, 0.05, "worst x", root=root)


def test_row_with_another_bound_fails(tmp_path):
    root = write_list(tmp_path, row("x-bound", 0.10, 0.11))
    with pytest.raises(AssertionError, match="bring the row up to date"):
        check_figure("x-bound", 0.2, 0.05, "worst x", root=root)


def test_at_least_figures(tmp_path):
    text = row("x-speed", 50, 16.6).replace('unit = "fraction"', 'unit = "x"\nsense = "at_least"')
    root = write_list(tmp_path, text)
    check_figure("x-speed", 17.0, 50, "speed", at_least=True, root=root)
    MEASURED.pop("x-speed")
    with pytest.raises(AssertionError, match="now met"):
        check_figure("x-speed", 51.0, 50, "speed", at_least=True, root=root)
    with pytest.raises(AssertionError, match="no\\s+row"):
        check_figure("x-other", 3.0, 50, "speed", at_least=True, root=root)


# ---- mission gates: the list never opens them ---------------------------------------------

def _ids(cls):
    """A figure id for each pattern of a mission class ('*' filled in)."""
    return [p.replace("*", "x") for p in cls.figures]


@pytest.mark.parametrize("cls", CLASSES, ids=lambda c: c.name)
def test_every_mission_gate_fails_just_past_its_limit_on_each_side(cls, tmp_path):
    """Every figure of every mission class, fed a value just past its class's gate (either sign):
    it fails with the committed list, and with a list that holds a row for it."""
    past = cls.gate * 1.001
    for fid in _ids(cls):
        listed = write_list(tmp_path, row(fid, cls.bound, min(0.999 * cls.gate, max(cls.bound * 1.01, 0.0)),
                                          "mission") if cls.wider else "")
        for value in (past, -past):
            for root in (ROOT, listed):
                with pytest.raises(AssertionError, match="mission gate"):
                    check_figure(fid, value, cls.bound, f"{fid} just past its gate", root=root)


@pytest.mark.parametrize("cls", [c for c in CLASSES if c.wider], ids=lambda c: c.name)
def test_between_the_mission_bound_and_the_wider_bound_passes_only_listed(cls, tmp_path):
    inside = 0.5 * (cls.bound + cls.gate)
    for fid in _ids(cls):
        with pytest.raises(AssertionError, match="no\\s+row"):
            check_figure(fid, inside, cls.bound, fid, root=write_list(tmp_path, ""))
        root = write_list(tmp_path, row(fid, cls.bound, inside, "mission"))
        for value in (inside, -inside, 0.999 * cls.gate):
            check_figure(fid, value, cls.bound, fid, root=root)
        MEASURED.pop(fid)


@pytest.mark.parametrize("cls", [c for c in CLASSES if not c.wider], ids=lambda c: c.name)
def test_a_class_without_a_wider_bound_fails_just_past_the_mission_bound_listed_or_not(cls, tmp_path):
    """Past the mission's bound the check fails, and a row that would list the miss is refused."""
    past = cls.bound * 1.001
    for fid in _ids(cls):
        for value in (past, -past):
            with pytest.raises(AssertionError, match="mission gate"):
                check_figure(fid, value, cls.bound, fid, root=write_list(tmp_path, ""))
        with pytest.raises(UnmetListError, match="past the gate"):
            load_unmet(write_list(tmp_path, row(fid, cls.bound, cls.bound * 1.0005, "mission")))
        check_figure(fid, 0.999 * cls.bound, cls.bound, fid, root=write_list(tmp_path, ""))


def test_a_mission_figure_is_checked_against_the_missions_own_bound(tmp_path):
    cls = CLASSES[0]
    fid = _ids(cls)[0]
    with pytest.raises(AssertionError, match="the mission bounds this figure"):
        check_figure(fid, 0.01, 2 * cls.bound, fid, root=write_list(tmp_path, ""))


def test_a_mission_row_cannot_open_a_figure_the_gates_do_not_know(tmp_path):
    """A row that calls itself a mission figure is held to its own bound even where no class holds it."""
    root = tmp_path
    (root / "UNMET.toml").write_text(row("x-unknown", 0.05, 0.06, "mission"))
    with pytest.raises(UnmetListError, match="no mission class"):
        load_unmet(root)


@pytest.mark.parametrize("text, match", [
    (row("random-paths-sample", 0.10, 0.1044), "its source is \"mission\""),
    (row("random-paths-sample", 0.05, 0.1044, "mission"), "mission's bound"),
    (row("random-paths-sample", 0.10, 0.2050, "mission"), "past the gate"),
    (row("kit-median-delay", 0.25, 0.26, "mission"), "past the gate"),
])
def test_a_row_must_agree_with_the_gates(tmp_path, text, match):
    with pytest.raises(UnmetListError, match=match):
        load_unmet(write_list(tmp_path, text))


def test_the_gates_table_is_sound():
    assert check_classes() == []
    for c in CLASSES:
        assert c.wider is None or c.bound < c.wider <= 2 * c.bound, c.name
        assert not c.wider or (c.reason and all((ROOT / r.strip()).is_file() for r in c.report.split(","))), c.name
    ids = [i for c in CLASSES for i in _ids(c)]
    assert len(ids) == len(set(ids))


MISSION_CONSTANTS = {"PATH_BOUND", "DELAY_BOUND", "OFFGRID_BOUND", "BOUND"}


def test_every_check_of_a_mission_bound_names_a_mission_figure():
    """Each check_figure call in the suite whose bound is one of the mission's constants names a
    figure a mission class holds (so no new check of a mission bound escapes the gates)."""
    call = re.compile(r'check_figure\(\s*(f?)"([^"]+)"\s*,[^,]+,\s*([A-Z_]+)\b')
    found = []
    for p in sorted((ROOT / "tests").glob("test_*.py")):
        if p.name == "test_unmet.py":
            continue
        for f, fid, const in call.findall(p.read_text()):
            if const in MISSION_CONSTANTS:
                fid = re.sub(r"\{[^}]*\}", "x", fid) if f else fid
                found.append((p.name, fid))
                assert mission_class(fid) is not None, f"{p.name}: {fid} checks a mission bound ({const}) " \
                                                       f"but no class in gates.py holds it"
    assert len(found) >= 10, found


def test_the_gate_case_fails_every_figure_past_twice_its_mission_bound():
    """tests/fixtures/cases/c-gate-past-limit: every mission-bound figure fed 2.05 x its bound fails."""
    case = ROOT / "tests" / "fixtures" / "cases" / "c-gate-past-limit" / "check.py"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src") + os.pathsep + os.environ.get("PYTHONPATH", ""))
    p = subprocess.run([sys.executable, str(case)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"(\d+) of \1 past-limit cases failed as they must", p.stdout), p.stdout


def test_a_wider_bound_opens_only_the_class_whose_reason_was_measured():
    """tests/fixtures/cases/c-gate-class-scope: the extracted combinational classes keep the mission's 10 %
    (listed or not) while the three-state classes pass inside their own stated wider bounds; and no wider
    bound is shared by a pattern that also holds a class without a reason of its own."""
    case = ROOT / "tests" / "fixtures" / "cases" / "c-gate-class-scope" / "check.py"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src") + os.pathsep + os.environ.get("PYTHONPATH", ""))
    p = subprocess.run([sys.executable, str(case)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"(\d+) of \1 verdicts as expected", p.stdout), p.stdout
    for arc_class in ("combinational", "combinational-when"):
        for tag in ("c", "rc"):
            cls = mission_class(f"extracted-{tag}-class-median-{arc_class}-delay")
            assert cls is not None and cls.wider is None, (arc_class, tag, cls)
    for c in CLASSES:
        if c.wider:
            assert all("*" not in p.split("class-median-")[-1].split("-", 1)[0] for p in c.figures
                       if "class-median-" in p), f"{c.name}: a wider bound held by a pattern open to every class"


# ---- strict validation ------------------------------------------------------------------

@pytest.mark.parametrize("text, match", [
    (row("a", 0.05, 0.06) + "colour = 'red'\n", "unknown key"),
    (row("a", 0.05, 0.06).replace('reason = "a measured reason"\n', ""), "missing field"),
    (row("a", 0.05, 0.06) * 2, "duplicate id"),
    (row("a", 0.05, 0.06).replace('"aim"', '"hope"'), "source must be"),
    (row("a", 0.05, '"big"'), "must be a number"),
    (row("a", 0.05, 0.04), "meets its bound"),
    (row("A b", 0.05, 0.06), "id must be"),
    (row("a", 0.05, 0.06) + "sense = 'sideways'\n", "sense must be"),
    ("[unmet]\nid = 'a'\n", "array of tables"),
    ("[[unmt]]\nid = 'a'\n", "unknown top-level"),
    ("[[unmet]\n", "not TOML"),
])
def test_malformed_list_is_refused(tmp_path, text, match):
    with pytest.raises(UnmetListError, match=match) as e:
        load_unmet(write_list(tmp_path, text))
    assert str(e.value).startswith("Error PC-701")


def test_printed_in_matches_digits_and_unit():
    from peakcurrent.unmet import Row

    r = Row("a", "f", 0.05, "fraction", "mission", 0.1006, "r", "c")
    assert printed_in(r, "worst path error 10.06 % (path_a)")
    assert printed_in(r, "end slew -10.06 %")
    assert not printed_in(r, "worst 110.06 %") and not printed_in(r, "worst 10.065 %") and not printed_in(r, "10.06 ns")
    x = Row("b", "f", 3, "x", "aim", 1.2, "r", "c", sense="at_least")
    assert printed_in(x, "Ratio 1.20× (1.22× with 4 workers)") and not printed_in(x, "Ratio 1.25x")
    m = Row("c", "f", 10, "min", "aim", 45, "r", "c")
    assert printed_in(m, "took 45 min on 8 cores") and not printed_in(m, "took 145 min")


# ---- printed by CI, gating releases -----------------------------------------------------

def run_cli(*args, cwd=ROOT):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT / "src") + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run([sys.executable, "-m", "peakcurrent.cli", *args], capture_output=True, text=True,
                          env=env, cwd=cwd)


def test_unmet_command_prints_every_row():
    p = run_cli("unmet", "--root", str(ROOT))
    assert p.returncode == 0, p.stderr
    rows = load_unmet(ROOT)
    assert f"Figures not yet met (UNMET.toml): {len(rows) or 'none.'}" in p.stdout
    for r in rows.values():
        assert f"{r.id}: " in p.stdout and r.command in p.stdout


def test_make_test_prints_the_list_and_keeps_pytest_status():
    """`make test` (what .ci/run calls) prints the list after pytest and exits with pytest's status."""
    assert (ROOT / ".ci" / "run").read_text().strip().splitlines()[-1] == "make test"
    recipe = subprocess.run(["make", "-n", "test"], capture_output=True, text=True, cwd=ROOT).stdout.splitlines()
    line = next(ln for ln in recipe if "pytest" in ln)
    assert re.search(r"pytest -q; status=\$\?; .* unmet --root \.; exit \$status$", line), line
    # the same shell line with a failing and a passing pytest stand-in
    for rc in (0, 1, 5):
        sh = line.replace(line.split(";")[0], f"(exit {rc})").replace(
            line.split(";")[2].strip().split(" unmet")[0], f"PYTHONPATH={ROOT / 'src'} {sys.executable} -m peakcurrent.cli")
        p = subprocess.run(["sh", "-c", sh], capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == rc and "Figures not yet met (UNMET.toml)" in p.stdout, (sh, p.stdout, p.stderr)


def test_release_is_refused_while_the_list_has_rows(tmp_path):
    root = write_list(tmp_path, row("x-one", 0.05, 0.0536) +
                      row("x-two", 0.05, 0.07))
    (tmp_path / "pyproject.toml").write_text('[project]\nname = "x"\nversion = "9.9.9"\n')
    p = run_cli("release", "--root", str(root), "--dist", str(tmp_path / "dist"))
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode == 2 and len(lines) == 1, p.stderr
    assert lines[0].startswith("Error PC-702") and "x-one" in lines[0] and "x-two" in lines[0]
    assert not (tmp_path / "dist").exists()


def test_make_release_refuses_on_this_checkout_while_rows_remain():
    rows = load_unmet(ROOT)
    recipe = subprocess.run(["make", "-n", "release"], capture_output=True, text=True, cwd=ROOT).stdout
    assert "release --root ." in recipe
    if rows:  # the refusal itself, on the committed list (the success path would tag)
        from peakcurrent.release import release

        with pytest.raises(BenchError, match="PC-702") as e:
            release(ROOT, tag=False)
        assert all(i in str(e.value) for i in rows)
