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
"""
from __future__ import annotations

from .netlist import IN_PORT, OUT_PORT, Net, PathSpec


def _node(net: Net, k: int, segments: int) -> str:
    if k == 0:
        return net.driver
    if k == segments:
        return net.load
    return f"{net.name}:{k}"


def d_net(net: Net, rc) -> list[str]:
    lines = [f"*D_NET {net.name} {rc.total_c_ff:.6g}", "*CONN"]
    for conn, cell, direction in ((net.driver, net.driver_cell, "O"), (net.load, net.load_cell, "I")):
        if ":" in conn:
            lines.append(f"*I {conn} {direction} *D {cell}")
        else:  # a top-level port: its SPEF direction is the port's (an output port is a load here)
            lines.append(f"*P {conn} {'I' if conn == IN_PORT else 'O'}")
    lines.append("*CAP")
    for k, c in enumerate(rc.c_ff):
        lines.append(f"{k + 1} {_node(net, k, rc.segments)} {c:.6g}")
    lines.append("*RES")
    for k, r in enumerate(rc.r_ohm):
        lines.append(f"{k + 1} {_node(net, k, rc.segments)} {_node(net, k + 1, rc.segments)} {r:.6g}")
    lines.append("*END")
    return lines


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
        body += d_net(net, path.rc) + [""]
    return "\n".join(head + body)
