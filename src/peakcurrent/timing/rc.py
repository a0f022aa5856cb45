"""The wire model every timed path uses: a small, stated RC ladder per net.

A net from one driver pin to one load pin is an ``n``-segment RC ladder: ``n``
resistors in series and ``n + 1`` grounded capacitors, the first at the driver
pin, the last at the load pin.  The same ladder is written to the SPEF that
OpenSTA reads and into the ngspice deck, so any difference between the two tools
comes from the cell models and OpenSTA's wire delay calculation, not from the wire.

The default is a 2-segment ladder of 2 x 100 ohm with 2 + 4 + 2 fF (200 ohm, 8 fF
in all): small next to a cell's output resistance (a few kilo-ohm for the x1
cells), so the wire shows in the arrival without dominating it.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class WireRC:
    r_ohm: tuple[float, ...] = (100.0, 100.0)  # series resistors, driver to load
    c_ff: tuple[float, ...] = (2.0, 4.0, 2.0)  # grounded capacitors at the n + 1 ladder nodes

    def __post_init__(self):
        if not self.r_ohm or len(self.c_ff) != len(self.r_ohm) + 1:
            raise ValueError(f"an RC ladder of {len(self.r_ohm)} resistor(s) needs {len(self.r_ohm) + 1} capacitors, "
                             f"got {len(self.c_ff)}")
        if any(r <= 0 for r in self.r_ohm) or any(c < 0 for c in self.c_ff):
            raise ValueError("ladder resistors must be positive and capacitors non-negative")

    @property
    def segments(self) -> int:
        return len(self.r_ohm)

    @property
    def total_r(self) -> float:
        return sum(self.r_ohm)

    @property
    def total_c_ff(self) -> float:
        return sum(self.c_ff)

    def describe(self) -> str:
        r = " + ".join(f"{x:g}" for x in self.r_ohm)
        c = " + ".join(f"{x:g}" for x in self.c_ff)
        return (f"{self.segments}-segment RC ladder per net: R = {r} ohm (driver to load), "
                f"C = {c} fF to ground (at the driver pin, inner node(s), load pin); "
                f"{self.total_r:g} ohm, {self.total_c_ff:g} fF in all")


@dataclass(frozen=True)
class Branch:
    """The wire from a net's far end to each extra fan-out pin: one resistor and a
    grounded capacitor at the fan-out pin (50 ohm, 1 fF: a short local branch)."""

    r_ohm: float = 50.0
    c_ff: float = 1.0

    def __post_init__(self):
        if self.r_ohm <= 0 or self.c_ff < 0:
            raise ValueError("a fan-out branch needs a positive resistor and a non-negative capacitor")

    def describe(self) -> str:
        return f"{self.r_ohm:g} ohm and {self.c_ff:g} fF from the net's far end to each fan-out pin"
