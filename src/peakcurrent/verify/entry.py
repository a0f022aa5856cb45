"""One written number of a Liberty file, what a fresh ngspice run must give for it, and
the verdict.

The playback modules (``energy_playback``, ``leakage_playback``,
``capacitance_playback``, ``receiver_playback``) each turn the file's entries into
``Entry`` objects: the value read from the file, the deck measurements it depends on
(``needs``) and the rule that makes the expected value from them.  ``power_playback``
runs every need of a cell once, however many entries share it, and judges each entry
with the bench's tolerance of its quantity family; ``receiver_playback`` runs its own
deck and judges with its own tolerance.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..arcs.derive import Transition
from ..bench.compare import Tolerance
from .playback import Finding


@dataclass(frozen=True)
class At:
    """A transition measured at one (slew, load) point, in the header's units (as the decks take them)."""

    transition: Transition
    point: tuple[float, float]


@dataclass(frozen=True)
class Leak:
    """The DC leakage deck's measurements in one input state."""

    state: tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class CV:
    """An input's small-signal C-V curve (a junction without a gate behind it)."""

    pin: str


@dataclass
class Entry:
    cell: str
    arc: str  # "A->Y when B", "A (input) when TE_B", "pin A", "when !A&B", "cell"
    quantity: str  # rise_power, fall_power, leakage_power, cell_leakage_power, rise_capacitance, ...
    point: str
    liberty: float  # SI, read from the file in its own units
    unit: str  # J, W, F
    family: str  # tolerance family of bench/baseline.toml [tolerances]
    needs: tuple  # At / Leak / CV (receiver_playback: Rcv)
    expect: Callable[[list], float]  # the measurements of ``needs`` (in order) -> expected value (SI)
    cv2_j: float = 0.0  # C_load Vdd^2 of the point (internal energy's tolerance term)

    def judge(self, measured: list, tols: dict[str, Tolerance]) -> tuple[float, Finding | None]:
        """(excess over tolerance, a Finding if the excess is above 1)."""
        value = self.expect(measured)
        excess = abs(self.liberty - value) / tols[self.family].limit(value, cv2_j=self.cv2_j)
        if excess <= 1.0:
            return excess, None
        return excess, Finding(self.cell, self.arc, self.quantity, self.point, f"{self.liberty:.4g} {self.unit}",
                               f"{value:.4g} {self.unit}", excess)
