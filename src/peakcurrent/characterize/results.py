"""Characterisation results as plain data (JSON), in SI units.

A ``CellResult`` holds everything measured for one cell at one corner, so that a
Liberty file, a report or a bench comparison can be produced again without
re-simulating.  Arrays are indexed [slew][load] on the grid stored with them.
"""
from __future__ import annotations

import json
import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ..arcs.derive import Transition

# per-point quantities of a timing transition (SI): delay/slew s, energy J, charge C, currents A
TIMING_QUANTITIES = ("delay", "slew", "e_supply", "e_ground", "q_in", "q_in_ramp", "t_window",
                     "idd_avg", "idd_rms", "idd_peak", "iout_avg", "iout_rms", "iout_peak")
PASSIVE_QUANTITIES = ("e_supply", "q_in", "v_out_swing")


@dataclass
class TransitionResult:
    transition: Transition
    slews: list[float]  # library units (index_1)
    loads: list[float]  # library units (index_2)
    values: dict[str, list[list[float]]]  # quantity -> [slew][load]

    def array(self, quantity: str) -> np.ndarray:
        return np.asarray(self.values[quantity], dtype=float)

    def to_dict(self) -> dict:
        return {"transition": asdict(self.transition), "slews": self.slews, "loads": self.loads, "values": self.values}

    @classmethod
    def from_dict(cls, d: dict) -> "TransitionResult":
        t = d["transition"]
        t["side"] = tuple(tuple(x) for x in t["side"])
        return cls(Transition(**t), d["slews"], d["loads"], d["values"])


@dataclass
class LeakageState:
    state: dict[str, int]
    power: float  # W, Vdd x average supply current (the paper's leakage)
    outputs: dict[str, float]  # V, settled output levels (None-free; high-Z outputs included)
    input_power: float = 0.0  # W, power the input drivers deliver (gate leakage), not part of the paper's figure


@dataclass
class CellResult:
    cell: str
    corner: dict
    sim: dict
    kit: dict  # version, model hash, header source
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    three_state: dict[str, str]
    transitions: dict[str, TransitionResult] = field(default_factory=dict)
    passive: dict[str, TransitionResult] = field(default_factory=dict)
    leakage: list[LeakageState] = field(default_factory=list)

    @property
    def vdd(self) -> float:
        return float(self.corner["vdd"])

    def to_json(self) -> str:
        d = {k: getattr(self, k) for k in ("cell", "corner", "sim", "kit", "inputs", "outputs", "functions", "three_state")}
        d["transitions"] = {k: v.to_dict() for k, v in self.transitions.items()}
        d["passive"] = {k: v.to_dict() for k, v in self.passive.items()}
        d["leakage"] = [asdict(x) for x in self.leakage]
        return json.dumps(d, indent=1)

    @classmethod
    def from_json(cls, text: str) -> "CellResult":
        d = json.loads(text)
        d["transitions"] = {k: TransitionResult.from_dict(v) for k, v in d["transitions"].items()}
        d["passive"] = {k: TransitionResult.from_dict(v) for k, v in d["passive"].items()}
        d["leakage"] = [LeakageState(**x) for x in d["leakage"]]
        return cls(**d)

    def save(self, path: Path) -> None:
        atomic_write(Path(path), self.to_json())

    @classmethod
    def load(cls, path: Path) -> "CellResult":
        return cls.from_json(Path(path).read_text())


def atomic_write(path: Path, text: str) -> None:
    """Write via a temporary file and rename, so no half-written file is ever left behind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        tmp.replace(path)
    finally:
        if tmp.exists():
            tmp.unlink()
