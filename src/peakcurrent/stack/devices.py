"""Transistor geometry for the stack study, taken from the kit's cell netlists.

The reference of a stack factor is the inverter's single device of the same
polarity (sg13g2_inv_1: XN0 / XP0).  A stack is the series chain of one polarity
between the rail and the output of a cell (sg13g2_nand2_1 and sg13g2_nand3_1 pull
down, sg13g2_nor2_1 and sg13g2_nor3_1 pull up), found by walking the netlist, so its
height m, channel length L and width W are the cell's own.  A widened device keeps
the cell's diffusion extent (AS/W), so AS, AD, PS and PD follow W as the layout would.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import ArcError
from ..kit.netlist import Mosfet, get_subckt

REFERENCE_CELL = "sg13g2_inv_1"


@dataclass(frozen=True)
class Geometry:
    """One device type and size: model, W, L (m) and diffusion extent AS/W (m)."""

    model: str
    w: float
    l: float
    ext: float

    @property
    def polarity(self) -> str:
        return "pmos" if "pmos" in self.model else "nmos"

    @classmethod
    def of(cls, dev: Mosfet) -> "Geometry":
        if dev.ng != 1 or dev.m != 1:
            raise ArcError(f"{dev.name}: stack study expects ng=1, m=1 devices, found ng={dev.ng} m={dev.m}")
        return cls(dev.model, dev.w, dev.l, dev.as_ / dev.w)

    def line(self, name: str, d: str, g: str, s: str, b: str, scale: float = 1.0, l_scale: float = 1.0) -> str:
        """An instance line with W multiplied by ``scale`` and L by ``l_scale``."""
        w = self.w * scale
        l = self.l * l_scale
        a = w * self.ext
        p = 2 * (w + self.ext)
        return (f"{name} {d} {g} {s} {b} {self.model} w={w:.6g} l={l:.6g} ng=1 "
                f"ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g} m=1")


@dataclass(frozen=True)
class StackSpec:
    """One stack factor: symbol (e.g. rho_N,2), the cell it is taken from, its polarity."""

    symbol: str
    cell: str
    polarity: str
    paper: float  # the reference paper's FinFET value (near-threshold)


STACKS = (
    StackSpec("rho_N,2", "sg13g2_nand2_1", "nmos", 3.25),
    StackSpec("rho_P,2", "sg13g2_nor2_1", "pmos", 3.0),
    StackSpec("rho_N,3", "sg13g2_nand3_1", "nmos", 6.0),
    StackSpec("rho_P,3", "sg13g2_nor3_1", "pmos", 5.0),
)


@dataclass(frozen=True)
class Stack:
    spec: StackSpec
    m: int
    device: Geometry  # the cell's own stack device (all equal)
    reference: Geometry  # the inverter's device of the same polarity
    names: tuple[str, ...]  # the cell's transistors, rail first

    @property
    def kit_ratio(self) -> float:
        """W of the cell's stack device over W of the inverter's device (the kit's own sizing)."""
        return self.device.w / self.reference.w


def reference_device(cell_spice: Path, polarity: str) -> Geometry:
    sub = get_subckt(cell_spice, REFERENCE_CELL)
    devs = [d for d in sub.devices if d.polarity == polarity]
    if len(devs) != 1:
        raise ArcError(f"{REFERENCE_CELL}: expected one {polarity}, found {len(devs)}")
    return Geometry.of(devs[0])


def series_chain(cell_spice: Path, cell: str, polarity: str) -> list[Mosfet]:
    """The devices of ``polarity`` in series from the rail (VSS/VDD) to the output Y."""
    sub = get_subckt(cell_spice, cell)
    rail = "VSS" if polarity == "nmos" else "VDD"
    devs = [d for d in sub.devices if d.polarity == polarity]
    chain, node, used = [], rail, set()
    while node != "Y":
        nxt = [d for d in devs if d.name not in used and node in (d.source, d.drain)]
        if len(nxt) != 1:
            raise ArcError(f"{cell}: the {polarity} network is not a single series chain at node {node}")
        d = nxt[0]
        used.add(d.name)
        chain.append(d)
        node = d.drain if d.source == node else d.source
    if len(used) != len(devs):
        raise ArcError(f"{cell}: {len(devs) - len(used)} {polarity} device(s) off the series chain")
    return chain


def load_stack(cell_spice: Path, spec: StackSpec) -> Stack:
    chain = series_chain(cell_spice, spec.cell, spec.polarity)
    geoms = {Geometry.of(d) for d in chain}
    if len(geoms) != 1:
        raise ArcError(f"{spec.cell}: stack devices differ in geometry ({len(geoms)} kinds)")
    return Stack(spec, len(chain), geoms.pop(), reference_device(cell_spice, spec.polarity),
                 tuple(d.name for d in chain))
