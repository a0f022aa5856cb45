"""Run OpenSTA (``sta``) on a Tcl script and insist on a clean log.

Any line with "Warning" or "Error" (OpenSTA numbers its messages) fails the check
with that line quoted; a crash (OpenSTA segfaults on some malformed Liberty) fails
with its exit status.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..errors import ToolError

_BAD = re.compile(r"\b(Warning|Error)\b")


def run_sta(script: str, workdir: Path, name: str = "sta", timeout: float = 600) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    try:
        proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ToolError("OpenSTA 'sta' is not on PATH") from None
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if _BAD.search(ln)]
    if proc.returncode != 0:
        why = bad[0].strip() if bad else f"see {name}.log"
        raise ToolError(f"OpenSTA exited with {proc.returncode} on {tcl}: {why}")
    if bad:
        raise ToolError(f"OpenSTA on {tcl}: {bad[0].strip()}")
    return log


def read_liberty_clean(lib: Path, workdir: Path) -> str:
    """OpenSTA reads ``lib`` with no warning and no error."""
    return run_sta(f"read_liberty {Path(lib).resolve()}\nputs \"read_liberty done\"\n", workdir,
                   f"read_{Path(lib).stem}")
