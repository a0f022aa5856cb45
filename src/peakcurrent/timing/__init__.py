"""Timing proof: our Liberty as OpenSTA uses it, against transistor-level ngspice.

Two questions are answered here, each by measurement on this machine:

* **whole paths** (``paths``): a chain of 4-6 of our cells joined by a stated RC per
  wire (``rc``) is written as Verilog plus a SPEF (``spef``) for OpenSTA and as one
  ngspice transient built from the kit's transistor subcircuits with the same RC
  (``netlist``, ``deck``); OpenSTA's arrival and slew at every pin of the path
  (``sta``) are compared with ngspice's; the SDF OpenSTA writes for the path is read
  back by OpenSTA and must give the same arrivals;
* **off-grid interpolation** (``offgrid``): OpenSTA's delay and slew of single arcs
  at seeded random (slew, load) points that no Liberty grid sampled, against direct
  ngspice runs of the same arcs at the same points, for the kit's grid and for a
  refined one (``refine``), which is how the grid-refinement rule was chosen.

``report`` writes reports/timing.md; ``python -m peakcurrent.timing`` runs it all.
"""
