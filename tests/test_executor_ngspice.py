"""The Dask executor runs the same decks as the process pool and gives the same bytes.

One small characterisation (tests/cases/executor_sample.toml: sg13g2_inv_1 on 2 x 2
points, 5 decks) runs once on the local process pool and once on a Dask LocalCluster
of two single-threaded workers; the JSON results must be byte-identical.  About 15 s
on two cores (most of it the LocalCluster's start).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from peakcurrent.cli import main

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "executor_sample.toml"


@pytest.mark.ngspice
def test_dask_localcluster_equals_process_pool(tmp_path, capsys):
    out = {}
    for executor in ("process", "dask"):
        build = tmp_path / executor
        assert main(["characterize", "--config", str(SAMPLE), "--build", str(build), "--jobs", "2",
                     "--executor", executor]) == 0, capsys.readouterr().err
        files = sorted((build / "results" / "tt").glob("*.json"))
        assert [f.name for f in files] == ["sg13g2_inv_1.json"]
        out[executor] = files[0].read_bytes()
    assert out["dask"] == out["process"], "Dask and process-pool results differ"
