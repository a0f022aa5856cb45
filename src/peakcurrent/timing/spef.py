"""Write the SPEF (IEEE 1481) of a timed path's wires, for OpenSTA's ``read_spef``.

The input port's net and the nets of the side-input constants carry no wire (an
ideal ramp and ideal constants in both tools) and are not in the file: OpenSTA
counts their drivers, the input ports, as unannotated, which ``sta`` checks is
exactly that set.  Each wired net becomes one ``*D_NET`` holding the ``WireRC`` ladder: capacitors to
ground at the driver pin, the inner nodes ``net:1 ... net:n-1`` and the load pin,
and the series resistors between them.  Units are written in the header
(``*C_UNIT 1 FF``, ``*R_UNIT 1 OHM``), pin capacitances are not included (OpenSTA
adds them from the Liberty), and the net's total capacitance is the wire's.  The
file is checked by reading it back into OpenSTA with no warning (see ``sta``).
A stage's lumped load adds to the capacitance at its net's far end; each fan-out
pin hangs off that far end through the path's ``Branch``; a fan-out gate's own
output net is a driver pin with ``FANOUT_OUT_FF`` and no resistor.
"""
from __future__ import annotations

from .netlist import FANOUT_OUT_FF, IN_PORT, OUT_PORT, Fanout, Net, PathSpec
from .rc import Branch


def _node(net: Net, k: int, segments: int) -> str:
    if k == 0:
        return net.driver
    if k == segments:
        return net.load
    return f"{net.name}:{k}"


def d_net(net: Net, rc, branch: Branch | None = None) -> list[str]:
    """The net's ladder, plus (if any) the lumped capacitance at its far end and one
    ``branch`` resistor and capacitor to each fan-out pin."""
    branch = branch or Branch()
    caps = [(_node(net, k, rc.segments), c) for k, c in enumerate(rc.c_ff)]
    caps[-1] = (caps[-1][0], caps[-1][1] + net.lumped_ff)
    caps += [(pin, branch.c_ff) for pin, _ in net.fanouts]
    res = [(_node(net, k, rc.segments), _node(net, k + 1, rc.segments), r) for k, r in enumerate(rc.r_ohm)]
    res += [(net.load, pin, branch.r_ohm) for pin, _ in net.fanouts]
    lines = [f"*D_NET {net.name} {sum(c for _, c in caps):.6g}", "*CONN"]
    conns = [(net.driver, net.driver_cell, "O"), (net.load, net.load_cell, "I")] + \
            [(pin, cell, "I") for pin, cell in net.fanouts]
    for conn, cell, direction in conns:
        if ":" in conn:
            lines.append(f"*I {conn} {direction} *D {cell}")
        else:  # a top-level port: its SPEF direction is the port's (an output port is a load here)
            lines.append(f"*P {conn} {'I' if conn == IN_PORT else 'O'}")
    lines.append("*CAP")
    for k, (node, c) in enumerate(caps):
        lines.append(f"{k + 1} {node} {c:.6g}")
    lines.append("*RES")
    for k, (a, b, r) in enumerate(res):
        lines.append(f"{k + 1} {a} {b} {r:.6g}")
    lines.append("*END")
    return lines


def fanout_net(f: Fanout) -> list[str]:
    """A fan-out gate's own output net: its driver pin and ``FANOUT_OUT_FF`` of wire."""
    return [f"*D_NET {f.out_net} {FANOUT_OUT_FF:.6g}", "*CONN", f"*I {f.inst}:{f.out} O *D {f.cell}", "*CAP",
            f"1 {f.inst}:{f.out} {FANOUT_OUT_FF:.6g}", "*END"]


def write_spef_text(path: PathSpec, program: str = "peakcurrent.timing") -> str:
    head = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{path.name}"',
        '*DATE "0"',
        '*VENDOR "peakcurrent-bench"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
        f"{IN_PORT} I",
        *[f"{p} I" for p, _ in path.side_ports()],
        f"{OUT_PORT} O",
        "",
    ]
    body: list[str] = []
    for net in path.wired_nets():
        body += d_net(net, path.rc, path.branch) + [""]
    for f in path.fanouts:
        body += fanout_net(f) + [""]
    return "\n".join(head + body)
