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
from peakcurrent.unmet import MEASURED, UnmetListError, check_figure, format_list, load_unmet, printed_in

ROOT = Path(__file__).resolve().parents[1]

ROW = """
[[unmet]]
id = "{id}"
figure = "a figure"
bound = {bound}
unit = "fraction"
source = "mission"
measured = {measured}
reason = "a measured reason"
command = "peakcurrent something"
"""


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
    root = write_list(tmp_path, ROW.format(id="x-listed", bound=0.05, measured=0.0536))
    check_figure("x-listed", 0.0541, 0.05, "worst x", root=root)
    assert MEASURED.pop("x-listed") == 0.0541
    lines = format_list(load_unmet(root), {"x-listed": 0.0541})
    assert any("x-listed" in ln and "5.36 %" in ln and "this run 5.41 %" in ln for ln in lines)
    assert "not measured by this run" in format_list(load_unmet(root), {}, set())[-1]
    assert "not measured" not in format_list(load_unmet(root), {}, {"x-listed"})[-1]


def test_stale_row_fails(tmp_path):
    root = write_list(tmp_path, ROW.format(id="x-stale", bound=0.05, measured=0.0536))
    with pytest.raises(AssertionError, match="now met.*delete its row"):
        check_figure("x-stale", 0.049, 0.05, "worst x", root=root)


def test_row_with_another_bound_fails(tmp_path):
    root = write_list(tmp_path, ROW.format(id="x-bound", bound=0.10, measured=0.11))
    with pytest.raises(AssertionError, match="bring the row up to date"):
        check_figure("x-bound", 0.2, 0.05, "worst x", root=root)


def test_at_least_figures(tmp_path):
    text = ROW.format(id="x-speed", bound=50, measured=16.6).replace('unit = "fraction"', 'unit = "x"\nsense = "at_least"')
    root = write_list(tmp_path, text)
    check_figure("x-speed", 17.0, 50, "speed", at_least=True, root=root)
    MEASURED.pop("x-speed")
    with pytest.raises(AssertionError, match="now met"):
        check_figure("x-speed", 51.0, 50, "speed", at_least=True, root=root)
    with pytest.raises(AssertionError, match="no\\s+row"):
        check_figure("x-other", 3.0, 50, "speed", at_least=True, root=root)


# ---- strict validation ------------------------------------------------------------------

@pytest.mark.parametrize("text, match", [
    (ROW.format(id="a", bound=0.05, measured=0.06) + "colour = 'red'\n", "unknown key"),
    (ROW.format(id="a", bound=0.05, measured=0.06).replace('reason = "a measured reason"\n', ""), "missing field"),
    (ROW.format(id="a", bound=0.05, measured=0.06) * 2, "duplicate id"),
    (ROW.format(id="a", bound=0.05, measured=0.06).replace('"mission"', '"hope"'), "source must be"),
    (ROW.format(id="a", bound=0.05, measured='"big"'), "must be a number"),
    (ROW.format(id="a", bound=0.05, measured=0.04), "meets its bound"),
    (ROW.format(id="A b", bound=0.05, measured=0.06), "id must be"),
    (ROW.format(id="a", bound=0.05, measured=0.06) + "sense = 'sideways'\n", "sense must be"),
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
    root = write_list(tmp_path, ROW.format(id="x-one", bound=0.05, measured=0.0536) +
                      ROW.format(id="x-two", bound=0.05, measured=0.07))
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
