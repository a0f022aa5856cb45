"""Modified nodal analysis of one cell subcircuit, as the transition deck connects it.

Why it exists: it turns the kit's transistor netlist (``kit.netlist.Subckt``) plus the
deck's sources into the matrices that map device currents, charges and their
gradients onto node equations, once per circuit, so that each Newton iteration is a
handful of small matrix products over all (slew, load) points at once.

The deck drives VDD and VSS with DC sources, every input with a PWL source and loads
the measured output through ``VLOAD`` (0 V) into ``CLOAD`` -- or, for a three-state
disable, holds it with the probe source ``VPROBE``.  In MNA terms every source here
is grounded, so each source's node voltage is known and its branch current appears
in one KCL row only: those rows are set aside (``fixed`` nodes) and the branch
currents are recovered from them after each step, exactly as ngspice reports
``i(VDD)``, ``i(V<pin>)`` and ``i(VPROBE)`` (positive into the + terminal, so a
delivering supply reads negative).  The remaining unknowns are the voltages of the
``free`` nodes (outputs and internal nodes), with one KCL row each:

    sum over transistor terminals at the node of (I_dc + dQ/dt) + C_load dv/dt = 0

VLOAD's current is the load capacitor's ``C_load dv_out/dt``.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..kit.netlist import Subckt
from .devices import SolverError

SUPPLY = "VDD"
GROUND = "VSS"


@dataclass
class Circuit:
    cell: str
    free: list[str]  # unknown node voltages
    fixed: list[str]  # source-driven nodes: VDD, VSS, inputs, (probed output)
    ctrl: np.ndarray  # (D, 3) node index (free first, then fixed) of each transistor's g, d, s
    bulk: np.ndarray  # (D,) node index of the bulk
    a_i: np.ndarray  # (D, N): drain current -> node currents
    a_q: np.ndarray  # (D*3, N): (Qg, Qd, Qs) -> node charges (bulk takes minus their sum)
    m_i: np.ndarray  # (D*3, n*n): dI/dv -> free-free Jacobian
    m_q: np.ndarray  # (D*9, n*n): dQ/dv -> free-free Jacobian
    load: int | None  # free index of the loaded output, or None (probed)
    probe: int | None  # fixed index of the probed output, or None

    @property
    def n(self) -> int:
        return len(self.free)

    @property
    def nodes(self) -> list[str]:
        return self.free + self.fixed

    def index(self, node: str) -> int:
        return self.nodes.index(node)


def build_circuit(sub: Subckt, inputs: list[str], output: str, probed: bool = False) -> Circuit:
    """Circuit of ``sub`` with VDD/VSS/``inputs`` driven, ``output`` loaded (or probed)."""
    for p in inputs + [output]:
        if p not in sub.ports:
            raise SolverError(f"{sub.name}: no port {p}")
    fixed = [SUPPLY, GROUND] + list(inputs) + ([output] if probed else [])
    free = [p for p in sub.ports if p not in fixed] + [n for n in sub.internal_nodes if n not in fixed]
    nodes = free + fixed
    idx = {nm: k for k, nm in enumerate(nodes)}
    n, big_n, d = len(free), len(nodes), len(sub.devices)
    ctrl = np.zeros((d, 3), dtype=np.intp)
    bulk = np.zeros(d, dtype=np.intp)
    for k, m in enumerate(sub.devices):
        rail = SUPPLY if m.polarity == "pmos" else GROUND
        if m.bulk != rail:
            raise SolverError(f"{sub.name}: transistor {m.name} has its bulk on {m.bulk}, not {rail}; "
                              f"the device tables are swept with the bulk on its rail")
        ctrl[k] = [idx[m.gate], idx[m.drain], idx[m.source]]
        bulk[k] = idx[m.bulk]
    a_i = np.zeros((d, big_n))
    a_q = np.zeros((d * 3, big_n))
    m_i = np.zeros((d * 3, n * n))
    m_q = np.zeros((d * 9, n * n))
    for k in range(d):
        g, dr, s = ctrl[k]
        a_i[k, dr] += 1.0
        a_i[k, s] -= 1.0
        for j, node in enumerate((g, dr, s)):
            a_q[k * 3 + j, node] += 1.0
            a_q[k * 3 + j, bulk[k]] -= 1.0
        for c, cn in enumerate((g, dr, s)):
            if cn >= n:
                continue  # derivative w.r.t. a source-driven node: not an unknown
            if dr < n:
                m_i[k * 3 + c, dr * n + cn] += 1.0
            if s < n:
                m_i[k * 3 + c, s * n + cn] -= 1.0
            for j, node in enumerate((g, dr, s)):
                if node < n:
                    m_q[k * 9 + j * 3 + c, node * n + cn] += 1.0
                # the bulk (always a rail, fixed) needs no Jacobian row
    load = None if probed else idx[output]
    probe = (idx[output] - n) if probed else None
    return Circuit(sub.name, free, fixed, ctrl, bulk, a_i, a_q, m_i, m_q, load, probe)
