"""Shared fixtures: the kit, its header, and a small characterised sample.

The sample (inv_1, nand2_1, xor2_1, ebufn_2, buf_8 on a reduced grid at tt) is
simulated once per test session with real ngspice and written afresh under
build/test/; nothing checked is read from a committed result.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test"
_STAGES: list[tuple[str, float]] = []


@pytest.fixture(scope="session")
def kit():
    from peakcurrent.kit.paths import find_kit

    return find_kit()


@pytest.fixture(scope="session")
def header(kit):
    from peakcurrent.kit.header import read_header

    return read_header(kit.liberty("typ"), kit.lef, ROOT / "build" / "cache")


@pytest.fixture(scope="session")
def build_dir():
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


def stage(name: str):
    """Context manager that records a stage's duration for the end-of-run summary."""

    class _S:
        def __enter__(self):
            self.t = time.time()

        def __exit__(self, *a):
            _STAGES.append((name, time.time() - self.t))

    return _S()


def pytest_terminal_summary(terminalreporter):
    from peakcurrent.errors import BenchError
    from peakcurrent.unmet import CHECKED, MEASURED, format_list, load_unmet

    try:
        lines = format_list(load_unmet(), MEASURED, CHECKED)
    except BenchError as e:  # a malformed list fails its own test; the summary says why
        lines = [str(e)]
    for line in lines:
        terminalreporter.write_line(line)
    if _STAGES:
        terminalreporter.write_line("per-stage durations:")
        for name, dt in _STAGES:
            terminalreporter.write_line(f"  {name:<50} {dt:7.1f} s")


def jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


BASELINE = ROOT / "bench" / "baseline.toml"
SAMPLE_OVERLAY = ROOT / "tests" / "cases" / "bench_sample.toml"
BENCH_BUILD = BUILD / "bench"


def sample_baseline():
    """The pinned bench baseline reduced to the CI sample (cells and grid)."""
    from peakcurrent.bench.baseline import load_baseline
    from peakcurrent.config import from_raw, load_toml, overlay

    base = load_baseline(BASELINE)
    base.raw = overlay(base.raw, load_toml(SAMPLE_OVERLAY))
    base.config = from_raw(base.raw, "baseline")
    return base


@pytest.fixture(scope="session")
def sample(kit, header, build_dir):
    """The CI sample (inverter, stack, non-unate, tristate, buf_8 on a reduced grid)
    characterised afresh with real ngspice at the pinned baseline: {cell: CellResult}.
    The bench tests reuse these runs through the bench's own cache."""
    from peakcurrent.bench.run import run_config

    base = sample_baseline()
    base.verify_kit(kit)
    with stage("characterise CI sample (ngspice)"):
        results, _ = run_config(kit, header, base.config, BENCH_BUILD, jobs(), progress=False)
    return results


@pytest.fixture(scope="session")
def sample_library(sample, header, build_dir):
    """Per-cell Liberty files of the sample and their merge (written afresh)."""
    from peakcurrent.liberty.merge import merge_files
    from peakcurrent.liberty.writer import LibraryOptions, cell_library_name, write_library

    cfg = sample_baseline().config
    out = build_dir / "sample" / "lib"
    files = [write_library(out / "cells" / f"{c}.lib", [cr], header, cell_library_name(cfg.library_name, c),
                           LibraryOptions(), opcond=cfg.library_name) for c, cr in sample.items()]
    merged = merge_files(files, out / f"{cfg.library_name}.lib", cfg.library_name)
    return {"cells": files, "merged": merged, "name": cfg.library_name}
