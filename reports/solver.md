# NumPy solver vs ngspice (tt, 25 C, 1.2 V)

The solver (`src/peakcurrent/solver/`) replays each timed transition of a cell with modified nodal analysis, trapezoidal integration and Newton iteration, its transistors being I-V and C-V tables of sg13_lv_nmos/pmos swept in one ngspice session per corner. It is checked at 272 seeded random (slew, load) points that no characterisation grid or table sampled (224 combinational, 24 three_state_enable, 24 three_state_disable; every timed transition of the nine cells), measured with the decks' own .measure rules. Reference: the characterisation deck itself, run once as characterisation runs it ("deck") and once with reltol 1e-05 and 400 steps per edge ("converged"). Error = (solver - reference) / |reference|. Bound (mission) 5 %, aim 2 %.

Input edge: the run's `input_waveform = "driver"` (the captured kit-driver edge, a 23-point PWL, replayed by ngspice and the solver alike; the solver lands on every point, the inner ones being soft corners: see `solver/transient.py`).

## Worst error per cell at unseen points, against converged ngspice

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS | speed ratio (cells: per-cell batch, wall clock; all: the figure, see Speed) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.27 % | 0.28 % | 0.69 % | 0.55 % | 0.10 % | 0.16 % | 34.9x |
| sg13g2_nand2_1 | 16 | 0.45 % | 0.41 % | 0.59 % | 0.31 % | 0.23 % | 0.33 % | 26.2x |
| sg13g2_nor3_1 | 24 | 0.59 % | 0.58 % | 0.67 % | 0.55 % | 0.53 % | 0.28 % | 36.5x |
| sg13g2_a21oi_1 | 40 | 0.41 % | 0.61 % | 0.68 % | 0.74 % | 0.48 % | 1.01 % | 33.7x |
| sg13g2_o21ai_1 | 40 | 0.28 % | 0.34 % | 0.60 % | 1.62 % | 0.35 % | 1.49 % | 38.3x |
| sg13g2_xor2_1 | 32 | 0.33 % | 0.63 % | 0.47 % | 0.86 % | 0.66 % | 1.12 % | 36.6x |
| sg13g2_mux2_1 | 48 | 0.17 % | 0.83 % | 0.42 % | 0.48 % | 0.27 % | 0.20 % | 35.4x |
| sg13g2_ebufn_2 | 56 | 0.89 % | 0.89 % | 0.40 % | 0.41 % | 0.23 % | 0.18 % | 41.2x |
| sg13g2_buf_8 | 8 | 0.11 % | 0.25 % | 0.79 % | 0.85 % | 0.40 % | 0.39 % | 36.3x |
| **all** | 272 | 0.89 % | 0.89 % | 0.79 % | 1.62 % | 0.66 % | 1.49 % | 58.8x |

By arc type (three-state disable arcs have delay and slew only: the deck measures the probe current):

| arc type | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| combinational | 224 | 0.59 % | 0.83 % | 0.79 % | 1.62 % | 0.66 % | 1.49 % |
| three_state_enable | 24 | 0.17 % | 0.35 % | 0.40 % | 0.38 % | 0.23 % | 0.17 % |
| three_state_disable | 24 | 0.89 % | 0.89 % | - | - | - | - |

## Against the characterisation decks

The same points; the last row is the deck's own error (deck vs converged).

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.27 % | 0.21 % | 0.50 % | 0.50 % | 0.09 % | 0.16 % |
| sg13g2_nand2_1 | 16 | 0.45 % | 0.34 % | 0.43 % | 0.29 % | 0.23 % | 0.31 % |
| sg13g2_nor3_1 | 24 | 0.59 % | 0.53 % | 0.64 % | 0.53 % | 0.48 % | 0.28 % |
| sg13g2_a21oi_1 | 40 | 0.42 % | 0.58 % | 0.52 % | 0.74 % | 0.50 % | 1.02 % |
| sg13g2_o21ai_1 | 40 | 0.28 % | 0.29 % | 0.39 % | 1.62 % | 0.42 % | 1.45 % |
| sg13g2_xor2_1 | 32 | 0.33 % | 0.61 % | 0.28 % | 0.89 % | 0.77 % | 1.12 % |
| sg13g2_mux2_1 | 48 | 0.17 % | 0.67 % | 1.32 % | 0.48 % | 0.29 % | 0.20 % |
| sg13g2_ebufn_2 | 56 | 0.92 % | 0.92 % | 0.70 % | 0.39 % | 0.23 % | 0.16 % |
| sg13g2_buf_8 | 8 | 0.11 % | 0.17 % | 0.77 % | 0.85 % | 0.40 % | 0.37 % |
| **all** | 272 | 0.92 % | 0.92 % | 1.32 % | 1.62 % | 0.77 % | 1.45 % |
| *deck vs converged* | 272 | 0.12 % | 0.15 % | 1.11 % | 0.11 % | 0.24 % | 0.05 % |

## Energy

`e_supply` (Vdd x the net supply charge over the paper's window) passes through zero on output-fall arcs: the crowbar charge against the charge the coupling capacitances return, so a relative error of the net means nothing there. Each point's absolute bound is 5 % of its gross supply energy `e_supply_gross` (Vdd x the integral of |I(VDD)| over the same window, measured by the same deck): the energy that flowed, of which the net is a difference. Where nothing cancels, gross and net are equal and the bound is the plain relative one.

Measured reason: |net| / gross over the 248 points: median 1.00, smallest 0.000; on output-fall arcs median 0.55, smallest 0.000. Solver: largest error 0.72 % of the gross (sg13g2_inv_1 A rise -> Y fall (combinational), slew 0.29082, load 0.021417: 1.03e-17 J of 1.44e-15 J); 9 of 248 energies are beyond 5 % of their net (largest absolute error among them 1.07e-17 J).

For scale, the characterisation decks' own energy resolution, the largest |E(deck) - E(converged)| over the 248 points of this run, i.e. the energy resolution of the characterisation decks, is 1.56e-17 J; 140 of the solver's 248 energy errors exceed it: the solver's drain and source charges cannot hold the non-gradient part of the measured capacitance matrix (Device tables, below), and on a cancelling edge that part is what remains.

## Outside the bound

None: every value is within 5 % (energies: of their gross supply energy).

## Other corner: ss (125 C, 1.08 V), sg13g2_inv_1, sg13g2_xor2_1, sg13g2_ebufn_2

Same procedure, its own tables and references, 96 points, against converged ngspice; 0 value(s) outside 5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.18 % | 0.53 % | 0.54 % | 0.41 % | 0.12 % | 0.17 % |
| sg13g2_xor2_1 | 32 | 0.35 % | 0.55 % | 2.42 % | 0.69 % | 0.28 % | 0.45 % |
| sg13g2_ebufn_2 | 56 | 0.65 % | 0.65 % | 0.24 % | 0.32 % | 0.15 % | 0.15 % |

## Other corner: tt_reduced (25 C, 0.75 V), sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_xor2_1, sg13g2_ebufn_2, sg13g2_buf_8

Same procedure, its own tables and references, 144 points, against converged ngspice; 0 value(s) outside 5 %.

| cell | points | delay | slew | I_DD peak | I_DD RMS | I_out peak | I_out RMS |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 8 | 0.17 % | 0.39 % | 0.81 % | 0.79 % | 0.20 % | 0.48 % |
| sg13g2_nand2_1 | 16 | 0.17 % | 0.42 % | 0.60 % | 0.61 % | 0.31 % | 0.74 % |
| sg13g2_nor3_1 | 24 | 0.39 % | 0.73 % | 0.61 % | 0.93 % | 0.57 % | 0.75 % |
| sg13g2_xor2_1 | 32 | 0.28 % | 0.62 % | 0.61 % | 0.30 % | 0.56 % | 0.31 % |
| sg13g2_ebufn_2 | 56 | 1.79 % | 1.79 % | 0.34 % | 0.27 % | 0.25 % | 0.08 % |
| sg13g2_buf_8 | 8 | 0.06 % | 0.73 % | 0.66 % | 0.54 % | 0.27 % | 0.11 % |

## Planted fault: coarse time step

Every solver step limit x8 (local-error tolerance x512), same points and references: 296 more values outside 5 % than without the fault (121 slew, 60 I_DD RMS, 81 I_out RMS, 21 I_out peak, 2 delay, 5 switching energy, 6 I_DD peak; worst delay 5.85 %, slew 83.66 %, I_DD peak 11.14 %, I_DD RMS 40.08 %, I_out peak 46.61 %, I_out RMS 40.62 %), e.g.:

- sg13g2_xor2_1 B fall -> X fall [A=0] (combinational) at slew 0.76328 load 0.0015803: slew off by +83.66 %, outside +-5 %
- sg13g2_mux2_1 S fall -> X fall [A0=0 A1=1] (combinational) at slew 0.58763 load 0.0016275: slew off by +80.24 %, outside +-5 %
- sg13g2_mux2_1 S fall -> X fall [A0=0 A1=1] (combinational) at slew 0.58763 load 0.0016275: iout_peak off by -46.61 %, outside +-5 %

## Speed

Each cell's first combinational arc, rise and fall, on the kit's 7 x 7 grid (98 points) in one run (`python3 benchmarks/solver_speed.py`): the two ngspice decks one after the other, one process at a time, vs one solver batch of the same points per cell (tables loaded, NumPy single-threaded), both including measurement; then the 882 points of the nine cells once more as one solver batch (every cell's circuit a block of lanes of one simulator, the nine cells' tables loaded once). Wall clock, and CPU time (ngspice's as a child process, the solver's as its own process), which is what each way costs whatever else runs on a shared machine.

| cell | ngspice | solver | ratio | ngspice CPU | solver CPU | CPU ratio | steps/point | Newton/point |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 5.9 s | 0.17 s | 34.9x | 4.7 s | 0.17 s | 27.9x | 140 | 143 |
| sg13g2_nand2_1 | 7.7 s | 0.29 s | 26.2x | 6.4 s | 0.30 s | 21.2x | 150 | 166 |
| sg13g2_nor3_1 | 12.3 s | 0.34 s | 36.5x | 11.2 s | 0.34 s | 32.9x | 170 | 178 |
| sg13g2_a21oi_1 | 12.7 s | 0.38 s | 33.7x | 11.1 s | 0.38 s | 29.1x | 164 | 181 |
| sg13g2_o21ai_1 | 14.1 s | 0.37 s | 38.3x | 12.4 s | 0.37 s | 33.5x | 180 | 195 |
| sg13g2_xor2_1 | 17.3 s | 0.47 s | 36.6x | 16.0 s | 0.48 s | 33.2x | 185 | 207 |
| sg13g2_mux2_1 | 16.5 s | 0.47 s | 35.4x | 15.5 s | 0.46 s | 33.7x | 180 | 201 |
| sg13g2_ebufn_2 | 14.6 s | 0.36 s | 41.2x | 13.6 s | 0.35 s | 38.9x | 168 | 179 |
| sg13g2_buf_8 | 7.7 s | 0.21 s | 36.3x | 6.8 s | 0.21 s | 32.1x | 161 | 170 |
| **all**, one batch per cell | 109.0 s | 3.06 s | 35.7x | 97.6 s | 3.06 s | 31.9x | | |
| **all, one batch** | 109.0 s | 1.66 s | 65.8x | 97.6 s | 1.66 s | 58.8x | | |

Over all nine grids (882 points) in one solver batch: 65.8x by the wall clock, 58.8x in CPU time, tables not counted; the figure is the smaller, 58.8x, and the aim of 50x is reached. One batch per cell: 35.7x (31.9x in CPU time). The one batch gives the per-cell batches' numbers (largest difference 3.7e-11 %).

Machine load during the run: one-minute load average 0.2 at the start and 0.9 at the end on 8 cores (other work running). Both ways run in the same run, so the ratios, not the times, are what the run measures; the wall clock also counts the time each waited for a core, which the load makes differ between ngspice's minutes and the solver's seconds, and CPU time does not count it, hence the smaller of the two ratios as the figure.

The device tables cost 156 s of one ngspice process once per corner (17 geometries, every cell of the library) and 4.5 s to load for the nine cells; they are paid back after 1279 points (sweep time / (ngspice - solver) per point, wall clock, the one batch), i.e. after 1.4 runs of these nine grids. Peak resident memory of the solver process (one cell's tables at a time, then the nine cells' tables and the batch of 882 points): 2038 MiB.

Where the time goes: each pass of the solver is one Newton iteration of every point still running (points are retired as they finish), in which every transistor of every such point is read from its tables: a transistor whose source sits on its bulk rail (most of them) from one row of a 2-D slice of its tables at the rail (current and gate and drain charges together, one small matrix product), the others from the 3-D current and charge tables (power-form tricubics read by direct indexing, contracted by batched matrix products). A step takes about one such evaluation (1.08 per step over the grids: Newton stops when the update that quadratic convergence predicts next is within the tolerance, and rejected steps count); the rest is the step control and the bookkeeping of the batch, a few hundred NumPy operations per pass whatever the number of points, which one batch of all cells pays once and the per-cell batches nine times, and the measurement of the batch's waveforms, all at once (`measure.waveform.timing_raw_batch`).

## Device tables

17 transistor geometries (the nine cells and the buf_8 fault variant) swept in 156 s, one ngspice process, once per corner; cached under build/solver/tables/ by corner, model-file hash and sweep settings. Drain current on a 50 mV grid from DC sweeps; the 3x3 capacitance matrix from AC analysis on a 100 mV grid, integrated to terminal charges (see `solver/tables.py` for why this is the quantity the transient uses).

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
