"""An output pin's Metal1 shapes and width, from the kit's LEF (read where it lies).

The width used for the current limit is the *narrowest* Metal1 rectangle of the
pin's PORT: the router may land anywhere on the pin, so the whole output current
can flow through its narrowest segment (buf_8's X, for example, joins its fingers
with 0.16 um straps).  A rectangle's width is the smaller of its two sides.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import KitError


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return round(min(abs(self.x1 - self.x0), abs(self.y1 - self.y0)), 6)


def pin_rects(lef_text: str, cell: str, pin: str, layer: str = "Metal1") -> list[Rect]:
    """RECTs on ``layer`` in the PORTs of ``cell``/``pin``."""
    rects: list[Rect] = []
    in_macro = in_pin = in_port = False
    cur_layer = None
    found_macro = found_pin = False
    for raw in lef_text.splitlines():
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        if tok[0] == "MACRO":
            in_macro = len(tok) > 1 and tok[1] == cell
            found_macro |= in_macro
            continue
        if not in_macro:
            continue
        if tok[0] == "END" and len(tok) > 1 and tok[1] == cell:
            break
        if tok[0] == "PIN":
            in_pin = len(tok) > 1 and tok[1] == pin
            found_pin |= in_pin
            continue
        if not in_pin:
            continue
        if tok[0] == "END" and len(tok) > 1 and tok[1] == pin:
            in_pin = False
            continue
        if tok[0] == "PORT":
            in_port = True
            continue
        if tok[0] == "END" and in_port:
            in_port = False
            continue
        if in_port and tok[0] == "LAYER":
            cur_layer = tok[1]
        elif in_port and tok[0] == "RECT" and cur_layer == layer:
            vals = [float(x) for x in tok[1:5]]
            rects.append(Rect(*vals))
    if not found_macro:
        raise KitError(f"cell {cell} is not in the kit LEF")
    if not found_pin:
        raise KitError(f"pin {cell}/{pin} is not in the kit LEF")
    if not rects:
        raise KitError(f"pin {cell}/{pin} has no {layer} RECT in the kit LEF")
    return rects


def pin_metal1_width(lef_text: str, cell: str, pin: str) -> float:
    """Narrowest Metal1 rectangle width (um) of the pin, from the LEF's text."""
    return min(r.width for r in pin_rects(lef_text, cell, pin))


def read_lef(lef: Path) -> str:
    if not Path(lef).exists():
        raise KitError(f"kit LEF {lef} not found")
    return Path(lef).read_text()
