# Accuracy at typ_1p20V_25C: our tables vs the kit's sg13g2_stdcell_typ_1p20V_25C.lib

Corner mos_tt/res_typ, 25 C, 1.2 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 2.1 % | 4.8 % | 5.4 % | 2.0 % | 6.3 % | 7.0 % | yes | -2.1 % |
| sg13g2_nand2_1 | 196 | 1.8 % | 5.1 % | 8.3 % | 1.1 % | 6.1 % | 8.6 % | yes | -1.2 % |
| sg13g2_nor3_1 | 294 | 1.5 % | 3.5 % | 7.2 % | 1.1 % | 3.7 % | 5.7 % | yes | -1.2 % |
| sg13g2_a21oi_1 | 588 | 1.9 % | 4.3 % | 6.5 % | 1.1 % | 4.6 % | 6.9 % | yes | -1.5 % |
| sg13g2_o21ai_1 | 392 | 1.5 % | 5.0 % | 60.6 % | 1.2 % | 5.3 % | 59.8 % | yes | -0.7 % |
| sg13g2_xor2_1 | 588 | 1.2 % | 4.2 % | 104.0 % | 0.9 % | 3.6 % | 31.8 % | yes | -0.9 % |
| sg13g2_mux2_1 | 490 | 1.1 % | 4.5 % | 39.1 % | 1.6 % | 6.3 % | 26.0 % | yes | -0.5 % |
| sg13g2_ebufn_2 | 294 | 4.9 % | 32.4 % | 80.1 % | 4.7 % | 24.9 % | 109.7 % | yes | -1.1 % |
| sg13g2_buf_8 | 98 | 7.4 % | 12.2 % | 15.8 % | 3.1 % | 16.7 % | 21.0 % | yes | -7.4 % |
| **all** | 3038 | 1.6 % | 6.2 % | 104.0 % | 1.4 % | 6.0 % | 109.7 % | yes | -1.1 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 1862 | 1.6 % | 5.7 % | 104.0 % | yes |
| combinational | transition | 1862 | 1.4 % | 5.5 % | 88.3 % | yes |
| combinational, when | delay | 980 | 1.4 % | 3.9 % | 9.0 % | yes |
| combinational, when | transition | 980 | 1.3 % | 4.6 % | 8.7 % | yes |
| three_state_disable | delay | 98 | 7.6 % | 24.9 % | 32.4 % | yes |
| three_state_disable | transition | 98 | 7.6 % | 24.9 % | 32.4 % | yes |
| three_state_enable | delay | 98 | 17.3 % | 38.8 % | 80.1 % | yes |
| three_state_enable | transition | 98 | 2.6 % | 32.1 % | 109.7 % | yes |

### Histogram of delay and slew errors

```
       0-1 %   2227 ########################################
       1-2 %   1430 ##########################
       2-5 %   1606 #############################
      5-10 %    557 ##########
     10-15 %     59 #
     15-25 %     81 #
     25-50 %     89 ##
    50-100 %     22 
   100-inf %      5 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.07965 | 0.03904 | 104.0 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.3416 | 0.1678 | 103.5 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.08837 | 0.04425 | 99.7 % |
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.0054993 | 0.01581 | 0.07931 | 80.1 % |
| sg13g2_xor2_1 | A->X combinational | cell_rise | 2.5074 | 0.001 | 0.3958 | 0.2213 | 78.8 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 1.7 %, worst 104.0 %; the `when` arcs of the same cells, state by state: median 1.3 %, worst 9.0 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (473 values), the kit's own default is its slowest state (within 10 % of the spread) at 82% of them, as ours is; at the other 18% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.0 %, worst 104.0 %, against median 1.5 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2): median 17.3 %, worst 80.1 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.04 x (ours 1.03 x), cell_fall 1.68 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. None of our delays is negative.
- **three_state_disable** (ebufn_2): median 7.6 %, worst 32.4 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 145.0 % | 230.1 % | 2.3 % | 44.3 % | 20.5 % | 34.4 % |
| sg13g2_nand2_1 | 114.0 % | 501.0 % | 10.1 % | 61.0 % | 23.0 % | 40.0 % |
| sg13g2_nor3_1 | 77.0 % | 163.6 % | 8.6 % | 25.7 % | 37.6 % | 80.8 % |
| sg13g2_a21oi_1 | 116.0 % | 233.3 % | 9.7 % | 54.8 % | 33.1 % | 77.4 % |
| sg13g2_o21ai_1 | 111.2 % | 363.9 % | 11.8 % | 82.7 % | 42.6 % | 74.3 % |
| sg13g2_xor2_1 | 49.5 % | 151.1 % | 7.7 % | 28.4 % | 22.9 % | 47.8 % |
| sg13g2_mux2_1 | 39.8 % | 125.3 % | 36.6 % | 99.1 % | 21.2 % | 38.4 % |
| sg13g2_ebufn_2 | 52.9 % | 3195.4 % | - | - | 16.7 % | 27.0 % |
| sg13g2_buf_8 | 16.6 % | 36.1 % | 13.5 % | 18.0 % | 11.2 % | 18.8 % |
| **all** | 85.6 % | 3195.4 % | 10.1 % | 99.1 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     20 #
       1-2 %     16 #
       2-5 %     39 #
      5-10 %     58 ##
     10-15 %     74 ##
     15-25 %    140 #####
     25-50 %    600 ####################
    50-100 %    786 ##########################
   100-inf %   1207 ########################################

       0-1 %     55 ######
       1-2 %     56 ######
       2-5 %    189 ####################
      5-10 %    382 ########################################
     10-15 %    198 #####################
     15-25 %    226 ########################
     25-50 %    221 #######################
    50-100 %     45 #####
   100-inf %      0 
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 85.6 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 16.9 %, and the rise+fall cycle energy, which no partition changes, gives 10.1 % (p90 38.9 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 7.7 fJ (median over slews); the kit's S pin energy per cycle is 8.2 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 26.5 % (worst 80.8 %); with the input drivers' power added, from the same operating points: 4.5 % (worst 11.6 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 10.1 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 4.5 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00375 | 0.00292 | 0.00373 | 0.00282 |
| sg13g2_nand2_1 | A | 0.00374 | 0.00293 | 0.00373 | 0.00284 |
| sg13g2_nand2_1 | B | 0.00369 | 0.00310 | 0.00356 | 0.00286 |
| sg13g2_nor3_1 | A | 0.00362 | 0.00297 | 0.00346 | 0.00305 |
| sg13g2_nor3_1 | B | 0.00364 | 0.00301 | 0.00326 | 0.00303 |
| sg13g2_nor3_1 | C | 0.00382 | 0.00298 | 0.00309 | 0.00282 |
| sg13g2_a21oi_1 | A1 | 0.00354 | 0.00299 | 0.00350 | 0.00304 |
| sg13g2_a21oi_1 | A2 | 0.00350 | 0.00310 | 0.00340 | 0.00300 |
| sg13g2_a21oi_1 | B1 | 0.00375 | 0.00295 | 0.00348 | 0.00281 |
| sg13g2_o21ai_1 | A1 | 0.00384 | 0.00346 | 0.00369 | 0.00328 |
| sg13g2_o21ai_1 | A2 | 0.00403 | 0.00353 | 0.00340 | 0.00315 |
| sg13g2_o21ai_1 | B1 | 0.00409 | 0.00330 | 0.00402 | 0.00312 |
| sg13g2_xor2_1 | A | 0.00582 | 0.00581 | 0.00582 | 0.00568 |
| sg13g2_xor2_1 | B | 0.00519 | 0.00522 | 0.00505 | 0.00505 |
| sg13g2_mux2_1 | A0 | 0.00352 | 0.00282 | 0.00351 | 0.00274 |
| sg13g2_mux2_1 | A1 | 0.00352 | 0.00293 | 0.00351 | 0.00284 |
| sg13g2_mux2_1 | S | 0.00563 | 0.00510 | 0.00548 | 0.00500 |
| sg13g2_ebufn_2 | A | 0.00330 | 0.00266 | 0.00330 | 0.00258 |
| sg13g2_ebufn_2 | TE_B | 0.00619 | 0.00658 | 0.00625 | 0.00618 |
| sg13g2_buf_8 | A | 0.00969 | 0.00871 | 0.00969 | 0.00842 |

![error histograms](accuracy_typ_1p20V_25C.png)
