"""Planted faults: copies of a written Liberty with one thing wrong, under build/.

Each must be caught by a value outside tolerance on the named arc (the playback
checks), never by a parse failure or a simulator error: the copies stay valid
Liberty that OpenSTA reads.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..characterize.results import atomic_write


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


def swap_rise_fall(text: str, cell: str, related_pin: str, when: str | None = None) -> str:
    """cell_rise <-> cell_fall and rise_transition <-> fall_transition of one arc."""
    a, b = _timing_block(text, cell, related_pin, when=when)
    blk = text[a:b]
    for x, y in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        blk = blk.replace(f"{x} (", "@@TMP (").replace(f"{y} (", f"{x} (").replace("@@TMP (", f"{y} (")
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


def plant(src: Path, dst: Path, fault, *args, **kw) -> Path:
    atomic_write(Path(dst), fault(Path(src).read_text(), *args, **kw))
    return Path(dst)
