"""OpenSTA's view of a library's max_capacitance: ``report_check_types -max_capacitance``.

A small netlist instantiates every cell once, each output on its own port, and
loads each port with a multiple of the pin's max_capacitance *as derived by the
ngspice root finder* (not as written in the library under test):

* ``below`` (0.9x): ngspice says the pin is within its limits, so the library must
  report no violation there;
* ``above`` (sqrt(1000)x = 31.6x, between the true limit and a x1000 fault): ngspice
  says the pin is beyond its limit, so the library must report a violation.

A library whose max_capacitance is 1000x too large passes the ``above`` load and is
caught, pin by pin.  OpenSTA runs through ``tools.sta.run_sta`` (any Warning or
Error line fails).
"""
from __future__ import annotations

import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from ..tools.sta import run_sta
from .maxcap import PinLimits

BELOW = 0.9
ABOVE = math.sqrt(1000.0)
_ROW = re.compile(r"^(u_\S+)/(\S+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+\((VIOLATED|MET)\)\s*$", re.M)


@dataclass
class StaPinCheck:
    cell: str
    pin: str
    scenario: str  # below | above
    load: float
    derived_limit: float
    violated: bool  # what OpenSTA reported
    expected_violation: bool
    library_limit: float | None  # the limit OpenSTA printed (violators only)

    @property
    def ok(self) -> bool:
        return self.violated == self.expected_violation

    def to_dict(self) -> dict:
        d = asdict(self)
        d["ok"] = self.ok
        return d

    def line(self) -> str:
        exp = "a violation" if self.expected_violation else "no violation"
        got = "a violation" if self.violated else "no violation"
        return (f"{self.cell}/{self.pin} OpenSTA max_capacitance at load {self.load:.6g} ({self.scenario} the derived "
                f"limit {self.derived_limit:.6g}): expected {exp}, reported {got} {'ok' if self.ok else 'CAUGHT'}")


def netlist(pins: list[PinLimits], inputs: dict[str, list[str]]) -> str:
    ports = ["a"] + [f"o_{p.cell}_{p.pin}" for p in pins]
    lines = [f"module limits_check ({', '.join(ports)});", "  input a;"]
    lines += [f"  output o_{p.cell}_{p.pin};" for p in pins]
    for cell in dict.fromkeys(p.cell for p in pins):
        conns = [f".{i}(a)" for i in inputs[cell]] + [f".{p.pin}(o_{p.cell}_{p.pin})" for p in pins if p.cell == cell]
        lines.append(f"  {cell} u_{cell} ({', '.join(conns)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_check(lib: Path, pins: list[PinLimits], inputs: dict[str, list[str]], workdir: Path,
              tag: str = "limits") -> list[StaPinCheck]:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "limits_check.v").write_text(netlist(pins, inputs))
    out = []
    for scenario, factor in (("below", BELOW), ("above", ABOVE)):
        loads = {(p.cell, p.pin): p.max_capacitance * factor for p in pins}
        script = [f"read_liberty {Path(lib).resolve()}", "read_verilog limits_check.v", "link_design limits_check"]
        script += [f"set_load {v:.6g} [get_ports o_{c}_{p}]" for (c, p), v in loads.items()]
        script += ["report_check_types -max_capacitance -violators -digits 6"]
        log = run_sta("\n".join(script) + "\n", workdir, f"{tag}_{scenario}")
        rows = {(m.group(1)[2:], m.group(2)): (float(m.group(3)), m.group(6)) for m in _ROW.finditer(log)}
        for p in pins:
            row = rows.get((p.cell, p.pin))
            out.append(StaPinCheck(p.cell, p.pin, scenario, loads[(p.cell, p.pin)], p.max_capacitance,
                                   violated=row is not None and row[1] == "VIOLATED",
                                   expected_violation=scenario == "above", library_limit=row[0] if row else None))
    return out
