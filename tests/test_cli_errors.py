"""Bad input gets one clear error line, a non-zero exit, and no half-written output."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_cli(*args, env=None, cwd=None):
    import os

    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "peakcurrent.cli", *args], capture_output=True, text=True,
                          env=e, cwd=cwd or ROOT)


def one_error_line(proc) -> str:
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2, proc.stderr
    assert len(lines) == 1 and lines[0].startswith("Error PC-"), proc.stderr
    return lines[0]


def test_unknown_cell(tmp_path):
    line = one_error_line(run_cli("characterize", "--build", str(tmp_path), "--cells", "sg13g2_nosuch_1"))
    assert "sg13g2_nosuch_1" in line and "PC-102" in line


def test_missing_kit(tmp_path):
    line = one_error_line(run_cli("characterize", "--build", str(tmp_path), "--cells", "sg13g2_inv_1",
                                  env={"PDK_ROOT": str(tmp_path / "nokit")}))
    assert "PDK_ROOT" in line and "PC-101" in line


def test_bad_config(tmp_path):
    cfg = tmp_path / "bad.toml"
    cfg.write_text("[sim]\nreltol = -1\n")
    line = one_error_line(run_cli("characterize", "--build", str(tmp_path), "--config", str(cfg)))
    assert "reltol" in line
    cfg.write_text("[sim]\nmethod = 'euler'\n")
    assert "method" in one_error_line(run_cli("characterize", "--build", str(tmp_path), "--config", str(cfg)))
    cfg.write_text("[nonsense]\nx = 1\n")
    assert "nonsense" in one_error_line(run_cli("characterize", "--build", str(tmp_path), "--config", str(cfg)))
    cfg.write_text("not = [toml\n")
    assert "not valid TOML" in one_error_line(run_cli("characterize", "--build", str(tmp_path), "--config", str(cfg)))


def _small(tmp_path, extra: str = "") -> Path:
    cfg = tmp_path / "small.toml"
    cfg.write_text('[cells]\nlist = ["sg13g2_inv_1"]\n[grid]\npick_slews = [0]\npick_loads = [0]\n' + extra)
    return cfg


@pytest.mark.ngspice
def test_ngspice_failure_names_cell_and_arc(tmp_path):
    broken = tmp_path / "cornerMOSlv.lib"
    broken.write_text("* a model library without the mos_tt section\n.LIB mos_zz\n.ENDL mos_zz\n")
    cfg = _small(tmp_path, f'[corner]\nmos_lib = "{broken}"\n')
    line = one_error_line(run_cli("characterize", "--build", str(tmp_path), "--config", str(cfg), "--jobs", "1"))
    assert "PC-301" in line and "ngspice" in line
    assert not list((tmp_path / "results").rglob("*.json"))


@pytest.mark.ngspice
def test_missing_measure_names_the_point(tmp_path):
    # a settle window far too short: the output edge is never found -> the point is named
    cfg = _small(tmp_path, "[sim]\nsettle_window = 1e-12\n")
    line = one_error_line(run_cli("characterize", "--build", str(tmp_path), "--config", str(cfg), "--jobs", "1"))
    assert "sg13g2_inv_1" in line and "slew 0.0186" in line and "load 0.001" in line and "corner tt" in line
    assert not list((tmp_path / "results").rglob("*.json"))


def test_no_half_written_liberty(tmp_path):
    res = tmp_path / "results" / "tt"
    res.mkdir(parents=True)
    (res / "sg13g2_inv_1.json").write_text("{ not json")
    line = one_error_line(run_cli("liberty", "--build", str(tmp_path), "--cells", "sg13g2_inv_1"))
    assert "unreadable" in line
    assert not list(tmp_path.rglob("*.lib")) and not list(tmp_path.rglob("*.tmp"))


def test_liberty_without_results_says_what_to_run(tmp_path):
    line = one_error_line(run_cli("liberty", "--build", str(tmp_path), "--cells", "sg13g2_inv_1"))
    assert "peakcurrent characterize" in line
