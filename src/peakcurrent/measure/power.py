"""The reference paper's power method (Cui et al., section III.B), exactly.

* Leakage (eq. 3): P_leak = Vdd x average(I(Vdd)) with no input or output transition.
* Internal energy (eq. 4): E = Vdd x integral of I(Vdd) dt from t_in,start to
  t_out,end, minus C_load x Vdd^2 on an output *rise* only ("switching energy is
  only consumed when the capacitive load gets charged").

Window (the same everywhere, decks and solver):
  t_in,start = the 0 % point of the input ramp (where the input starts to move);
  t_out,end  = the first time after t_in,start that the output comes within
               ``settle_fraction`` x Vdd of its final rail (default 1e-4), or, if
               the output overshoots beyond the rail by more than that, the time it
               comes back inside the band (the later of the two).
A window ending at the 80 % slew threshold would leave 20 % of C_load x Vdd of
charge outside it and make E_rise meaningless after the C_load x Vdd^2
subtraction; ending within 1e-4 leaves at most 1e-4 x C_load x Vdd^2.

I(Vdd) is the current *delivered* by the supply (ngspice's i(VDD) with its sign
reversed).  ``cv2_edge`` exists so that a planted fault (subtracting on the fall)
can be produced and must be caught; the method itself is ``"rise"``.
"""
from __future__ import annotations

import numpy as np

CV2_EDGE = "rise"


def internal_energy(e_supply, c_load, vdd: float, output_edge: str, cv2_edge: str = CV2_EDGE):
    """E_internal (J) from E_supply = Vdd x supply charge (J) over the window."""
    e = np.asarray(e_supply, dtype=float)
    if output_edge == cv2_edge:
        e = e - np.asarray(c_load, dtype=float) * vdd * vdd
    return e


def leakage_power(i_supply_avg: float, vdd: float) -> float:
    """P_leak (W) = Vdd x average supply current (A, delivered)."""
    return vdd * i_supply_avg


def cycle_residual(e_rise, e_fall, c_load, vdd: float, e_cycle_supply):
    """E_rise + E_fall + C_load Vdd^2 - Vdd x (supply charge over a whole rise+fall cycle), J.

    ``e_rise``/``e_fall`` are internal energies; ``e_cycle_supply`` comes from one
    simulation of the full cycle, independent of the two edge windows.
    """
    return np.asarray(e_rise) + np.asarray(e_fall) + np.asarray(c_load) * vdd * vdd - np.asarray(e_cycle_supply)


def load_energy_share(e_internal, c_load, vdd: float):
    """Internal energy as a fraction of C_load Vdd^2.

    Physically the internal energy of either edge is a small, non-negative-ish part
    of the load's C Vdd^2 at large loads; a C Vdd^2 subtracted on the wrong edge
    puts about +1 on the rise and -1 on the fall.
    """
    return np.asarray(e_internal) / (np.asarray(c_load) * vdd * vdd)
