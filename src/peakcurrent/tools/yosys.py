"""Map a small design with Yosys onto a written library.

The design (tools/data/bench_design.v) is a 4-bit adder plus a tristate bus.
``synth`` maps the logic, ``tribuf`` keeps the tristates, a techmap turns each
$_TBUF_ into sg13g2_ebufn_2 (active-low enable, via an inverter), and ``abc``
maps the rest onto the library's combinational cells.  A Yosys warning that names
the library, its file or its cells fails the check.
"""
from __future__ import annotations

import os
import re
import subprocess
from importlib import resources
from pathlib import Path

from ..errors import ToolError

_BAD = re.compile(r"^(Warning|ERROR)", re.IGNORECASE)


def map_design(lib: Path, workdir: Path, design: Path | None = None, top: str = "bench_design") -> str:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    data = resources.files("peakcurrent.tools").joinpath("data")
    design = Path(design) if design else Path(str(data.joinpath("bench_design.v")))
    tbuf_map = Path(str(data.joinpath("tbuf_map.v")))
    lib = Path(lib).resolve()
    netlist = workdir / f"{top}_mapped.v"
    script = "; ".join([
        f"read_verilog {design}", f"read_liberty -lib {lib}", f"hierarchy -top {top}",
        "proc", "tribuf", "synth -top " + top, f"techmap -map {tbuf_map}",
        f"abc -liberty {lib}", "opt_clean", f"stat -liberty {lib}", f"write_verilog -noattr {netlist}"])
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "xterm"))
    try:
        proc = subprocess.run(["yosys", "-p", script], cwd=workdir, capture_output=True, text=True,
                              timeout=600, env=env)
    except FileNotFoundError:
        raise ToolError("yosys is not on PATH") from None
    log = proc.stdout + proc.stderr
    (workdir / "yosys.log").write_text(log)
    if proc.returncode != 0:
        last = [ln for ln in log.splitlines() if ln.strip()][-1:] or ["no output"]
        raise ToolError(f"Yosys failed mapping onto {lib.name}: {last[0]}")
    # warnings about the library (its file, its cells, Liberty reading) fail the check;
    # design-level notes (Yosys' tristate notice, ABC's "network is combinational") do not
    keys = ("liberty", lib.name.lower(), "sg13g2", "cell")
    bad = [ln for ln in log.splitlines() if ("warning" in ln.lower() or _BAD.search(ln.strip()))
           and any(k in ln.lower() for k in keys)]
    if bad:
        raise ToolError(f"Yosys on {lib.name}: {bad[0].strip()}")
    cells = re.findall(r"^\s+(\d+)\s+.*?(sg13g2_\w+)", log, re.MULTILINE)
    if not any(c for _, c in cells):
        raise ToolError(f"Yosys mapped no sg13g2 cell from {lib.name}")
    return log
