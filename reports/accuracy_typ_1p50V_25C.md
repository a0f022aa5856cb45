# Accuracy at typ_1p50V_25C: our tables vs the kit's sg13g2_stdcell_typ_1p50V_25C.lib

Corner mos_tt/res_typ, 25 C, 1.5 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 1.8 % | 4.2 % | 4.6 % | 2.5 % | 5.7 % | 6.2 % | yes | -1.8 % |
| sg13g2_nand2_1 | 196 | 1.5 % | 4.4 % | 8.6 % | 1.6 % | 5.4 % | 6.5 % | yes | -0.9 % |
| sg13g2_nor3_1 | 294 | 1.4 % | 3.0 % | 169.0 % | 1.3 % | 3.3 % | 5.4 % | yes | -1.2 % |
| sg13g2_a21oi_1 | 588 | 1.7 % | 3.8 % | 71.5 % | 1.5 % | 4.4 % | 5.9 % | yes | -1.4 % |
| sg13g2_o21ai_1 | 392 | 1.5 % | 4.6 % | 105.7 % | 1.4 % | 5.1 % | 70.5 % | yes | -0.8 % |
| sg13g2_xor2_1 | 588 | 1.1 % | 3.3 % | 92.8 % | 1.3 % | 3.2 % | 35.3 % | yes | -0.8 % |
| sg13g2_mux2_1 | 490 | 1.1 % | 3.5 % | 25.9 % | 1.8 % | 5.5 % | 133.7 % | yes | -0.3 % |
| sg13g2_ebufn_2 | 294 | 5.8 % | 13.4 % | 973.7 % | 4.9 % | 12.4 % | 112.6 % | yes | -1.0 % |
| sg13g2_buf_8 | 98 | 6.9 % | 11.3 % | 15.6 % | 3.4 % | 14.8 % | 20.3 % | yes | -6.9 % |
| **all** | 3038 | 1.5 % | 6.3 % | 973.7 % | 1.7 % | 5.4 % | 133.7 % | yes | -1.0 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 1862 | 1.5 % | 5.7 % | 169.0 % | yes |
| combinational | transition | 1862 | 1.7 % | 4.9 % | 133.7 % | yes |
| combinational, when | delay | 980 | 1.3 % | 3.4 % | 71.5 % | yes |
| combinational, when | transition | 980 | 1.5 % | 4.3 % | 7.9 % | yes |
| three_state_disable | delay | 98 | 6.6 % | 11.0 % | 12.4 % | yes |
| three_state_disable | transition | 98 | 6.6 % | 11.0 % | 12.4 % | yes |
| three_state_enable | delay | 98 | 8.0 % | 16.1 % | 973.7 % | yes |
| three_state_enable | transition | 98 | 1.7 % | 24.1 % | 112.6 % | yes |

### Histogram of delay and slew errors

```
       0-1 %   2033 ########################################
       1-2 %   1632 ################################
       2-5 %   1675 #################################
      5-10 %    502 ##########
     10-15 %    109 ##
     15-25 %     44 #
     25-50 %     43 #
    50-100 %     32 #
   100-inf %      6 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.00597445 | -0.3126 | 0.03577 | 973.7 % |
| sg13g2_nor3_1 | C->Y combinational | cell_fall | 2.5074 | 0.001 | -0.02596 | 0.03765 | 169.0 % |
| sg13g2_o21ai_1 | A2->Y combinational | cell_fall | 2.5074 | 0.001 | -0.00266 | 0.0465 | 105.7 % |
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.05372 | 0.02787 | 92.8 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.05975 | 0.03115 | 91.8 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 1.7 %, worst 133.7 %; the `when` arcs of the same cells, state by state: median 1.4 %, worst 71.5 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (512 values), the kit's own default is its slowest state (within 10 % of the spread) at 87% of them, as ours is; at the other 13% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 22.3 %, worst 133.7 %, against median 1.6 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2): median 8.0 %, worst 973.7 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.07 x (ours 1.05 x), cell_fall 1.19 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. 2 of our 98 delays are negative (the kit's: 0), all at input slews of 1.263 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.
- **three_state_disable** (ebufn_2): median 6.6 %, worst 12.4 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 103.7 % | 308.1 % | 2.4 % | 60.6 % | 32.6 % | 60.3 % |
| sg13g2_nand2_1 | 106.2 % | 504.1 % | 7.9 % | 61.6 % | 34.4 % | 61.6 % |
| sg13g2_nor3_1 | 58.6 % | 144.3 % | 6.4 % | 30.5 % | 61.6 % | 94.1 % |
| sg13g2_a21oi_1 | 94.4 % | 274.1 % | 6.7 % | 61.3 % | 55.0 % | 91.9 % |
| sg13g2_o21ai_1 | 101.8 % | 343.1 % | 8.9 % | 83.2 % | 63.3 % | 89.5 % |
| sg13g2_xor2_1 | 37.0 % | 170.0 % | 6.1 % | 29.9 % | 38.7 % | 74.6 % |
| sg13g2_mux2_1 | 38.6 % | 280.2 % | 34.8 % | 250.1 % | 34.2 % | 62.0 % |
| sg13g2_ebufn_2 | 103.9 % | 3479.7 % | - | - | 27.8 % | 51.6 % |
| sg13g2_buf_8 | 9.8 % | 35.7 % | 11.0 % | 17.6 % | 17.0 % | 32.8 % |
| **all** | 59.5 % | 3479.7 % | 8.2 % | 250.1 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     23 #
       1-2 %     23 #
       2-5 %     40 ##
      5-10 %    106 #####
     10-15 %    142 ######
     15-25 %    286 ############
     25-50 %    676 #############################
    50-100 %    702 ##############################
   100-inf %    942 ########################################

       0-1 %    207 ############################
       1-2 %     83 ###########
       2-5 %    215 #############################
      5-10 %    294 ########################################
     10-15 %    134 ##################
     15-25 %    176 ########################
     25-50 %    199 ###########################
    50-100 %     50 #######
   100-inf %     14 ##
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 59.5 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 13.1 %, and the rise+fall cycle energy, which no partition changes, gives 8.2 % (p90 37.6 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 14.1 fJ (median over slews); the kit's S pin energy per cycle is 17.3 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 43.5 % (worst 94.1 %); with the input drivers' power added, from the same operating points: 2.2 % (worst 8.6 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 8.2 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 2.2 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00383 | 0.00303 | 0.00382 | 0.00293 |
| sg13g2_nand2_1 | A | 0.00382 | 0.00300 | 0.00382 | 0.00298 |
| sg13g2_nand2_1 | B | 0.00377 | 0.00328 | 0.00369 | 0.00297 |
| sg13g2_nor3_1 | A | 0.00374 | 0.00307 | 0.00368 | 0.00327 |
| sg13g2_nor3_1 | B | 0.00376 | 0.00314 | 0.00356 | 0.00318 |
| sg13g2_nor3_1 | C | 0.00389 | 0.00313 | 0.00352 | 0.00287 |
| sg13g2_a21oi_1 | A1 | 0.00368 | 0.00305 | 0.00371 | 0.00324 |
| sg13g2_a21oi_1 | A2 | 0.00363 | 0.00328 | 0.00359 | 0.00319 |
| sg13g2_a21oi_1 | B1 | 0.00383 | 0.00308 | 0.00376 | 0.00288 |
| sg13g2_o21ai_1 | A1 | 0.00400 | 0.00366 | 0.00394 | 0.00350 |
| sg13g2_o21ai_1 | A2 | 0.00415 | 0.00375 | 0.00384 | 0.00324 |
| sg13g2_o21ai_1 | B1 | 0.00420 | 0.00340 | 0.00419 | 0.00326 |
| sg13g2_xor2_1 | A | 0.00601 | 0.00616 | 0.00600 | 0.00610 |
| sg13g2_xor2_1 | B | 0.00530 | 0.00543 | 0.00515 | 0.00528 |
| sg13g2_mux2_1 | A0 | 0.00360 | 0.00302 | 0.00359 | 0.00284 |
| sg13g2_mux2_1 | A1 | 0.00360 | 0.00312 | 0.00359 | 0.00295 |
| sg13g2_mux2_1 | S | 0.00585 | 0.00547 | 0.00572 | 0.00536 |
| sg13g2_ebufn_2 | A | 0.00337 | 0.00282 | 0.00337 | 0.00272 |
| sg13g2_ebufn_2 | TE_B | 0.00637 | 0.00679 | 0.00647 | 0.00659 |
| sg13g2_buf_8 | A | 0.00992 | 0.00922 | 0.00992 | 0.00887 |

![error histograms](accuracy_typ_1p50V_25C.png)
