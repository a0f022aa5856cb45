# Accuracy at fast_1p32V_m40C: our tables vs the kit's sg13g2_stdcell_fast_1p32V_m40C.lib

Corner mos_ff/res_bcs, -40 C, 1.32 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 2.5 % | 4.3 % | 4.6 % | 3.1 % | 5.5 % | 6.1 % | yes | -2.5 % |
| sg13g2_nand2_1 | 196 | 1.8 % | 4.1 % | 23.7 % | 1.6 % | 5.1 % | 5.9 % | yes | -1.5 % |
| sg13g2_nor3_1 | 294 | 1.9 % | 3.3 % | 18.9 % | 1.6 % | 4.0 % | 5.6 % | yes | -1.6 % |
| sg13g2_a21oi_1 | 588 | 2.1 % | 3.7 % | 5.9 % | 1.7 % | 4.6 % | 5.8 % | yes | -1.8 % |
| sg13g2_o21ai_1 | 392 | 1.8 % | 4.3 % | 60.7 % | 1.4 % | 5.0 % | 61.3 % | yes | -1.1 % |
| sg13g2_xor2_1 | 588 | 1.5 % | 3.5 % | 169.8 % | 1.4 % | 3.6 % | 32.9 % | yes | -1.2 % |
| sg13g2_mux2_1 | 490 | 1.1 % | 4.7 % | 35.0 % | 2.0 % | 4.7 % | 7.6 % | yes | -0.4 % |
| sg13g2_ebufn_2 | 294 | 4.6 % | 24.8 % | 641.7 % | 3.7 % | 10.9 % | 112.2 % | yes | -1.3 % |
| sg13g2_buf_8 | 98 | 7.6 % | 11.4 % | 15.3 % | 4.1 % | 14.2 % | 19.9 % | yes | -7.6 % |
| **all** | 3038 | 1.8 % | 5.8 % | 641.7 % | 1.9 % | 5.1 % | 112.2 % | yes | -1.3 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 1862 | 1.8 % | 5.5 % | 169.8 % | yes |
| combinational | transition | 1862 | 1.8 % | 4.8 % | 91.6 % | yes |
| combinational, when | delay | 980 | 1.6 % | 3.5 % | 6.3 % | yes |
| combinational, when | transition | 980 | 1.8 % | 4.4 % | 7.6 % | yes |
| three_state_disable | delay | 98 | 7.7 % | 10.5 % | 10.8 % | yes |
| three_state_disable | transition | 98 | 7.7 % | 10.5 % | 10.8 % | yes |
| three_state_enable | delay | 98 | 14.3 % | 31.1 % | 641.7 % | yes |
| three_state_enable | transition | 98 | 2.0 % | 22.4 % | 112.2 % | yes |

### Histogram of delay and slew errors

```
       0-1 %   1718 #################################
       1-2 %   1578 ##############################
       2-5 %   2111 ########################################
      5-10 %    426 ########
     10-15 %    101 ##
     15-25 %     54 #
     25-50 %     59 #
    50-100 %     22 
   100-inf %      7 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.00594229 | -0.2168 | 0.04002 | 641.7 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.2299 | 0.08518 | 169.8 % |
| sg13g2_xor2_1 | A->X combinational | cell_rise | 2.5074 | 0.001 | 0.2821 | 0.1349 | 109.1 % |
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.05296 | 0.02927 | 80.9 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.05848 | 0.03274 | 78.6 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 2.0 %, worst 169.8 %; the `when` arcs of the same cells, state by state: median 1.7 %, worst 7.6 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (503 values), the kit's own default is its slowest state (within 10 % of the spread) at 84% of them, as ours is; at the other 16% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 11.5 %, worst 169.8 %, against median 1.9 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2): median 14.3 %, worst 641.7 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.08 x (ours 1.06 x), cell_fall 1.46 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. 2 of our 98 delays are negative (the kit's: 0), all at input slews of 1.263 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.
- **three_state_disable** (ebufn_2): median 7.7 %, worst 10.8 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 131.3 % | 311.2 % | 3.0 % | 59.9 % | 43.0 % | 81.6 % |
| sg13g2_nand2_1 | 114.1 % | 487.6 % | 7.2 % | 58.7 % | 35.0 % | 81.6 % |
| sg13g2_nor3_1 | 63.2 % | 159.1 % | 6.4 % | 23.0 % | 73.1 % | 97.9 % |
| sg13g2_a21oi_1 | 102.3 % | 266.1 % | 6.6 % | 62.0 % | 59.1 % | 97.3 % |
| sg13g2_o21ai_1 | 109.0 % | 342.2 % | 8.6 % | 80.6 % | 66.9 % | 97.5 % |
| sg13g2_xor2_1 | 43.1 % | 157.1 % | 6.3 % | 30.9 % | 42.4 % | 89.2 % |
| sg13g2_mux2_1 | 40.1 % | 222.7 % | 32.7 % | 192.0 % | 39.3 % | 70.8 % |
| sg13g2_ebufn_2 | 70.9 % | 2854.1 % | - | - | 34.3 % | 73.5 % |
| sg13g2_buf_8 | 12.8 % | 35.7 % | 11.8 % | 17.2 % | 19.9 % | 38.6 % |
| **all** | 66.0 % | 2854.1 % | 8.4 % | 192.0 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     24 #
       1-2 %     13 
       2-5 %     41 #
      5-10 %     84 ###
     10-15 %     84 ###
     15-25 %    240 #########
     25-50 %    688 #########################
    50-100 %    662 ########################
   100-inf %   1104 ########################################

       0-1 %    166 #######################
       1-2 %    114 ###############
       2-5 %    195 ##########################
      5-10 %    295 ########################################
     10-15 %    164 ######################
     15-25 %    180 ########################
     25-50 %    208 ############################
    50-100 %     38 #####
   100-inf %     12 ##
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 66.0 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 14.3 %, and the rise+fall cycle energy, which no partition changes, gives 8.4 % (p90 35.8 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 10.0 fJ (median over slews); the kit's S pin energy per cycle is 11.8 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 49.5 % (worst 97.9 %); with the input drivers' power added, from the same operating points: 2.3 % (worst 7.6 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 8.4 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 2.3 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00395 | 0.00310 | 0.00395 | 0.00301 |
| sg13g2_nand2_1 | A | 0.00395 | 0.00309 | 0.00395 | 0.00306 |
| sg13g2_nand2_1 | B | 0.00390 | 0.00334 | 0.00381 | 0.00305 |
| sg13g2_nor3_1 | A | 0.00385 | 0.00315 | 0.00385 | 0.00335 |
| sg13g2_nor3_1 | B | 0.00387 | 0.00321 | 0.00377 | 0.00328 |
| sg13g2_nor3_1 | C | 0.00403 | 0.00319 | 0.00379 | 0.00298 |
| sg13g2_a21oi_1 | A1 | 0.00378 | 0.00315 | 0.00386 | 0.00331 |
| sg13g2_a21oi_1 | A2 | 0.00374 | 0.00334 | 0.00372 | 0.00327 |
| sg13g2_a21oi_1 | B1 | 0.00395 | 0.00314 | 0.00393 | 0.00298 |
| sg13g2_o21ai_1 | A1 | 0.00412 | 0.00374 | 0.00408 | 0.00357 |
| sg13g2_o21ai_1 | A2 | 0.00428 | 0.00382 | 0.00406 | 0.00334 |
| sg13g2_o21ai_1 | B1 | 0.00434 | 0.00350 | 0.00434 | 0.00334 |
| sg13g2_xor2_1 | A | 0.00620 | 0.00628 | 0.00620 | 0.00623 |
| sg13g2_xor2_1 | B | 0.00544 | 0.00555 | 0.00532 | 0.00542 |
| sg13g2_mux2_1 | A0 | 0.00372 | 0.00304 | 0.00372 | 0.00294 |
| sg13g2_mux2_1 | A1 | 0.00372 | 0.00315 | 0.00372 | 0.00305 |
| sg13g2_mux2_1 | S | 0.00603 | 0.00555 | 0.00594 | 0.00550 |
| sg13g2_ebufn_2 | A | 0.00348 | 0.00286 | 0.00348 | 0.00280 |
| sg13g2_ebufn_2 | TE_B | 0.00659 | 0.00699 | 0.00670 | 0.00678 |
| sg13g2_buf_8 | A | 0.01031 | 0.00936 | 0.01031 | 0.00913 |

![error histograms](accuracy_fast_1p32V_m40C.png)
