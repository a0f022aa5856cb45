"""OpenSTA on our files: path reports, SDF write and read-back, per-arc delay calculation.

Every call goes through ``tools.sta.run_sta``, which fails on any line with
"Warning" or "Error", so each script below is also the proof that OpenSTA reads
our Liberty, the path's Verilog, our SPEF and its own SDF cleanly.

* ``path_timing``: read_liberty, read_verilog, link_design, read_spef, the side
  constants (set_case_analysis), set_input_transition on the input port, set_load
  on the output port, then ``report_checks`` from a rising and from a falling
  input (unconstrained paths, slew and input-pin fields, 6 digits), and
  ``write_sdf`` of the annotated delays;
* ``sdf_timing``: the same design with no SPEF and the SDF read back instead
  (``read_sdf``): its arrivals must equal the SPEF run's;
* ``arc_dcalc``: ``report_edge_dcalc`` for one cell arc at a chosen input slew and
  load, the arc picked by its Liberty ``when`` (OpenSTA's ``report_dcalc`` with
  each edge's condition printed before it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..arcs.logic import parse_function, states
from ..errors import ToolError
from ..tools.sta import run_sta
from .netlist import IN_PORT, OUT_PORT, PathSpec

_ROW = re.compile(r"^\s*(?P<nums>(?:-?\d+\.\d+\s+)+)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<what>[^)]*)\)\s*$")


@dataclass
class StaPin:
    pin: str
    edge: str  # rise/fall
    arrival: float  # library time units
    slew: float


def parse_path_report(log: str, start_marker: str) -> list[StaPin]:
    """Rows of the ``report_checks`` path that follows ``start_marker`` in ``log``."""
    if start_marker not in log:
        raise ToolError(f"OpenSTA printed no '{start_marker}' block")
    text = log.split(start_marker, 1)[1]
    if "data arrival time" not in text:
        raise ToolError(f"OpenSTA found no path after '{start_marker}' (is the path sensitised?)")
    text = text.split("data arrival time", 1)[0]
    rows = []
    for line in text.splitlines():
        m = _ROW.match(line)
        if not m:
            continue
        nums = [float(x) for x in m.group("nums").split()]
        if len(nums) < 3:
            continue
        slew, _, time = nums[-3], nums[-2], nums[-1]
        rows.append(StaPin(m.group("pin"), "rise" if m.group("edge") == "^" else "fall", time, slew))
    return rows


def _setup(lib: Path, path: PathSpec, verilog: Path) -> list[str]:
    lines = [f"read_liberty {Path(lib).resolve()}", f"read_verilog {verilog.resolve()}", f"link_design {path.name}"]
    return lines


def _constraints(path: PathSpec, side_arcs_off: bool = False) -> list[str]:
    """Case analysis on the side ports, the input slew and the output load.  ``side_arcs_off``:
    also ``set_disable_timing`` every arc from a path stage's constant side input to its
    output, so that no slew of such an arc reaches the output pin (this OpenSTA's delay
    calculator merges them: a side input held at 0 or 1 carries a zero slew, and an arc
    from it can give the output a slower slew than the path's own arc)."""
    lines = [f"set_case_analysis {v} [get_ports {p}]" for p, v in path.side_ports()]
    if side_arcs_off:
        lines += [f"set_disable_timing -from {p} -to {s.out} [get_cells {s.inst}]" for s in path.stages for p, _ in s.side]
    lines += [f"set_input_transition {path.slew:.6g} [get_ports {IN_PORT}]",
              f"set_load {path.load:.6g} [get_ports {OUT_PORT}]"]
    return lines


def _reports() -> list[str]:
    out = []
    for half in ("rise", "fall"):
        out += [f'puts "@@path {half}"',
                f"report_checks -{half}_from [get_ports {IN_PORT}] -to [get_ports {OUT_PORT}] -unconstrained "
                f"-fields {{slew input_pin}} -digits 6"]
    return out


@dataclass
class StaPathResult:
    pins: dict[str, list[StaPin]]  # input edge -> rows
    log: str
    sdf: Path | None = None
    last_arcs: list | None = None  # DcalcArc of the last stage's path arcs, when asked for


def write_inputs(path: PathSpec, workdir: Path) -> tuple[Path, Path]:
    from .spef import write_spef_text

    workdir.mkdir(parents=True, exist_ok=True)
    v = workdir / f"{path.name}.v"
    v.write_text(path.verilog())
    s = workdir / f"{path.name}.spef"
    s.write_text(write_spef_text(path))
    return v, s


def path_timing(lib: Path, path: PathSpec, workdir: Path, spef: bool = True, write_sdf: bool = True,
                delay_calc: str | None = None, last_arcs: bool = False, side_arcs_off: bool = False) -> StaPathResult:
    """OpenSTA's arrivals and slews along ``path`` with its SPEF; optionally write its SDF.
    ``delay_calc``: an OpenSTA delay calculator (default: OpenSTA's own, dmp_ceff_elmore).
    ``last_arcs``: also ``report_edge_dcalc`` of every Liberty arc from the last stage's path
    input to its output, each with its ``when`` (see ``sensitised_arc``)."""
    workdir = Path(workdir)
    verilog, spef_file = write_inputs(path, workdir)
    script = _setup(lib, path, verilog)
    if delay_calc:
        script.append(f"set_delay_calculator {delay_calc}")
    if spef:
        script.append(f"read_spef {spef_file.resolve()}")
    script += _constraints(path, side_arcs_off) + _reports()
    sdf = workdir / f"{path.name}.sdf"
    if write_sdf:
        script.append(f"write_sdf -digits 6 -no_timestamp -no_version {sdf.resolve()}")
    if last_arcs:
        s = path.stages[-1]
        script += [DCALC_PROC, 'puts "@@last arcs"', f"pc_dcalc {s.inst}/{s.pin} {s.inst}/{s.out} 6"]
    log = run_sta("\n".join(script) + "\n", workdir, f"sta_{path.name}{'' if spef else '_nospef'}")
    pins = {h: parse_path_report(log, f"@@path {h}") for h in ("rise", "fall")}
    arcs = parse_dcalc(log.split("@@last arcs", 1)[1]) if last_arcs else None
    return StaPathResult(pins, log, sdf if write_sdf else None, arcs)


def sdf_timing(lib: Path, path: PathSpec, sdf: Path, workdir: Path, side_arcs_off: bool = False) -> StaPathResult:
    """The path timed from the SDF OpenSTA wrote (read back with ``read_sdf``, no SPEF)."""
    workdir = Path(workdir)
    verilog, _ = write_inputs(path, workdir)
    script = _setup(lib, path, verilog) + [f"read_sdf {Path(sdf).resolve()}"] + _constraints(path, side_arcs_off) + \
        _reports()
    log = run_sta("\n".join(script) + "\n", workdir, f"sta_{path.name}_sdf")
    return StaPathResult({h: parse_path_report(log, f"@@path {h}") for h in ("rise", "fall")}, log, Path(sdf))


def read_spef_clean(lib: Path, path: PathSpec, workdir: Path) -> str:
    """OpenSTA reads the path's Verilog and our SPEF with no warning, every wired net's
    driver is annotated and the unannotated drivers are exactly the input ports
    (whose nets carry no wire by design); returns its log."""
    verilog, spef_file = write_inputs(path, Path(workdir))
    script = _setup(lib, path, verilog) + [f"read_spef {spef_file.resolve()}",
                                          "report_parasitic_annotation -report_unannotated", 'puts "read_spef done"']
    log = run_sta("\n".join(script) + "\n", Path(workdir), f"spef_{path.name}")
    m = re.search(r"Found (\d+) unannotated drivers\.\n(.*?)Found (\d+) partially unannotated drivers", log, re.S)
    if not m:
        raise ToolError(f"OpenSTA printed no parasitic annotation summary for {path.name}")
    unannotated = set(m.group(2).split())
    expected = {IN_PORT} | {p for p, _ in path.side_ports()}
    if unannotated != expected or int(m.group(3)) != 0:
        raise ToolError(f"{path.name}: SPEF annotation incomplete: unannotated drivers {sorted(unannotated)} "
                        f"(expected the input ports {sorted(expected)}), {m.group(3)} partially annotated")
    return log


# ---- one-arc delay calculation -------------------------------------------------

DCALC_PROC = r"""
proc pc_dcalc {from to digits} {
  array set keys {}
  array set flags {}
  set scene [sta::parse_scene keys]
  set min_max [sta::parse_min_max_flags flags]
  set from_pin [sta::get_port_pin_error "from_pin" $from]
  set to_pin [sta::get_port_pin_error "to_pin" $to]
  foreach fv [$from_pin vertices] {
    foreach tv [$to_pin vertices] {
      set iter [$fv out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if { [$edge to] == $tv } {
          puts "@@edge cond=[$edge cond] sense=[$edge sense]"
          sta::report_edge_dcalc $edge $scene $min_max $digits
        }
      }
      $iter finish
    }
  }
}
"""

_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_NUM = {"slew_in": re.compile(r"input_net_transition = (\S+)"),
        "load": re.compile(r"total_output_net_capacitance = (\S+)"),
        "delay": re.compile(r"^Delay = (\S+)"), "slew": re.compile(r"^Slew = (\S+)")}


@dataclass
class DcalcArc:
    cond: str  # the Liberty when, "" for none
    from_edge: str
    to_edge: str
    slew_in: float
    load: float
    delay: float
    slew: float


def parse_dcalc(text: str) -> list[DcalcArc]:
    """Every (edge condition, from/to transition) block of ``pc_dcalc`` output."""
    out: list[DcalcArc] = []
    cond = None
    cur: dict | None = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("@@edge "):
            cond = line.split("cond=", 1)[1].split(" sense=")[0].strip()
            continue
        m = _ARC.match(line)
        if m and cond is not None:
            cur = dict(cond=cond, from_edge="rise" if m.group(2) == "^" else "fall",
                       to_edge="rise" if m.group(4) == "^" else "fall")
            out.append(cur)  # filled in below
            continue
        if cur is None:
            continue
        for k, rx in _NUM.items():
            mm = rx.search(line) if k in ("slew_in", "load") else rx.match(line)
            if mm and k not in cur:
                cur[k] = float(mm.group(1))
    arcs = []
    for d in out:
        missing = {"slew_in", "load", "delay", "slew"} - set(d)
        if missing:
            raise ToolError(f"report_edge_dcalc printed no {', '.join(sorted(missing))} for {d}")
        arcs.append(DcalcArc(**d))
    return arcs


def same_condition(a: str, side: dict[str, int]) -> bool:
    """Whether OpenSTA's printed condition ``a`` is the side state ``side`` (by truth table)."""
    if not a:
        return not side
    expr = parse_function(a)
    pins = sorted(expr.pins() | set(side))
    return all(bool(expr.eval(s)) == all(s[p] == v for p, v in side.items()) for s in states(pins))


def sensitised_arc(arcs: list[DcalcArc], side: dict[str, int], from_edge: str, to_edge: str) -> DcalcArc:
    """The arc a cell's side state selects: the one ``when`` that holds under ``side``
    (the arc with no ``when`` if the cell has none for this pin pair)."""
    edge = [a for a in arcs if a.from_edge == from_edge and a.to_edge == to_edge]
    held = [a for a in edge if a.cond and parse_function(a.cond).eval(side)]
    if len(held) > 1:
        raise ToolError(f"{len(held)} arcs hold under {side}: {', '.join(a.cond for a in held)}")
    if held:
        return held[0]
    plain = [a for a in edge if not a.cond]
    if len(plain) != 1:
        raise ToolError(f"no arc {from_edge} -> {to_edge} holds under {side}")
    return plain[0]
