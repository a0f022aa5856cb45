"""A written Liberty's receiver capacitances and input waveforms read back as plain data, in SI.

Why it exists: the playback of ``receiver_capacitance1/2_rise/fall`` (``receiver_playback``)
must judge the file, not the results it was written from.  So the tables, the edge
they were measured with and the thresholds that split it are all taken from the file:
the receiver tables of every input pin (index_1 in time_unit, values in
capacitive_load_unit), the ``normalized_driver_waveform`` each input names in
``driver_waveform_rise/fall`` (a library default one when it names none, Liberty's
linear ramp when there is none at all) and the library's slew and input thresholds.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..decks.shapes import Shape, ideal
from ..kit.header import Thresholds
from .liberty_power import _s, file_units, reader_weights

TABLES = ("receiver_capacitance1_rise", "receiver_capacitance2_rise", "receiver_capacitance1_fall",
          "receiver_capacitance2_fall")
# Thresholds field: (library attribute, Liberty's default when the file does not say)
THRESHOLDS = dict(input_rise=("input_threshold_pct_rise", 50.0), input_fall=("input_threshold_pct_fall", 50.0),
                  output_rise=("output_threshold_pct_rise", 50.0), output_fall=("output_threshold_pct_fall", 50.0),
                  slew_lower_rise=("slew_lower_threshold_pct_rise", 20.0),
                  slew_upper_rise=("slew_upper_threshold_pct_rise", 80.0),
                  slew_lower_fall=("slew_lower_threshold_pct_fall", 20.0),
                  slew_upper_fall=("slew_upper_threshold_pct_fall", 80.0),
                  slew_derate=("slew_derate_from_library", 1.0))




@dataclass
class ReceiverTable:
    index_1: np.ndarray  # input_net_transition, s
    values: np.ndarray  # F

    def at(self, slew_s: float) -> float:
        """The value at an input slew as a Liberty reader takes it: linear between the
        index points, the end interval's line beyond them."""
        if len(self.index_1) == 1:
            return float(self.values[0])
        k, u = reader_weights(slew_s, self.index_1)
        return float((1 - u) * self.values[k] + u * self.values[k + 1])


@dataclass
class DriverWaveform:
    index_1: np.ndarray  # input_net_transition, s
    voltages: np.ndarray  # normalized_voltage: 0 the rail the edge leaves, 1 the rail it reaches
    times: np.ndarray  # s, [slew][voltage]

    def shape(self, slew_s: float) -> Shape:
        """The edge at one slew: the row of that slew, or the rows either side blended
        linearly (the end ones beyond the index), as a reader takes the table."""
        if len(self.index_1) == 1:
            row = self.times[0]
        else:
            k, u = reader_weights(slew_s, self.index_1)
            row = (1 - u) * self.times[k] + u * self.times[k + 1]
        return Shape(tuple(float(v) for v in self.voltages), tuple(float(t - row[0]) for t in row))


@dataclass
class ReceiverPin:
    tables: dict[str, ReceiverTable] = field(default_factory=dict)
    waveform: dict[str, DriverWaveform | None] = field(default_factory=dict)  # edge -> the pin's input edge


@dataclass
class ReceiverModel:
    path: Path
    time_s: float
    cap_f: float
    thresholds: Thresholds
    cells: dict[str, dict[str, ReceiverPin]]  # cell -> input pin -> its receiver tables

    def edge(self, cell: str, pin: str, edge: str, slew_s: float) -> Shape:
        """The input edge the file says the pin is driven with at ``slew_s`` (Liberty's
        linear ramp without a driver waveform)."""
        w = self.cells[cell][pin].waveform.get(edge)
        return w.shape(slew_s) if w is not None else ideal(self.thresholds, edge, slew_s)


def read_liberty_receivers(path: Path, lib=None) -> ReceiverModel:
    """The file at ``path`` (``lib``: its liberty-parser tree, when the caller has read it already)."""
    from liberty.parser import parse_liberty

    lib = lib if lib is not None else parse_liberty(Path(path).read_text())
    time_s, cap_f = file_units(lib)
    th = Thresholds(**{k: float(lib[a]) if lib[a] is not None else d for k, (a, d) in THRESHOLDS.items()})
    waves: dict[str | None, DriverWaveform] = {}
    for g in lib.get_groups("normalized_driver_waveform"):
        name = _s(g["driver_waveform_name"]) if g["driver_waveform_name"] is not None else None
        waves[name] = DriverWaveform(g.get_array("index_1").ravel() * time_s, g.get_array("index_2").ravel(),
                                     np.atleast_2d(g.get_array("values")) * time_s)
    cells = {}
    for c in lib.get_groups("cell"):
        pins = {}
        for p in c.get_groups("pin"):
            if _s(p["direction"]) != "input":
                continue
            rp = ReceiverPin()
            for t in TABLES:
                for g in p.get_groups(t):
                    rp.tables[t] = ReceiverTable(g.get_array("index_1").ravel() * time_s,
                                                 np.asarray(g.get_array("values"), dtype=float).ravel() * cap_f)
            for edge in ("rise", "fall"):
                named = p[f"driver_waveform_{edge}"]
                rp.waveform[edge] = waves.get(_s(named) if named is not None else None)
            pins[_s(p.args[0])] = rp
        cells[_s(c.args[0])] = pins
    return ReceiverModel(Path(path), time_s, cap_f, th, cells)
