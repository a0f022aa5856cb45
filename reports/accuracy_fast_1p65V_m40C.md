# Accuracy at fast_1p65V_m40C: our tables vs the kit's sg13g2_stdcell_fast_1p65V_m40C.lib

Corner mos_ff/res_bcs, -40 C, 1.65 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 2.6 % | 3.6 % | 5.6 % | 3.3 % | 4.9 % | 8.4 % | yes | -2.6 % |
| sg13g2_nand2_1 | 196 | 2.1 % | 3.5 % | 125.4 % | 2.0 % | 4.4 % | 5.7 % | yes | -1.9 % |
| sg13g2_nor3_1 | 294 | 1.9 % | 3.4 % | 498.3 % | 2.0 % | 4.0 % | 6.1 % | yes | -1.8 % |
| sg13g2_a21oi_1 | 588 | 2.2 % | 3.5 % | 246.8 % | 2.2 % | 4.3 % | 42.0 % | yes | -2.1 % |
| sg13g2_o21ai_1 | 392 | 1.9 % | 3.9 % | 339.2 % | 1.9 % | 4.5 % | 66.2 % | yes | -1.3 % |
| sg13g2_xor2_1 | 588 | 1.7 % | 2.9 % | 118.4 % | 1.9 % | 3.3 % | 32.2 % | yes | -1.5 % |
| sg13g2_mux2_1 | 490 | 1.3 % | 4.3 % | 34.9 % | 2.2 % | 4.5 % | 7.8 % | yes | -0.8 % |
| sg13g2_ebufn_2 | 294 | 2.2 % | 13.6 % | 2765.6 % | 2.8 % | 14.6 % | 106.4 % | yes | -1.3 % |
| sg13g2_buf_8 | 98 | 7.8 % | 11.9 % | 15.9 % | 4.3 % | 15.3 % | 19.8 % | yes | -7.8 % |
| **all** | 3038 | 1.9 % | 5.3 % | 2765.6 % | 2.2 % | 4.8 % | 106.4 % | yes | -1.6 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 1862 | 1.9 % | 5.7 % | 498.3 % | yes |
| combinational | transition | 1862 | 2.2 % | 4.6 % | 87.3 % | yes |
| combinational, when | delay | 980 | 1.8 % | 3.3 % | 246.8 % | yes |
| combinational, when | transition | 980 | 2.1 % | 4.2 % | 7.8 % | yes |
| three_state_disable | delay | 98 | 10.7 % | 13.8 % | 15.4 % | yes |
| three_state_disable | transition | 98 | 10.7 % | 13.8 % | 15.4 % | yes |
| three_state_enable | delay | 98 | 2.1 % | 21.2 % | 2765.6 % | yes |
| three_state_enable | transition | 98 | 1.8 % | 17.0 % | 106.4 % | yes |

### Histogram of delay and slew errors

```
       0-1 %   1399 ######################
       1-2 %   1569 #########################
       2-5 %   2521 ########################################
      5-10 %    283 ####
     10-15 %    148 ##
     15-25 %     62 #
     25-50 %     45 #
    50-100 %     34 #
   100-inf %     15 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.0060525 | -0.5147 | 0.01931 | 2765.6 % |
| sg13g2_nor3_1 | C->Y combinational | cell_fall | 2.5074 | 0.001 | -0.08828 | 0.02217 | 498.3 % |
| sg13g2_o21ai_1 | A2->Y combinational | cell_fall | 2.5074 | 0.001 | -0.06784 | 0.02836 | 339.2 % |
| sg13g2_a21oi_1 | B1->Y combinational when !A1&A2 | cell_fall | 2.5074 | 0.001 | -0.03338 | 0.02273 | 246.8 % |
| sg13g2_nor3_1 | B->Y combinational | cell_fall | 2.5074 | 0.001 | -0.02362 | 0.0337 | 170.1 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 2.2 %, worst 118.4 %; the `when` arcs of the same cells, state by state: median 2.0 %, worst 246.8 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (540 values), the kit's own default is its slowest state (within 10 % of the spread) at 81% of them, as ours is; at the other 19% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.6 %, worst 118.4 %, against median 2.1 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2): median 2.1 %, worst 2765.6 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.10 x (ours 1.10 x), cell_fall 1.00 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. 4 of our 98 delays are negative (the kit's: 0), all at input slews of 0.6408 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.
- **three_state_disable** (ebufn_2): median 10.7 %, worst 15.4 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 62.8 % | 284.0 % | 2.4 % | 57.7 % | 47.0 % | 91.3 % |
| sg13g2_nand2_1 | 86.2 % | 505.9 % | 2.4 % | 59.7 % | 40.6 % | 91.3 % |
| sg13g2_nor3_1 | 46.3 % | 149.8 % | 2.7 % | 29.7 % | 85.4 % | 99.3 % |
| sg13g2_a21oi_1 | 74.7 % | 287.8 % | 2.7 % | 67.6 % | 73.2 % | 98.7 % |
| sg13g2_o21ai_1 | 89.6 % | 328.8 % | 5.7 % | 80.0 % | 78.3 % | 98.4 % |
| sg13g2_xor2_1 | 32.2 % | 175.7 % | 4.9 % | 30.5 % | 57.3 % | 95.8 % |
| sg13g2_mux2_1 | 37.5 % | 460.8 % | 22.8 % | 382.0 % | 48.1 % | 83.1 % |
| sg13g2_ebufn_2 | 685.6 % | 12873.5 % | - | - | 44.3 % | 87.6 % |
| sg13g2_buf_8 | 9.1 % | 34.7 % | 9.5 % | 16.8 % | 27.4 % | 53.9 % |
| **all** | 48.7 % | 12873.5 % | 6.3 % | 382.0 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     14 #
       1-2 %     24 #
       2-5 %     73 ###
      5-10 %    204 ##########
     10-15 %    231 ###########
     15-25 %    335 ################
     25-50 %    617 #############################
    50-100 %    592 ############################
   100-inf %    850 ########################################

       0-1 %    190 ##############################
       1-2 %    224 ####################################
       2-5 %    213 ##################################
      5-10 %    252 ########################################
     10-15 %    115 ##################
     15-25 %    169 ###########################
     25-50 %    143 #######################
    50-100 %     46 #######
   100-inf %     20 ###
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 48.7 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 10.5 %, and the rise+fall cycle energy, which no partition changes, gives 6.3 % (p90 30.3 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 18.0 fJ (median over slews); the kit's S pin energy per cycle is 27.9 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 65.4 % (worst 99.3 %); with the input drivers' power added, from the same operating points: 0.9 % (worst 4.7 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 6.3 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 0.9 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00402 | 0.00322 | 0.00402 | 0.00312 |
| sg13g2_nand2_1 | A | 0.00402 | 0.00315 | 0.00402 | 0.00320 |
| sg13g2_nand2_1 | B | 0.00397 | 0.00350 | 0.00390 | 0.00316 |
| sg13g2_nor3_1 | A | 0.00395 | 0.00326 | 0.00400 | 0.00353 |
| sg13g2_nor3_1 | B | 0.00396 | 0.00336 | 0.00398 | 0.00339 |
| sg13g2_nor3_1 | C | 0.00409 | 0.00339 | 0.00402 | 0.00301 |
| sg13g2_a21oi_1 | A1 | 0.00389 | 0.00321 | 0.00395 | 0.00349 |
| sg13g2_a21oi_1 | A2 | 0.00384 | 0.00349 | 0.00383 | 0.00342 |
| sg13g2_a21oi_1 | B1 | 0.00402 | 0.00330 | 0.00401 | 0.00304 |
| sg13g2_o21ai_1 | A1 | 0.00425 | 0.00391 | 0.00424 | 0.00375 |
| sg13g2_o21ai_1 | A2 | 0.00437 | 0.00405 | 0.00428 | 0.00341 |
| sg13g2_o21ai_1 | B1 | 0.00443 | 0.00358 | 0.00443 | 0.00349 |
| sg13g2_xor2_1 | A | 0.00636 | 0.00658 | 0.00635 | 0.00657 |
| sg13g2_xor2_1 | B | 0.00556 | 0.00577 | 0.00541 | 0.00562 |
| sg13g2_mux2_1 | A0 | 0.00378 | 0.00325 | 0.00378 | 0.00303 |
| sg13g2_mux2_1 | A1 | 0.00378 | 0.00335 | 0.00378 | 0.00314 |
| sg13g2_mux2_1 | S | 0.00621 | 0.00590 | 0.00613 | 0.00580 |
| sg13g2_ebufn_2 | A | 0.00354 | 0.00303 | 0.00354 | 0.00293 |
| sg13g2_ebufn_2 | TE_B | 0.00674 | 0.00718 | 0.00686 | 0.00729 |
| sg13g2_buf_8 | A | 0.01049 | 0.00990 | 0.01049 | 0.00955 |

![error histograms](accuracy_fast_1p65V_m40C.png)
