# NumPy solver vs ngspice (tt, 25 C, 1.2 V)

The solver (`src/peakcurrent/solver/`) replays each timed transition of a cell with modified nodal analysis, trapezoidal integration and Newton iteration, its transistors being I-V and C-V tables of sg13_lv_nmos/pmos swept in one ngspice session per corner. It is checked at 272 seeded random (slew, load) points that no characterisation grid or table sampled (224 combinational, 24 three_state_enable, 24 three_state_disable; every timed transition of the nine cells), measured with the decks' own .measure rules. Reference: the characterisation deck itself, run once as characterisation runs it ("deck") and once with reltol 1e-05 and 400 steps per edge ("converged"). Error = (solver - reference) / |reference|. Bound (mission) 5 %, aim 2 %.

## Worst error per cell at unseen points, against converged ngspice

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS | speed ratio |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.16 % | 0.37 % | 0.47 % | 1.01 % | 0.09 % | 0.15 % | 19.2x |
| sg13g2_nand2_1 | 16 | 0.48 % | 0.41 % | 0.71 % | 0.77 % | 0.66 % | 0.32 % | 23.6x |
| sg13g2_nor3_1 | 24 | 0.56 % | 0.59 % | 3.45 % | 0.79 % | 2.09 % | 0.30 % | 35.3x |
| sg13g2_a21oi_1 | 40 | 0.42 % | 0.54 % | 3.78 % | 0.79 % | 1.52 % | 1.04 % | 40.3x |
| sg13g2_o21ai_1 | 40 | 0.34 % | 0.39 % | 3.25 % | 1.10 % | 1.96 % | 0.91 % | 40.1x |
| sg13g2_xor2_1 | 32 | 0.31 % | 0.65 % | 5.36 % | 0.84 % | 0.73 % | 1.02 % | 28.0x |
| sg13g2_mux2_1 | 48 | 0.20 % | 0.32 % | 0.48 % | 0.42 % | 0.26 % | 0.16 % | 17.9x |
| sg13g2_ebufn_2 | 56 | 0.57 % | 1.45 % | 0.36 % | 0.39 % | 0.19 % | 0.16 % | 34.1x |
| sg13g2_buf_8 | 8 | 0.10 % | 0.20 % | 0.90 % | 0.86 % | 0.27 % | 0.39 % | 15.2x |
| **all** | 272 | 0.57 % | 1.45 % | 5.36 % | 1.10 % | 2.09 % | 1.04 % | 27.5x |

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

`e_supply` (Vdd x the net supply charge over the paper's window) passes through zero on output-fall arcs: the crowbar charge against the charge the coupling capacitances return, so a relative error of the net means nothing there. Each point's absolute bound is 5 % of its gross supply energy `e_supply_gross` (Vdd x the integral of |I(VDD)| over the same window, measured by the same deck): the energy that flowed, of which the net is a difference. Where nothing cancels, gross and net are equal and the bound is the plain relative one.

Measured reason: |net| / gross over the 248 points: median 1.00, smallest 0.001; on output-fall arcs median 0.53, smallest 0.001. Solver: largest error 1.87 % of the gross (sg13g2_inv_1 A rise -> Y fall (combinational), slew 0.25114, load 0.02475: 2.64e-17 J of 1.41e-15 J); 27 of 248 energies are beyond 5 % of their net (largest absolute error among them 3.69e-17 J).

For scale, the characterisation decks' own energy resolution, the largest |E(deck) - E(converged)| over the 248 points of this run, i.e. the energy resolution of the characterisation decks, is 1.4e-17 J; 180 of the solver's 248 energy errors exceed it: the solver's drain and source charges cannot hold the non-gradient part of the measured capacitance matrix (Device tables, below), and on a cancelling edge that part is what remains.

## Outside the bound

1 of 1536 values:

- sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.15191 load 0.11248: idd_peak off by -5.36 %, outside +-5 %
  (solver 8.065e-06 A, deck 8.145e-06 A, converged 8.522e-06 A). Measured reason: the converged peak comes 0.19 ps after the start of the input ramp and stays above the solver's value for less than 0.38 ps: a sub-picosecond spike at the corner of the ideal PWL input, faster than anything quasi-static terminal charges can produce (the model's internal nodes); the deck at characterisation settings misses 4.4 % of it too, and the reference is not converged there: with reltol 1e-06, 2000 steps per edge and a 1 ps step cap it reads 8.857e-06 A (+3.9 % on the converged value): the peak of an ideal ramp corner grows as the step shrinks, so no finite-step value of it is a reference to within 5 %.

The bound is not widened for these points.

## Other corner: ss (125 C, 1.08 V), sg13g2_inv_1, sg13g2_xor2_1, sg13g2_ebufn_2

Same procedure, its own tables and references, 96 points, against converged ngspice; 1 value(s) outside 5 %:

- sg13g2_xor2_1 B rise -> X fall [A=1] (combinational) at slew 0.15191 load 0.11248: idd_peak off by -7.37 %, outside +-5 %
  (solver 7.098e-06 A, deck 7.241e-06 A, converged 7.662e-06 A). Measured reason: the converged peak comes 0.19 ps after the start of the input ramp and stays above the solver's value for less than 0.38 ps: a sub-picosecond spike at the corner of the ideal PWL input, faster than anything quasi-static terminal charges can produce (the model's internal nodes); the deck at characterisation settings misses 5.5 % of it too, and the reference is not converged there: with reltol 1e-06, 2000 steps per edge and a 1 ps step cap it reads 7.982e-06 A (+4.2 % on the converged value): the peak of an ideal ramp corner grows as the step shrinks, so no finite-step value of it is a reference to within 5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.17 % | 0.30 % | 0.41 % | 0.72 % | 0.20 % | 0.12 % |
| sg13g2_xor2_1 | 32 | 0.34 % | 0.37 % | 7.37 % | 0.98 % | 0.23 % | 0.29 % |
| sg13g2_ebufn_2 | 56 | 0.56 % | 0.72 % | 0.23 % | 0.29 % | 0.12 % | 0.10 % |

## Other corner: tt_reduced (25 C, 0.75 V), sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_xor2_1, sg13g2_ebufn_2, sg13g2_buf_8

Same procedure, its own tables and references, 144 points, against converged ngspice; 0 value(s) outside 5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.09 % | 0.32 % | 2.34 % | 0.46 % | 0.47 % | 0.07 % |
| sg13g2_nand2_1 | 16 | 0.09 % | 0.27 % | 0.65 % | 0.95 % | 0.85 % | 0.77 % |
| sg13g2_nor3_1 | 24 | 0.34 % | 0.61 % | 2.14 % | 1.33 % | 1.22 % | 0.68 % |
| sg13g2_xor2_1 | 32 | 0.24 % | 0.64 % | 2.26 % | 1.14 % | 0.63 % | 0.42 % |
| sg13g2_ebufn_2 | 56 | 0.29 % | 0.40 % | 0.46 % | 0.22 % | 0.14 % | 0.09 % |
| sg13g2_buf_8 | 8 | 0.13 % | 0.21 % | 0.68 % | 0.51 % | 0.14 % | 0.15 % |

## Planted fault: coarse time step

Every solver step limit x4 (local-error tolerance x64), same points and references: 20 more values outside 5 % than without the fault (12 switching energy, 4 I_DD peak, 2 I_DD RMS, 2 slew; worst delay 3.46 %, slew 9.92 %, I_DD peak 13.24 %, I_DD RMS 9.91 %, I_out peak 2.20 %, I_out RMS 1.24 %), e.g.:

- sg13g2_nor3_1 C rise -> Y fall [A=0 B=0] (combinational) at slew 2.2575 load 0.25273: idd_peak off by +13.24 %, outside +-5 %
- sg13g2_nor3_1 C rise -> Y fall [A=0 B=0] (combinational) at slew 0.96339 load 0.15755: idd_peak off by -12.18 %, outside +-5 %
- sg13g2_a21oi_1 B1 rise -> Y fall [A1=1 A2=0] (combinational) at slew 0.93302 load 0.077557: idd_peak off by +10.78 %, outside +-5 %

## Speed

Each cell's first combinational arc, rise and fall, on the kit's 7 x 7 grid (98 points) in one run (`python3 benchmarks/solver_speed.py`): the two ngspice decks one after the other, one process at a time, vs one solver batch of the same points (tables loaded, NumPy single-threaded), both including measurement. Wall clock, and CPU time (ngspice's as a child process, the solver's as its own process), which is what each way costs whatever else runs on a shared machine.

| cell | ngspice | solver | ratio | ngspice CPU | solver CPU | CPU ratio | steps/point | Newton/point |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 11.1 s | 0.58 s | 19.2x | 10.3 s | 0.55 s | 18.8x | 106 | 116 |
| sg13g2_nand2_1 | 23.3 s | 0.99 s | 23.6x | 21.8 s | 0.88 s | 24.7x | 114 | 139 |
| sg13g2_nor3_1 | 58.2 s | 1.65 s | 35.3x | 49.8 s | 1.25 s | 39.9x | 158 | 167 |
| sg13g2_a21oi_1 | 56.9 s | 1.41 s | 40.3x | 45.8 s | 1.13 s | 40.5x | 144 | 166 |
| sg13g2_o21ai_1 | 63.8 s | 1.59 s | 40.1x | 52.9 s | 1.29 s | 41.0x | 171 | 189 |
| sg13g2_xor2_1 | 71.7 s | 2.57 s | 28.0x | 58.7 s | 2.14 s | 27.4x | 190 | 226 |
| sg13g2_mux2_1 | 71.4 s | 3.98 s | 17.9x | 51.0 s | 2.46 s | 20.7x | 173 | 207 |
| sg13g2_ebufn_2 | 78.5 s | 2.30 s | 34.1x | 54.6 s | 1.59 s | 34.3x | 161 | 193 |
| sg13g2_buf_8 | 24.7 s | 1.62 s | 15.2x | 17.9 s | 1.17 s | 15.3x | 153 | 178 |
| **all** | 459.6 s | 16.69 s | 27.5x | 362.6 s | 12.46 s | 29.1x | | |

Over all nine grids (882 points): 27.5x by the wall clock, 29.1x in CPU time, tables not counted; the aim of 50x is not reached.

The device tables cost 640 s of one ngspice process once per corner (17 geometries, every cell of the library) and 17.3 s to load for the nine cells; they are paid back after 1274 points (sweep time / (ngspice - solver) per point, wall clock), i.e. after 1.4 runs of these nine grids. Peak resident memory of the solver process (one cell's tables at a time, the batch of 98 points): 760 MiB.

Where the time goes: per Newton iteration every transistor of every point is read from its tables (a per-cell power-form tricubic read by direct indexing: one contiguous row per point, Horner's rule along the three voltages, derivatives only for terminals on unknown nodes); a step takes about one such evaluation (Newton stops when the update that quadratic convergence predicts next is within the tolerance), and the rest is the step control and the bookkeeping of the batch, a few hundred NumPy operations per step whatever the number of points.

## Device tables

17 transistor geometries (the nine cells and the buf_8 fault variant) swept in 640 s, one ngspice process, once per corner; cached under build/solver/tables/ by corner, model-file hash and sweep settings. Drain current on a 50 mV grid from DC sweeps; the 3x3 capacitance matrix from AC analysis on a 100 mV grid, integrated to terminal charges (see `solver/tables.py` for why this is the quantity the transient uses).

At 40 random off-grid bias points per geometry the interpolated drain current is within 0.0004 % of the device's largest current and the capacitances within 1.85 % of its largest capacitance. The gate charge reproduces its measured capacitances to 1.84 %; drain and source charges to 3.29 %: that part of the measured matrix is no gradient (it looks like the phase lag of the model's internal series resistances), and no charge can represent it.

Fewer geometries by width scaling would not be exact: of the 5 geometries that share model, length and finger count with a wider one, the drain current scaled by the width ratio misses the swept one by up to 1.68 % of its largest current (sg13_lv_nmos, W 550 nm from 770 nm), the charges by up to 0.64 % (narrow-width effects and the junction perimeters do not scale with W), against the tables' own 0.0004 % interpolation error of the current; every geometry is swept.

## Regenerate

```
python -m peakcurrent.solver tables --corner tt
python -m peakcurrent.solver accuracy --corner tt   # exits 1 while a value is outside
python -m peakcurrent.solver accuracy --corner tt --reuse --coarsen 4   # planted fault, exits 1
python3 benchmarks/solver_speed.py --corner tt   # ngspice and the solver side by side
python -m peakcurrent.solver accuracy --corner ss --cells sg13g2_inv_1 sg13g2_xor2_1 sg13g2_ebufn_2 --out build/solver/accuracy_ss_sample.json
python -m peakcurrent.solver --config src/peakcurrent/config_files/dvfs_reduced.toml accuracy --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_xor2_1 sg13g2_ebufn_2 sg13g2_buf_8 --out build/solver/accuracy_tt_reduced_sample.json   # the reduced-supply (DVFS) corner
python -m peakcurrent.solver report --corner tt
```
