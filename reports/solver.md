# NumPy solver vs ngspice (tt, 25 C, 1.2 V)

The solver (`src/peakcurrent/solver/`) replays each timed transition of a cell with modified nodal analysis, trapezoidal integration and Newton iteration, its transistors being I-V and C-V tables of sg13_lv_nmos/pmos swept in one ngspice session per corner. It is checked at 272 seeded random (slew, load) points that no characterisation grid or table sampled (224 combinational, 24 three_state_enable, 24 three_state_disable; every timed transition of the nine cells), measured with the decks' own .measure rules. Reference: the characterisation deck itself, run once as characterisation runs it ("deck") and once with reltol 1e-05 and 400 steps per edge ("converged"). Error = (solver - reference) / |reference|. Bound (mission) 5 %, aim 2 %.

Input edge: the run's `input_waveform = "driver"` (the captured kit-driver edge, a 23-point PWL, replayed by ngspice and the solver alike; the solver lands on every point, the inner ones being soft corners: see `solver/transient.py`).

## Worst error per cell at unseen points, against converged ngspice

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS | speed ratio |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.16 % | 0.26 % | 0.68 % | 0.55 % | 0.09 % | 0.08 % | 12.8x |
| sg13g2_nand2_1 | 16 | 0.45 % | 0.30 % | 0.62 % | 0.32 % | 0.21 % | 0.28 % | 17.5x |
| sg13g2_nor3_1 | 24 | 0.59 % | 0.57 % | 0.84 % | 0.59 % | 0.50 % | 0.35 % | 39.5x |
| sg13g2_a21oi_1 | 40 | 0.41 % | 0.49 % | 0.69 % | 0.74 % | 0.48 % | 1.01 % | 28.4x |
| sg13g2_o21ai_1 | 40 | 0.31 % | 0.25 % | 0.66 % | 1.83 % | 0.36 % | 1.69 % | 28.9x |
| sg13g2_xor2_1 | 32 | 0.32 % | 0.63 % | 0.50 % | 0.76 % | 0.67 % | 1.02 % | 23.6x |
| sg13g2_mux2_1 | 48 | 0.19 % | 0.36 % | 0.45 % | 0.45 % | 0.26 % | 0.16 % | 19.1x |
| sg13g2_ebufn_2 | 56 | 0.58 % | 1.06 % | 0.40 % | 0.37 % | 0.19 % | 0.13 % | 19.1x |
| sg13g2_buf_8 | 8 | 0.08 % | 0.20 % | 0.87 % | 0.80 % | 0.29 % | 0.32 % | 15.1x |
| **all** | 272 | 0.59 % | 1.06 % | 0.87 % | 1.83 % | 0.67 % | 1.69 % | 22.5x |

By arc type (three-state disable arcs have delay and slew only: the deck measures the probe current):

| arc type | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| combinational | 224 | 0.59 % | 0.63 % | 0.87 % | 1.83 % | 0.67 % | 1.69 % |
| three_state_enable | 24 | 0.14 % | 0.21 % | 0.40 % | 0.31 % | 0.19 % | 0.12 % |
| three_state_disable | 24 | 0.58 % | 1.06 % | - | - | - | - |

## Against the characterisation decks

The same points; the last row is the deck's own error (deck vs converged).

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.16 % | 0.19 % | 0.48 % | 0.49 % | 0.09 % | 0.08 % |
| sg13g2_nand2_1 | 16 | 0.45 % | 0.27 % | 0.54 % | 0.32 % | 0.22 % | 0.26 % |
| sg13g2_nor3_1 | 24 | 0.59 % | 0.51 % | 0.84 % | 0.57 % | 0.45 % | 0.35 % |
| sg13g2_a21oi_1 | 40 | 0.42 % | 0.47 % | 0.51 % | 0.74 % | 0.51 % | 1.02 % |
| sg13g2_o21ai_1 | 40 | 0.31 % | 0.23 % | 0.40 % | 1.83 % | 0.43 % | 1.65 % |
| sg13g2_xor2_1 | 32 | 0.31 % | 0.61 % | 0.27 % | 0.79 % | 0.79 % | 1.03 % |
| sg13g2_mux2_1 | 48 | 0.19 % | 0.22 % | 1.34 % | 0.44 % | 0.26 % | 0.14 % |
| sg13g2_ebufn_2 | 56 | 0.53 % | 1.19 % | 0.70 % | 0.35 % | 0.20 % | 0.12 % |
| sg13g2_buf_8 | 8 | 0.08 % | 0.25 % | 0.85 % | 0.80 % | 0.27 % | 0.30 % |
| **all** | 272 | 0.59 % | 1.19 % | 1.34 % | 1.83 % | 0.79 % | 1.65 % |
| *deck vs converged* | 272 | 0.33 % | 0.33 % | 1.11 % | 0.11 % | 0.24 % | 0.05 % |

## Energy

`e_supply` (Vdd x the net supply charge over the paper's window) passes through zero on output-fall arcs: the crowbar charge against the charge the coupling capacitances return, so a relative error of the net means nothing there. Each point's absolute bound is 5 % of its gross supply energy `e_supply_gross` (Vdd x the integral of |I(VDD)| over the same window, measured by the same deck): the energy that flowed, of which the net is a difference. Where nothing cancels, gross and net are equal and the bound is the plain relative one.

Measured reason: |net| / gross over the 248 points: median 1.00, smallest 0.000; on output-fall arcs median 0.55, smallest 0.000. Solver: largest error 0.76 % of the gross (sg13g2_inv_1 A rise -> Y fall (combinational), slew 0.25114, load 0.02475: 1.11e-17 J of 1.46e-15 J); 9 of 248 energies are beyond 5 % of their net (largest absolute error among them 1.1e-17 J).

For scale, the characterisation decks' own energy resolution, the largest |E(deck) - E(converged)| over the 248 points of this run, i.e. the energy resolution of the characterisation decks, is 1.56e-17 J; 146 of the solver's 248 energy errors exceed it: the solver's drain and source charges cannot hold the non-gradient part of the measured capacitance matrix (Device tables, below), and on a cancelling edge that part is what remains.

## Outside the bound

None: every value is within 5 % (energies: of their gross supply energy).

## Other corner: ss (125 C, 1.08 V), sg13g2_inv_1, sg13g2_xor2_1, sg13g2_ebufn_2

Same procedure, its own tables and references, 96 points, against converged ngspice; 0 value(s) outside 5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.14 % | 0.28 % | 0.50 % | 0.36 % | 0.12 % | 0.09 % |
| sg13g2_xor2_1 | 32 | 0.35 % | 0.30 % | 2.42 % | 0.59 % | 0.22 % | 0.27 % |
| sg13g2_ebufn_2 | 56 | 0.38 % | 0.55 % | 0.23 % | 0.27 % | 0.14 % | 0.09 % |

## Other corner: tt_reduced (25 C, 0.75 V), sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_xor2_1, sg13g2_ebufn_2, sg13g2_buf_8

Same procedure, its own tables and references, 144 points, against converged ngspice; 0 value(s) outside 5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.11 % | 0.29 % | 0.69 % | 0.77 % | 0.09 % | 0.40 % |
| sg13g2_nand2_1 | 16 | 0.10 % | 0.24 % | 0.64 % | 0.63 % | 0.20 % | 0.75 % |
| sg13g2_nor3_1 | 24 | 0.39 % | 0.60 % | 0.59 % | 0.91 % | 0.50 % | 0.72 % |
| sg13g2_xor2_1 | 32 | 0.23 % | 0.61 % | 0.61 % | 0.27 % | 0.60 % | 0.36 % |
| sg13g2_ebufn_2 | 56 | 0.37 % | 0.91 % | 0.33 % | 0.23 % | 0.11 % | 0.07 % |
| sg13g2_buf_8 | 8 | 0.07 % | 0.36 % | 0.65 % | 0.52 % | 0.15 % | 0.14 % |

## Planted fault: coarse time step

Every solver step limit x8 (local-error tolerance x512), same points and references: 80 more values outside 5 % than without the fault (65 slew, 4 I_DD peak, 6 I_out peak, 2 I_DD RMS, 2 I_out RMS, 1 delay; worst delay 6.44 %, slew 13.54 %, I_DD peak 9.94 %, I_DD RMS 13.35 %, I_out peak 13.52 %, I_out RMS 14.14 %), e.g.:

- sg13g2_o21ai_1 B1 rise -> Y fall [A1=1 A2=0] (combinational) at slew 0.029817 load 0.0033071: iout_rms off by +14.14 %, outside +-5 %
- sg13g2_mux2_1 A1 rise -> X rise [A0=0 S=1] (combinational) at slew 1.8275 load 0.0027448: slew off by +13.54 %, outside +-5 %
- sg13g2_mux2_1 A1 rise -> X rise [A0=0 S=1] (combinational) at slew 1.8275 load 0.0027448: iout_peak off by -13.52 %, outside +-5 %

## Speed

Each cell's first combinational arc, rise and fall, on the kit's 7 x 7 grid (98 points) in one run (`python3 benchmarks/solver_speed.py`): the two ngspice decks one after the other, one process at a time, vs one solver batch of the same points (tables loaded, NumPy single-threaded), both including measurement. Wall clock, and CPU time (ngspice's as a child process, the solver's as its own process), which is what each way costs whatever else runs on a shared machine.

| cell | ngspice | solver | ratio | ngspice CPU | solver CPU | CPU ratio | steps/point | Newton/point |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 10.2 s | 0.80 s | 12.8x | 9.9 s | 0.78 s | 12.7x | 172 | 197 |
| sg13g2_nand2_1 | 22.4 s | 1.28 s | 17.5x | 20.9 s | 1.22 s | 17.2x | 211 | 300 |
| sg13g2_nor3_1 | 53.7 s | 1.36 s | 39.5x | 43.0 s | 1.33 s | 32.3x | 249 | 284 |
| sg13g2_a21oi_1 | 41.0 s | 1.44 s | 28.4x | 39.8 s | 1.41 s | 28.2x | 240 | 323 |
| sg13g2_o21ai_1 | 47.6 s | 1.64 s | 28.9x | 46.3 s | 1.56 s | 29.7x | 269 | 323 |
| sg13g2_xor2_1 | 56.0 s | 2.38 s | 23.6x | 55.1 s | 2.35 s | 23.4x | 284 | 369 |
| sg13g2_mux2_1 | 54.3 s | 2.83 s | 19.1x | 53.9 s | 2.83 s | 19.1x | 269 | 364 |
| sg13g2_ebufn_2 | 59.9 s | 3.13 s | 19.1x | 53.7 s | 2.13 s | 25.2x | 245 | 320 |
| sg13g2_buf_8 | 22.2 s | 1.47 s | 15.1x | 19.7 s | 1.45 s | 13.6x | 233 | 291 |
| **all** | 367.2 s | 16.34 s | 22.5x | 342.2 s | 15.06 s | 22.7x | | |

Over all nine grids (882 points): 22.5x by the wall clock, 22.7x in CPU time, tables not counted; the aim of 50x is not reached.

The device tables cost 640 s of one ngspice process once per corner (17 geometries, every cell of the library) and 12.3 s to load for the nine cells; they are paid back after 1608 points (sweep time / (ngspice - solver) per point, wall clock), i.e. after 1.8 runs of these nine grids. Peak resident memory of the solver process (one cell's tables at a time, the batch of 98 points): 821 MiB.

Where the time goes: per Newton iteration every transistor of every point is read from its tables (a per-cell power-form tricubic read by direct indexing: one contiguous row per point, Horner's rule along the three voltages, derivatives only for terminals on unknown nodes); a step takes about one such evaluation (Newton stops when the update that quadratic convergence predicts next is within the tolerance), and the rest is the step control and the bookkeeping of the batch, a few hundred NumPy operations per step whatever the number of points.

## Device tables

17 transistor geometries (the nine cells and the buf_8 fault variant) swept in 640 s, one ngspice process, once per corner; cached under build/solver/tables/ by corner, model-file hash and sweep settings. Drain current on a 50 mV grid from DC sweeps; the 3x3 capacitance matrix from AC analysis on a 100 mV grid, integrated to terminal charges (see `solver/tables.py` for why this is the quantity the transient uses).

At 40 random off-grid bias points per geometry the interpolated drain current is within 0.0004 % of the device's largest current and the capacitances within 1.85 % of its largest capacitance. The gate charge reproduces its measured capacitances to 1.84 %; drain and source charges to 3.29 %: that part of the measured matrix is no gradient (it looks like the phase lag of the model's internal series resistances), and no charge can represent it.

Fewer geometries by width scaling would not be exact: of the 5 geometries that share model, length and finger count with a wider one, the drain current scaled by the width ratio misses the swept one by up to 1.68 % of its largest current (sg13_lv_nmos, W 550 nm from 770 nm), the charges by up to 0.64 % (narrow-width effects and the junction perimeters do not scale with W), against the tables' own 0.0004 % interpolation error of the current; every geometry is swept.

## Regenerate

```
python -m peakcurrent.solver tables --corner tt
python -m peakcurrent.solver accuracy --corner tt --input-waveform driver   # exits 1 while a value is outside
python -m peakcurrent.solver accuracy --corner tt --input-waveform driver --reuse --coarsen 8   # planted fault, exits 1
python3 benchmarks/solver_speed.py --corner tt --input-waveform driver   # ngspice and the solver side by side
python -m peakcurrent.solver accuracy --corner ss --input-waveform driver --cells sg13g2_inv_1 sg13g2_xor2_1 sg13g2_ebufn_2 --out build/solver/accuracy_ss_sample.json
python -m peakcurrent.solver --config src/peakcurrent/config_files/dvfs_reduced.toml accuracy --input-waveform driver --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_xor2_1 sg13g2_ebufn_2 sg13g2_buf_8 --out build/solver/accuracy_tt_reduced_sample.json   # the reduced-supply (DVFS) corner
python -m peakcurrent.solver report --corner tt
```
