"""Read ngspice binary raw files (``set filetype=binary``; ``write``), one or many plots.

Why it exists: the device sweeps append hundreds of plots to one raw file
(``set appendwrite``), and the waveform test reads a transient written by a deck.
Binary raw keeps every double exactly as ngspice computed it (text output rounds).

Format: an ASCII header (``Title:``, ``Plotname:``, ``Flags: real|complex``,
``No. Variables:``, ``No. Points:``, ``Variables:`` then one line per variable,
``Binary:``) followed by ``points x variables`` doubles (two per value if complex),
point-major.  Plots follow each other without separator.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import SimulationError


@dataclass
class Plot:
    name: str
    names: list[str]
    data: np.ndarray  # (points, variables), float or complex

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise KeyError(f"no vector '{name}' in plot '{self.name}' (have {', '.join(self.names[:8])} ...)") from None


def read_raw(path: Path) -> list[Plot]:
    """Every plot of a binary raw file, in file order."""
    path = Path(path)
    blob = path.read_bytes()
    plots: list[Plot] = []
    pos = 0
    while pos < len(blob):
        end = blob.find(b"Binary:\n", pos)
        if end < 0:
            if blob[pos:].strip():
                raise SimulationError(f"{path}: trailing data after plot {len(plots)} is not a binary plot")
            break
        header = blob[pos:end].decode("latin-1").splitlines()
        flags, nvar, npts, name = "real", None, None, ""
        names: list[str] = []
        in_vars = False
        for line in header:
            if in_vars:
                parts = line.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1].lower())
                    continue
                in_vars = False
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags":
                flags = value.strip().lower()
            elif key == "no. variables":
                nvar = int(value)
            elif key == "no. points":
                npts = int(value)
            elif key == "plotname":
                name = value.strip()
            elif key == "variables":
                in_vars = True
        if nvar is None or npts is None or len(names) != nvar:
            raise SimulationError(f"{path}: unreadable raw header in plot {len(plots)}")
        width = 2 if "complex" in flags else 1
        start = end + len(b"Binary:\n")
        count = npts * nvar * width
        stop = start + 8 * count
        if stop > len(blob):
            raise SimulationError(f"{path}: plot {len(plots)} is truncated ({npts} points of {nvar} vectors announced)")
        values = np.frombuffer(blob, dtype="<f8", count=count, offset=start)
        if width == 2:
            values = values.reshape(npts, nvar, 2)
            data = values[..., 0] + 1j * values[..., 1]
        else:
            data = values.reshape(npts, nvar).copy()
        plots.append(Plot(name, names, data))
        pos = stop
    return plots
