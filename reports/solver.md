# NumPy solver vs ngspice (tt, 25 C, 1.2 V)

The solver (`src/peakcurrent/solver/`) replays each timed transition of a cell with modified nodal analysis, trapezoidal integration and Newton iteration, its transistors being I-V and C-V tables of sg13_lv_nmos/pmos swept in one ngspice session per corner. It is checked at 272 seeded random (slew, load) points that no characterisation grid or table sampled (224 combinational, 24 three_state_enable, 24 three_state_disable; every timed transition of the nine cells), measured with the decks' own .measure rules. Reference: the characterisation deck itself, run once as characterisation runs it ("deck") and once with reltol 1e-05 and 400 steps per edge ("converged"). Error = (solver - reference) / |reference|. Bound (mission) 5 %, aim 2 %.

## Worst error per cell at unseen points, against converged ngspice

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS | speed ratio |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.16 % | 0.37 % | 0.47 % | 1.01 % | 0.09 % | 0.15 % | 12.3x |
| sg13g2_nand2_1 | 16 | 0.48 % | 0.41 % | 0.71 % | 0.77 % | 0.66 % | 0.32 % | 22.1x |
| sg13g2_nor3_1 | 24 | 0.56 % | 0.59 % | 3.45 % | 0.79 % | 2.09 % | 0.30 % | 28.2x |
| sg13g2_a21oi_1 | 40 | 0.42 % | 0.54 % | 3.78 % | 0.79 % | 1.52 % | 1.04 % | 31.9x |
| sg13g2_o21ai_1 | 40 | 0.34 % | 0.39 % | 3.25 % | 1.10 % | 1.96 % | 0.91 % | 24.5x |
| sg13g2_xor2_1 | 32 | 0.31 % | 0.65 % | 5.36 % | 0.84 % | 0.73 % | 1.02 % | 18.2x |
| sg13g2_mux2_1 | 48 | 0.20 % | 0.32 % | 0.48 % | 0.42 % | 0.26 % | 0.16 % | 15.1x |
| sg13g2_ebufn_2 | 56 | 0.57 % | 1.45 % | 0.36 % | 0.39 % | 0.19 % | 0.16 % | 25.9x |
| sg13g2_buf_8 | 8 | 0.10 % | 0.20 % | 0.90 % | 0.86 % | 0.27 % | 0.39 % | 13.1x |
| **all** | 272 | 0.57 % | 1.45 % | 5.36 % | 1.10 % | 2.09 % | 1.04 % | 21.0x |

By arc type (three-state disable arcs have delay and slew only: the deck measures the probe current):

| arc type | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| combinational | 224 | 0.56 % | 0.65 % | 5.36 % | 1.10 % | 2.09 % | 1.04 % |
| three_state_enable | 24 | 0.14 % | 0.22 % | 0.36 % | 0.32 % | 0.17 % | 0.12 % |
| three_state_disable | 24 | 0.57 % | 1.45 % | - | - | - | - |

## Against the characterisation decks

The same points; the last row is the deck's own error (deck vs converged).

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.17 % | 0.29 % | 1.13 % | 1.01 % | 0.40 % | 0.12 % |
| sg13g2_nand2_1 | 16 | 0.49 % | 0.32 % | 3.00 % | 0.77 % | 0.36 % | 0.31 % |
| sg13g2_nor3_1 | 24 | 0.56 % | 0.48 % | 3.34 % | 0.77 % | 1.75 % | 0.32 % |
| sg13g2_a21oi_1 | 40 | 0.43 % | 0.51 % | 3.17 % | 0.80 % | 1.16 % | 1.06 % |
| sg13g2_o21ai_1 | 40 | 0.33 % | 0.26 % | 6.00 % | 1.10 % | 1.83 % | 0.93 % |
| sg13g2_xor2_1 | 32 | 0.30 % | 0.61 % | 2.11 % | 0.82 % | 0.92 % | 1.03 % |
| sg13g2_mux2_1 | 48 | 0.20 % | 0.88 % | 2.17 % | 0.41 % | 0.37 % | 0.28 % |
| sg13g2_ebufn_2 | 56 | 0.54 % | 1.63 % | 1.05 % | 0.36 % | 0.23 % | 0.16 % |
| sg13g2_buf_8 | 8 | 0.10 % | 0.76 % | 0.78 % | 0.85 % | 0.54 % | 0.36 % |
| **all** | 272 | 0.56 % | 1.63 % | 6.00 % | 1.10 % | 1.83 % | 1.06 % |
| *deck vs converged* | 272 | 0.41 % | 0.84 % | 6.43 % | 0.18 % | 1.75 % | 0.33 % |

## Energy

`e_supply` (Vdd x supply charge over the paper's window) passes through zero on output-fall arcs (crowbar charge against the charge the coupling capacitances return), where a relative error means nothing. Absolute bound: **1.4e-17 J**, the largest |E(deck) - E(converged)| over the 248 points of this run, i.e. the energy resolution of the characterisation decks: a finer bound could not be verified against the decks the solver stands in for. A value passes within 5 % or within this bound. Solver: 27 of 248 energies are beyond 5 % (the largest absolute error among them 3.69e-17 J); the largest absolute error overall is 2.1e-16 J, on an energy large enough to be within 5 %.

## Outside the bound

25 of 1536 values:

- sg13g2_inv_1 A rise -> Y fall (combinational) at slew 0.39683 load 0.0022607: e_supply off by 2.95e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nand2_1 A rise -> Y fall [B=1] (combinational) at slew 0.62796 load 0.055949: e_supply off by 1.74e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nand2_1 B rise -> Y fall [A=1] (combinational) at slew 0.033231 load 0.034222: e_supply off by 1.94e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nand2_1 B rise -> Y fall [A=1] (combinational) at slew 0.041012 load 0.027923: e_supply off by 1.95e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nor3_1 A rise -> Y fall [B=0 C=0] (combinational) at slew 0.052522 load 0.040052: e_supply off by 2.31e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nor3_1 A rise -> Y fall [B=0 C=0] (combinational) at slew 0.046986 load 0.0053114: e_supply off by 2.8e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nor3_1 B rise -> Y fall [A=0 C=0] (combinational) at slew 0.07037 load 0.057778: e_supply off by 1.48e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nor3_1 B rise -> Y fall [A=0 C=0] (combinational) at slew 0.030789 load 0.0069329: e_supply off by 1.45e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_nor3_1 B rise -> Y fall [A=0 C=0] (combinational) at slew 0.031432 load 0.0014272: e_supply off by 1.75e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_a21oi_1 A1 rise -> Y fall [A2=1 B1=0] (combinational) at slew 0.13256 load 0.0093197: e_supply off by 3.12e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_a21oi_1 A1 rise -> Y fall [A2=1 B1=0] (combinational) at slew 0.029208 load 0.016896: e_supply off by 2.14e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_a21oi_1 A2 rise -> Y fall [A1=1 B1=0] (combinational) at slew 0.037593 load 0.03717: e_supply off by 2.26e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 A1 rise -> Y fall [A2=0 B1=1] (combinational) at slew 0.039041 load 0.19886: e_supply off by 2.66e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 A1 rise -> Y fall [A2=0 B1=1] (combinational) at slew 0.40796 load 0.0058814: e_supply off by 1.9e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 A1 rise -> Y fall [A2=0 B1=1] (combinational) at slew 0.21222 load 0.026914: e_supply off by 3.23e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 A1 rise -> Y fall [A2=0 B1=1] (combinational) at slew 0.12061 load 0.006364: e_supply off by 3.17e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 B1 rise -> Y fall [A1=0 A2=1] (combinational) at slew 0.019235 load 0.23759: e_supply off by 1.8e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 B1 rise -> Y fall [A1=0 A2=1] (combinational) at slew 0.55308 load 0.017563: e_supply off by 2.35e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 B1 rise -> Y fall [A1=1 A2=0] (combinational) at slew 0.081162 load 0.13441: e_supply off by 2.22e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 B1 rise -> Y fall [A1=1 A2=0] (combinational) at slew 0.029817 load 0.0033071: e_supply off by 2.6e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_o21ai_1 B1 rise -> Y fall [A1=1 A2=1] (combinational) at slew 0.74518 load 0.079113: e_supply off by 1.64e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.51094 load 0.0034197: e_supply off by 2.51e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.15191 load 0.11248: idd_peak off by -5.36 %, outside +-5 %
  (solver 8.065e-06 A, deck 8.145e-06 A, converged 8.522e-06 A). Measured reason: the converged peak comes 0.19 ps after the start of the input ramp and stays above the solver's value for less than 0.38 ps: a sub-picosecond spike at the corner of the ideal PWL input, faster than anything quasi-static terminal charges can produce (the model's internal nodes); the deck at characterisation settings misses 4.4 % of it too.
- sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.15191 load 0.11248: e_supply off by 2.79e-17 J, outside the absolute bound 1.4e-17 J
- sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.092944 load 0.0090104: e_supply off by 3.69e-17 J, outside the absolute bound 1.4e-17 J

The bound is not widened for these points.

## Other corner: ss (125 C, 1.08 V), sg13g2_inv_1, sg13g2_xor2_1, sg13g2_ebufn_2

Same procedure, its own tables and references, 96 points, against converged ngspice; 1 value(s) outside 5 %: sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.15191 load 0.11248: idd_peak off by -7.37 %, outside +-5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.17 % | 0.30 % | 0.41 % | 0.72 % | 0.20 % | 0.12 % |
| sg13g2_xor2_1 | 32 | 0.34 % | 0.37 % | 7.37 % | 0.98 % | 0.23 % | 0.29 % |
| sg13g2_ebufn_2 | 56 | 0.56 % | 0.72 % | 0.23 % | 0.29 % | 0.12 % | 0.10 % |

## Planted fault: coarse time step

Every solver step limit x4 (local-error tolerance x64), same points and references: 8 more values outside 5 % than without the fault (4 I_DD peak, 2 I_DD RMS, 2 slew; worst delay 3.46 %, slew 9.92 %, I_DD peak 13.27 %, I_DD RMS 9.92 %, I_out peak 2.20 %, I_out RMS 1.24 %), e.g.:

- sg13g2_nor3_1 C rise -> Y fall [A=0 B=0] (combinational) at slew 2.2575 load 0.25273: idd_peak off by +13.27 %, outside +-5 %
- sg13g2_nor3_1 C rise -> Y fall [A=0 B=0] (combinational) at slew 0.96339 load 0.15755: idd_peak off by -12.18 %, outside +-5 %
- sg13g2_a21oi_1 B1 rise -> Y fall [A1=1 A2=0] (combinational) at slew 0.93302 load 0.077557: idd_peak off by +10.80 %, outside +-5 %

## Speed

Each cell's first combinational arc, rise and fall, on the kit's 7 x 7 grid (98 points) in one run: the two ngspice decks one after the other in one process vs one solver batch (tables loaded, NumPy single-threaded).

| cell | ngspice | solver | ratio | solver steps/point |
|---|---|---|---|---|
| sg13g2_inv_1 | 4.9 s | 0.40 s | 12.3x | 106 |
| sg13g2_nand2_1 | 11.1 s | 0.50 s | 22.1x | 114 |
| sg13g2_nor3_1 | 24.8 s | 0.88 s | 28.2x | 158 |
| sg13g2_a21oi_1 | 23.0 s | 0.72 s | 31.9x | 144 |
| sg13g2_o21ai_1 | 24.3 s | 0.99 s | 24.5x | 171 |
| sg13g2_xor2_1 | 29.8 s | 1.64 s | 18.2x | 190 |
| sg13g2_mux2_1 | 26.2 s | 1.73 s | 15.1x | 173 |
| sg13g2_ebufn_2 | 27.2 s | 1.05 s | 25.9x | 161 |
| sg13g2_buf_8 | 9.0 s | 0.69 s | 13.1x | 153 |

Over all nine grids: 21.0x. The aim of 50x is not reached: evaluating the 3-D spline of each transistor costs NumPy about what ngspice's compiled PSP evaluation costs per point, so the gain comes from fewer time steps (local-error control, where a deck runs a coarse pass and then a fine one with its largest step at 1/40 of the fastest edge over three times the transition) and from batching, not from cheaper devices.

## Device tables

17 transistor geometries (the nine cells and the buf_8 fault variant) swept in 222 s, one ngspice process, once per corner; cached under build/solver/tables/ by corner, model-file hash and sweep settings. Drain current on a 50 mV grid from DC sweeps; the 3x3 capacitance matrix from AC analysis on a 100 mV grid, integrated to terminal charges (see `solver/tables.py` for why this is the quantity the transient uses).

At 40 random off-grid bias points per geometry the interpolated drain current is within 0.0004 % of the device's largest current and the capacitances within 1.85 % of its largest capacitance. The gate charge reproduces its measured capacitances to 1.84 %; drain and source charges to 3.29 %: that part of the measured matrix is no gradient (it looks like the phase lag of the model's internal series resistances), and no charge can represent it.

## Regenerate

```
python -m peakcurrent.solver tables --corner tt
python -m peakcurrent.solver accuracy --corner tt   # exits 1 while a value is outside
python -m peakcurrent.solver accuracy --corner tt --reuse --coarsen 4   # planted fault, exits 1
python -m peakcurrent.solver speed --corner tt
python -m peakcurrent.solver accuracy --corner ss --cells sg13g2_inv_1 sg13g2_xor2_1 sg13g2_ebufn_2 --out build/solver/accuracy_ss_sample.json
python -m peakcurrent.solver report --corner tt
```
