# Accuracy at ff: our tables vs the kit's sg13g2_stdcell_fast_1p32V_m40C.lib

Corner mos_ff/res_bcs, -40 C, 1.32 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 3.3 % | 9.2 % | 11.4 % | 4.6 % | 13.8 % | 17.1 % | yes |
| sg13g2_nand2_1 | 196 | 3.7 % | 8.5 % | 30.7 % | 3.8 % | 11.3 % | 13.4 % | yes |
| sg13g2_nor3_1 | 294 | 2.9 % | 9.4 % | 27.9 % | 3.0 % | 13.5 % | 17.5 % | yes |
| sg13g2_a21oi_1 | 588 | 3.4 % | 8.4 % | 11.7 % | 3.8 % | 12.3 % | 17.5 % | yes |
| sg13g2_o21ai_1 | 392 | 3.2 % | 8.3 % | 63.8 % | 3.3 % | 10.3 % | 52.5 % | yes |
| sg13g2_xor2_1 | 588 | 2.0 % | 6.5 % | 177.6 % | 1.9 % | 7.2 % | 32.8 % | yes |
| sg13g2_mux2_1 | 490 | 1.6 % | 5.8 % | 32.8 % | 2.0 % | 3.6 % | 11.7 % | yes |
| sg13g2_ebufn_2 | 294 | 13.4 % | 46.7 % | 718.9 % | 6.3 % | 189.0 % | 450.2 % | yes |
| sg13g2_buf_8 | 98 | 6.5 % | 10.5 % | 20.7 % | 3.9 % | 10.4 % | 21.6 % | yes |
| **all** | 3038 | 2.8 % | 9.5 % | 718.9 % | 2.5 % | 12.2 % | 450.2 % | yes |

### By arc type

| arc type | quantity | points | median | p90 | worst |
|---|---|---|---|---|---|
| combinational | delay | 1862 | 3.0 % | 8.8 % | 177.6 % |
| combinational | transition | 1862 | 2.7 % | 10.5 % | 91.3 % |
| combinational, when | delay | 980 | 2.1 % | 7.3 % | 11.7 % |
| combinational, when | transition | 980 | 2.1 % | 9.8 % | 17.5 % |
| three_state_disable | delay | 98 | 25.1 % | 47.4 % | 48.3 % |
| three_state_disable | transition | 98 | 74.5 % | 417.0 % | 450.2 % |
| three_state_enable | delay | 98 | 13.1 % | 30.8 % | 718.9 % |
| three_state_enable | transition | 98 | 2.3 % | 27.2 % | 112.2 % |

### Histogram of delay and slew errors

```
       0-1 %   1284 ##############################
       1-2 %   1177 ###########################
       2-5 %   1718 ########################################
      5-10 %   1198 ############################
     10-15 %    309 #######
     15-25 %    158 ####
     25-50 %    123 ###
    50-100 %     60 #
   100-inf %     49 #
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.00594229 | -0.2477 | 0.04002 | 718.9 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.2364 | 0.08518 | 177.6 % |
| sg13g2_xor2_1 | A->X combinational | cell_rise | 2.5074 | 0.001 | 0.2924 | 0.1349 | 116.7 % |
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.05182 | 0.02927 | 77.0 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.05773 | 0.03274 | 76.3 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 3.2 %, worst 177.6 %; the `when` arcs of the same cells, state by state: median 2.1 %, worst 17.5 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (503 values), the kit's own default is its slowest state (within 10 % of the spread) at 84% of them, as ours is; at the other 16% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.2 %, worst 177.6 %, against median 3.3 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2 TE_B): median 13.1 %, worst 718.9 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. 2 of our 98 delays are negative (the kit's: 0), all at input slews of 1.263 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.
- **three_state_disable** (ebufn_2 TE_B): median 25.1 %, worst 48.3 %. Our delay runs from the input threshold to the driver's current falling to (100 - upper slew threshold) % of its on-value, the output held at the slew threshold by a probe (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 127.9 % | 311.5 % | 5.9 % | 60.3 % | 43.0 % | 81.6 % |
| sg13g2_nand2_1 | 113.6 % | 487.5 % | 9.3 % | 58.9 % | 35.0 % | 81.6 % |
| sg13g2_nor3_1 | 63.5 % | 157.6 % | 8.2 % | 23.7 % | 73.1 % | 97.9 % |
| sg13g2_a21oi_1 | 102.4 % | 266.8 % | 9.3 % | 62.6 % | 59.1 % | 97.3 % |
| sg13g2_o21ai_1 | 108.5 % | 342.1 % | 11.1 % | 81.0 % | 66.9 % | 97.5 % |
| sg13g2_xor2_1 | 42.6 % | 158.0 % | 7.4 % | 27.2 % | 42.4 % | 89.2 % |
| sg13g2_mux2_1 | 40.5 % | 237.3 % | 33.3 % | 205.7 % | 39.3 % | 70.8 % |
| sg13g2_ebufn_2 | 72.3 % | 2958.1 % | - | - | 34.3 % | 73.5 % |
| sg13g2_buf_8 | 9.9 % | 35.9 % | 10.4 % | 17.3 % | 19.9 % | 38.6 % |
| **all** | 67.2 % | 2958.1 % | 9.3 % | 205.7 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     10 
       1-2 %     19 #
       2-5 %     43 ##
      5-10 %    106 ####
     10-15 %    106 ####
     15-25 %    213 ########
     25-50 %    668 ########################
    50-100 %    673 ########################
   100-inf %   1102 ########################################

       0-1 %     26 ##
       1-2 %     42 ###
       2-5 %    144 ###########
      5-10 %    521 ########################################
     10-15 %    183 ##############
     15-25 %    199 ###############
     25-50 %    192 ###############
    50-100 %     52 ####
   100-inf %     13 #
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 67.2 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 15.1 %, and the rise+fall cycle energy, which no partition changes, gives 9.3 % (p90 37.1 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 10.5 fJ (median over slews); the kit's S pin energy per cycle is 11.8 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 49.5 % (worst 97.9 %); with the input drivers' power added, from the same operating points: 2.3 % (worst 7.6 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 9.3 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 2.3 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00379 | 0.00310 | 0.00368 | 0.00301 |
| sg13g2_nand2_1 | A | 0.00335 | 0.00309 | 0.00368 | 0.00306 |
| sg13g2_nand2_1 | B | 0.00361 | 0.00334 | 0.00357 | 0.00305 |
| sg13g2_nor3_1 | A | 0.00364 | 0.00315 | 0.00353 | 0.00335 |
| sg13g2_nor3_1 | B | 0.00369 | 0.00321 | 0.00329 | 0.00328 |
| sg13g2_nor3_1 | C | 0.00387 | 0.00319 | 0.00294 | 0.00298 |
| sg13g2_a21oi_1 | A1 | 0.00324 | 0.00315 | 0.00351 | 0.00331 |
| sg13g2_a21oi_1 | A2 | 0.00352 | 0.00334 | 0.00347 | 0.00327 |
| sg13g2_a21oi_1 | B1 | 0.00376 | 0.00314 | 0.00321 | 0.00298 |
| sg13g2_o21ai_1 | A1 | 0.00388 | 0.00374 | 0.00378 | 0.00357 |
| sg13g2_o21ai_1 | A2 | 0.00397 | 0.00382 | 0.00325 | 0.00334 |
| sg13g2_o21ai_1 | B1 | 0.00375 | 0.00350 | 0.00387 | 0.00334 |
| sg13g2_xor2_1 | A | 0.00616 | 0.00628 | 0.00615 | 0.00623 |
| sg13g2_xor2_1 | B | 0.00538 | 0.00555 | 0.00530 | 0.00542 |
| sg13g2_mux2_1 | A0 | 0.00369 | 0.00304 | 0.00364 | 0.00294 |
| sg13g2_mux2_1 | A1 | 0.00369 | 0.00315 | 0.00364 | 0.00305 |
| sg13g2_mux2_1 | S | 0.00577 | 0.00555 | 0.00576 | 0.00550 |
| sg13g2_ebufn_2 | A | 0.00347 | 0.00286 | 0.00347 | 0.00280 |
| sg13g2_ebufn_2 | TE_B | 0.00658 | 0.00699 | 0.00648 | 0.00678 |
| sg13g2_buf_8 | A | 0.01028 | 0.00936 | 0.01027 | 0.00913 |

![error histograms](accuracy_ff.png)
