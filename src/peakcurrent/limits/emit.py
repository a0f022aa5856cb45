"""Limits into Liberty: max_capacitance on outputs, max_transition on inputs and the
library, em_max_toggle_rate tables in ``electromigration`` groups; and the planted
fault (every max_capacitance x1000 in a copy of a written library).

OpenSTA reads ``electromigration`` groups and ``em_lut_template`` without a warning
(and makes no use of them), so the tables go into the Liberty *and* into the
sidecar ``<cell>.em.json``, which is what the playback check reads.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..characterize.results import CellResult, atomic_write
from ..kit.header import Header
from ..liberty.merge import merge_files
from ..liberty.writer import DELAY_TEMPLATE, LibraryOptions, LibTable, cell_library_name, write_library
from .maxcap import PinLimits
from .toggle import TEMPLATE_VARIABLES, EmTable

EM_TEMPLATE = "EM_TOGGLE"
_MAXCAP = re.compile(r"^(\s+max_capacitance : )([^;]+);$", re.MULTILINE)


def em_template_name(n1: int, n2: int) -> str:
    return f"{EM_TEMPLATE}_{n1}x{n2}"


def em_templates(header: Header, tables: list[EmTable]) -> list[dict]:
    """One em_lut_template per table shape (the same list for every per-cell file, so
    their headers stay equal for the merge).  A 7x7 template carries the kit delay
    template's indices; other shapes log-spaced points between its ends (every
    table writes its own index_1/index_2)."""
    kt = header.templates[DELAY_TEMPLATE]
    out = []
    for n1, n2 in sorted({(len(t.index_1), len(t.index_2)) for t in tables}):
        if (n1, n2) == tuple(len(x) for x in kt.indices):
            indices = kt.indices
        else:
            indices = [[float(f"{v:.6g}") for v in np.geomspace(idx[0], idx[-1], n)] for idx, n in zip(kt.indices, (n1, n2))]
        out.append(dict(kind="em_lut_template", name=em_template_name(n1, n2), variables=list(TEMPLATE_VARIABLES),
                        indices=indices))
    return out


def library_options(header: Header, pins: list[PinLimits], tables: list[EmTable], comments: list[str],
                    max_transition: float | None = None) -> LibraryOptions:
    em: dict[tuple[str, str], list] = {}
    for t in tables:
        lt = LibTable(em_template_name(len(t.index_1), len(t.index_2)), list(t.index_1), list(t.index_2),
                      np.asarray(t.values, float))
        em.setdefault((t.cell, t.pin), []).append(dict(related_pin=t.related_pin, table=lt))
    return LibraryOptions(max_capacitance={(p.cell, p.pin): p.max_capacitance for p in pins},
                          max_transition=max_transition, comments=list(comments), em_tables=em,
                          em_templates=em_templates(header, tables))


def write_libraries(results: list[CellResult], header: Header, library: str, opts: LibraryOptions,
                    lib_dir: Path) -> tuple[list[Path], Path]:
    """Per-cell files under lib_dir/cells and their merge lib_dir/<library>.lib."""
    files = [write_library(Path(lib_dir) / "cells" / f"{cr.cell}.lib", [cr], header,
                           cell_library_name(library, cr.cell), opts, opcond=library) for cr in results]
    merged = merge_files(files, Path(lib_dir) / f"{library}.lib", library)
    return files, merged


def plant_maxcap_fault(src: Path, dst: Path, factor: float = 1000.0) -> dict[str, tuple[float, float]]:
    """Copy ``src`` to ``dst`` with every pin's max_capacitance multiplied by ``factor``;
    returns {line: (old, new)} of the changes."""
    text = Path(src).read_text()
    changes = {}

    def scale(m):
        old = float(m.group(2))
        new = old * factor
        changes[m.group(0).strip()] = (old, new)
        return f"{m.group(1)}{new:.6g};"

    out = _MAXCAP.sub(scale, text)
    if not changes:
        raise ValueError(f"{src} has no max_capacitance to plant a fault in")
    atomic_write(Path(dst), out)
    return changes
