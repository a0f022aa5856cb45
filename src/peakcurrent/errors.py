"""Numbered, specific errors.

Every failure the bench can meet on bad input or a bad run has its own code and a
one-line message that names what to fix (the cell, arc, edge, slew, load and corner
for a simulation), in the style of OpenSTA's numbered warnings.  The command line
prints ``str(error)`` and exits non-zero; nothing half-written is left behind.
"""
from __future__ import annotations

import sys


class BenchError(Exception):
    """Base class: ``code`` is stable, the message says what to fix."""

    code = "PC-000"

    def __init__(self, message: str):
        super().__init__(message)
        self.message = message

    def __str__(self) -> str:
        return f"Error {self.code}: {self.message}"


class KitError(BenchError):
    """The process kit (PDK_ROOT / ihp-sg13g2) is missing or incomplete."""

    code = "PC-101"


class UnknownCellError(BenchError):
    """A cell name that the kit's netlist or Liberty does not have."""

    code = "PC-102"


class ConfigError(BenchError):
    """A configuration file or command-line value that cannot be used."""

    code = "PC-103"


class ArcError(BenchError):
    """Arc derivation found a pin, function or state that does not make sense."""

    code = "PC-201"


class SimulationError(BenchError):
    """ngspice failed, did not converge, or a .measure is missing for a point."""

    code = "PC-301"


class MeasureError(BenchError):
    """A measured waveform does not have the event a quantity needs."""

    code = "PC-302"


class SolverError(BenchError):
    """The NumPy solver cannot produce a point (no convergence, a node outside the tables, no settling)."""

    code = "PC-303"


class LibertyCheckError(BenchError):
    """A written Liberty file fails the structural re-read."""

    code = "PC-401"


class ToolError(BenchError):
    """OpenSTA or Yosys reported an error or warning on a file we wrote."""

    code = "PC-402"


def run_guarded(func, *args) -> int:
    """Run a command: a BenchError becomes its one line on stderr and exit status 2."""
    try:
        return func(*args)
    except BenchError as e:
        print(str(e), file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("Error PC-900: interrupted", file=sys.stderr)
        return 130
