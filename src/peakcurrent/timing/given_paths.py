"""Whole paths given from outside, with an independent transistor-level reference, timed by OpenSTA.

Why it exists: the project's own path samples (``paths.PATHS``, the seeded
``random_paths``) are few and drawn by its own rules; a whole-path bound is only as good
as the tail of paths it has seen.  A file of paths built independently (each stage a
cell entered by one input, its side inputs tied, its output net carrying the next
stage's input, ``fanout_copies_of_next_stage`` more copies of the next stage's cell
entered the same way and a lumped capacitance; the last stage's lumped capacitance is the
path's end load) and of their ngspice end arrival and end slew per input edge is read
here into ``PathSpec`` and timed by OpenSTA with our library, the side constants held as
for every timed path (``sta.CASES``, ``held``).

What it measures: per path and input edge, (OpenSTA - reference) / reference of the end
arrival (50 % to 50 %) and of the end slew (20-80 % time over the library's derate).

The nets are lumped, as the reference's are: the wire is one 1 mOhm resistor with no
capacitance (``LUMPED``), so OpenSTA's net is the lumped capacitance plus the pins'
Liberty capacitance, and the same ``PathSpec`` gives the transistor-level deck
(``paths.spice_pins``) its lumped capacitors; each fan-out copy's own output carries
the path netlist's ``FANOUT_OUT_FF``, which no delay on the path depends on.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from ..errors import ConfigError
from .netlist import OUT_PORT, Fanout, PathSpec, Stage
from .rc import Branch, WireRC
from .sta import path_timing

LUMPED = WireRC((1e-3,), (0.0, 0.0))
LUMPED_BRANCH = Branch(1e-3, 0.0)


@dataclass(frozen=True)
class GivenPath:
    path: PathSpec
    reference: dict[str, dict[str, float]]  # input edge -> {"end_arrival_ns", "end_slew_ns"}


@dataclass(frozen=True)
class EndError:
    path: str
    half: str  # the input edge
    ref_arrival: float
    ref_slew: float
    sta_arrival: float
    sta_slew: float

    @property
    def e_arrival(self) -> float:
        return (self.sta_arrival - self.ref_arrival) / self.ref_arrival

    @property
    def e_slew(self) -> float:
        return (self.sta_slew - self.ref_slew) / self.ref_slew

    @property
    def worst(self) -> float:
        return max(abs(self.e_arrival), abs(self.e_slew))


def _side(d: dict) -> tuple[tuple[str, int], ...]:
    return tuple(sorted((str(k), int(v)) for k, v in d.items()))


def read_paths(file: Path) -> list[GivenPath]:
    """The paths of ``file`` (the held-out case's ``expected.json`` form) as ``PathSpec``."""
    try:
        data = json.loads(Path(file).read_text())
        out = []
        for p in data["paths"]:
            st = p["stages"]
            stages = []
            for i, s in enumerate(st):
                copies = int(s.get("fanout_copies_of_next_stage", 0))
                if copies and i + 1 == len(st):
                    raise ConfigError(f"{file}: {p['name']} stage {i + 1} has fan-out copies of a next stage it lacks")
                nxt = st[i + 1] if copies else None
                fo = tuple(Fanout(f"u{i + 1}f{j + 1}", nxt["cell"], nxt["input_pin"], nxt["output_pin"],
                                  _side(nxt["side_inputs"])) for j in range(copies))
                lumped = 0.0 if i + 1 == len(st) else float(s["lumped_cap_pF"]) * 1e3
                stages.append(Stage(f"u{i + 1}", s["cell"], s["input_pin"], s["output_pin"], _side(s["side_inputs"]),
                                    fo, lumped))
            path = PathSpec(p["name"], tuple(stages), float(p["input_slew_ns"]), float(p["end_load_pF"]),
                            rc=LUMPED, branch=LUMPED_BRANCH)
            ref = {h: {k: float(p["reference"][h][k]) for k in ("end_arrival_ns", "end_slew_ns")}
                   for h in ("rise", "fall")}
            out.append(GivenPath(path, ref))
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise ConfigError(f"{file}: not a file of given paths ({type(e).__name__}: {e})") from None
    return out


def time_paths(lib: Path, given: list[GivenPath], workdir: Path, delay_calc: str | None = None) -> list[EndError]:
    """OpenSTA's end arrival and end slew of every given path with ``lib``, against its reference."""
    out = []
    for g in given:
        sta = path_timing(lib, g.path, Path(workdir) / g.path.name, write_sdf=False, delay_calc=delay_calc)
        for h in ("rise", "fall"):
            end = next(r for r in sta.pins[h] if r.pin == OUT_PORT)
            ref = g.reference[h]
            out.append(EndError(g.path.name, h, ref["end_arrival_ns"], ref["end_slew_ns"], end.arrival, end.slew))
    return out
