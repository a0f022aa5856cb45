"""Random paths (``random_paths``) through OpenSTA and one ngspice transient each.

For each input waveform studied (the ``[sim] input_waveform`` the library is
characterised with), the cells the paths use are characterised on the run's grid
(cached under build/ by ``library.characterise``), written as Liberty, and every
path is timed by OpenSTA (our Liberty, our SPEF with the fan-out branches and
lumped loads) and simulated once at transistor level.  The transistor-level input
port is driven the way the library assumes: with the same waveform the library's
tables were characterised with, at the path's input slew (``drive``), while
OpenSTA is told that slew with ``set_input_transition``.  Each path's result is kept
beside its run and reused while the Liberty, the path, the options, the drive and the
step are the same.

What is measured per path-edge (a path and an input edge): the relative error of
OpenSTA's end arrival and end slew against ngspice's.  ``summary`` gives the median,
90th percentile and worst of their magnitudes; the path-edge error is the worse of
the two, as for the fixed paths.
"""
from __future__ import annotations

import hashlib
import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..characterize.config import SimOptions
from ..kit.corners import Corner
from ..kit.header import Header
from ..kit.paths import Kit
from .deck import InputEdge, ideal_edge
from .netlist import OUT_PORT, PathSpec
from .paths import compare
from .sta import path_timing
from .random_paths import window

CACHE_VERSION = 4  # bumped when a path result gains a field
STEP = 2.5e-12  # s: maximum time step of the random-path transients (converged: see ``converge``)


@dataclass(frozen=True)
class Drive:
    """The input port's waveform for a library characterised with ``waveform``: the
    edge ``decks.shapes`` builds for that option at the path's slew."""

    waveform: str
    corner: Corner | None = None
    kit_root: str | None = None

    @property
    def describe(self) -> str:
        return f"the '{self.waveform}' input waveform of the library"

    def __call__(self, header: Header, slew: float, edge: str) -> InputEdge:
        if self.waveform == "ideal":
            return ideal_edge(header, slew, edge)
        from ..decks.shapes import input_shapes

        s = slew * header.units.time_s
        shape = input_shapes(self.waveform, header.thresholds, edge, [s], self.corner, self.kit_root)[s]
        return InputEdge(tuple(shape.times), tuple(shape.voltages))


def sim_dict(d: dict) -> dict:
    """Stored simulation options with the input waveform made explicit: results written
    before the option existed were characterised with the ideal ramp."""
    return {"input_waveform": "ideal", **d}


def _key(lib: Path, path: PathSpec, opts: SimOptions, drive: Drive, step: float) -> str:
    """What a path result depends on: the Liberty's text, the path, the options, the drive, the step."""
    h = hashlib.sha256(Path(lib).read_bytes())
    h.update(repr((path, sim_dict(opts.to_dict()), drive.waveform, step, CACHE_VERSION)).encode())
    return h.hexdigest()


def _one(args) -> dict:
    kit, header, corner, lib, path, work, opts, drive, step = args
    cache = Path(work) / "result.json"
    key = _key(lib, path, opts, drive, step)
    if cache.exists():
        stored = json.loads(cache.read_text())
        if stored.get("key") == key:
            return stored["result"]
    r = compare(kit, header, corner, lib, path, work, opts, window=window(path, header), drive=drive, step=step,
                last_arcs=True, side_arcs_off=True)
    as_is = path_timing(lib, path, Path(work) / "as_is", write_sdf=False)  # OpenSTA with case analysis only
    ends = {}
    for half in ("rise", "fall"):
        e = r.end(half)
        a = next(x for x in as_is.pins[half] if x.pin == OUT_PORT)
        ends[half] = {"edge": e.edge, "sta_arrival": e.sta_arrival, "spice_arrival": e.spice_arrival,
                      "e_arrival": e.e_arrival, "sta_slew": e.sta_slew, "spice_slew": e.spice_slew, "e_slew": e.e_slew,
                      "as_is_arrival": a.arrival, "as_is_slew": a.slew,
                      "e_as_is_arrival": (a.arrival - e.spice_arrival) / e.spice_arrival,
                      "e_as_is_slew": (a.slew - e.spice_slew) / e.spice_slew}
    out = {"name": path.name, "describe": path.describe(), "stages": len(path.stages), "fanouts": len(path.fanouts),
           "slew": path.slew, "load": path.load, "ends": ends, "sdf_ok": r.sdf_ok,
           "sensitised": r.sensitised}
    cache.write_text(json.dumps({"key": key, "result": out}))
    return out


def run(kit: Kit, header: Header, corner: Corner, lib: Path, paths: list[PathSpec], workdir: Path,
        opts: SimOptions, drive: Drive, jobs: int = 2, step: float = STEP) -> list[dict]:
    """Every path of ``paths`` against ngspice with library ``lib``; one dict per path."""
    args = [(kit, header, corner, lib, p, Path(workdir) / p.name, opts, drive, step) for p in paths]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_one, args))


def path_edges(rows: list[dict]) -> list[dict]:
    return [r["ends"][h] | {"path": r["name"], "half": h} for r in rows for h in ("rise", "fall")]


def summary(rows: list[dict]) -> dict:
    """Median, 90th percentile and worst |error| of end arrival, end slew and their worse, over path-edges."""
    edges = path_edges(rows)
    out = {"n": len(edges)}
    for key, vals in (("arrival", [abs(e["e_arrival"]) for e in edges]), ("slew", [abs(e["e_slew"]) for e in edges]),
                      ("end", [max(abs(e["e_arrival"]), abs(e["e_slew"])) for e in edges])):
        a = np.asarray(vals)
        worst = edges[int(np.argmax(a))]
        out[key] = {"median": float(np.median(a)), "p90": float(np.percentile(a, 90)), "worst": float(a.max()),
                    "worst_at": f"{worst['path']} input {worst['half']}"}
    merged = {(r["name"], h) for r in rows for h in ("rise", "fall") if r.get("sensitised", {}).get(h, {}).get("merged")}
    rest = [e for e in edges if (e["path"], e["half"]) not in merged]
    out["merged"] = sorted(f"{p} input {h}" for p, h in merged)
    if rest:
        a = np.asarray([max(abs(e["e_arrival"]), abs(e["e_slew"])) for e in rest])
        w = rest[int(np.argmax(a))]
        out["held"] = {"n": len(rest), "median": float(np.median(a)), "p90": float(np.percentile(a, 90)),
                       "worst": float(a.max()), "worst_at": f"{w['path']} input {w['half']}",
                       "slew_worst": float(max(abs(e["e_slew"]) for e in rest)),
                       "slew_median": float(np.median([abs(e["e_slew"]) for e in rest]))}
    a = np.asarray([max(abs(e["e_as_is_arrival"]), abs(e["e_as_is_slew"])) for e in edges])
    w = edges[int(np.argmax(a))]
    out["as_is"] = {"median": float(np.median(a)), "p90": float(np.percentile(a, 90)), "worst": float(a.max()),
                    "worst_at": f"{w['path']} input {w['half']}"}
    # signed medians: a systematic lean shows as a median far from zero
    out["arrival"]["signed_median"] = float(np.median([e["e_arrival"] for e in edges]))
    out["slew"]["signed_median"] = float(np.median([e["e_slew"] for e in edges]))
    return out


def converge(kit: Kit, header: Header, corner: Corner, paths: list[PathSpec], workdir: Path, opts: SimOptions,
             drive: Drive, jobs: int = 2, step: float = STEP) -> float:
    """Largest relative move of any end arrival or slew of ``paths`` when the step is 4 x finer
    and reltol 10 x tighter: the transient's own resolution."""
    def job(k, p, st, o):
        return (kit, corner, header, p, Path(workdir) / k / p.name, o, window(p, header), drive, st)

    base = [job("base", p, step, opts) for p in paths]
    fine = [job("fine", p, step / 4, opts.with_(reltol=opts.reltol / 10)) for p in paths]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        res = list(pool.map(_run_path, base + fine))
    worst = 0.0
    for b, f in zip(res[:len(paths)], res[len(paths):]):
        for x, y in zip(b, f):
            if x.pin == OUT_PORT:
                worst = max(worst, abs(y.arrival - x.arrival) / x.arrival, abs(y.slew - x.slew) / x.slew)
    return worst


def _run_path(args):
    from .deck import run_path

    kit, corner, header, p, work, opts, win, drive, step = args
    return run_path(kit, corner, header, p, work, opts, window=win, drive=drive, step=step)
