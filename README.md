# peakcurrent-bench

A characterisation and regression bench for nine IHP SG13G2 standard cells
(sg13g2_inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8).
It runs ngspice on the kit's transistor netlists and writes Liberty that OpenSTA and
Yosys read: NLDM timing, the reference paper's power method, per-arc current
stress (average, RMS and peak of the supply and output currents), load limits
(max_capacitance from slew and Metal1 current density, em_max_toggle_rate), and it
tells when a model-card update, an ngspice option or a new corner moves any of it.

## Two commands

On a fresh machine of this kind (Python 3.11, ngspice 45, OpenSTA `sta`, Yosys, Magic and netgen
on the PATH, `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`):

```
python3 -m pip install -e . && make      # install, then characterise the nine cells at tt
make test                                # install, then run the whole test suite (CI runs this)
```

`make` runs `characterize` → `limits` → `liberty` → `merge` → `check` on the kit's
index grids refined where OpenSTA's interpolation needs it
(`src/peakcurrent/config_files/grid_refined.toml`: every kit point kept, plus loads
at 0.1, 0.25, 0.5 of the first load interval and a slew at the middle of the first
slew interval; `make CONFIG=` for the kit's plain 7×7) and writes

- `build/results/tt/<cell>.json` — every measured number (SI units), so Liberty and
  reports can be rewritten without re-simulating;
- `build/limits/tt/` — max_capacitance per output and the em_max_toggle_rate sidecars;
- `build/lib/tt/cells/<cell>.lib` and the merged `build/lib/tt/peakcurrent_sg13g2_tt_1p20V_25C.lib`
  (NLDM tables and, from the same decks, CCS: see [CCS timing](#ccs-timing)),
  checked structurally (liberty-parser re-read), CCS against NLDM, by OpenSTA (no warning)
  and by Yosys (a 4-bit adder, a mux and a tristate bus mapped onto it).

`make CORNER=ss` / `CORNER=ff` runs the kit's slow and fast corners; `make report`
writes `reports/accuracy_<corner>.md` and `reports/current_stress_<corner>.md`
(see [Corners](#corners) for the six kit libraries and the skewed corners);
`make sample` refreshes the committed `samples/peakcurrent_sg13g2_tt_1p20V_25C.lib.gz` (gzipped:
its CCS vectors make it 12.9 x the NLDM tables; OpenSTA and Yosys read `.lib.gz` as it is).

The project sets `PDK=ihp-sg13g2` itself for every ngspice run (whatever the
environment says), copies the kit's `.spiceinit` beside every deck, takes models
from `cornerMOSlv.lib` and `cornerRES.lib` where the kit lies, and runs each ngspice
single-threaded (`set num_threads=1`, `OMP_NUM_THREADS=1`, `OMP_WAIT_POLICY=passive`)
in a process pool.

## Interrupted and concurrent runs

- `characterize`, `liberty` and `merge` hold an exclusive lock on the build folder
  (`<build>/.peakcurrent.lock`, `fcntl.flock`, released by the kernel however the
  run ends); a second run into the same folder stops at once with `Error PC-501`
  naming the holder. Give each run its own `--build`.
- Every deck's ngspice log is kept under `build/work/<corner>/<cell>/done/` as soon as
  it finishes, keyed by a hash of the rendered deck, the content of every file it makes
  ngspice read (the `.lib`/`.include` files followed recursively through every section
  of a library, a relative name taken beside the file that includes it; the
  `.spiceinit` and its OSDI models) and the ngspice executable (`spice/inputs.py`, the
  same files the bench's caches and its pinned baseline cover). A corner library from
  outside the kit (`[corner] mos_lib`) reaches ngspice as a copy that names its includes
  by absolute path, since ngspice would look them up on the kit's sourcepath first. A
  re-run runs only the decks that are missing or whose inputs changed and writes
  byte-identical results; the measurement is always redone from the log. `--fresh`
  runs every deck again.
- Each cell's `results/<corner>/<cell>.json` is written as soon as its last deck
  finishes; every file is written through a temporary name and a rename, and a
  failed write (disk full, read-only folder) is one `Error PC-110` line with the
  previous file left intact.
- Ctrl-C stops the run within two seconds: queued decks are dropped, the running
  ngspice processes (each started in a process group of its own) are killed,
  finished decks and cells are kept; one `Error PC-503` line, exit status 2.
- `merge` merges exactly the configured cells; a per-cell file holding any other
  cell (a file left from an earlier run) is refused with `Error PC-502`.
- `check` also evaluates every cell's transistor netlist in ngspice (DC, every
  input state, outputs pulled weakly to mid-rail) and compares each output with the
  file's `function` and `three_state`; a disagreement is `Error PC-504` naming cell,
  pin, expression, input state and the measured level.

## What CI checks, and how long it takes

`.ci/run` runs `make test`. The suite characterises a fixed sample afresh with ngspice
(inv_1, nand2_1, xor2_1, ebufn_2, buf_8 on a reduced grid; the nine cells of the timed
paths path_a and path_b on the refined grid, and again on every point of it for the paths of
`tests/fixtures/cases/c-paths-holdout`), writes its Liberty, and checks: structure re-read with
liberty-parser, OpenSTA reads every Liberty, SPEF and SDF with no warning, Yosys maps
a small design (logic and a tristate bus), timed paths, three seeded random paths with
fan-out gates and off-grid points against transistor-level ngspice, seven whole paths built and
simulated outside the project against their own transients (held to the whole-path gate below), median delay error against the kit per cell and per class of arcs (combinational, with `when`, three_state_enable, three_state_disable; delay and transition apart; and ebufn_2's disable tables as written at the points of `tests/fixtures/cases/c-disable-class`), median power errors against the kit, the solver
against ngspice (including the full-grid proof's worst point), the bench's baseline with a change set, the limits with their ngspice
playback, the characterisation's predicted windows against one deck per point (inv_1's 98 points,
within the floor, and a step taken from ten times the predicted edge caught by value), and the planted faults (rise/fall swapped, a unit off by 1000, a wrong
timing sense, one transistor's length doubled, C_load·Vdd² on fall, buf_8's output
stage lengthened, max_capacitance ×1000, a coarse solver step), each caught by value
on its arc. Power playback (`verify/power_playback.py`): every internal_power, leakage_power
and input pin capacitance of the written Liberty is read back in the file's own units and
compared with a fresh ngspice run of the project's decks on the kit's transistor netlist, by
rules stated in the playback, not taken from the writer: internal energy is Vdd × the supply
charge over the arc window, minus C_load·Vdd² on output rise, a default group the mean over
its states (the corner and middle points of each table); an input pin's own group is the
supply energy of its edge while no output moves; leakage is Vdd × the supply current per
state and cell_leakage_power their mean; rise/fall_capacitance is the median (range: min..max)
of the pin's charge over Vdd at every point of its timed transitions (an antenna diode: its
C-V curve); each value is held to the bench's tolerance for its quantity. The sample's five
cells and the tie, decap and antenna cells play back with no finding; caught by value on the
named arc or pin: rise_power and fall_power exchanged in every group, one output group and one
input-pin group doubled, a pin capacitance doubled, and (by the timing playback) xor2_1's
default arc holding the minimum over its `when` arcs instead of the maximum. The case
`tests/fixtures/cases/c-power-edge` (energies from independent transistor-level runs) runs on
inv_1, nand2_1 and buf_8 characterised and written with `make`'s configuration: all 18 points
within max(2 %, 0.05 fJ), and the library with the two edges exchanged fails it. The CCS
receiver capacitances play back in a deck of their own (`verify/receiver_playback.py`,
`decks/templates/receiver.sp.j2`): each input pin driven by the library's own
normalized_driver_waveform at the table's slew, its charge integrated between the times that
waveform puts on the library's thresholds, the median over the pin's transitions and their
tables' loads, each point held to 1 % (about 3 x the worst error measured: 0.13 % over the 640
points of the committed tt sample, 0.27 % on the fast_1p65V_m40C sample; reports/ccs.md). CI
plays back every receiver table of every input pin of the sample (96 points, worst 0.13 %) and
catches, on the named pin and table, every receiver capacitance doubled, halved and its two
segments exchanged (the exchange wherever the two differ by more than 2 %: 88 of the sample's 96
points; at the other points they lie within 2 % of each other). The case
`tests/fixtures/cases/c-receiver-cap` (24 values from independent transistor-level runs, medians
over six loads) holds the sample within its 15 % (worst 11.0 %: the sample's medians are over its
three loads; the library `make` writes is within 6.7 %) and fails on it doubled or halved at
every point. The sequential
cells' internal_power (`sequential/power_playback.py`): every group is read from the written file
and compared with a deck of its own (`seq_power.sp.j2`: the stored state reached by input events,
a clock or enable pulse storing the data, not the characterisation's `.nodeset`; the file's
normalized_driver_waveform; Vdd × the supply charge from the start of the edge until the output
is within 1e-4 Vdd of its rail, minus C_load·Vdd² on a rise; an input pin's own group over its
edge and 2 ns after, in the states its `when` names), output groups within max(2.5 %, 0.05 fJ),
input pins' groups within max(2.5 %, 0.8 fJ): the two routes into a state leave different charge
on nodes no pin names (the middle of a transistor stack), which moves an edge's energy by up to
0.34 fJ on an output group and 0.64 fJ on an input pin's; a group may hold only the edges its
related pin can cause (a clear: fall_power alone). At tt on the kit's grids
([accuracy_sequential_tt.md](reports/accuracy_sequential_tt.md), 354 points) the output groups
agree within 0.48 % median, 2.04 % worst (dlhq_1 D -> Q), dfrbp_1 CLK -> Q within 0.74 %. The six
kit libraries' sequential reports carry the same playback on the sequential sample: every output
group is within tolerance at each, but at the higher supplies the input pins' own groups are not
(the same two routes differ by up to 0.85 fJ at typ_1p50V_25C, 1.06 x the tolerance, and 0.99 fJ
at fast_1p65V_m40C, 1.23 x, on dlhq_1, lgcp_1 and slgcp_1 GATE/SCE groups: on the list); over the
16 sequential cells at tt ([accuracy_sequential_tt_all_cells.md](reports/accuracy_sequential_tt_all_cells.md))
every output group is within tolerance, and the input pins' own groups are too except sdfbbp_1's with
SET_B and RESET_B both asserted (up to 1.13 fJ, 1.42 x: on the list). CI plays
the sequential sample (each output table's first and last point, each input group's first slew)
with no finding and catches by value on the named cell, group, table and point rise_power and
fall_power exchanged in every output group (the clear arc then holding the rise it cannot cause
is refused too) or in every group, and one output and one input pin's group doubled; the case
`tests/fixtures/cases/c-seq-power` (dfrbp_1 Q / CLK from independent runs) holds its 8 points
within max(2 %, 0.05 fJ) on the written library, and exchanged misses every point where the two
edges differ by more than twice that. Not played back against a fresh run: the CCS
output_current vectors (checked against their own decks and against the NLDM tables instead) and
the normalized driver waveforms (the input the tables were made with). On the CCS groups (`tests/test_ccs.py`, `tests/test_ccs_ngspice.py`, one test
in `tests/test_timing_ngspice.py`): the sampling rule on edges known in closed form, the
consistency check on the committed sample and on the session's sample (a vector made 1 %
strong caught by value on its arc), every vector of the sample against its deck (charge,
50 % crossing, peak and RMS), OpenSTA's ccs_ceff and prima using the vectors on a path of
the sample's cells with no fallback (and the fallback shown by the same tell on a library
without CCS, and on ebufn_2 behind a wire), and path_a timed with ccs_ceff against ngspice.
Extracted netlists ([below](#extracted-netlists)): `tests/test_extract.py` extracts
buf_8, inv_1 and antennanp with Magic, checks them by netgen LVS and refuses planted faults by name (a schematic
transistor's length doubled, a layout finger removed, a parasitic netlist with a gate on another net or a width
changed, a cell the layout lacks, Magic's crash, and `characterize` on a kit copy whose inv_1 does not match its
layout: one `PC-621` line, no deck run); `tests/test_extract_ngspice.py` characterises the extracted inv_1 and buf_8
on the sample's reduced grid and holds their median delay error to the mission's 10 %.
Committed artefacts (`tests/test_committed_artefacts.py`): every committed
accuracy report's per-cell figures are recomputed from its corner's committed sample against the kit; the
layout (headings, table columns, bound sentences) of every committed accuracy and current-stress report is
compared with what the report writer writes now from the CI sample; every committed sample holds exactly the
groups and attributes the Liberty writer writes now for the CI sample's cells; the tt sample holds, at every
point the CI sample measures afresh, the same timing and internal-power values within the bench's tolerances;
and the CI figure below names as many tests as the suite collects. Every stated bound is checked by
`peakcurrent.unmet.check_figure`; a mission bound is a gate that no row of the list of figures not yet met
opens (below). It prints a per-stage duration summary, that list and the mission's gates at the end.

<!-- ci-time: written by `python3 benchmarks/ci_time.py` -->
Measured on a clean clone of commit 3358bff restricted to two cores (`taskset -c 0,1 bash .ci/run` with CI=true, install included, other work on the remaining cores), on 2026-12-17: 27 min 33 s for 640 tests passed, peak memory 1.11 GB, against CI's 60-minute budget; exit status 0.
<!-- /ci-time -->

## Figures not yet met

`UNMET.toml` at the repository root is the one list of figures that miss a bound the
project states (a mission bound or its own aim): per row the figure, its bound, the
last measured value, the measured reason and the command that re-measures it.
`make test` (so CI) prints every row at the end of the run, even when green
(`peakcurrent unmet` prints it at any time). Tests enforce it both ways: every stated
bound is checked on data the suite produces through `peakcurrent.unmet.check_figure`,
and a miss without a row fails, as does a row whose figure is now met (delete it).
Rows too expensive to re-measure in CI (full-grid solver accuracy, the whole bench,
the throughput benchmark) name their committed report, and the suite checks that the
row's value is the one printed there.

The list records aims; it never opens a mission bound. `src/peakcurrent/gates.py` names,
for each of the mission's bounds (median error against the kit's tables 25 % plain and
10 % extracted, worst error 5 % at unseen points and 10 % over whole timed paths), the
figures it holds; such a figure fails its check past its class's gate whatever the list
says. The gate is the mission's bound, or one wider bound stated for the whole class, at
most twice the mission's, with its measured reason. Whole timed paths have 20 %: the mission's
10 % is not met over whole paths in general. The project's own samples stay within 10.98 %
(path_c with ccs_ceff, OpenSTA's model of a resistive wire behind a strong driver,
`reports/ccs.md`) and 7.62 % (12 random paths of seed 1, NLDM/dmp, `reports/timing.md`), but
seven paths built and simulated independently (`tests/fixtures/cases/c-paths-holdout`, in
`reports/ccs.md`) reach 19.6 % end slew: fan-out gates load a net with more than their Liberty
pin capacitance, the Miller charge of their own switching falling inside the driver's slew
window (s5_p6, nor3_1 into three buf_8 inputs: nor3_1's output slew -14.9 %, the path's end slew
-19.6 %; their receiver_capacitance1/2 carry that charge but OpenSTA's calculators take only
rise/fall_capacitance), and a default arc, the maximum over the side states its function leaves
free, is read where the state is known (s4_p5, mux2_1 A0 -> X at A1 = 1: +17.8 %). Neither is
mended in this library. 20 % is the widest bound the mission allows (twice its 10 %) and the
measured worst sits 0.4 points inside it: a path with more such receivers can pass it, and
then fails. A path figure between 10 % and 20 % passes only with its row here, and past 20 % it
fails; CI times those seven paths with the library it writes. A wider bound widens only the class of arcs whose reason was measured: from extracted netlists the
three_state_enable class has 18 % (the kit's enable cell_fall parting from its own combinational
cell_fall: `reports/extracted.md`, `reports/accuracy_tt.md`) and the three_state_disable class 12 %
(the release coming later under Magic's wiring: `reports/extracted.md`); every other class of
arcs from extracted netlists (combinational, combinational with `when`), and every cell's
extracted median, keeps the mission's 10 %, listed or not (`tests/fixtures/cases/c-gate-class-scope`
runs in `tests/test_unmet.py`). A row of
a mission figure must say `source = "mission"`, carry the mission's bound and record a value
inside the gate, or the list is refused (`PC-701`). Every gate is fed a value just past it,
on both sides, in `tests/test_unmet.py`, which also runs `tests/fixtures/cases/c-gate-past-limit`
(every mission figure at 2.05 × its bound fails). Nothing is skipped or xfailed anywhere (a test
looks). `make release` (sdist, wheel, `dist/VERSION`, tag `v<version>`) refuses with
`Error PC-702` naming the rows while the list has any.

## Bad input

Every bad input or fault is one line `Error PC-NNN: ...` on stderr naming what to
fix, exit status 2, no traceback, and nothing written or replaced. The configuration
is read strictly (`PC-104` a wrong type such as `reltol = "small"`, a string for a
list or a float index; `PC-105` a value out of range such as a fraction outside
(0, 1), `slew_scale <= 0` or `--jobs 0`; `PC-106` an unknown key; `PC-107` an empty
or repeated cell list; `PC-108` a kit cell the project refuses, named with its reason: a fill cell or the bus keeper), and the
folders and files a command writes or reads are checked before any deck runs
(`PC-109` a file where a folder is needed, a folder where a file is needed, a
read-only folder; `PC-111` an input that is missing or a folder). A write that fails
anyway (disk full) is `PC-110` with the old file kept; a malformed ngspice result
line is `PC-304`, a results file with a ragged table, a null or a non-finite value
`PC-305` (refused by `liberty`, never written as nan); a failing ngspice's own error
line is quoted in `PC-301`; `check --yosys` on a library without the inverter,
buffer and two-input gate ABC needs says which is missing (`PC-112`); a CCS vector whose
delay or slew, rebuilt as OpenSTA rebuilds it, disagrees with its own timing group's NLDM
table at the same point, or a table point without a vector, is `PC-601` naming the group and
point; an arc on a timed path that OpenSTA's `ccs_ceff` or `prima` did not model from its
vectors is `PC-602` naming the cell and edge (`tools/dcalc.py`). With `[kit] netlist = "extracted"`, a cell Magic does not extract (a crash, a cell the
layout lacks) is `PC-620`, an extraction unlike the schematic under netgen LVS `PC-621`, a parasitic netlist that is
not the LVS-checked circuit `PC-622`, Magic or netgen missing `PC-623`, each naming the cell before any deck runs;
the NumPy solver asked to replay an extracted netlist is `PC-624`. `check` keeps
its scripts and logs under the build folder, or in a fresh temporary folder when that
is read-only, never beside the library it reads. Results, Liberty and merged files
are written in sorted order: the same run with any `--jobs` gives the same bytes.
`tests/test_bad_inputs.py` runs each case (stand-in ngspice programs in
`tests/cases/fake_ngspice/`).

## Cells beyond the nine

`peakcurrent cells` lists every cell of the kit's `sg13g2_stdcell.spice` with its
family, its kind (read from the kit's own description: pins, directions, functions,
devices) and whether the project characterises it or refuses it, and why;
`peakcurrent cells --markdown reports/cells.md` writes the list kept in
[reports/cells.md](reports/cells.md) (a test fails when it is stale). Today: 84 cells,
79 characterised (combinational, tristate, tie, antenna, decap, flip-flops, latches and clock gates), 5 refused by name
with `PC-108` (fill cells: nothing to characterise; sighold's bus keeper: no Liberty group expresses a pin that
keeps its own last driven level). `make` and the bench keep the
nine cells; any other characterised cell runs with `--cells`, which also takes one set
name: `nine` (the default), `library` (every characterised cell without state: the 63
combinational, tristate, tie, antenna and decap cells), `sequential` (flip-flops, latches
and clock gates) or `all`.
`make library CORNER=<corner> BUILD=build/library` characterises, limits, writes, merges
and checks the whole library at any corner (`make CELLS=...` for any other set).

- **Tie cells** (tiehi/tielo): function "1"/"0", no input and no timing arc, the
  leakage of their one state, and max_capacitance by the limits method applied to
  the one edge a tie output drives, its return to the constant after the load was
  held at the other rail (`limits/tie.py`, `tie_restore.sp.j2`): output slew =
  max_transition and RMS load current = the Metal1 limit, each root-found in ngspice
  (tt: tiehi 0.645 pF, tielo 1.02 pF, both bound by slew; the RMS current at that
  load is 30 % and 51 % of the limit). Yosys `hilomap` maps constants onto them.
  The ngspice playback of the written value passes; OpenSTA's `report_check_types
  -max_capacitance` lists no row for a tie output even at 30× its limit (it does not
  check pins of constant function), so `peakcurrent limits all` on tie cells reports
  those two OpenSTA checks as failed: that check does not apply to them yet.
- **decap_4/8**: no pin; leakage only (tt: 395.6 and 802.7 pW), `is_decap_cell`,
  `dont_use` (nothing to map onto it) and `dont_touch` (it drives nothing, so an
  optimiser would remove it).
- **antennanp**: input A only (two diodes, models from the kit's `diodes.lib`),
  `dont_use`/`dont_touch` for the same reasons; its pin capacitance is the charge
  from 0 to Vdd over Vdd of its small-signal C-V curve (`pincap.sp.j2`; tt 1.68 fF,
  range 1.61-1.86 fF), as the kit's diode models abort ngspice's transient at the
  end of every input ramp ("timestep too small" on the diode's internal node); its
  leakage per state includes the current its pin draws (a junction, not a gate:
  the A=1 state is the n-diode's reverse current, 106 pW at tt).
- **Other combinational cells**: CI characterises sg13g2_nand3_1 and sg13g2_einvn_2
  on the reduced grid and holds their median delay error against the kit's tables to the 25 % mission bound
  (`tests/test_kitcells_ngspice.py`, 3×3 points per arc); on the kit's full grids they
  read 1.5 % and 2.9 % at typ_1p20V_25C (`reports/library/accuracy_typ_1p20V_25C.md`, einvn_2's tristate
  arcs included).

- **Flip-flops and latches** (`src/peakcurrent/sequential/`): the cell's `ff (IQ,IQN)` or
  `latch (IQ,IQN)` group comes from the netlist, not from the kit: ngspice plays it
  through a seeded random walk of single input events, and the group that explains
  every observed step is inferred (`function.py`: clear/preset, clock and edge or enable
  and level, next_state/data_in as a minimal sum of products, Q = IQ / Q_N = IQN;
  dfrbp_1 gives `clear "!RESET_B"`, `clocked_on "CLK"`, `next_state "D"`, dlhq_1
  `enable "GATE"`, `data_in "D"`; sdfbbp_1 `(SCD&SCE)|(D&!SCE)` with clear, preset and
  `clear_preset_var1/2`). Each consistent (inputs, stored state) is reached once by input
  events and its node voltages seed every deck's operating point (`.nodeset`,
  `snapshot.py`). One module per family yields the jobs: `edge.py` (rising_edge /
  falling_edge clock -> Q and Q_N, clear/preset, latch D -> Q and its enable arc, and the
  passive edges that give the clock pin's internal power, measured with the combinational
  decks, so every arc has its current stress), `constraint.py` (setup/hold, recovery/removal)
  and `pulse.py` (min_pulse_width), both root-found by bisection in ngspice to 1 ps
  (`search.py`: the output ends right and a capture's delay stays within 1.1 x its
  relaxed value, a held output never moves 10 % of Vdd), `leakage.py` (DC leakage of
  every stored state, 12 states for dfrbp_1). The kit's constraint templates
  (`CONSTRAINT_4x4`, `mpw_CONSTRAINT_4x4`; `[grid] pick_constraint` reduces them) index the
  tables. `check` plays the written groups back in ngspice (`sequential/playback.py`: a
  reset arc typed `clear` where the netlist presets fails by the level seen). Yosys
  `dfflibmap` maps a counter and a shift register (`tests/cases/counter4.v`, `shift4.v`;
  a latch through `tools/data/latch_map.v`) and OpenSTA's setup, hold, recovery, removal
  and pulse-width checks use our tables (`tools/registered.py`). CI
  (`tests/test_sequential_ngspice.py`) characterises dfrbp_1 and dlhq_1 on a reduced grid,
  plays every written check 2 ps outside (passes) and inside (fails) and every clock arc
  on its named edge, and catches the planted faults by value: setup and hold swapped, a
  clock arc typed falling_edge, a reset arc typed clear on Q_N, the master latch's
  inverter nmos with its length doubled (setup moves). `make sequential` writes
  `reports/accuracy_sequential_<corner>.md` (comparison with the kit, playback, below). The other flip-flops and latches
  run with `--cells`. A latch with a clear has `recovery_<edge>`/`removal_<edge>` against its
  closing edge (a recovery follows D from the release, timed from it; a removal stays
  cleared; CI plays dlhr_1's both ways). A clear and a preset that race (sdfbbp_1: with both
  asserted the preset wins, `clear_preset_var1 H`) get `non_seq_setup_rising` /
  `non_seq_hold_rising` of the dominant pin's release against the other's (`constraint.py`:
  SET_B released first must let the clear act within the push-out, released after RESET_B
  the state must not move; tt, first point: 107.0 / -77.4 ps, the kit 97.8 / -78.2 ps).
  `python3 -m peakcurrent.sequential arcs` derives the state model of all 16 sequential cells
  and compares the (pin, related_pin, timing_type) groups we write with the kit's:
  [reports/sequential_arcs.md](reports/sequential_arcs.md) (every group of the kit's but one:
  dllrq_1's `preset` arc from RESET_B, a pin that only clears; the kit's `when`-split clock
  arcs of the scan flops are one default group here).
- **Sequential runs, clock-pin currents, bench**: `make sequential CORNER=<corner>` characterises
  all 16 sequential cells (`src/peakcurrent/config_files/sequential.toml`, the kit's own grids;
  `SEQCONFIG=tests/cases/seq_sample.toml` for the CI's reduced sample) under `build/seq`, timed
  (`python3 -m peakcurrent.sequential run`), and writes `reports/accuracy_sequential_<corner>.md`
  (median/p90/worst of every quantity against the corner's kit library, every written check
  played back) and `reports/current_stress_sequential_<corner>.md`; `make sequential-pvts` runs
  the six kit libraries. Every edge of a sequential cell, timed or passive, also measures the
  related pin's own current (average, RMS, peak): the current-stress report lists every edge of
  each clock pin, the passive ones too (a flop whose D equals Q, a shut clock gate: the clock net
  toggles every cycle), with I(VDD) and I(clock). The bench flattens a sequential cell's check
  tables too (quantity `setup_rising rise_constraint` ..., families `constraint` and
  `min_pulse_width`, tolerance 2 ps absolute from their measured floor,
  [reports/sequential_floor.md](reports/sequential_floor.md): the decks against the converged
  reference move a check by at most 0.52 ps, under the 1 ps bisection bracket); `peakcurrent bench
  --overlay tests/cases/seq_sample.toml` runs the bench on the sequential sample.
  min_pulse_width: a pulse narrower than its two edges is the second edge cutting the first
  off (as a driver of that slew makes it); it counts while the input still swings to within
  10 % of Vdd of the far rail, and where the cell already passes at that narrowest pulse the
  input's swing is the value (the slow slews: dfrbp_1 CLK high at tt 110.2 / 835.7 / 2046.3 /
  4064.1 ps over the kit's four slews, the kit 111.8 / 852.1 / 2085.0 / 4138.2 ps).
  Runs and their reports (every written check played back 2 ps outside and inside, every
  clock arc on its edge, at tt every internal_power group against a deck of its own, the
  written library re-read and read by OpenSTA with no warning;
  medians checked against the 25 % bound on the committed reports by
  `tests/test_sequential_reports.py`):
  - tt, the kit's own grids (7 x 7 delay, 4 x 4 checks, 4 pulse widths) for dfrbp_1, dlhq_1,
    lgcp_1, slgcp_1: [accuracy_sequential_tt.md](reports/accuracy_sequential_tt.md), 20.7 min
    wall clock on 2 workers; clock -> output delay median 1.80 % (p90 4.37 %, worst 7.31 %, 490
    points), the 384 check points 8.52 % median where the kit exceeds 50 ps (p90 27.4 %);
  - tt, all 16 sequential cells on the reduced grid (`config_files/sequential_reduced.toml`):
    [accuracy_sequential_tt_all_cells.md](reports/accuracy_sequential_tt_all_cells.md), 69.2 min
    on 2 workers; delay median 4.38 % (worst 9.37 %), checks 4.60 % median (p90 15.6 %),
    non_seq 5.3 / 9.4 %; all 16 cells on the kit's own grids would take about six times the
    four cells' checks (179 tables, 2372 points; not run);
  - the six kit libraries, the CI's reduced sample (`make sequential-pvts
    SEQCONFIG=tests/cases/seq_sample.toml SEQBUILD=build/seqpvt JOBS=2`, 3.8-5.0 min per
    corner): [typ_1p20V_25C](reports/accuracy_sequential_typ_1p20V_25C.md),
    [typ_1p50V_25C](reports/accuracy_sequential_typ_1p50V_25C.md),
    [slow_1p08V_125C](reports/accuracy_sequential_slow_1p08V_125C.md),
    [slow_1p35V_125C](reports/accuracy_sequential_slow_1p35V_125C.md),
    [fast_1p32V_m40C](reports/accuracy_sequential_fast_1p32V_m40C.md),
    [fast_1p65V_m40C](reports/accuracy_sequential_fast_1p65V_m40C.md): delay median 2.4-4.0 %
    (worst 8.5 %), checks 8.4-15.0 % median.

  The largest gaps to the kit are criterion differences (the kit's library states none): the
  clock gates' high clock pulse at the fastest slew (ours 69.2 ps, the kit 230.4 ps: ours asks
  only that the open gate passes the pulse whole), the latches' clear pulse (79-86 ps against
  179-185 ps), the clock gates' enable setup and hold (up to +46 % on the reduced grid; on the
  kit's grids -62 % to +75 % where the clock edge is slow) and a latch's setup against a slow
  closing edge (dlhq_1 at a 2.5 ns GATE edge: ours 253.6 ps, the kit 138.4 ps; our push-out is
  timed from the data edge against its relaxed D -> Q delay). Each report lists its ten largest
  relative gaps with what our criterion asks there.
- **Clock gates** (sg13g2_lgcp_1, sg13g2_slgcp_1): the same logic playback finds a pin at whose
  low level the output is always 0, whose rising edge passes a function of the other pins
  loaded while it was low, and while it is high nothing else moves the output: a latch open
  while the clock is low, ANDed with the clock. It is written as Liberty has an integrated
  clock gate: `clock_gating_integrated_cell` (`latch_posedge`; `latch_posedge_precontrol`
  for slgcp_1, whose SCE is OR-ed with GATE before the latch, which the playback sees as
  SCE latched like GATE), a `statetable ("CLK GATE SCE", "int_GATE")` of the latch with
  the internal pin `int_GATE`, `state_function : "CLK&int_GATE"` on GCLK and
  `clock_gate_clock_pin` / `_enable_pin` / `_test_pin` / `_out_pin`. Which pin of an enable
  OR-ed with another is the test pin is the one thing taken from a name, not the circuit
  (the two are interchangeable in the logic): the pin named as a scan/test enable (SCE).
  Arcs: CLK -> GCLK `combinational` `positive_unate` (both edges with the gate latched
  open; the clock through a shut gate is a passive edge, the clock pin's power when
  gated off), `setup_rising`/`hold_rising` of GATE (and SCE) against CLK (latched open,
  the clock edge must pass within the 10 % push-out and GCLK must not droop; latched
  shut, GCLK must not glitch), `min_pulse_width` of CLK high (gate open: the pulse passes
  through whole) and low (the latch loads the enable in time). OpenSTA reads them with
  no warning and times a register behind the gate (`tests/cases/gated4.v`, mapped by
  Yosys): it calls the enable a "clock gating-check end-point" with our setup and hold
  (without our `clock_gating_integrated_cell` it no longer does) and clocks the register
  through our CLK -> GCLK arc; `check` plays the statetable back in ngspice (a flipped
  row is caught by the level seen). CI characterises both with the flop and the latch.

Not done yet: side-state merging for wide cells (mux4_1 still needs 128 arcs), a
whole-library run (its size is planned in `reports/pvt_runs.md`).

## Corners

Every kit Liberty is a corner of its own name: `typ_1p20V_25C`, `typ_1p50V_25C`,
`slow_1p08V_125C`, `slow_1p35V_125C`, `fast_1p32V_m40C`, `fast_1p65V_m40C`
(`make CORNER=typ_1p50V_25C`, `--corner` on every command). Its supply and
temperature are read from that library's `operating_conditions`, its MOS and
resistor sections from the library's process word (typ: mos_tt/res_typ, slow:
mos_ss/res_wcs, fast: mos_ff/res_bcs; the libraries all say `process : 1`), its
index grids from the library itself, and `report` compares point for point against
it (`src/peakcurrent/kit/corners.py`). `sf` and `fs` are mos_sf and mos_fs with
res_typ at the typical library's own supply and temperature; the kit ships no Liberty
for them, so their accuracy report says "no kit reference" and only their Liberty and
current stress are measured; they are also the bench's change sets `corner_sf` and
`corner_fs`. The short names tt, ss and ff stay the 1.20 V, 1.08 V and 1.32 V
libraries (a test checks their values against the headers); `typ_1p20V_25C` gives
byte-identical tables to `tt`. `make pvts` runs all eight; a corner named in a
configuration or on the command line replaces the configured corner whole (nothing of
the base corner, such as its kit reference, is left over).

Median delay error over the nine cells against each kit library (bound 5 %, aim 3 %;
checked on the committed reports by `tests/test_pvt_corners.py`):

| corner | points | delay median | delay p90 | slew median |
|---|---|---|---|---|
| typ_1p20V_25C | 3038 | 1.6 % | 6.2 % | 1.4 % |
| typ_1p50V_25C | 3038 | 1.5 % | 6.3 % | 1.7 % |
| slow_1p08V_125C | 3038 | 1.2 % | 5.8 % | 1.0 % |
| slow_1p35V_125C | 3038 | 1.4 % | 6.4 % | 1.2 % |
| fast_1p32V_m40C | 3038 | 1.8 % | 5.8 % | 1.9 % |
| fast_1p65V_m40C | 3038 | 1.9 % | 5.3 % | 2.2 % |

Decks, points and run time of each corner's `make`: [reports/pvt_runs.md](reports/pvt_runs.md)
(`python3 benchmarks/pvt_runs.py`). The nine-cell libraries of the other corners are committed
gzipped under `samples/pvt/` (`make sample CORNER=<corner> SAMPLEDIR=samples/pvt`); OpenSTA reads
each with no warning (`tests/test_samples.py`). The whole library (every characterised cell
without state) at typ_1p20V_25C against the kit: median delay error 2.0 %, p90 6.0 %, over 63
cells and 18228 points ([reports/library/accuracy_typ_1p20V_25C.md](reports/library/accuracy_typ_1p20V_25C.md),
`make library CORNER=typ_1p20V_25C BUILD=build/library` then `peakcurrent report --build build/library
--corner typ_1p20V_25C --cells library --reports reports/library`; `python3 benchmarks/whole_library.py` runs
the same two with their run time and memory).

## Extracted netlists

The kit's `sg13g2_stdcell.spice` is a schematic netlist: transistors with their junction areas, no wiring.
A configuration selects what `characterize` (and so `liberty`, `limits` and the bench) simulates:

```toml
[kit]
netlist = "extracted"   # default "schematic": the kit's sg13g2_stdcell.spice where it lies
parasitics = "rc"       # "rc" (default): wiring capacitance and resistance; "c": capacitance only
```

(`peakcurrent characterize --config that.toml`, or `make CONFIG=that.toml`). Each configured cell is then
extracted from the kit's layout `sg13g2_stdcell.gds` by Magic in batch (`magic -dnull -noconsole -rcfile
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`, the script `src/peakcurrent/extract/templates/extract.tcl.j2`):
the schematic's port order from the kit's SPICE netlist (`readspice`); every transistor, one per finger, with its
extracted source/drain areas and perimeters and the schematic's models `sg13_lv_nmos`/`sg13_lv_pmos`; every coupling
and substrate capacitance (`ext2spice cthresh 0`); for `rc`, a resistance network per net from Magic's `extresist`
(Metal1, contacts and vias at the tech file's typical sheet and contact resistances, the same at every corner).
Before any deck runs, netgen LVS with the kit's `ihp-sg13g2_setup.tcl` compares the extracted devices with the
schematic (device classes and counts after parallel merging, W and L within 1 %, nets, pins), and the parasitic
netlist must be that circuit (resistors shorted, capacitors removed: the same transistors, W, L and nets, the
schematic's ports in its order); a cell that fails either is refused by name (`PC-620`..`PC-623`, [Bad
input](#bad-input)), never simulated. The netlists, Magic's and netgen's logs live under
`build/extract/<parasitics>/<cell>/` (never committed) and are made afresh on every run (about a second per
cell; a netlist with the same bytes keeps its finished decks). Every results file records its netlist under
`kit.netlist` (source, parasitics, Magic and netgen versions, LVS result, transistors, capacitors, resistors and the
capacitance per net); a Liberty written from extracted results says so in its header comment, and so does
`peakcurrent report`. `python3 -m peakcurrent.extract cells --cells <cells>` extracts and checks cells without
simulating. What stays on the schematic: the driver chain that shapes the input edge, the side-state proof (on the
circuit LVS found the extraction to be), `check`'s logic playback, and the other commands (timing, stack, solver,
convergence); the NumPy solver models transistors only and refuses an extracted netlist (`PC-624`). Magic's
`extresist` crashes on the kit's antenna cell (sg13g2_antennanp: signal 11 during resistance extraction, `PC-620`);
it extracts with `parasitics = "c"`.

**Measured effect** ([reports/extracted.md](reports/extracted.md), `python3 -m peakcurrent.extract study --jobs 2`;
12.5 min with `--jobs 4` on a shared machine: the drivers and the nine cells at tt on the kit grid, schematic, extracted C
and extracted RC). Signed
median delay error against the kit's typical tables, weakest to strongest driver:

- buf_1..16 schematic: -2.0 / -4.8 / -6.8 / -7.4 / -8.6 %
- buf_1..16 extracted RC: +2.8 / +2.7 / +1.0 / +1.2 / +0.7 %
- inv_1..16 schematic: -2.1 / -2.6 / -3.2 / -3.5 / -5.2 %
- inv_1..16 extracted RC: -0.9 / -1.1 / -0.8 / -1.0 / -1.8 %

Extraction explains most of the drive-strength trend: buf_16's median error falls from 8.6 % to 0.7 %, the spread
between drive 1 and 16 from 6.6 to 2.1 points (buf) and 3.0 to 0.9 points (inv). Every cell's median delay error
from the extracted C and RC netlists is within the mission's 10 % (largest ebufn_2: 9.4 % C, 6.6 % RC; mux2_1 rises
from 1.1 % to 5.8 % RC). Per class of arcs (the report's class table, held in CI by `tests/test_extract_report.py`)
every class is within 2.7 % extracted but the three-state ones: three_state_enable 15.9 % C / 16.0 % RC, set by the
kit's enable cell_fall, which grows 1.68 x as fast with the load as the kit's own combinational cell_fall of the same
output (ours 1.00 x; our enable cell_rise is within 1.9 %), and three_state_disable 10.2 % C / 9.1 % RC, the release
coming later than the kit's once Magic's wiring loads ebufn_2's internal nodes. These are on the list of figures not
yet met; each of the two classes has its own wider bound with that reason (`gates.py`: 18 % enable, 12 % disable),
past which it fails; the other classes keep 10 %. It does not bring
everything closer: at each table's smallest load (0.001 pF, below the extracted
output net's own 0.5-8 fF) the extracted cells are slower than the kit (signed median +13.5 % RC, +1.7 % schematic),
and the drivers' input pin capacitance moves further above the kit's (+15.3 % schematic, +46.8 % RC): the kit's
tables imply less wiring capacitance than Magic extracts. The schematic stays the default.

## CCS timing

An NLDM table holds a delay and a slew per (input slew, load) point; a delay calculator
that meets an RC wire has to guess the waveform behind them.  The library also carries the
waveform itself, Liberty's Composite Current Source model, from **the same ngspice runs**
as its tables (`[sim] ccs = true`, the default, so `make` writes it; `ccs = false` leaves
it out and changes no other number, byte for byte):

- **`output_current_rise` / `output_current_fall`** in every combinational and
  three_state_enable timing group: one `vector` per point of the NLDM grid on the
  `output_current_template` `ccs_output_current` (input_net_transition x
  total_output_net_capacitance x time); `index_3` are times (ns) on an axis where the input
  crossed its threshold at `reference_time` (one value per group, so no time is negative),
  `values` the current into the load (uA; positive rising, negative falling).  A default arc
  standing for several side states holds at each point its slowest state's vector;
  three_state_disable arcs have none.  Each timed point of the decks writes `i(VLOAD)` beside
  its `.measure`s (kept with the deck's log, so a re-run resamples without re-simulating)
  and `measure/ccs.py` samples it: the current as the load's charge moves (the trapezoidal
  rule's point-to-point ringing removed), from the load's return to the rail it starts
  from after the dip the input couples onto it, samples as far apart as keep the current
  within 10 % of its peak and the load voltage within 0.1 % of the swing of a straight
  line, values fitted so OpenSTA's trapezoidal integral keeps the charge, peak held.
  Over the 4640 vectors at tt, against the deck's own measurements at the same point:
  charge 0.25 %, 50 % crossing 0.19 % (of the larger of delay and slew), slew 0.33 %,
  peak 0.23 %, RMS 0.11 % at worst; median 26 samples per vector
  ([reports/ccs.md](reports/ccs.md)).
- **`receiver_capacitance1_rise/fall`, `receiver_capacitance2_rise/fall`** on every input
  pin (over the input slew): the charge the pin draws from its first slew threshold to
  its delay threshold, then on to its other slew threshold, over each voltage step,
  integrated in the same decks (median over the pin's transitions and loads); CI plays
  them back against a deck of their own ([What CI checks](#what-ci-checks-and-how-long-it-takes)).  This
  OpenSTA reads them with no warning but its calculators take a load pin's capacitance from
  `rise/fall_capacitance` (doubling every receiver capacitance moves no arrival or slew,
  reports/ccs.md).
- `voltage_map (VDD, ...)` and the `pg_pin`s, which the CCS calculators need for the supply.

`peakcurrent check` (so `make`) and CI rebuild every vector's load voltage as OpenSTA does
and hold its delay and slew to its own table's at the same point (0.5 %; `PC-601`
otherwise): at tt 5120 vectors, worst 0.19 % delay, 0.33 % slew (a group of several side
states only bounds the vector's slew from above: its table holds the slowest).  The results
JSON keeps every vector (7.6 MB for the nine cells at tt), so Liberty is rewritten without
re-simulating.  CCS multiplies the library by 12.9 (0.32 MB to 4.09 MB; 1.23 MB gzipped,
the committed sample); it adds about 5 % to the characterisation's run time.

**Using it in OpenSTA**: `set_delay_calculator ccs_ceff` (or `prima`) with a parasitic
network (`read_spef`); without one, outside the vectors' slew or load range, or on an arc
without vectors, both silently use the tables (dmp_ceff_elmore).  Their own tell:
`sta::set_debug ccs_dcalc 1` prints `ccs_dcalc: <cell> ^|v` for every gate delay modelled
from vectors; `tools/dcalc.py` reads it and names every driver on a path that fell back
(`PC-602`), and `tests/test_ccs_ngspice.py` proves the tell (the same library without CCS
prints none and gives dmp_ceff_elmore's numbers exactly) and the use (the CCS results
differ).  ccs_ceff also bounds the near-end capacitance of the wire's pi model by the
vectors' loads: ebufn_2, whose smallest characterised load is the kit's 5.5 fF, falls back
behind our wire's 2 fF near end (the test names it); prima does not.

**Which calculator**: `ccs_ceff`.  On the 24 random path-edges with fan-out of seed 1
([reports/timing.md](reports/timing.md), driver-characterised library, one transistor-level
transient per path) its end slews are within 4.54 % (median 0.67 %; dmp_ceff_elmore
7.62 %, arnoldi 5.69 %, prima 5.20 %): the 5 % goal is met on that sample only, not in
general (on the seven independent paths of `reports/ccs.md`, whose nets are lumped, ccs_ceff
reads the NLDM tables' values, worst 19.6 %); its end arrivals are within
3.06 % (median 1.04 %; dmp_ceff_elmore 2.99 %): the 2 % goal is not (the same paths without
their fan-out gates read 1.68 %: the gates' load beyond their pin capacitance,
`random-paths-ccs-arrival` in UNMET.toml).  On the fixed paths ([reports/ccs.md](reports/ccs.md))
path_a, whose end slew behind buf_8 and the 200 ohm wire is -8.14 % with dmp_ceff_elmore,
reads 2.45 % end slew and 2.81 % worst end error; but path_c's end slew, buf_8 into 0.5 pF
behind the same wire, reads 10.98 % (within 0.3 % with the wire nearly lumped: ccs_ceff's
model of a resistive wire, `ccs-fixed-paths`).  CI times path_a with ccs_ceff against
ngspice (worst end error 2.79 % on its reduced grid).
`prima` in this OpenSTA release drives the load from a current-versus-output-voltage
table at an effective capacitance it re-estimates every step; behind a resistive wire
that estimate stays near the driver's smallest loads and a strong two-stage driver's
current is read as that of an output racing its own internal stage (buf_8's pin stalls
part-way in OpenSTA's own `ccs_dcalc` trace): end slew +126 % on path_a, end arrival up to
12.2 % on the random paths.

## Real designs, one netlist, both libraries

`peakcurrent designs` (`make designs`) synthesises three designs the project writes
(`tests/cases/designs/`: a 16-bit ripple-carry adder of explicit full adders, an
8 × 8 array multiplier, a 32-bit logarithmic barrel shifter) with Yosys onto our
merged typical library (`synth -flatten`, `abc -liberty`; the nine cells are enough,
no other cell is needed), then times that same gate netlist in OpenSTA with our
library and with the kit's library of the same PVT, at typ_1p20V_25C,
slow_1p08V_125C and fast_1p32V_m40C (every input a 0.1 ns transition, every output
10 fF: `config_files/designs.toml`). [reports/designs.md](reports/designs.md) gives per
design and PVT the worst arrival, the 20 worst endpoints side by side and the
distribution of the per-endpoint differences.

At typ_1p20V_25C our library is slower by 0.8 % (adder16), 1.7 % (mult8x8) and
9.8 % (shift32) on the worst arrival; the netlists' total input-pin capacitance is
10-19 % above the kit's with our library, which loads every stage (shift32 is
164 mux2_1 of 325 cells).

CI maps the adder onto the CI sample library and times it with the sample and with
the kit's typ library (`tests/test_designs_ngspice.py`).

## Running the decks on a Dask cluster

Every deck is an independent job, so `characterize` can hand them to a Dask
distributed cluster instead of the local process pool (the default):

```
python3 -m pip install -e '.[scale]'        # dask + distributed, the optional 'scale' extra
peakcurrent characterize --executor dask --jobs 8                              # a LocalCluster of 8 workers
peakcurrent characterize --executor dask --scheduler tcp://scheduler.example:8786   # the team's cluster
```

The jobs go through `distributed.Client.get_executor()` (the concurrent.futures
interface), so everything else is unchanged: each deck is still one single-threaded
ngspice run by the job, and the results are assembled in the same order, so the JSON
results are the same bytes as the process pool's (CI checks this on a LocalCluster:
`tests/test_executor_ngspice.py`). To point it at a cluster: start the
workers with `dask worker tcp://scheduler:8786 --nthreads 1` (one ngspice per worker
thread) on machines that have this package installed (`pip install -e '.[scale]'`),
ngspice on the PATH, the kit at the same `PDK_ROOT` and the build folder on a shared
file system at the same path (decks are written and read there), then pass the
scheduler's address with `--scheduler`. Without the extra, `--executor dask` is
refused with `PC-801`; an unreachable scheduler is `PC-802` after a 10 s connect
timeout, before any deck runs.

## Other commands

| command | what it does |
|---|---|
| `peakcurrent bench` | the regression bench: regenerates the pinned baseline (`bench/baseline.toml`), runs every change set in `bench/changes/` (corners ff/ss/sf/fs, reltol, integration method, timestep, a model-card update in cornerMOSlv.lib, one only in the sg13g2_moslv_mod.lib it includes with the corner library unchanged word for word, planted faults), writes `build/bench/report.md` with per-arc delta histograms, a flag line per move beyond tolerance, the run's own wall-clock and CPU time and where it went (per configuration: cells it simulated, decks, points, CPU of decks and of max_capacitance root finding); every deck of the baseline and of every change set runs in one pool, the longest first, then every root finding still to do in one pool; a cell's results are cached (`build/bench/cache/`) by a hash of the cell, corner, ngspice options, grid, deck and measurement code, the ngspice executable and the content of every file ngspice reads for it (the corner libraries and every file they include, recursively, the netlists, the `.spiceinit` and its OSDI models) and of the kit Liberty its header comes from (for the kit's own libraries, the files `bench/baseline.toml` pins); its max_capacitance (`build/bench/limits/`) by that hash, the `[limits]` settings, the LEF and, without `[limits] current_limit_ma`, the process specification; so a cell two configurations share is simulated once (a netlist variant re-runs that cell with its root finding, an analysis change nothing) and a re-run with one new change set simulates that change set alone; exit status 1 when anything is flagged (`--report-only` for exploration, `--overlay` to reduce cells/grid, `--screen`: corner and model-card changes are screened by the NumPy solver on every timed point, ngspice confirming every (cell, arc) it flags at its worst point and a random `--sample` share (0.1) of the others, while ngspice options, netlist variants and analysis changes run in ngspice in full, and the report counts the screen's misses; `--sample-report` writes `reports/bench_sample.md`) |
| `peakcurrent tolerances` | the bench's per-quantity tolerances from the measured numerical floor (`--floor`, default `bench/floor.toml`): rel = 3 × the worst deck-vs-converged error, rounded up to two digits (the currents also take the floor's own scale: of_arc = 0.05 rel of the arc's largest value, and ngspice's abstol as absolute term), written into `bench/baseline.toml` with its derivation as comment lines; `--check` exits 1 when the baseline differs from what the floor gives |
| `peakcurrent sensitivity changes` / `points` / `run` | the smallest change the bench flags: `changes` measures the flat-band factor → threshold mapping in ngspice and writes the change sets of `bench/changes/sensitivity/` (nmos/pmos threshold 1–20 mV, mobility ±0.5–5 % through PSP's factuo, temperature +1/+5 °C, supply −1 %, reltol with and without the step rule); `points` runs the goal steps (threshold +5 mV, mobility ±1 %) on the bench's own grid (every point of the nine cells, in `build/bench`) and writes `bench/sensitivity_grid.toml`: per timed arc the points where they move its supply and output currents most over tolerance; `run` gives the goal's verdict on the bench's grid, sweeps every change set at those points (2 workers) and writes `reports/bench_sensitivity.md` |
| `peakcurrent convergence run` / `report` / `check` | the numerical floor: the nine cells' decks against a converged reference (reltol 1e-6, every step limit ten times finer) and its gear second opinion, worst and p99 error per quantity (delay, transition, internal and passive power, leakage, input capacitance, average/RMS/peak of supply and output current) with where the worst sits → `build/convergence/<corner>/floor.json`; `report` writes `reports/convergence.md` and the compact `bench/floor.toml` that `peakcurrent tolerances` reads (`--config src/peakcurrent/config_files/floor_grid.toml`: the shipped decks on the four corners of every kit grid, as committed; `floor_sample.toml` for the output-edge / 100 study rule, `--set name=value` to measure another deck rule against the same reference, 3 workers) |
| `peakcurrent limits all` | max_capacitance by ngspice root finding, em tables, ngspice playback, OpenSTA `report_check_types`, the planted ×1000 fault, `reports/limits.md` |
| `peakcurrent stack all` | threshold voltages, the reduced-supply (DVFS) corner's Liberty, stack sizing factors, the NumPy solver against ngspice at the reduced supply, `reports/dvfs_stack.md` |
| `peakcurrent solver {tables,accuracy,speed,report}` | the NumPy MNA solver: device I-V/C-V tables swept once per corner, replay of the timed arcs, accuracy against ngspice at unseen points, speed, `reports/solver.md`; `peakcurrent bench --engine solver` uses it as the bench's fast mode |
| `peakcurrent timing all` | timed paths of our cells with project-written SPEF wires vs one transistor-level ngspice transient (input port driven by the library's own input waveform, side constants held in OpenSTA: case analysis plus the arcs the side state does not hold disabled, proved per stage), OpenSTA's SDF read back, off-grid interpolation vs ngspice and the grid rule, `reports/timing.md` |
| `peakcurrent timing random` | seeded random paths (4-8 stages of the nine cells, 0-3 real fan-out gates and a lumped load per stage) with the library characterised with the ideal ramp and with the adopted input waveform, each path vs one transistor-level ngspice transient, and the adopted library's paths again without the fan-out gates, with the wire nearly lumped, and both; `peakcurrent timing report` then rewrites that section of `reports/timing.md` |
| `peakcurrent timing paths\|random --columns LABEL=LIBRARY:CALCULATOR,...` | the OpenSTA configurations each path is timed with, one report column group each (default `NLDM/dmp=NLDM:dmp_ceff_elmore,NLDM/arnoldi=NLDM:arnoldi,CCS/ccs_ceff=CCS:ccs_ceff,CCS/prima=CCS:prima`: the NLDM library and the same tables with their CCS groups); a library kind is written from the same characterisation by a writer registered in `timing/columns.py`, or given as a file with `--library KIND=path` |
| `python3 -m peakcurrent.report.ccs` | the CCS groups of the `make` run measured: sampling rule and its errors against the decks, CCS vs NLDM in the merged library, receiver capacitance and its playback in ngspice (`--only receiver-playback`: that section alone, from the committed samples, about 5 min on 3 cores), size with and without CCS, OpenSTA's four delay calculators on the fixed timed paths with which arcs each modelled from vectors, the seven independently built paths of `tests/fixtures/cases/c-paths-holdout` against their transients (and ours), `reports/ccs.md` |
| `peakcurrent extract cells\|study` | `cells`: extract cells from the kit's layout with Magic and check them by netgen LVS (`build/extract/`); `study`: the drivers and the nine cells characterised from the schematic and the extracted C and RC netlists, each against the kit's tables, `reports/extracted.md` (`--report-only` rewrites it from the runs in `--build`) |
| `peakcurrent designs` | three project-written designs mapped once onto our typical library, timed in OpenSTA with ours and the kit's at three PVTs, `reports/designs.md` |
| `python3 benchmarks/pvt_runs.py` | each corner's `make` run fresh, one after another: decks, points, wall and CPU time; the whole kit's decks and points as planned, `reports/pvt_runs.md` |
| `python3 benchmarks/throughput.py --jobs N` | one ngspice process per point (a coarse pass each, as points ran before) vs the project's decks (each point's window and step predicted from its neighbours, `decks/window.py`), side by side on the same points and workers, wall clock and CPU, and the two ways' numbers against the floor; `python3 benchmarks/whole_library.py` characterises every kit cell the project supports with the peak memory of the process tree; `python3 -m peakcurrent.report.characterisation` writes `reports/characterisation.md` from both |
| `python3 benchmarks/step_rule.py` | the maximum-time-step rule against a ten times finer reference |
| `python3 -m peakcurrent.report.input_waveform` | the input shapes against a gate-driven stage and against a ten times finer step, `reports/driver_waveform.md` |
| `python3 benchmarks/solver_speed.py` | the NumPy solver vs the ngspice decks on each cell's 7 x 7 grid, side by side (wall clock and CPU time), the solver run per cell and as one batch of the nine cells, the machine's load, the table sweep's break-even number of points and the solver's peak memory (`reports/solver.md`) |

## Definitions (the same in decks, solver and reports)

- Input: an edge whose 20–80 % time, divided by `slew_derate_from_library`, equals
  the index slew, of the shape `[sim] input_waveform` names (`decks/shapes.py`; the
  shipped configurations use `driver`, chosen by measurement in `reports/driver_waveform.md`):
  `ideal` a linear ramp, `smooth` a raised cosine (1 − cos(πt/T))/2, `driver` the
  output of 3 × sg13g2_inv_2 each loaded so that its 20–80 % time is the slew,
  captured once per (corner, edge, slew) under `build/cache/driver_waveform`
  (`decks/driver.py`); every shape is replayed as a PWL of a fixed number of points.
  The Liberty says which: `normalized_driver_waveform` groups (on
  `driver_waveform_template`: input_net_transition × normalized_voltage) named by
  every input pin's `driver_waveform_rise`/`driver_waveform_fall`, which OpenSTA
  uses for the input source of `write_path_spice`. Thresholds, units and grids are
  read from the kit's Liberty header (`sg13g2_stdcell_typ_1p20V_25C.lib`), never
  hard-coded.
- Delay: 50 % input to 50 % output; slew: output 20–80 % time / derate.
- Arc window: from the start of the input ramp (t_in,start) to the first time the
  output is within 1e-4 × Vdd of its final rail (t_out,end; after an overshoot, its
  return into that band).
- Three-state enable: as a combinational arc, the output driven from the opposite rail
  before the driver is enabled. Three-state disable (load-independent): the output held at
  the output threshold by a probe source; delay from the input threshold to the driver's
  current into the probe falling to 10 % of its on-value. The kit states no definition; against
  its disable tables this rule gives a class median of 6.6-10.7 % for ebufn_2 at each of the six
  kit libraries (`reports/accuracy_<pvt>.md`, "By arc type") and 12.7 % over the six tristate
  cells at typ_1p20V_25C (`reports/library/accuracy_typ_1p20V_25C.md`). A
  disabled output makes no edge, so the arc's rise/fall_transition tables hold that delay,
  as the kit's do: OpenSTA takes a disable arc's transition as the output pin's slew wherever
  it is the largest (shown in CI on ebufn_2 with the disable transition planted ten times
  larger: `tests/test_core_ngspice.py`), so a release time written there would become the
  slew of every data edge through the pin.
- Internal energy (paper, eq. 4): Vdd × ∫ I(VDD) dt over the window, minus
  C_load·Vdd² on output rise only. Leakage (eq. 3): Vdd × average I(VDD) per state.
- Current stress: average, RMS and peak of the supply current and of the current
  into the load, over the same window.

## Layout

`src/peakcurrent/`: `kit` (paths, corners, netlists, Liberty header) → `arcs`
(function, arcs, when states) → `decks` (jinja2 `.sp.j2` templates) → `spice`
(ngspice runner, `.measure` results) → `measure` (the paper's energy, current
statistics, CCS vectors and receiver capacitance) → `characterize` (jobs, process pool, JSON results) → `liberty`
(writer, merge, structural check, CCS groups and their check against NLDM); `extract` (Magic extraction of the kit's layout, netgen LVS, the netlist a run simulates) → `convergence` (the numerical floor), `solver`, `bench`, `limits`, `stack`, `timing`,
`verify` (Liberty and current statistics played back in ngspice) → `report`, `cli`;
`tools` runs OpenSTA and Yosys (and reads which arcs OpenSTA's CCS calculators modelled). Configuration is TOML (`src/peakcurrent/config_files/`,
`bench/`); test inputs the project writes live in `tests/cases/`.

## Reports (committed, short)

`reports/accuracy_{tt,ss,ff}.md` and `reports/accuracy_<pvt>.md` for the kit's six
libraries and sf/fs (timing and power against the kit's tables, with
histograms), `reports/current_stress_<corner>.md`, `reports/pvt_runs.md` (decks,
points and run time per corner, the whole kit planned), `reports/designs.md` (three
designs timed with our library and the kit's), `reports/limits.md`,
`reports/dvfs_stack.md`, `reports/solver.md`, `reports/timing.md`,
`reports/bench_sample.md`, `reports/bench_sensitivity.md`, `reports/driver_waveform.md` (which input shape: tables against a gate-driven stage, the I(VDD)-peak floor per shape), `reports/convergence.md` (the numerical floor per
quantity, with `bench/floor.toml`), `reports/characterisation.md` (decks, throughput against one process per point, bench and whole-library run time and memory),
`reports/accuracy_sequential_<corner>.md` (flip-flops, latches and clock gates against the kit, with the ngspice
playback of every written check) and `reports/current_stress_sequential_<corner>.md` (their clock pins' currents),
`reports/sequential_arcs.md` (the timing groups we write for each sequential cell against the kit's),
`reports/sequential_floor.md` (the check tables' numerical floor and the bench's tolerance for them), `reports/ccs.md`
(the CCS groups: sampling rule and errors, consistency with NLDM, receiver capacitance and its playback, size, OpenSTA's CCS calculators
on the timed paths), `reports/extracted.md` (schematic against extracted netlists, against the kit's tables: the
drive-strength trend).

## Packages

numpy, scipy, liberty-parser, jinja2 and pytest as requested; matplotlib for the
report histograms. All are served by PyPI here; none is substituted.
