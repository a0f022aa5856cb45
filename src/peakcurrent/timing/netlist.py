"""A timed path: a chain of our cells, as the one netlist both tools are given.

A path is an input port driving the first cell's input, each cell's output wired
(through the ``WireRC`` ladder) to the next cell's path input, and the last cell's
output wired to an output port carrying a load capacitance.  Every other input of
every cell (a *side* input) is held at a constant that sensitises the path: for
OpenSTA a top-level port with ``set_case_analysis``, for ngspice a tie to the rail.

A stage may also drive *fan-out* gates off the path (real cells, each entered by
one input through a ``Branch`` from the net's far end, its other inputs held at
constants and its output loaded by ``FANOUT_OUT_FF`` of wire) and a lumped
capacitance at the net's far end; both are part of the net's parasitics in the
SPEF and of the deck, so OpenSTA sees the fan-out pins' Liberty capacitance and
ngspice their transistors.

This module knows the path's structure: its nets (the input port net has no wire:
an ideal ramp drives the first pin in both tools), the edge at every pin for a
rising or falling input (from the cells' functions under the side constants) and
the Verilog OpenSTA reads.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..arcs.logic import parse_function
from ..errors import ArcError
from .rc import Branch, WireRC

IN_PORT = "a"
OUT_PORT = "y"
FANOUT_OUT_FF = 2.0  # fF of wire on a fan-out gate's own output


@dataclass(frozen=True)
class Fanout:
    """A gate off the path, driven by a stage's output net through one input."""

    inst: str
    cell: str
    pin: str
    out: str
    side: tuple[tuple[str, int], ...] = ()

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)

    def side_port(self, pin: str) -> str:
        return f"t_{self.inst}_{pin.lower()}"

    @property
    def out_net(self) -> str:
        return f"{self.inst}_{self.out.lower()}"


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    pin: str  # the input the path enters by
    out: str  # the output it leaves by
    side: tuple[tuple[str, int], ...] = ()  # constants on the other inputs
    fanout: tuple[Fanout, ...] = ()  # gates off the path on this stage's output net
    lumped_ff: float = 0.0  # fF at the far end of this stage's output net

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)

    def side_port(self, pin: str) -> str:
        return f"t_{self.inst}_{pin.lower()}"


@dataclass(frozen=True)
class Net:
    name: str
    driver: str  # "inst:pin" or a port name
    load: str  # "inst:pin" or a port name
    driver_cell: str | None
    load_cell: str | None
    fanouts: tuple[tuple[str, str], ...] = ()  # ("inst:pin", cell) hung off the far end
    lumped_ff: float = 0.0


@dataclass(frozen=True)
class PathSpec:
    """One path and its operating point: input-port slew (ns) and output-port load (pF)."""

    name: str
    stages: tuple[Stage, ...]
    slew: float
    load: float
    rc: WireRC = field(default_factory=WireRC)
    branch: Branch = field(default_factory=Branch)

    def __post_init__(self):
        if not self.stages:
            raise ValueError(f"path {self.name} has no cells")
        names = [s.inst for s in self.stages] + [f.inst for s in self.stages for f in s.fanout]
        if len(set(names)) != len(names):
            raise ValueError(f"path {self.name}: instance names must be unique")

    @property
    def cells(self) -> list[str]:
        return [s.cell for s in self.stages]

    @property
    def all_cells(self) -> list[str]:
        """Every cell type in the netlist, path and fan-out, in first-use order."""
        out: list[str] = []
        for s in self.stages:
            for c in [s.cell] + [f.cell for f in s.fanout]:
                if c not in out:
                    out.append(c)
        return out

    @property
    def fanouts(self) -> list[Fanout]:
        return [f for s in self.stages for f in s.fanout]

    def describe(self) -> str:
        def one(s: Stage) -> str:
            text = f"{s.cell.removeprefix('sg13g2_')}({s.pin}" + "".join(f",{p}={v}" for p, v in s.side) + ")"
            extra = [f"{f.cell.removeprefix('sg13g2_')}.{f.pin}" for f in s.fanout]
            if s.lumped_ff:
                extra.append(f"{s.lumped_ff:.3g} fF")
            return text + (f" [{', '.join(extra)}]" if extra else "")

        return " -> ".join(one(s) for s in self.stages)

    def net_name(self, k: int) -> str:
        """The net after stage ``k`` (the last one is the output port's net)."""
        return OUT_PORT if k == len(self.stages) - 1 else f"n{k + 1}"

    def wired_nets(self) -> list[Net]:
        """Every net that carries the RC ladder, driver to load, in path order."""
        out = []
        for k, s in enumerate(self.stages):
            fo = tuple((f"{f.inst}:{f.pin}", f.cell) for f in s.fanout)
            if k + 1 < len(self.stages):
                nxt = self.stages[k + 1]
                out.append(Net(self.net_name(k), f"{s.inst}:{s.out}", f"{nxt.inst}:{nxt.pin}", s.cell, nxt.cell,
                               fo, s.lumped_ff))
            else:
                out.append(Net(OUT_PORT, f"{s.inst}:{s.out}", OUT_PORT, s.cell, None, fo, s.lumped_ff))
        return out

    def side_ports(self) -> list[tuple[str, int]]:
        return [(s.side_port(p), v) for s in self.stages for p, v in s.side] + \
               [(f.side_port(p), v) for f in self.fanouts for p, v in f.side]

    def verilog(self) -> str:
        ports = [IN_PORT] + [p for p, _ in self.side_ports()] + [OUT_PORT]
        lines = [f"module {self.name} ({', '.join(ports)});", f"  input {IN_PORT};"]
        lines += [f"  input {p};" for p, _ in self.side_ports()]
        lines.append(f"  output {OUT_PORT};")
        inner = [self.net_name(k) for k in range(len(self.stages) - 1)] + [f.out_net for f in self.fanouts]
        if inner:
            lines.append(f"  wire {', '.join(inner)};")
        prev = IN_PORT
        for k, s in enumerate(self.stages):
            conns = [f".{s.pin}({prev})"] + [f".{p}({s.side_port(p)})" for p, _ in s.side] + \
                    [f".{s.out}({self.net_name(k)})"]
            lines.append(f"  {s.cell} {s.inst} ({', '.join(conns)});")
            for f in s.fanout:
                conns = [f".{f.pin}({self.net_name(k)})"] + [f".{p}({f.side_port(p)})" for p, _ in f.side] + \
                        [f".{f.out}({f.out_net})"]
                lines.append(f"  {f.cell} {f.inst} ({', '.join(conns)});")
            prev = self.net_name(k)
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


def stage_sense(stage: Stage, functions: dict[str, str], three_state: dict[str, str] | None = None) -> str:
    """'positive' or 'negative': how the stage's output follows its path input
    under the side constants (an error if the constants do not sensitise it)."""
    f = parse_function(functions[stage.out])
    need = f.pins() | (parse_function(three_state[stage.out]).pins() if three_state and stage.out in three_state else set())
    missing = need - {stage.pin} - set(stage.side_dict)
    if missing:
        raise ArcError(f"{stage.inst} ({stage.cell}): side input(s) {', '.join(sorted(missing))} not given a constant")
    if three_state and stage.out in three_state:
        ts = parse_function(three_state[stage.out])
        if any(ts.eval({**stage.side_dict, stage.pin: v}) for v in (0, 1)):
            raise ArcError(f"{stage.inst} ({stage.cell}): the side constants leave {stage.out} high-impedance")
    lo = f.eval({**stage.side_dict, stage.pin: 0})
    hi = f.eval({**stage.side_dict, stage.pin: 1})
    if lo == hi:
        raise ArcError(f"{stage.inst} ({stage.cell}): {stage.pin} does not reach {stage.out} with side inputs "
                       f"{stage.side_dict}")
    return "positive" if hi else "negative"


def pin_edges(path: PathSpec, input_edge: str, functions: dict[str, dict[str, str]],
              three_state: dict[str, dict[str, str]]) -> list[str]:
    """The edge ('rise'/'fall') at each stage's output for an ``input_edge`` at the input port."""
    edge, out = input_edge, []
    for s in path.stages:
        if stage_sense(s, functions[s.cell], three_state.get(s.cell)) == "negative":
            edge = "fall" if edge == "rise" else "rise"
        out.append(edge)
    return out
