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


def driver_waveform_source(lib: Path, cell: str, inputs: list[str], output: str, pin: str, edge: str, slew: float,
                           vdd: float, cell_spice: Path, workdir: Path) -> list[tuple[float, float]]:
    """The input source OpenSTA itself derives from the library's driver waveform.

    OpenSTA uses a pin's ``driver_waveform_rise``/``driver_waveform_fall`` when it writes
    a path as SPICE (``write_path_spice``): the source at the path's primary input is a
    PWL of the waveform at the input slew, not a ramp.  One instance of ``cell`` with
    every input on a port, the input transition ``slew`` (library units) on ``pin``, the
    path from ``pin`` (``edge``) written, and that PWL read back as [(t s, v V), ...].
    The cell's netlist is given to OpenSTA with its transistors as M elements (OpenSTA
    follows X instances into nested subcircuits, which the kit's device wrappers are not).
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = Path(cell_spice).read_text()
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise ToolError(f"no subcircuit {cell} in {cell_spice}")
    (workdir / f"{cell}.sub").write_text(re.sub(r"^X", "M", m.group(0), flags=re.MULTILINE) + "\n")
    ports = ", ".join(f"input {p}" for p in inputs) + f", output {output}"
    conns = ", ".join(f".{p}({p})" for p in inputs + [output])
    (workdir / "one_cell.v").write_text(f"module one_cell({ports});\n  {cell} u1 ({conns});\nendmodule\n")
    spice = workdir / "path.sp"
    for old in workdir.glob("path.sp*"):
        old.unlink()
    run_sta("\n".join([
        f"read_liberty {Path(lib).resolve()}", "read_verilog one_cell.v", "link_design one_cell",
        "create_clock -name clk -period 100", f"set_input_delay 0 -clock clk [all_inputs]",
        f"set_output_delay 0 -clock clk [get_ports {output}]", f"set_input_transition {slew:g} [get_ports {pin}]",
        f"write_path_spice -path_args {{-{edge}_from {pin} -to {output}}} -spice_file path.sp "
        f"-lib_subckt_file {cell}.sub -model_file /dev/null -power VDD -ground VSS -simulator ngspice", ""]),
        workdir, "driver_waveform")
    written = sorted(workdir.glob("path.sp*.sp"))
    if not written:
        raise ToolError(f"OpenSTA wrote no path SPICE in {workdir}")
    deck = written[0].read_text()
    m = re.search(rf"^v\d+ {re.escape(pin)} 0 pwl\(\n(.*?)^\+\)", deck, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise ToolError(f"{written[0]}: no PWL source on input {pin} (OpenSTA wrote a ramp: no driver waveform)")
    return [tuple(float(x) for x in ln.lstrip("+").split()) for ln in m.group(1).splitlines() if ln.strip()]
