"""Planted faults: copies of a written Liberty with one thing wrong, under build/.

Timing (rise/fall swapped on an arc, a wrong sense, a unit off by 1000, a default arc
holding the minimum over its states), power (rise_power and fall_power exchanged in
every group or in every output group, one group scaled), an input pin's capacitance scaled,
and the CCS receiver capacitances (every table scaled, or receiver_capacitance1 and 2
exchanged).

Each must be caught by a value outside tolerance on the named arc (the playback
checks), never by a parse failure or a simulator error: the copies stay valid
Liberty that OpenSTA reads.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..characterize.results import atomic_write

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _cell_block(text: str, cell: str) -> tuple[int, int]:
    m = re.search(rf"^  /\* cell: {re.escape(cell)} begin \*/$.*?^  /\* cell: {re.escape(cell)} end \*/$", text,
                  re.MULTILINE | re.DOTALL)
    if not m:
        raise ValueError(f"no cell {cell} in the library")
    return m.start(), m.end()


def _timing_block(text: str, cell: str, related_pin: str, timing_type: str = "combinational",
                  when: str | None = None) -> tuple[int, int]:
    a, b = _cell_block(text, cell)
    for m in re.finditer(r"^      timing \(\) \{$.*?^      \}$", text[a:b], re.MULTILINE | re.DOTALL):
        blk = m.group(0)
        if f'related_pin : "{related_pin}";' in blk and f"timing_type : {timing_type};" in blk \
                and (("when :" not in blk) if when is None else f'when : "{when}";' in blk):
            return a + m.start(), a + m.end()
    raise ValueError(f"no {timing_type} arc {related_pin} of {cell}" + (f" when {when}" if when else ""))


def _exchange(blk: str, x: str, y: str) -> str:
    """The groups named ``x`` and ``y`` in a block exchanged (their names, so their tables swap places)."""
    return blk.replace(f"{x} (", "@@TMP (").replace(f"{y} (", f"{x} (").replace("@@TMP (", f"{y} (")


def swap_rise_fall(text: str, cell: str, related_pin: str, when: str | None = None) -> str:
    """cell_rise <-> cell_fall and rise_transition <-> fall_transition of one arc."""
    a, b = _timing_block(text, cell, related_pin, when=when)
    blk = text[a:b]
    for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        blk = _exchange(blk, x, y)
    return text[:a] + blk + text[b:]


def flip_sense(text: str, cell: str, related_pin: str, when: str | None = None) -> str:
    a, b = _timing_block(text, cell, related_pin, when=when)
    blk = text[a:b]
    new = blk.replace("timing_sense : negative_unate;", "timing_sense : @@;").replace(
        "timing_sense : positive_unate;", "timing_sense : negative_unate;").replace("timing_sense : @@;",
                                                                                    "timing_sense : positive_unate;")
    if new == blk:
        raise ValueError(f"arc {related_pin} of {cell} is not unate")
    return text[:a] + new + text[b:]


def unit_off_by_1000(text: str, which: str = "capacitive_load_unit") -> str:
    if which == "capacitive_load_unit":
        new = re.sub(r"capacitive_load_unit \(1,pf\);", "capacitive_load_unit (1,ff);", text)
    elif which == "time_unit":
        new = re.sub(r'time_unit : "1ns";', 'time_unit : "1ps";', text)
    else:
        raise ValueError(f"no unit fault for {which}")
    if new == text:
        raise ValueError(f"{which} not found in the expected form")
    return new


def _power_blocks(text: str, cell: str | None = None):
    """(start, end) of every internal_power group (of one cell, or of the library)."""
    a, b = _cell_block(text, cell) if cell else (0, len(text))
    return [(a + m.start(), a + m.end()) for m in
            re.finditer(r"^      internal_power \(\) \{$.*?^      \}$", text[a:b], re.MULTILINE | re.DOTALL)]


def _pin_block(text: str, cell: str, pin: str) -> tuple[int, int]:
    a, b = _cell_block(text, cell)
    m = re.search(rf"^    pin \({re.escape(pin)}\) \{{$.*?^    \}}$", text[a:b], re.MULTILINE | re.DOTALL)
    if not m:
        raise ValueError(f"no pin {pin} in {cell}")
    return a + m.start(), a + m.end()


def _replace_blocks(text: str, spans, change) -> str:
    for a, b in sorted(spans, reverse=True):
        text = text[:a] + change(text[a:b]) + text[b:]
    return text


def _table_values(blk: str, table: str) -> tuple[re.Match, np.ndarray]:
    """The ``values ( ... );`` of one table group in a block, and its numbers (rows)."""
    m = re.search(rf"^( *){table} \([^)]*\) \{{$.*?^ *values \((.*?)\);$", blk, re.MULTILINE | re.DOTALL)
    if not m:
        raise ValueError(f"no {table} table in the block")
    rows = re.findall(r'"([^"]*)"', m.group(2))
    return m, np.array([[float(x) for x in r.split(",")] for r in rows])


def _with_values(blk: str, table: str, values: np.ndarray) -> str:
    m, old = _table_values(blk, table)
    rows = iter(", ".join(f"{x:.6g}" for x in row) for row in np.asarray(values).reshape(old.shape))
    body = re.sub(r'"[^"]*"', lambda _: f'"{next(rows)}"', m.group(2))
    return blk[:m.start(2)] + body + blk[m.end(2):]


def exchange_power_edges(text: str, cell: str | None = None, outputs_only: bool = False) -> str:
    """rise_power <-> fall_power in every internal_power group of the library (of one
    ``cell``; ``outputs_only``: only the output pins' groups, those with a related_pin)."""
    spans = [(a, b) for a, b in _power_blocks(text, cell) if not outputs_only or "related_pin :" in text[a:b]]
    if not spans:
        raise ValueError("no internal_power group in the library" + (f" for {cell}" if cell else ""))
    return _replace_blocks(text, spans, lambda blk: _exchange(blk, "rise_power", "fall_power"))


def scale_internal_power(text: str, cell: str, pin: str, related_pin: str | None, when: str | None = None,
                         factor: float = 2.0) -> str:
    """Every table of one internal_power group (an output's by related_pin, an input's by
    when) multiplied by ``factor``."""
    a, b = _pin_block(text, cell, pin)
    for x, y in _power_blocks(text[a:b]):
        blk = text[a + x:a + y]
        if ((f'related_pin : "{related_pin}";' in blk) if related_pin else ("related_pin :" not in blk)) \
                and (("when :" not in blk) if when is None else f'when : "{when}";' in blk):
            for table in ("rise_power", "fall_power"):
                if f"{table} (" in blk:
                    blk = _with_values(blk, table, factor * _table_values(blk, table)[1])
            return text[:a + x] + blk + text[a + y:]
    raise ValueError(f"no internal_power group {related_pin} of {cell} pin {pin}" + (f" when {when}" if when else ""))


def _when_blocks(text: str, cell: str, related_pin: str) -> list[tuple[int, int]]:
    a, b = _cell_block(text, cell)
    return [(a + m.start(), a + m.end()) for m in re.finditer(r"^      timing \(\) \{$.*?^      \}$", text[a:b],
                                                              re.MULTILINE | re.DOTALL)
            if f'related_pin : "{related_pin}";' in m.group(0) and "timing_type : combinational;" in m.group(0)
            and "when :" in m.group(0)]


def default_arc_min(text: str, cell: str, related_pin: str) -> str:
    """A default (no when) timing arc holding the pointwise MIN over its when arcs'
    tables instead of the maximum."""
    a, b = _timing_block(text, cell, related_pin)
    whens = [text[x:y] for x, y in _when_blocks(text, cell, related_pin)]
    if not whens:
        raise ValueError(f"arc {related_pin} of {cell} has no when arcs")
    blk = text[a:b]
    for table in TIMING_TABLES:
        blk = _with_values(blk, table, np.min([_table_values(w, table)[1] for w in whens], axis=0))
    return text[:a] + blk + text[b:]


def scale_timing_tables(text: str, cell: str, related_pin: str, timing_type: str, tables: tuple[str, ...],
                        factor: float) -> str:
    """The named tables of one timing arc (no ``when``) multiplied by ``factor``."""
    a, b = _timing_block(text, cell, related_pin, timing_type)
    blk = text[a:b]
    for table in tables:
        blk = _with_values(blk, table, factor * _table_values(blk, table)[1])
    return text[:a] + blk + text[b:]


def scale_pin_capacitance(text: str, cell: str, pin: str, factor: float = 2.0) -> str:
    """An input pin's capacitance, rise/fall_capacitance and their ranges multiplied by ``factor``."""
    a, b = _pin_block(text, cell, pin)

    def scale(m):
        return m.group(1) + ", ".join(f"{factor * float(x):.6g}" for x in m.group(2).split(",")) + m.group(3)

    blk, n = re.subn(r"^(      (?:capacitance|rise_capacitance|fall_capacitance) : )([^;]+)(;)$", scale, text[a:b],
                     flags=re.MULTILINE)
    blk, m = re.subn(r"^(      (?:rise|fall)_capacitance_range \()([^)]+)(\);)$", scale, blk, flags=re.MULTILINE)
    if n != 3 or m != 2:
        raise ValueError(f"pin {pin} of {cell} has no capacitance in the expected form")
    return text[:a] + blk + text[b:]


def _receiver_blocks(text: str, cell: str | None = None) -> list[tuple[int, int]]:
    """(start, end) of every receiver_capacitance1/2_rise/fall group (of one cell, or of the library)."""
    a, b = _cell_block(text, cell) if cell else (0, len(text))
    spans = [(a + m.start(), a + m.end()) for m in re.finditer(
        r"^ *receiver_capacitance[12]_(?:rise|fall) \([^)]*\) \{$.*?^ *\}$", text[a:b], re.MULTILINE | re.DOTALL)]
    if not spans:
        raise ValueError("no receiver_capacitance group in the " + (f"cell {cell}" if cell else "library"))
    return spans


def scale_receiver_capacitance(text: str, factor: float = 2.0, cell: str | None = None) -> str:
    """Every receiver_capacitance1/2_rise/fall table (of one cell, or of the library) multiplied by ``factor``."""
    def scale(blk: str) -> str:
        table = blk.split()[0]
        return _with_values(blk, table, factor * _table_values(blk, table)[1])

    return _replace_blocks(text, _receiver_blocks(text, cell), scale)


def exchange_receiver_segments(text: str, cell: str | None = None) -> str:
    """receiver_capacitance1_<edge> <-> receiver_capacitance2_<edge> on every input pin (of one cell, or of the library)."""
    def swap(blk: str) -> str:
        for edge in ("rise", "fall"):
            blk = _exchange(blk, f"receiver_capacitance1_{edge}", f"receiver_capacitance2_{edge}")
        return blk

    return _replace_blocks(text, _receiver_blocks(text, cell), swap)


def plant(src: Path, dst: Path, fault, *args, **kw) -> Path:
    atomic_write(Path(dst), fault(Path(src).read_text(), *args, **kw))
    return Path(dst)
