# Timing proof: our Liberty in OpenSTA vs transistor-level ngspice

Corner tt (mos_tt / res_typ, 25 C, 1.2 V). Every number below comes from this checkout's own ngspice and OpenSTA runs (`python -m peakcurrent.timing all`, which ends by writing this file; each part can be rerun on its own: `study`, `offgrid`, `paths`, `random`, then `report`); the kit's index grids and header are inputs, its table values are not used.

## Summary

* Random paths with fan-out (12 paths, 24 path-edges): library characterised with the 'ideal' input waveform: end arrival worst 3.72 % (median 1.17 %), end slew worst 101.33 % (median 2.62 %); library characterised with the 'driver' input waveform: end arrival worst 5.26 % (median 1.33 %), end slew worst 120.79 % (median 2.38 %); adopted waveform ('driver') worst 120.79 %: mission's 10 % **not met**, aim 5 % **not met** (section "Random paths with fan-out").
* Timed paths, kit grid: worst arrival error at the path end 4.72 %; worst path error (arrival or end slew) 8.83 % (path_c); within the mission's 10 %: path_a, path_b, path_c of 3.
* Timed paths, refined grid: worst arrival error at the path end 2.25 %; worst path error (arrival or end slew) 10.06 % (path_a); within the mission's 10 %: path_b, path_c of 3.
  **Not met** on the refined grid: path_a, by its end slew (the arrival is met); the measured reason is under "Where the remaining end-slew error comes from": OpenSTA's wire model behind the strong buf_8 driver, not the Liberty tables.
* The path transients are converged: a 4 x finer step and 10 x tighter reltol move no end arrival or slew by more than 0.03 %.
* SPEF written by the project and SDF written by OpenSTA (`write_sdf`) are both read by OpenSTA with no warning and no error in every run above; the only unannotated drivers are the input ports (no wire by design); the SDF read back gives the SPEF run's arrivals at every pin: yes.
* Off-grid interpolation (1872 probes): kit grid worst 17.81 % delay / 13.71 % slew; refined grid (loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.5 of the first 1 interval(s)) worst 2.60 % / 2.23 % (bound 5 %), for 1.56 x the simulated points (3332 -> 5200).

**Should the default run adopt the refined grid?** Yes, measured: it keeps every kit point (the accuracy comparison with the kit stays point-for-point), brings OpenSTA's worst off-grid error from 17.81 % to 2.60 %, and takes the worst path-end arrival error from 4.72 % to 2.25 %, for 1.56 x the simulated points. The refined library passes the project's own check (structure, OpenSTA, Yosys mapping) in this run. The rule is `src/peakcurrent/config_files/grid_refined.toml`; adopting it means merging its `[grid]` into the default configuration (default.toml), or running `make` with that file. The CI sample's 3 x 3 picked grid is a speed choice and is not covered by this bound.

CI: `tests/test_timing.py` and `tests/test_timing_ngspice.py` (the five path_b cells characterised afresh on the refined grid restricted to the kit's first four slews and loads, path_b vs ngspice, SPEF and SDF read-back, 72 off-grid probes) took 109 s on 2 cores (`taskset -c 0,1 python3 -m pytest -q tests/test_timing*.py`).

## How the comparisons are made

* **Thresholds** from the kit header: arrival at 50 % of Vdd (input_threshold_pct for input pins and the input
  port, output_threshold_pct for output pins and the output port), slew = 20-80 % time / slew_derate_from_library
  (1.0). The input port is an ideal linear ramp whose 20-80 % time is the stated input slew in both tools
  (`set_input_transition`; a PWL source in ngspice), the same convention as the Liberty tables.
* **Arrival** at a pin = its threshold crossing minus the input port's; OpenSTA's is the `Time` column of
  `report_checks -rise_from/-fall_from a -to y -unconstrained` (arrival 0 at the port), ngspice's the first crossing
  in the expected direction after the input edge starts, in one transient holding a rising and then a falling input.
* **Path error** = (OpenSTA - ngspice) / ngspice of the arrival and of the slew at the output port, worst over both
  input edges. Intermediate pins are listed but not bounded: OpenSTA keeps one slew per pin and edge, the worst over
  every arc into the pin, including arcs whose `when` the side constants make false (e.g. xor2 A -> X when B,
  while B = 0), so an intermediate slew after a cell with state-dependent arcs is pessimistic by design of
  graph-based STA; the arrivals are not affected.
* **Side inputs** are constants: `set_case_analysis` on a top-level port in OpenSTA, tied to a rail in ngspice.
* **Off-grid**: `report_edge_dcalc` of the Liberty arc (its `when` selected by name) on a one-instance-per-arc netlist
  with `set_input_transition` and `set_load` (lumped load, no SPEF); OpenSTA's printed input slew and load are
  checked against the probe. An arc that stands for several side states (mux2 A0/A1 -> X, a21oi B1, ...) is
  simulated in each state and the maximum taken, as the Liberty writer builds the table, so the comparison measures
  interpolation only. Probes: uniform at 0.05..0.95 of each kit slew interval x load interval; a probe on an index
  value of the Liberty compared is refused.

## Timed paths vs one ngspice transient

Wires: 2-segment RC ladder per net: R = 100 + 100 ohm (driver to load), C = 2 + 4 + 2 fF to ground (at the driver pin, inner node(s), load pin); 200 ohm, 8 fF in all. Input port net and side-input constants: no wire (ideal ramp, ideal constants). The same ladder is in the SPEF and the ngspice deck.

Rows `kit` and `refined` are the comparison proper: OpenSTA's default delay calculator (dmp_ceff_elmore) with our Liberty on the kit grid or on the refined grid. The other rows change one thing each, to locate the remaining error: the wire made nearly lumped (2-segment RC ladder per net: R = 1 + 1 ohm (driver to load), C = 2 + 4 + 2 fF to ground (at the driver pin, inner node(s), load pin); 2 ohm, 8 fF in all), OpenSTA's arnoldi delay calculator instead of its default, or the densest grid of the rule study.

Error = (OpenSTA - ngspice) / ngspice at the output port; the path error is the worse of arrival and slew over a rising and a falling input. Bound (mission) 10 %, aim 5 %.

| path | input slew / load | Liberty grid | arrival, input rise | arrival, input fall | end slew, rise | end slew, fall | path error | worst pin arrival | worst pin slew | SDF read back |
|---|---|---|---|---|---|---|---|---|---|---|
| path_a: inv_1(A) -> nand2_1(A,B=1) -> xor2_1(A,B=0) -> mux2_1(A0,A1=0,S=0) -> buf_8(A) | 0.12 ns / 0.06 pF | kit | 0.5726 vs 0.5971 ns (-4.11 %) | 0.6064 vs 0.6118 ns (-0.88 %) | -5.86 % | -0.85 % | **5.86 %** | 8.59 % | 71.22 % | equal arrivals, no warning |
| path_a: inv_1(A) -> nand2_1(A,B=1) -> xor2_1(A,B=0) -> mux2_1(A0,A1=0,S=0) -> buf_8(A) | 0.12 ns / 0.06 pF | refined | 0.5884 vs 0.5971 ns (-1.45 %) | 0.6256 vs 0.6118 ns (+2.25 %) | -10.06 % | -2.71 % | **10.06 %** | 3.84 % | 68.14 % | equal arrivals, no warning |
| path_a: inv_1(A) -> nand2_1(A,B=1) -> xor2_1(A,B=0) -> mux2_1(A0,A1=0,S=0) -> buf_8(A) | 0.12 ns / 0.06 pF | refined, wire R 2 x 1 ohm | 0.5833 vs 0.5857 ns (-0.42 %) | 0.6191 vs 0.6011 ns (+3.00 %) | -6.36 % | -5.72 % | **6.36 %** | 4.39 % | 73.20 % | equal arrivals, no warning |
| path_a: inv_1(A) -> nand2_1(A,B=1) -> xor2_1(A,B=0) -> mux2_1(A0,A1=0,S=0) -> buf_8(A) | 0.12 ns / 0.06 pF | refined, OpenSTA arnoldi | 0.5951 vs 0.5971 ns (-0.34 %) | 0.6309 vs 0.6118 ns (+3.12 %) | +4.28 % | +14.76 % | **14.76 %** | 4.37 % | 73.37 % | equal arrivals, no warning |
| path_a: inv_1(A) -> nand2_1(A,B=1) -> xor2_1(A,B=0) -> mux2_1(A0,A1=0,S=0) -> buf_8(A) | 0.12 ns / 0.06 pF | dense (study) grid | 0.5888 vs 0.5971 ns (-1.39 %) | 0.6263 vs 0.6118 ns (+2.37 %) | -10.42 % | -3.56 % | **10.42 %** | 3.99 % | 67.98 % | equal arrivals, no warning |
| path_b: inv_1(A) -> a21oi_1(A1,A2=1,B1=0) -> o21ai_1(A1,A2=0,B1=1) -> nor3_1(A,B=0,C=0) -> ebufn_2(A,TE_B=0) | 0.25 ns / 0.03 pF | kit | 0.7923 vs 0.8145 ns (-2.73 %) | 0.6584 vs 0.6910 ns (-4.72 %) | -2.31 % | -0.70 % | **4.72 %** | 11.82 % | 20.33 % | equal arrivals, no warning |
| path_b: inv_1(A) -> a21oi_1(A1,A2=1,B1=0) -> o21ai_1(A1,A2=0,B1=1) -> nor3_1(A,B=0,C=0) -> ebufn_2(A,TE_B=0) | 0.25 ns / 0.03 pF | refined | 0.8141 vs 0.8145 ns (-0.06 %) | 0.6856 vs 0.6910 ns (-0.79 %) | -3.06 % | -1.57 % | **3.06 %** | 3.19 % | 20.48 % | equal arrivals, no warning |
| path_b: inv_1(A) -> a21oi_1(A1,A2=1,B1=0) -> o21ai_1(A1,A2=0,B1=1) -> nor3_1(A,B=0,C=0) -> ebufn_2(A,TE_B=0) | 0.25 ns / 0.03 pF | refined, wire R 2 x 1 ohm | 0.8125 vs 0.8084 ns (+0.51 %) | 0.6850 vs 0.6846 ns (+0.05 %) | -0.32 % | -0.88 % | **0.88 %** | 3.44 % | 15.84 % | equal arrivals, no warning |
| path_b: inv_1(A) -> a21oi_1(A1,A2=1,B1=0) -> o21ai_1(A1,A2=0,B1=1) -> nor3_1(A,B=0,C=0) -> ebufn_2(A,TE_B=0) | 0.25 ns / 0.03 pF | refined, OpenSTA arnoldi | 0.8200 vs 0.8145 ns (+0.68 %) | 0.6932 vs 0.6910 ns (+0.32 %) | +1.16 % | +3.87 % | **3.87 %** | 3.74 % | 14.94 % | equal arrivals, no warning |
| path_b: inv_1(A) -> a21oi_1(A1,A2=1,B1=0) -> o21ai_1(A1,A2=0,B1=1) -> nor3_1(A,B=0,C=0) -> ebufn_2(A,TE_B=0) | 0.25 ns / 0.03 pF | dense (study) grid | 0.8146 vs 0.8145 ns (+0.01 %) | 0.6862 vs 0.6910 ns (-0.70 %) | -3.04 % | -1.55 % | **3.04 %** | 3.34 % | 20.46 % | equal arrivals, no warning |
| path_c: nand2_1(B,A=1) -> nor3_1(C,A=0,B=0) -> mux2_1(S,A0=0,A1=1) -> xor2_1(B,A=1) -> buf_8(A) | 0.8 ns / 0.5 pF | kit | 1.0349 vs 1.0688 ns (-3.17 %) | 0.9576 vs 0.9918 ns (-3.45 %) | +1.97 % | -8.83 % | **8.83 %** | 6.83 % | 12.55 % | equal arrivals, no warning |
| path_c: nand2_1(B,A=1) -> nor3_1(C,A=0,B=0) -> mux2_1(S,A0=0,A1=1) -> xor2_1(B,A=1) -> buf_8(A) | 0.8 ns / 0.5 pF | refined | 1.0647 vs 1.0688 ns (-0.38 %) | 0.9993 vs 0.9918 ns (+0.76 %) | +1.97 % | -8.83 % | **8.83 %** | 4.87 % | 12.41 % | equal arrivals, no warning |
| path_c: nand2_1(B,A=1) -> nor3_1(C,A=0,B=0) -> mux2_1(S,A0=0,A1=1) -> xor2_1(B,A=1) -> buf_8(A) | 0.8 ns / 0.5 pF | refined, wire R 2 x 1 ohm | 1.0500 vs 1.0387 ns (+1.08 %) | 0.9859 vs 0.9562 ns (+3.11 %) | -0.30 % | -1.49 % | **3.11 %** | 5.49 % | 11.62 % | equal arrivals, no warning |
| path_c: nand2_1(B,A=1) -> nor3_1(C,A=0,B=0) -> mux2_1(S,A0=0,A1=1) -> xor2_1(B,A=1) -> buf_8(A) | 0.8 ns / 0.5 pF | refined, OpenSTA arnoldi | 1.0897 vs 1.0688 ns (+1.96 %) | 1.0234 vs 0.9918 ns (+3.19 %) | +23.81 % | +10.04 % | **23.81 %** | 5.64 % | 31.21 % | equal arrivals, no warning |
| path_c: nand2_1(B,A=1) -> nor3_1(C,A=0,B=0) -> mux2_1(S,A0=0,A1=1) -> xor2_1(B,A=1) -> buf_8(A) | 0.8 ns / 0.5 pF | dense (study) grid | 1.0651 vs 1.0688 ns (-0.34 %) | 1.0007 vs 0.9918 ns (+0.90 %) | +1.97 % | -8.83 % | **8.83 %** | 5.07 % | 12.41 % | equal arrivals, no warning |

### Where the remaining end-slew error comes from

* path_a: end slew for an input rise is off by -10.06 % with the stated wire, -6.36 % with the wire nearly lumped, +4.28 % with arnoldi, -10.42 % on the densest grid; the end arrival is off by -1.45 %.
* path_c: end slew for an input fall is off by -8.83 % with the stated wire, -1.49 % with the wire nearly lumped, +10.04 % with arnoldi, -8.83 % on the densest grid; the end arrival is off by +0.76 %.

The last stage of these paths is buf_8, a strong driver: its output resistance, from the slope of its own slew table (d slew / d load / ln 4 over its load intervals), is 247-360 ohm, comparable to the 200 ohm wire it drives. OpenSTA replaces that RC load by an effective capacitance (dmp_ceff_elmore, its default) or by a reduced-order model (arnoldi) driven by the table's waveform; neither reproduces the slew at the far end of the wire within 5 % on every edge of these paths. With the wire nearly lumped, what is left is the Liberty itself: OpenSTA's interpolation (within the off-grid bound below) plus the shape of the real input waveform, which a table characterised with linear input ramps cannot carry. A denser grid does not remove it (the densest-grid row), so the end-slew miss is not a grid or table error; no bound is widened for it.

Per pin, refined grid (arrival ns and slew ns, OpenSTA vs ngspice):

<details><summary>path_a</summary>

| pin | input edge | edge | arrival OpenSTA | ngspice | error | slew OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|---|
| a | rise | rise | 0.0000 | 0.0000 | - | 0.1200 | 0.1200 | +0.00 % |
| u1/A | rise | rise | 0.0000 | 0.0000 | - | 0.1200 | 0.1200 | +0.00 % |
| u1/Y | rise | fall | 0.0850 | 0.0830 | +2.51 % | 0.0519 | 0.0510 | +1.72 % |
| u2/A | rise | fall | 0.0866 | 0.0843 | +2.68 % | 0.0520 | 0.0512 | +1.54 % |
| u2/Y | rise | rise | 0.1587 | 0.1551 | +2.36 % | 0.0676 | 0.0687 | -1.66 % |
| u3/A | rise | rise | 0.1607 | 0.1570 | +2.38 % | 0.0677 | 0.0691 | -2.05 % |
| u3/X | rise | rise | 0.3142 | 0.3124 | +0.59 % | 0.1202 | 0.1125 | +6.83 % |
| u4/A0 | rise | rise | 0.3157 | 0.3138 | +0.63 % | 0.1202 | 0.1130 | +6.36 % |
| u4/X | rise | rise | 0.4809 | 0.4796 | +0.27 % | 0.0819 | 0.0826 | -0.74 % |
| u5/A | rise | rise | 0.4836 | 0.4820 | +0.34 % | 0.0821 | 0.0846 | -2.87 % |
| u5/X | rise | rise | 0.5765 | 0.5840 | -1.29 % | 0.0415 | 0.0482 | -13.90 % |
| y | rise | rise | 0.5884 | 0.5971 | -1.45 % | 0.0476 | 0.0530 | -10.06 % |
| a | fall | fall | 0.0000 | 0.0000 | - | 0.1200 | 0.1200 | +0.00 % |
| u1/A | fall | fall | 0.0000 | 0.0000 | - | 0.1200 | 0.1200 | +0.00 % |
| u1/Y | fall | rise | 0.0911 | 0.0891 | +2.35 % | 0.0640 | 0.0625 | +2.47 % |
| u2/A | fall | rise | 0.0927 | 0.0904 | +2.52 % | 0.0641 | 0.0625 | +2.45 % |
| u2/Y | fall | fall | 0.1922 | 0.1895 | +1.43 % | 0.0881 | 0.0937 | -6.00 % |
| u3/A | fall | fall | 0.1942 | 0.1914 | +1.44 % | 0.0882 | 0.0941 | -6.30 % |
| u3/X | fall | fall | 0.3374 | 0.3362 | +0.36 % | 0.0849 | 0.0505 | +68.14 % |
| u4/A0 | fall | fall | 0.3389 | 0.3375 | +0.42 % | 0.0849 | 0.0506 | +67.82 % |
| u4/X | fall | fall | 0.5156 | 0.4969 | +3.78 % | 0.0749 | 0.0725 | +3.34 % |
| u5/A | fall | fall | 0.5183 | 0.4992 | +3.84 % | 0.0751 | 0.0736 | +2.03 % |
| u5/X | fall | fall | 0.6138 | 0.5992 | +2.42 % | 0.0368 | 0.0401 | -8.03 % |
| y | fall | fall | 0.6256 | 0.6118 | +2.25 % | 0.0437 | 0.0449 | -2.71 % |

</details>

<details><summary>path_b</summary>

| pin | input edge | edge | arrival OpenSTA | ngspice | error | slew OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|---|
| a | rise | rise | 0.0000 | 0.0000 | - | 0.2500 | 0.2500 | +0.00 % |
| u1/A | rise | rise | 0.0000 | 0.0000 | - | 0.2500 | 0.2500 | +0.00 % |
| u1/Y | rise | fall | 0.1239 | 0.1214 | +2.10 % | 0.0801 | 0.0831 | -3.64 % |
| u2/A1 | rise | fall | 0.1254 | 0.1228 | +2.17 % | 0.0801 | 0.0835 | -3.98 % |
| u2/Y | rise | rise | 0.2589 | 0.2509 | +3.19 % | 0.1213 | 0.1174 | +3.34 % |
| u3/A1 | rise | rise | 0.2605 | 0.2524 | +3.18 % | 0.1213 | 0.1176 | +3.17 % |
| u3/Y | rise | fall | 0.3890 | 0.3843 | +1.21 % | 0.0876 | 0.0968 | -9.47 % |
| u4/A | rise | fall | 0.3905 | 0.3858 | +1.22 % | 0.0877 | 0.0971 | -9.66 % |
| u4/Y | rise | rise | 0.5847 | 0.5783 | +1.11 % | 0.1741 | 0.1900 | -8.37 % |
| u5/A | rise | rise | 0.5862 | 0.5797 | +1.12 % | 0.1742 | 0.1911 | -8.89 % |
| u5/Z | rise | rise | 0.8073 | 0.8077 | -0.05 % | 0.1652 | 0.1707 | -3.20 % |
| y | rise | rise | 0.8141 | 0.8145 | -0.06 % | 0.1656 | 0.1709 | -3.06 % |
| a | fall | fall | 0.0000 | 0.0000 | - | 0.2500 | 0.2500 | +0.00 % |
| u1/A | fall | fall | 0.0000 | 0.0000 | - | 0.2500 | 0.2500 | +0.00 % |
| u1/Y | fall | rise | 0.1290 | 0.1272 | +1.48 % | 0.0935 | 0.0948 | -1.39 % |
| u2/A1 | fall | rise | 0.1305 | 0.1285 | +1.59 % | 0.0935 | 0.0949 | -1.40 % |
| u2/Y | fall | fall | 0.2441 | 0.2393 | +1.99 % | 0.0862 | 0.0931 | -7.33 % |
| u3/A1 | fall | fall | 0.2457 | 0.2408 | +2.01 % | 0.0863 | 0.0933 | -7.56 % |
| u3/Y | fall | rise | 0.4150 | 0.4085 | +1.58 % | 0.1480 | 0.1532 | -3.40 % |
| u4/A | fall | rise | 0.4165 | 0.4099 | +1.60 % | 0.1480 | 0.1536 | -3.66 % |
| u4/Y | fall | fall | 0.5221 | 0.5214 | +0.13 % | 0.0617 | 0.0774 | -20.26 % |
| u5/A | fall | fall | 0.5236 | 0.5228 | +0.16 % | 0.0618 | 0.0777 | -20.48 % |
| u5/Z | fall | fall | 0.6788 | 0.6842 | -0.79 % | 0.1149 | 0.1171 | -1.82 % |
| y | fall | fall | 0.6856 | 0.6910 | -0.79 % | 0.1155 | 0.1174 | -1.57 % |

</details>

<details><summary>path_c</summary>

| pin | input edge | edge | arrival OpenSTA | ngspice | error | slew OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|---|
| a | rise | rise | 0.0000 | 0.0000 | - | 0.8000 | 0.8000 | -0.00 % |
| u1/B | rise | rise | 0.0000 | 0.0000 | - | 0.8000 | 0.8000 | -0.00 % |
| u1/Y | rise | fall | 0.2667 | 0.2600 | +2.56 % | 0.1754 | 0.1767 | -0.76 % |
| u2/C | rise | fall | 0.2683 | 0.2614 | +2.63 % | 0.1754 | 0.1768 | -0.78 % |
| u2/Y | rise | rise | 0.4878 | 0.4667 | +4.53 % | 0.2098 | 0.2356 | -10.98 % |
| u3/S | rise | rise | 0.4899 | 0.4688 | +4.50 % | 0.2098 | 0.2362 | -11.18 % |
| u3/X | rise | rise | 0.6750 | 0.6646 | +1.56 % | 0.0672 | 0.0657 | +2.31 % |
| u4/B | rise | rise | 0.6770 | 0.6664 | +1.60 % | 0.0673 | 0.0658 | +2.25 % |
| u4/X | rise | fall | 0.8035 | 0.7906 | +1.64 % | 0.1175 | 0.1228 | -4.37 % |
| u5/A | rise | fall | 0.8062 | 0.7930 | +1.67 % | 0.1176 | 0.1249 | -5.87 % |
| u5/X | rise | fall | 0.9619 | 0.9601 | +0.19 % | 0.1962 | 0.1991 | -1.48 % |
| y | rise | fall | 1.0647 | 1.0688 | -0.38 % | 0.2745 | 0.2692 | +1.97 % |
| a | fall | fall | 0.0000 | 0.0000 | - | 0.8000 | 0.8000 | +0.00 % |
| u1/B | fall | fall | 0.0000 | 0.0000 | - | 0.8000 | 0.8000 | +0.00 % |
| u1/Y | fall | rise | 0.2407 | 0.2359 | +2.03 % | 0.1957 | 0.2058 | -4.91 % |
| u2/C | fall | rise | 0.2422 | 0.2373 | +2.07 % | 0.1957 | 0.2063 | -5.14 % |
| u2/Y | fall | fall | 0.3633 | 0.3487 | +4.20 % | 0.0732 | 0.0763 | -3.99 % |
| u3/S | fall | fall | 0.3654 | 0.3505 | +4.24 % | 0.0733 | 0.0769 | -4.71 % |
| u3/X | fall | fall | 0.5334 | 0.5170 | +3.17 % | 0.0625 | 0.0581 | +7.69 % |
| u4/B | fall | fall | 0.5352 | 0.5187 | +3.19 % | 0.0627 | 0.0584 | +7.34 % |
| u4/X | fall | rise | 0.6981 | 0.6658 | +4.86 % | 0.1688 | 0.1806 | -6.57 % |
| u5/A | fall | rise | 0.7009 | 0.6683 | +4.87 % | 0.1688 | 0.1835 | -8.01 % |
| u5/X | fall | rise | 0.9010 | 0.8801 | +2.38 % | 0.2555 | 0.2917 | -12.41 % |
| y | fall | rise | 0.9993 | 0.9918 | +0.76 % | 0.3164 | 0.3471 | -8.83 % |

</details>

## Random paths with fan-out vs one ngspice transient

12 paths drawn with seed 1 (`peakcurrent timing random`; `src/peakcurrent/timing/random_paths.py`): 4-8 stages of the nine cells, each entered by an input drawn among its sensitising side states; each stage drives 0-3 extra fan-out gates (any of the nine cells at transistor level in ngspice, their Liberty pin capacitance in OpenSTA; their own side inputs at a sensitising state, so they switch) and a lumped load log-uniform between the driver's first load index and a quarter of its last; input slew and end load log-uniform over the first cell's slew index and the last cell's load index. Wires: 2-segment RC ladder per net: R = 100 + 100 ohm (driver to load), C = 2 + 4 + 2 fF to ground (at the driver pin, inner node(s), load pin); 200 ohm, 8 fF in all; fan-out branches: 50 ohm and 1 fF from the net's far end to each fan-out pin; the lumped load at the net's far end; all of it in the SPEF and the deck alike. Cells characterised: inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8, on the run's grid (loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.5 of the first 1 interval(s)).

OpenSTA is given the side constants by `set_case_analysis` and, for every path stage, `set_disable_timing -from <side input> -to <output>`: this OpenSTA's delay calculator merges into an output pin the slew of arcs from constant inputs, computed at a zero input slew, and such an arc can be slower than the path's own (measured: an o21ai_1 entered by B1 with A1 = 1, A2 = 0 ends a path with the slew of its A2 fall -> Y rise arc, 0.564 ns, where its B1 arc gives 0.283 ns and ngspice 0.307 ns); OpenSTA's later releases skip constant pins in the delay calculator, which is what the disables reproduce. The figures with case analysis alone are given beside.

The transistor-level input port is driven the way the library assumes: with the input waveform the library was characterised with (`[sim] input_waveform`), built by the same code as the characterisation decks' stimulus at the path's input slew; OpenSTA is given that slew (`set_input_transition`). Time step 2.5 ps at most.

Error = (OpenSTA - ngspice) / ngspice at the output port, per path-edge (24 = 12 paths x rising and falling input). Bound (mission) 10 % worst, aim 5 %.

| library input waveform | path-edges | end arrival median / p90 / worst | end slew median / p90 / worst | signed median arrival / slew | path-edges within 10 % | within 5 % |
|---|---|---|---|---|---|---|
| ideal | 24 | 1.17 % / 3.29 % / **3.72 %** | 2.62 % / 5.44 % / **101.33 %** | -0.26 % / -2.47 % | 23 | 19 |
| driver (adopted) | 24 | 1.33 % / 3.90 % / **5.26 %** | 2.38 % / 5.94 % / **120.79 %** | +1.33 % / -2.04 % | 23 | 20 |
| driver, same paths without the fan-out gates | 24 | 0.55 % / 2.60 % / **4.12 %** | 1.79 % / 3.99 % / **104.76 %** | +0.30 % / -1.57 % | 22 | 22 |

* ideal: worst end arrival 3.72 % (rp1_12 input rise), worst end slew 101.33 % (rp1_10 input fall).
  OpenSTA with case analysis alone (the side inputs' arcs left enabled): worst end error 101.33 % (rp1_10 input fall), median 3.00 %, p90 5.81 %.
  End slews that OpenSTA takes from another arc of the last cell than the one its side state holds (that arc's table slew > 5 % above the held arc's, `report_edge_dcalc`): rp1_10 input fall, rp1_10 input rise. Over the other 22 path-edges the worst end error is 6.28 % (rp1_05 input rise; end slew worst 6.28 %, median 2.53 %).
* driver: worst end arrival 5.26 % (rp1_04 input rise), worst end slew 120.79 % (rp1_10 input fall).
  OpenSTA with case analysis alone (the side inputs' arcs left enabled): worst end error 120.79 % (rp1_10 input fall), median 2.94 %, p90 8.77 %.
  End slews that OpenSTA takes from another arc of the last cell than the one its side state holds (that arc's table slew > 5 % above the held arc's, `report_edge_dcalc`): rp1_10 input fall, rp1_10 input rise. Over the other 22 path-edges the worst end error is 6.24 % (rp1_05 input rise; end slew worst 6.24 %, median 2.27 %).
* What remains after the waveform: with the 'driver' library, end slew median 2.38 % (signed -2.04 %), p90 5.94 %, end arrival median 1.33 % (signed +1.33 %), against end slew median 2.62 % (signed -2.47 %) and end arrival median 1.17 % (signed -0.26 %) with the ideal ramp. The same paths without their fan-out gates (wires and lumped loads kept) give end slew median 1.79 % (signed -1.57 %), p90 3.99 %, end arrival median 0.55 % (signed +0.30 %): the difference is what the fan-out gates' transistors load beyond the Liberty pin capacitance OpenSTA gives them (receiver capacitance, whose Miller part moves with the gate's own switching), a separate piece of work.
* The transients are converged: 2 of the paths rerun with a 4 x finer step and 10 x tighter reltol move no end arrival or slew by more than 0.03 %.

OpenSTA keeps one slew per pin and edge: the largest over every arc into it, including arcs whose `when` the side constants make false and the default arc (the worst side state) that stands beside them; `set_disable_timing` on those arcs does not remove their slew in this OpenSTA either (measured on an xor2_1 that ends a path: its pin slew stays at the default arc's). A path that ends in such a cell therefore carries the slew of its slowest side state, by design of graph-based STA, not by an error of the tables; those path-edges are counted in every figure above and named here.

Per path-edge (OpenSTA vs ngspice, ns):

<details><summary>ideal</summary>

| path | input slew / end load | input | end arrival | error | end slew | error |
|---|---|---|---|---|---|---|
| rp1_01: o21ai_1(B1,A1=1,A2=0) [inv_1.A, nand2_1.B, buf_8.A, 3.84 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, 21.3 fF] -> xor2_1(B,A=0) [25.9 fF] -> inv_1(A) [o21ai_1.B1, nor3_1.B, ebufn_2.A, 3.7 fF] -> nand2_1(A,B=1) [nand2_1.A, a21oi_1.B1, nand2_1.B, 25.5 fF] -> nor3_1(A,B=0,C=0) [o21ai_1.B1, 69 fF] | 2.07761 ns / 0.06243 pF | rise | 3.0541 vs 3.0200 | +1.13 % | 1.7879 vs 1.8054 | -0.97 % |
| rp1_01: o21ai_1(B1,A1=1,A2=0) [inv_1.A, nand2_1.B, buf_8.A, 3.84 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, 21.3 fF] -> xor2_1(B,A=0) [25.9 fF] -> inv_1(A) [o21ai_1.B1, nor3_1.B, ebufn_2.A, 3.7 fF] -> nand2_1(A,B=1) [nand2_1.A, a21oi_1.B1, nand2_1.B, 25.5 fF] -> nor3_1(A,B=0,C=0) [o21ai_1.B1, 69 fF] | 2.07761 ns / 0.06243 pF | fall | 2.1842 vs 2.2429 | -2.62 % | 0.4370 vs 0.4604 | -5.08 % |
| rp1_02: o21ai_1(B1,A1=1,A2=1) [mux2_1.A0, 65.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, 28.6 fF] -> xor2_1(A,B=1) [mux2_1.S, a21oi_1.A1, 9.8 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.A1, 46 fF] -> mux2_1(S,A0=1,A1=0) [3.07 fF] | 1.14345 ns / 0.018284 pF | rise | 2.0138 vs 1.9452 | +3.52 % | 0.1273 vs 0.1308 | -2.68 % |
| rp1_02: o21ai_1(B1,A1=1,A2=1) [mux2_1.A0, 65.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, 28.6 fF] -> xor2_1(A,B=1) [mux2_1.S, a21oi_1.A1, 9.8 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.A1, 46 fF] -> mux2_1(S,A0=1,A1=0) [3.07 fF] | 1.14345 ns / 0.018284 pF | fall | 2.0608 vs 2.0301 | +1.51 % | 0.1043 vs 0.1050 | -0.71 % |
| rp1_03: mux2_1(A1,A0=1,S=1) [mux2_1.A0, nand2_1.B, ebufn_2.A, 19.1 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.B, ebufn_2.A, a21oi_1.A1, 1.42 fF] -> nand2_1(B,A=1) [ebufn_2.A, ebufn_2.A, 7.67 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, inv_1.A, 46.7 fF] -> nor3_1(C,A=0,B=0) [ebufn_2.A, 3.38 fF] -> o21ai_1(A2,A1=0,B1=1) [xor2_1.B, ebufn_2.A, 64.1 fF] | 0.03891 ns / 0.015649 pF | rise | 1.6968 vs 1.7326 | -2.06 % | 0.5629 vs 0.5829 | -3.43 % |
| rp1_03: mux2_1(A1,A0=1,S=1) [mux2_1.A0, nand2_1.B, ebufn_2.A, 19.1 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.B, ebufn_2.A, a21oi_1.A1, 1.42 fF] -> nand2_1(B,A=1) [ebufn_2.A, ebufn_2.A, 7.67 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, inv_1.A, 46.7 fF] -> nor3_1(C,A=0,B=0) [ebufn_2.A, 3.38 fF] -> o21ai_1(A2,A1=0,B1=1) [xor2_1.B, ebufn_2.A, 64.1 fF] | 0.03891 ns / 0.015649 pF | fall | 1.8431 vs 1.8372 | +0.32 % | 0.9773 vs 1.0013 | -2.39 % |
| rp1_04: buf_8(A) [a21oi_1.B1, xor2_1.B, inv_1.A, 74.3 fF] -> o21ai_1(B1,A1=1,A2=1) [ebufn_2.A, o21ai_1.B1, inv_1.A, 2.89 fF] -> xor2_1(B,A=0) [ebufn_2.A, nand2_1.B, ebufn_2.A, 1.31 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.A, 3.93 fF] -> a21oi_1(A1,A2=1,B1=0) [mux2_1.A0, xor2_1.A, 1.02 fF] | 0.06738 ns / 0.011049 pF | rise | 0.9294 vs 0.8979 | +3.51 % | 0.2699 vs 0.2853 | -5.38 % |
| rp1_04: buf_8(A) [a21oi_1.B1, xor2_1.B, inv_1.A, 74.3 fF] -> o21ai_1(B1,A1=1,A2=1) [ebufn_2.A, o21ai_1.B1, inv_1.A, 2.89 fF] -> xor2_1(B,A=0) [ebufn_2.A, nand2_1.B, ebufn_2.A, 1.31 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.A, 3.93 fF] -> a21oi_1(A1,A2=1,B1=0) [mux2_1.A0, xor2_1.A, 1.02 fF] | 0.06738 ns / 0.011049 pF | fall | 0.9631 vs 0.9716 | -0.88 % | 0.1924 vs 0.2018 | -4.64 % |
| rp1_05: inv_1(A) [xor2_1.B, 22.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, ebufn_2.A, 15.3 fF] -> ebufn_2(A,TE_B=0) [17.1 fF] -> ebufn_2(A,TE_B=0) [o21ai_1.B1, nand2_1.B, buf_8.A, 12.3 fF] -> nand2_1(A,B=1) [inv_1.A, 3.04 fF] -> buf_8(A) [nand2_1.B, mux2_1.A0, nand2_1.A, 14.8 fF] -> o21ai_1(B1,A1=1,A2=0) [o21ai_1.A2, xor2_1.A, 23 fF] | 0.1114 ns / 0.012904 pF | rise | 1.3863 vs 1.3961 | -0.70 % | 0.2877 vs 0.3069 | -6.28 % |
| rp1_05: inv_1(A) [xor2_1.B, 22.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, ebufn_2.A, 15.3 fF] -> ebufn_2(A,TE_B=0) [17.1 fF] -> ebufn_2(A,TE_B=0) [o21ai_1.B1, nand2_1.B, buf_8.A, 12.3 fF] -> nand2_1(A,B=1) [inv_1.A, 3.04 fF] -> buf_8(A) [nand2_1.B, mux2_1.A0, nand2_1.A, 14.8 fF] -> o21ai_1(B1,A1=1,A2=0) [o21ai_1.A2, xor2_1.A, 23 fF] | 0.1114 ns / 0.012904 pF | fall | 1.2199 vs 1.2548 | -2.79 % | 0.3308 vs 0.3375 | -2.00 % |
| rp1_06: xor2_1(A,B=1) [2.4 fF] -> inv_1(A) [nor3_1.A, 3.86 fF] -> nor3_1(C,A=0,B=0) [nand2_1.B, ebufn_2.A, 30.4 fF] -> mux2_1(S,A0=0,A1=1) [mux2_1.A1, a21oi_1.B1, buf_8.A, 8.67 fF] -> mux2_1(A1,A0=1,S=1) [8.24 fF] -> xor2_1(A,B=0) [nand2_1.B, 29.7 fF] -> o21ai_1(B1,A1=1,A2=1) [buf_8.A, 9.67 fF] -> mux2_1(S,A0=1,A1=0) [64.5 fF] | 0.13332 ns / 0.005387 pF | rise | 1.7615 vs 1.7294 | +1.86 % | 0.2481 vs 0.2501 | -0.80 % |
| rp1_06: xor2_1(A,B=1) [2.4 fF] -> inv_1(A) [nor3_1.A, 3.86 fF] -> nor3_1(C,A=0,B=0) [nand2_1.B, ebufn_2.A, 30.4 fF] -> mux2_1(S,A0=0,A1=1) [mux2_1.A1, a21oi_1.B1, buf_8.A, 8.67 fF] -> mux2_1(A1,A0=1,S=1) [8.24 fF] -> xor2_1(A,B=0) [nand2_1.B, 29.7 fF] -> o21ai_1(B1,A1=1,A2=1) [buf_8.A, 9.67 fF] -> mux2_1(S,A0=1,A1=0) [64.5 fF] | 0.13332 ns / 0.005387 pF | fall | 2.4449 vs 2.4365 | +0.35 % | 0.3204 vs 0.3306 | -3.08 % |
| rp1_07: ebufn_2(A,TE_B=0) [nand2_1.B, mux2_1.S, nand2_1.B, 11.9 fF] -> a21oi_1(A1,A2=1,B1=0) [xor2_1.A, buf_8.A, buf_8.A, 14.9 fF] -> ebufn_2(A,TE_B=0) [xor2_1.B, o21ai_1.A2, 20.4 fF] -> mux2_1(S,A0=1,A1=0) [nand2_1.A, buf_8.A, mux2_1.S, 4.73 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, a21oi_1.A2, 29.2 fF] -> inv_1(A) [8.42 fF] -> xor2_1(B,A=1) [nor3_1.B, mux2_1.S, a21oi_1.B1, 49.8 fF] | 0.0202 ns / 0.005647 pF | rise | 1.9806 vs 1.9778 | +0.14 % | 0.6663 vs 0.6830 | -2.45 % |
| rp1_07: ebufn_2(A,TE_B=0) [nand2_1.B, mux2_1.S, nand2_1.B, 11.9 fF] -> a21oi_1(A1,A2=1,B1=0) [xor2_1.A, buf_8.A, buf_8.A, 14.9 fF] -> ebufn_2(A,TE_B=0) [xor2_1.B, o21ai_1.A2, 20.4 fF] -> mux2_1(S,A0=1,A1=0) [nand2_1.A, buf_8.A, mux2_1.S, 4.73 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, a21oi_1.A2, 29.2 fF] -> inv_1(A) [8.42 fF] -> xor2_1(B,A=1) [nor3_1.B, mux2_1.S, a21oi_1.B1, 49.8 fF] | 0.0202 ns / 0.005647 pF | fall | 1.9125 vs 1.8962 | +0.86 % | 0.4622 vs 0.4740 | -2.49 % |
| rp1_08: a21oi_1(B1,A1=1,A2=0) [nor3_1.A, 13.7 fF] -> ebufn_2(A,TE_B=0) [44.4 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.B1, 6 fF] -> mux2_1(A0,A1=0,S=0) [o21ai_1.A2, 7.84 fF] -> ebufn_2(A,TE_B=0) [11.5 fF] | 0.29277 ns / 0.034023 pF | rise | 0.9945 vs 0.9941 | +0.04 % | 0.1591 vs 0.1608 | -1.07 % |
| rp1_08: a21oi_1(B1,A1=1,A2=0) [nor3_1.A, 13.7 fF] -> ebufn_2(A,TE_B=0) [44.4 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.B1, 6 fF] -> mux2_1(A0,A1=0,S=0) [o21ai_1.A2, 7.84 fF] -> ebufn_2(A,TE_B=0) [11.5 fF] | 0.29277 ns / 0.034023 pF | fall | 1.2461 vs 1.2524 | -0.51 % | 0.2284 vs 0.2345 | -2.57 % |
| rp1_09: ebufn_2(A,TE_B=0) [xor2_1.A, ebufn_2.A, 62.3 fF] -> inv_1(A) [nor3_1.A, a21oi_1.B1, 2.96 fF] -> o21ai_1(A1,A2=0,B1=1) [buf_8.A, a21oi_1.B1, o21ai_1.B1, 9.82 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, buf_8.A, 51.4 fF] -> nand2_1(A,B=1) [xor2_1.A, inv_1.A, 1.95 fF] -> buf_8(A) [o21ai_1.B1, nand2_1.B, 5.86 fF] -> mux2_1(A1,A0=0,S=1) [1.22 fF] | 0.04384 ns / 0.002986 pF | rise | 1.8892 vs 1.9014 | -0.64 % | 0.0594 vs 0.0620 | -4.16 % |
| rp1_09: ebufn_2(A,TE_B=0) [xor2_1.A, ebufn_2.A, 62.3 fF] -> inv_1(A) [nor3_1.A, a21oi_1.B1, 2.96 fF] -> o21ai_1(A1,A2=0,B1=1) [buf_8.A, a21oi_1.B1, o21ai_1.B1, 9.82 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, buf_8.A, 51.4 fF] -> nand2_1(A,B=1) [xor2_1.A, inv_1.A, 1.95 fF] -> buf_8(A) [o21ai_1.B1, nand2_1.B, 5.86 fF] -> mux2_1(A1,A0=0,S=1) [1.22 fF] | 0.04384 ns / 0.002986 pF | fall | 1.4301 vs 1.4511 | -1.45 % | 0.0606 vs 0.0618 | -1.85 % |
| rp1_10: o21ai_1(A2,A1=0,B1=1) [buf_8.A, 61.5 fF] -> buf_8(A) [73.4 fF] -> ebufn_2(A,TE_B=0) [ebufn_2.A, a21oi_1.B1, 5.93 fF] -> inv_1(A) [4.74 fF] -> nand2_1(A,B=1) [xor2_1.A, nor3_1.B, nor3_1.C, 1.52 fF] -> nor3_1(C,A=0,B=0) [o21ai_1.B1, inv_1.A, 1.16 fF] -> xor2_1(A,B=0) [mux2_1.S, 1.96 fF] | 0.12327 ns / 0.00112 pF | rise | 1.6609 vs 1.6611 | -0.01 % | 0.1894 vs 0.1796 | +5.47 % |
| rp1_10: o21ai_1(A2,A1=0,B1=1) [buf_8.A, 61.5 fF] -> buf_8(A) [73.4 fF] -> ebufn_2(A,TE_B=0) [ebufn_2.A, a21oi_1.B1, 5.93 fF] -> inv_1(A) [4.74 fF] -> nand2_1(A,B=1) [xor2_1.A, nor3_1.B, nor3_1.C, 1.52 fF] -> nor3_1(C,A=0,B=0) [o21ai_1.B1, inv_1.A, 1.16 fF] -> xor2_1(A,B=0) [mux2_1.S, 1.96 fF] | 0.12327 ns / 0.00112 pF | fall | 1.6576 vs 1.6775 | -1.18 % | 0.1440 vs 0.0715 | +101.33 % |
| rp1_11: inv_1(A) [5.99 fF] -> nand2_1(A,B=1) [buf_8.A, 3.92 fF] -> ebufn_2(A,TE_B=0) [inv_1.A, xor2_1.B, 6.75 fF] -> nor3_1(A,B=0,C=0) [buf_8.A, ebufn_2.A, 4.3 fF] -> mux2_1(S,A0=1,A1=0) [5.31 fF] | 0.09815 ns / 0.146587 pF | rise | 1.1444 vs 1.1577 | -1.15 % | 0.6495 vs 0.6698 | -3.03 % |
| rp1_11: inv_1(A) [5.99 fF] -> nand2_1(A,B=1) [buf_8.A, 3.92 fF] -> ebufn_2(A,TE_B=0) [inv_1.A, xor2_1.B, 6.75 fF] -> nor3_1(A,B=0,C=0) [buf_8.A, ebufn_2.A, 4.3 fF] -> mux2_1(S,A0=1,A1=0) [5.31 fF] | 0.09815 ns / 0.146587 pF | fall | 1.4419 vs 1.4111 | +2.18 % | 0.4986 vs 0.5007 | -0.42 % |
| rp1_12: a21oi_1(B1,A1=0,A2=1) [54.7 fF] -> inv_1(A) [buf_8.A, nand2_1.A, 7.48 fF] -> nand2_1(B,A=1) [15.3 fF] -> o21ai_1(B1,A1=1,A2=0) [32.7 fF] -> inv_1(A) [ebufn_2.A, o21ai_1.B1, inv_1.A, 19.9 fF] -> mux2_1(S,A0=1,A1=0) [1.11 fF] | 0.02565 ns / 0.244956 pF | rise | 1.9084 vs 1.9820 | -3.72 % | 1.0274 vs 1.0593 | -3.01 % |
| rp1_12: a21oi_1(B1,A1=0,A2=1) [54.7 fF] -> inv_1(A) [buf_8.A, nand2_1.A, 7.48 fF] -> nand2_1(B,A=1) [15.3 fF] -> o21ai_1(B1,A1=1,A2=0) [32.7 fF] -> inv_1(A) [ebufn_2.A, o21ai_1.B1, inv_1.A, 19.9 fF] -> mux2_1(S,A0=1,A1=0) [1.11 fF] | 0.02565 ns / 0.244956 pF | fall | 2.2102 vs 2.2486 | -1.71 % | 0.7860 vs 0.7893 | -0.42 % |

</details>

<details><summary>driver</summary>

| path | input slew / end load | input | end arrival | error | end slew | error |
|---|---|---|---|---|---|---|
| rp1_01: o21ai_1(B1,A1=1,A2=0) [inv_1.A, nand2_1.B, buf_8.A, 3.84 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, 21.3 fF] -> xor2_1(B,A=0) [25.9 fF] -> inv_1(A) [o21ai_1.B1, nor3_1.B, ebufn_2.A, 3.7 fF] -> nand2_1(A,B=1) [nand2_1.A, a21oi_1.B1, nand2_1.B, 25.5 fF] -> nor3_1(A,B=0,C=0) [o21ai_1.B1, 69 fF] | 2.07761 ns / 0.06243 pF | rise | 3.0822 vs 3.0113 | +2.35 % | 1.7880 vs 1.8054 | -0.96 % |
| rp1_01: o21ai_1(B1,A1=1,A2=0) [inv_1.A, nand2_1.B, buf_8.A, 3.84 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, 21.3 fF] -> xor2_1(B,A=0) [25.9 fF] -> inv_1(A) [o21ai_1.B1, nor3_1.B, ebufn_2.A, 3.7 fF] -> nand2_1(A,B=1) [nand2_1.A, a21oi_1.B1, nand2_1.B, 25.5 fF] -> nor3_1(A,B=0,C=0) [o21ai_1.B1, 69 fF] | 2.07761 ns / 0.06243 pF | fall | 2.2258 vs 2.2204 | +0.24 % | 0.4518 vs 0.4605 | -1.88 % |
| rp1_02: o21ai_1(B1,A1=1,A2=1) [mux2_1.A0, 65.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, 28.6 fF] -> xor2_1(A,B=1) [mux2_1.S, a21oi_1.A1, 9.8 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.A1, 46 fF] -> mux2_1(S,A0=1,A1=0) [3.07 fF] | 1.14345 ns / 0.018284 pF | rise | 2.0811 vs 1.9890 | +4.63 % | 0.1277 vs 0.1308 | -2.39 % |
| rp1_02: o21ai_1(B1,A1=1,A2=1) [mux2_1.A0, 65.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, 28.6 fF] -> xor2_1(A,B=1) [mux2_1.S, a21oi_1.A1, 9.8 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.A1, 46 fF] -> mux2_1(S,A0=1,A1=0) [3.07 fF] | 1.14345 ns / 0.018284 pF | fall | 2.0993 vs 2.0467 | +2.57 % | 0.1046 vs 0.1050 | -0.36 % |
| rp1_03: mux2_1(A1,A0=1,S=1) [mux2_1.A0, nand2_1.B, ebufn_2.A, 19.1 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.B, ebufn_2.A, a21oi_1.A1, 1.42 fF] -> nand2_1(B,A=1) [ebufn_2.A, ebufn_2.A, 7.67 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, inv_1.A, 46.7 fF] -> nor3_1(C,A=0,B=0) [ebufn_2.A, 3.38 fF] -> o21ai_1(A2,A1=0,B1=1) [xor2_1.B, ebufn_2.A, 64.1 fF] | 0.03891 ns / 0.015649 pF | rise | 1.7450 vs 1.7371 | +0.45 % | 0.5737 vs 0.5828 | -1.56 % |
| rp1_03: mux2_1(A1,A0=1,S=1) [mux2_1.A0, nand2_1.B, ebufn_2.A, 19.1 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.B, ebufn_2.A, a21oi_1.A1, 1.42 fF] -> nand2_1(B,A=1) [ebufn_2.A, ebufn_2.A, 7.67 fF] -> ebufn_2(A,TE_B=0) [nor3_1.C, inv_1.A, 46.7 fF] -> nor3_1(C,A=0,B=0) [ebufn_2.A, 3.38 fF] -> o21ai_1(A2,A1=0,B1=1) [xor2_1.B, ebufn_2.A, 64.1 fF] | 0.03891 ns / 0.015649 pF | fall | 1.8716 vs 1.8391 | +1.77 % | 0.9774 vs 1.0013 | -2.38 % |
| rp1_04: buf_8(A) [a21oi_1.B1, xor2_1.B, inv_1.A, 74.3 fF] -> o21ai_1(B1,A1=1,A2=1) [ebufn_2.A, o21ai_1.B1, inv_1.A, 2.89 fF] -> xor2_1(B,A=0) [ebufn_2.A, nand2_1.B, ebufn_2.A, 1.31 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.A, 3.93 fF] -> a21oi_1(A1,A2=1,B1=0) [mux2_1.A0, xor2_1.A, 1.02 fF] | 0.06738 ns / 0.011049 pF | rise | 0.9506 vs 0.9031 | +5.26 % | 0.2703 vs 0.2853 | -5.26 % |
| rp1_04: buf_8(A) [a21oi_1.B1, xor2_1.B, inv_1.A, 74.3 fF] -> o21ai_1(B1,A1=1,A2=1) [ebufn_2.A, o21ai_1.B1, inv_1.A, 2.89 fF] -> xor2_1(B,A=0) [ebufn_2.A, nand2_1.B, ebufn_2.A, 1.31 fF] -> mux2_1(S,A0=0,A1=1) [nand2_1.A, 3.93 fF] -> a21oi_1(A1,A2=1,B1=0) [mux2_1.A0, xor2_1.A, 1.02 fF] | 0.06738 ns / 0.011049 pF | fall | 0.9857 vs 0.9743 | +1.17 % | 0.1963 vs 0.2018 | -2.72 % |
| rp1_05: inv_1(A) [xor2_1.B, 22.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, ebufn_2.A, 15.3 fF] -> ebufn_2(A,TE_B=0) [17.1 fF] -> ebufn_2(A,TE_B=0) [o21ai_1.B1, nand2_1.B, buf_8.A, 12.3 fF] -> nand2_1(A,B=1) [inv_1.A, 3.04 fF] -> buf_8(A) [nand2_1.B, mux2_1.A0, nand2_1.A, 14.8 fF] -> o21ai_1(B1,A1=1,A2=0) [o21ai_1.A2, xor2_1.A, 23 fF] | 0.1114 ns / 0.012904 pF | rise | 1.4402 vs 1.4132 | +1.91 % | 0.2878 vs 0.3069 | -6.24 % |
| rp1_05: inv_1(A) [xor2_1.B, 22.9 fF] -> a21oi_1(B1,A1=0,A2=0) [nand2_1.A, ebufn_2.A, 15.3 fF] -> ebufn_2(A,TE_B=0) [17.1 fF] -> ebufn_2(A,TE_B=0) [o21ai_1.B1, nand2_1.B, buf_8.A, 12.3 fF] -> nand2_1(A,B=1) [inv_1.A, 3.04 fF] -> buf_8(A) [nand2_1.B, mux2_1.A0, nand2_1.A, 14.8 fF] -> o21ai_1(B1,A1=1,A2=0) [o21ai_1.A2, xor2_1.A, 23 fF] | 0.1114 ns / 0.012904 pF | fall | 1.2707 vs 1.2621 | +0.68 % | 0.3310 vs 0.3375 | -1.92 % |
| rp1_06: xor2_1(A,B=1) [2.4 fF] -> inv_1(A) [nor3_1.A, 3.86 fF] -> nor3_1(C,A=0,B=0) [nand2_1.B, ebufn_2.A, 30.4 fF] -> mux2_1(S,A0=0,A1=1) [mux2_1.A1, a21oi_1.B1, buf_8.A, 8.67 fF] -> mux2_1(A1,A0=1,S=1) [8.24 fF] -> xor2_1(A,B=0) [nand2_1.B, 29.7 fF] -> o21ai_1(B1,A1=1,A2=1) [buf_8.A, 9.67 fF] -> mux2_1(S,A0=1,A1=0) [64.5 fF] | 0.13332 ns / 0.005387 pF | rise | 1.8133 vs 1.7387 | +4.29 % | 0.2487 vs 0.2501 | -0.56 % |
| rp1_06: xor2_1(A,B=1) [2.4 fF] -> inv_1(A) [nor3_1.A, 3.86 fF] -> nor3_1(C,A=0,B=0) [nand2_1.B, ebufn_2.A, 30.4 fF] -> mux2_1(S,A0=0,A1=1) [mux2_1.A1, a21oi_1.B1, buf_8.A, 8.67 fF] -> mux2_1(A1,A0=1,S=1) [8.24 fF] -> xor2_1(A,B=0) [nand2_1.B, 29.7 fF] -> o21ai_1(B1,A1=1,A2=1) [buf_8.A, 9.67 fF] -> mux2_1(S,A0=1,A1=0) [64.5 fF] | 0.13332 ns / 0.005387 pF | fall | 2.4857 vs 2.4392 | +1.90 % | 0.3207 vs 0.3306 | -2.99 % |
| rp1_07: ebufn_2(A,TE_B=0) [nand2_1.B, mux2_1.S, nand2_1.B, 11.9 fF] -> a21oi_1(A1,A2=1,B1=0) [xor2_1.A, buf_8.A, buf_8.A, 14.9 fF] -> ebufn_2(A,TE_B=0) [xor2_1.B, o21ai_1.A2, 20.4 fF] -> mux2_1(S,A0=1,A1=0) [nand2_1.A, buf_8.A, mux2_1.S, 4.73 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, a21oi_1.A2, 29.2 fF] -> inv_1(A) [8.42 fF] -> xor2_1(B,A=1) [nor3_1.B, mux2_1.S, a21oi_1.B1, 49.8 fF] | 0.0202 ns / 0.005647 pF | rise | 2.0208 vs 1.9808 | +2.02 % | 0.6667 vs 0.6830 | -2.39 % |
| rp1_07: ebufn_2(A,TE_B=0) [nand2_1.B, mux2_1.S, nand2_1.B, 11.9 fF] -> a21oi_1(A1,A2=1,B1=0) [xor2_1.A, buf_8.A, buf_8.A, 14.9 fF] -> ebufn_2(A,TE_B=0) [xor2_1.B, o21ai_1.A2, 20.4 fF] -> mux2_1(S,A0=1,A1=0) [nand2_1.A, buf_8.A, mux2_1.S, 4.73 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, a21oi_1.A2, 29.2 fF] -> inv_1(A) [8.42 fF] -> xor2_1(B,A=1) [nor3_1.B, mux2_1.S, a21oi_1.B1, 49.8 fF] | 0.0202 ns / 0.005647 pF | fall | 1.9389 vs 1.8977 | +2.17 % | 0.4638 vs 0.4740 | -2.16 % |
| rp1_08: a21oi_1(B1,A1=1,A2=0) [nor3_1.A, 13.7 fF] -> ebufn_2(A,TE_B=0) [44.4 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.B1, 6 fF] -> mux2_1(A0,A1=0,S=0) [o21ai_1.A2, 7.84 fF] -> ebufn_2(A,TE_B=0) [11.5 fF] | 0.29277 ns / 0.034023 pF | rise | 1.0141 vs 1.0117 | +0.24 % | 0.1592 vs 0.1608 | -1.02 % |
| rp1_08: a21oi_1(B1,A1=1,A2=0) [nor3_1.A, 13.7 fF] -> ebufn_2(A,TE_B=0) [44.4 fF] -> ebufn_2(A,TE_B=0) [a21oi_1.B1, 6 fF] -> mux2_1(A0,A1=0,S=0) [o21ai_1.A2, 7.84 fF] -> ebufn_2(A,TE_B=0) [11.5 fF] | 0.29277 ns / 0.034023 pF | fall | 1.2690 vs 1.2643 | +0.37 % | 0.2285 vs 0.2344 | -2.50 % |
| rp1_09: ebufn_2(A,TE_B=0) [xor2_1.A, ebufn_2.A, 62.3 fF] -> inv_1(A) [nor3_1.A, a21oi_1.B1, 2.96 fF] -> o21ai_1(A1,A2=0,B1=1) [buf_8.A, a21oi_1.B1, o21ai_1.B1, 9.82 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, buf_8.A, 51.4 fF] -> nand2_1(A,B=1) [xor2_1.A, inv_1.A, 1.95 fF] -> buf_8(A) [o21ai_1.B1, nand2_1.B, 5.86 fF] -> mux2_1(A1,A0=0,S=1) [1.22 fF] | 0.04384 ns / 0.002986 pF | rise | 1.9275 vs 1.9061 | +1.12 % | 0.0594 vs 0.0620 | -4.09 % |
| rp1_09: ebufn_2(A,TE_B=0) [xor2_1.A, ebufn_2.A, 62.3 fF] -> inv_1(A) [nor3_1.A, a21oi_1.B1, 2.96 fF] -> o21ai_1(A1,A2=0,B1=1) [buf_8.A, a21oi_1.B1, o21ai_1.B1, 9.82 fF] -> ebufn_2(A,TE_B=0) [xor2_1.A, buf_8.A, 51.4 fF] -> nand2_1(A,B=1) [xor2_1.A, inv_1.A, 1.95 fF] -> buf_8(A) [o21ai_1.B1, nand2_1.B, 5.86 fF] -> mux2_1(A1,A0=0,S=1) [1.22 fF] | 0.04384 ns / 0.002986 pF | fall | 1.4605 vs 1.4535 | +0.49 % | 0.0608 vs 0.0618 | -1.63 % |
| rp1_10: o21ai_1(A2,A1=0,B1=1) [buf_8.A, 61.5 fF] -> buf_8(A) [73.4 fF] -> ebufn_2(A,TE_B=0) [ebufn_2.A, a21oi_1.B1, 5.93 fF] -> inv_1(A) [4.74 fF] -> nand2_1(A,B=1) [xor2_1.A, nor3_1.B, nor3_1.C, 1.52 fF] -> nor3_1(C,A=0,B=0) [o21ai_1.B1, inv_1.A, 1.16 fF] -> xor2_1(A,B=0) [mux2_1.S, 1.96 fF] | 0.12327 ns / 0.00112 pF | rise | 1.6930 vs 1.6710 | +1.31 % | 0.1960 vs 0.1796 | +9.16 % |
| rp1_10: o21ai_1(A2,A1=0,B1=1) [buf_8.A, 61.5 fF] -> buf_8(A) [73.4 fF] -> ebufn_2(A,TE_B=0) [ebufn_2.A, a21oi_1.B1, 5.93 fF] -> inv_1(A) [4.74 fF] -> nand2_1(A,B=1) [xor2_1.A, nor3_1.B, nor3_1.C, 1.52 fF] -> nor3_1(C,A=0,B=0) [o21ai_1.B1, inv_1.A, 1.16 fF] -> xor2_1(A,B=0) [mux2_1.S, 1.96 fF] | 0.12327 ns / 0.00112 pF | fall | 1.6974 vs 1.6837 | +0.81 % | 0.1579 vs 0.0715 | +120.79 % |
| rp1_11: inv_1(A) [5.99 fF] -> nand2_1(A,B=1) [buf_8.A, 3.92 fF] -> ebufn_2(A,TE_B=0) [inv_1.A, xor2_1.B, 6.75 fF] -> nor3_1(A,B=0,C=0) [buf_8.A, ebufn_2.A, 4.3 fF] -> mux2_1(S,A0=1,A1=0) [5.31 fF] | 0.09815 ns / 0.146587 pF | rise | 1.1851 vs 1.1695 | +1.34 % | 0.6498 vs 0.6698 | -3.00 % |
| rp1_11: inv_1(A) [5.99 fF] -> nand2_1(A,B=1) [buf_8.A, 3.92 fF] -> ebufn_2(A,TE_B=0) [inv_1.A, xor2_1.B, 6.75 fF] -> nor3_1(A,B=0,C=0) [buf_8.A, ebufn_2.A, 4.3 fF] -> mux2_1(S,A0=1,A1=0) [5.31 fF] | 0.09815 ns / 0.146587 pF | fall | 1.4588 vs 1.4165 | +2.99 % | 0.4988 vs 0.5007 | -0.38 % |
| rp1_12: a21oi_1(B1,A1=0,A2=1) [54.7 fF] -> inv_1(A) [buf_8.A, nand2_1.A, 7.48 fF] -> nand2_1(B,A=1) [15.3 fF] -> o21ai_1(B1,A1=1,A2=0) [32.7 fF] -> inv_1(A) [ebufn_2.A, o21ai_1.B1, inv_1.A, 19.9 fF] -> mux2_1(S,A0=1,A1=0) [1.11 fF] | 0.02565 ns / 0.244956 pF | rise | 1.9776 vs 1.9862 | -0.43 % | 1.0275 vs 1.0593 | -3.00 % |
| rp1_12: a21oi_1(B1,A1=0,A2=1) [54.7 fF] -> inv_1(A) [buf_8.A, nand2_1.A, 7.48 fF] -> nand2_1(B,A=1) [15.3 fF] -> o21ai_1(B1,A1=1,A2=0) [32.7 fF] -> inv_1(A) [ebufn_2.A, o21ai_1.B1, inv_1.A, 19.9 fF] -> mux2_1(S,A0=1,A1=0) [1.11 fF] | 0.02565 ns / 0.244956 pF | fall | 2.2658 vs 2.2500 | +0.70 % | 0.7861 vs 0.7893 | -0.41 % |

</details>


## Off-grid interpolation: OpenSTA vs direct ngspice

1872 probes (seed 2, 1 per kit grid cell, per combinational Liberty arc and output edge of the nine cells; default arcs that stand beside `when` arcs are left out, as case analysis disables them), none on an index value of the Liberty compared; each Liberty characterised afresh on its grid. Bound (mission): worst error <= 5 %.

| Liberty grid | simulated points | worst delay error | worst slew error | within bound |
|---|---|---|---|---|
| kit: kit grid (7 x 7) | 3332 | 17.81 % | 13.71 % | no |
| refined: loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.5 of the first 1 interval(s) | 5200 | 2.60 % | 2.23 % | yes |

Worst |error| by kit load interval (delay / slew):

| load interval | kit | refined |
|---|---|---|
| 0 | 17.81 % / 13.71 % | 2.60 % / 2.14 % |
| 1 | 2.34 % / 2.15 % | 2.34 % / 2.15 % |
| 2 | 2.59 % / 2.05 % | 2.59 % / 2.05 % |
| 3 | 2.60 % / 2.14 % | 2.60 % / 2.14 % |
| 4 | 2.27 % / 2.23 % | 2.27 % / 2.23 % |
| 5 | 1.94 % / 2.08 % | 1.94 % / 2.08 % |

Worst |error| by cell (delay / slew):

| cell | kit | refined |
|---|---|---|
| sg13g2_inv_1 | 17.81 % / 13.71 % | 2.53 % / 2.05 % |
| sg13g2_nand2_1 | 14.73 % / 9.78 % | 2.60 % / 2.14 % |
| sg13g2_nor3_1 | 10.82 % / 9.28 % | 2.60 % / 2.23 % |
| sg13g2_a21oi_1 | 15.11 % / 11.46 % | 2.57 % / 2.15 % |
| sg13g2_o21ai_1 | 15.23 % / 10.85 % | 2.59 % / 2.12 % |
| sg13g2_xor2_1 | 12.87 % / 9.60 % | 2.29 % / 1.90 % |
| sg13g2_mux2_1 | 5.23 % / 5.60 % | 1.57 % / 1.95 % |
| sg13g2_ebufn_2 | 2.41 % / 4.39 % | 1.18 % / 1.04 % |
| sg13g2_buf_8 | 6.16 % / 5.46 % | 1.67 % / 0.96 % |

kit, worst delay: sg13g2_inv_1 A fall -> Y rise (side -) at slew 0.87245 ns, load 0.0052332 pF.

kit, worst slew: sg13g2_inv_1 A fall -> Y rise (side -) at slew 0.54476 ns, load 0.0062216 pF.

refined, worst delay: sg13g2_nor3_1 B rise -> Y fall (side {'A': 0, 'C': 0}) at slew 1.6359 ns, load 0.015748 pF.

refined, worst slew: sg13g2_nor3_1 B rise -> Y fall (side {'A': 0, 'C': 0}) at slew 0.91778 ns, load 0.12566 pF.

## Choosing the refinement rule

Probes: 1872 (seed 1, a different seed from the check above), same method. In each round one dense run (every kit point kept) is cut down to each candidate, whose Liberty is then interpolated by OpenSTA at the probes. Cost = simulated points of the nine cells (timing and passive transitions; leakage not counted).

### Round 'loads' (dense run: loads at 0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75 of the first 3 interval(s))

| candidate | simulated points | worst delay | worst slew | load interval 0 (delay / slew) | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|---|---|
| kit grid (7 x 7) | 3332 (1.00 x) | 16.73 % | 12.56 % | 16.73 % / 12.56 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.5 of the first 1 interval(s) | 3738 (1.12 x) | 10.92 % | 8.74 % | 10.92 % / 8.74 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.25, 0.5 of the first 1 interval(s) | 4144 (1.24 x) | 9.21 % | 7.82 % | 9.21 % / 7.82 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 1 interval(s) | 4550 (1.37 x) | 7.30 % | 8.67 % | 7.30 % / 8.67 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.15, 0.35, 0.65 of the first 1 interval(s) | 4956 (1.49 x) | 7.05 % | 8.96 % | 7.05 % / 8.96 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.25, 0.5 of the first 2 interval(s) | 4956 (1.49 x) | 9.21 % | 7.82 % | 9.21 % / 7.82 % | 1.83 % / 1.64 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 2 interval(s) | 5768 (1.73 x) | 7.30 % | 8.67 % | 7.30 % / 8.67 % | 1.83 % / 1.64 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 3 interval(s) | 6986 (2.10 x) | 7.30 % | 8.67 % | 7.30 % / 8.67 % | 1.83 % / 1.64 % | 1.86 % / 1.75 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.15, 0.35, 0.65 of the first 3 interval(s) | 8204 (2.46 x) | 7.05 % | 8.96 % | 7.05 % / 8.96 % | 1.84 % / 1.67 % | 1.81 % / 1.73 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75 of the first 3 interval(s) | 13076 (3.92 x) | 6.86 % | 8.89 % | 6.86 % / 8.89 % | 1.78 % / 1.64 % | 1.79 % / 1.71 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |

Worst point of the densest candidates: loads at 0.05, 0.15, 0.35, 0.65 of the first 3 interval(s): slew of sg13g2_nand2_1 A fall -> Y rise at slew 0.060523 ns, load 0.0045923 pF; loads at 0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75 of the first 3 interval(s): slew of sg13g2_nand2_1 A fall -> Y rise at slew 0.060523 ns, load 0.0045923 pF.

### Round 'slews and loads' (dense run: loads at 0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75 of the first 1 interval(s); slews at 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s))

| candidate | simulated points | worst delay | worst slew | load interval 0 (delay / slew) | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|---|---|
| kit grid (7 x 7) | 3332 (1.00 x) | 16.73 % | 12.56 % | 16.73 % / 12.56 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.25, 0.5 of the first 1 interval(s) | 4144 (1.24 x) | 9.21 % | 7.82 % | 9.21 % / 7.82 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 1 interval(s) | 4550 (1.37 x) | 7.30 % | 8.67 % | 7.30 % / 8.67 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.15, 0.35, 0.65 of the first 1 interval(s) | 4956 (1.49 x) | 7.05 % | 8.96 % | 7.05 % / 8.96 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| slews at 0.5 of the first 1 interval(s) | 3808 (1.14 x) | 16.73 % | 12.56 % | 16.73 % / 12.56 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| slews at 0.25, 0.5 of the first 1 interval(s) | 4284 (1.29 x) | 16.73 % | 12.56 % | 16.73 % / 12.56 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.25, 0.5 of the first 1 interval(s); slews at 0.5 of the first 1 interval(s) | 4736 (1.42 x) | 5.99 % | 4.65 % | 5.99 % / 4.65 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.5 of the first 1 interval(s) | 5200 (1.56 x) | 2.99 % | 2.47 % | 2.99 % / 2.47 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.25, 0.5 of the first 1 interval(s); slews at 0.25, 0.5 of the first 1 interval(s) | 5328 (1.60 x) | 5.99 % | 4.65 % | 5.99 % / 4.65 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.25, 0.5 of the first 1 interval(s) | 5850 (1.76 x) | 2.99 % | 2.47 % | 2.99 % / 2.47 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.15, 0.35, 0.65 of the first 1 interval(s); slews at 0.25, 0.5 of the first 1 interval(s) | 6372 (1.91 x) | 2.64 % | 2.40 % | 2.46 % / 1.85 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.1, 0.25, 0.5 of the first 1 interval(s) | 6500 (1.95 x) | 2.99 % | 2.47 % | 2.99 % / 2.47 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.25, 0.5, 0.75 of the first 1 interval(s) | 6500 (1.95 x) | 2.99 % | 2.47 % | 2.99 % / 2.47 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s); slews at 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s) | 8426 (2.53 x) | 2.64 % | 2.40 % | 2.55 % / 2.02 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |
| loads at 0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75 of the first 1 interval(s); slews at 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s) | 10340 (3.10 x) | 2.64 % | 2.40 % | 1.90 % / 1.53 % | 2.58 % / 2.11 % | 2.51 % / 2.04 % | 2.64 % / 2.08 % | 2.25 % / 2.40 % | 1.97 % / 2.12 % |

Worst point of the densest candidates: loads at 0.05, 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s); slews at 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s): delay of sg13g2_inv_1 A fall -> Y rise at slew 1.8163 ns, load 0.079126 pF; loads at 0.05, 0.1, 0.15, 0.25, 0.35, 0.5, 0.65, 0.75 of the first 1 interval(s); slews at 0.1, 0.25, 0.5, 0.75 of the first 1 interval(s): delay of sg13g2_inv_1 A fall -> Y rise at slew 1.8163 ns, load 0.079126 pF.

Reading the two rounds: on the kit grid every load interval but the first is already within 2.64 %, so only the first intervals are refined; loads alone get no better than 7.30 % / 8.67 % (loads at 0.1, 0.25, 0.5 of the first 1 interval(s)) because the worst points left have fast input slews (first slew interval); loads and slews together meet the bound. **Chosen rule** = the cheapest candidate within 5 %: loads at 0.1, 0.25, 0.5 of the first 1 interval(s); slews at 0.5 of the first 1 interval(s) (5200 points, 1.56 x the kit grid; worst 2.99 % delay / 2.47 % slew on this seed). It is `src/peakcurrent/config_files/grid_refined.toml`, checked above on a fresh seed with a library characterised directly on it.
