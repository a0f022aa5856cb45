# Accuracy at tt: our tables vs the kit's sg13g2_stdcell_typ_1p20V_25C.lib

Corner mos_tt/res_typ, 25 C, 1.2 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 4.2 % | 9.6 % | 12.1 % | 4.8 % | 14.9 % | 21.0 % | yes |
| sg13g2_nand2_1 | 196 | 4.0 % | 8.5 % | 11.7 % | 3.8 % | 12.0 % | 14.7 % | yes |
| sg13g2_nor3_1 | 294 | 2.9 % | 9.7 % | 12.0 % | 2.6 % | 14.4 % | 19.1 % | yes |
| sg13g2_a21oi_1 | 588 | 3.7 % | 9.0 % | 12.1 % | 3.5 % | 12.9 % | 19.0 % | yes |
| sg13g2_o21ai_1 | 392 | 3.2 % | 8.2 % | 63.6 % | 2.8 % | 11.1 % | 54.3 % | yes |
| sg13g2_xor2_1 | 588 | 1.9 % | 6.8 % | 109.2 % | 1.4 % | 7.3 % | 31.8 % | yes |
| sg13g2_mux2_1 | 490 | 1.4 % | 5.8 % | 37.4 % | 1.6 % | 5.5 % | 30.9 % | yes |
| sg13g2_ebufn_2 | 294 | 15.8 % | 65.6 % | 125.4 % | 6.5 % | 203.5 % | 1152.7 % | yes |
| sg13g2_buf_8 | 98 | 6.7 % | 11.0 % | 20.6 % | 3.2 % | 15.0 % | 27.2 % | yes |
| **all** | 3038 | 2.7 % | 10.3 % | 125.4 % | 2.3 % | 12.9 % | 1152.7 % | yes |

### By arc type

| arc type | quantity | points | median | p90 | worst |
|---|---|---|---|---|---|
| combinational | delay | 1862 | 2.8 % | 9.0 % | 109.2 % |
| combinational | transition | 1862 | 2.5 % | 11.1 % | 88.2 % |
| combinational, when | delay | 980 | 1.9 % | 7.5 % | 12.1 % |
| combinational, when | transition | 980 | 1.7 % | 10.1 % | 19.0 % |
| three_state_disable | delay | 98 | 33.4 % | 111.1 % | 125.4 % |
| three_state_disable | transition | 98 | 73.9 % | 923.2 % | 1152.7 % |
| three_state_enable | delay | 98 | 15.9 % | 38.7 % | 99.5 % |
| three_state_enable | transition | 98 | 2.7 % | 34.7 % | 109.7 % |

### Histogram of delay and slew errors

```
       0-1 %   1607 ########################################
       1-2 %   1108 ############################
       2-5 %   1399 ###################################
      5-10 %   1192 ##############################
     10-15 %    350 #########
     15-25 %    155 ####
     25-50 %    118 ###
    50-100 %     93 ##
   100-inf %     54 #
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_disable | cell_fall | 2.5074 | 0.00840361 | -0.02431 | 0.09562 | 125.4 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.351 | 0.1678 | 109.2 % |
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.07864 | 0.03904 | 101.4 % |
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.0054993 | 0.00038 | 0.07931 | 99.5 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.08739 | 0.04425 | 97.5 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 3.1 %, worst 109.2 %; the `when` arcs of the same cells, state by state: median 1.8 %, worst 19.0 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (473 values), the kit's own default is its slowest state (within 10 % of the spread) at 82% of them, as ours is; at the other 18% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.6 %, worst 109.2 %, against median 3.5 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2 TE_B): median 15.9 %, worst 99.5 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.
- **three_state_disable** (ebufn_2 TE_B): median 33.4 %, worst 125.4 %. Our delay runs from the input threshold to the driver's current falling to (100 - upper slew threshold) % of its on-value, the output held at the slew threshold by a probe (`liberty.tables`); the kit's header does not state its definition. 14 of our 98 delays are negative (the kit's: 0), all at input slews of 1.263 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 145.0 % | 231.6 % | 5.4 % | 45.3 % | 20.5 % | 34.4 % |
| sg13g2_nand2_1 | 113.3 % | 501.9 % | 11.4 % | 61.7 % | 23.0 % | 40.0 % |
| sg13g2_nor3_1 | 76.7 % | 163.2 % | 9.1 % | 25.9 % | 37.6 % | 80.8 % |
| sg13g2_a21oi_1 | 115.6 % | 234.6 % | 11.1 % | 55.1 % | 33.1 % | 77.4 % |
| sg13g2_o21ai_1 | 111.2 % | 365.3 % | 12.8 % | 82.9 % | 42.6 % | 74.3 % |
| sg13g2_xor2_1 | 49.5 % | 151.1 % | 7.8 % | 28.2 % | 22.9 % | 47.8 % |
| sg13g2_mux2_1 | 38.8 % | 127.9 % | 36.8 % | 104.8 % | 21.2 % | 38.4 % |
| sg13g2_ebufn_2 | 55.5 % | 3202.9 % | - | - | 16.7 % | 27.0 % |
| sg13g2_buf_8 | 15.5 % | 36.5 % | 12.5 % | 18.1 % | 11.2 % | 18.8 % |
| **all** | 85.3 % | 3202.9 % | 10.9 % | 104.8 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     16 #
       1-2 %     20 #
       2-5 %     46 ##
      5-10 %     56 ##
     10-15 %     68 ##
     15-25 %    143 #####
     25-50 %    600 ####################
    50-100 %    784 ##########################
   100-inf %   1207 ########################################

       0-1 %     14 #
       1-2 %     21 ##
       2-5 %    127 ###########
      5-10 %    483 ########################################
     10-15 %    225 ###################
     15-25 %    234 ###################
     25-50 %    213 ##################
    50-100 %     50 ####
   100-inf %      5 
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 85.3 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 17.5 %, and the rise+fall cycle energy, which no partition changes, gives 10.9 % (p90 39.2 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 7.7 fJ (median over slews); the kit's S pin energy per cycle is 8.2 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 26.5 % (worst 80.8 %); with the input drivers' power added, from the same operating points: 4.5 % (worst 11.6 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 10.9 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 4.5 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00333 | 0.00292 | 0.00319 | 0.00282 |
| sg13g2_nand2_1 | A | 0.00296 | 0.00293 | 0.00318 | 0.00284 |
| sg13g2_nand2_1 | B | 0.00329 | 0.00310 | 0.00311 | 0.00286 |
| sg13g2_nor3_1 | A | 0.00321 | 0.00297 | 0.00325 | 0.00305 |
| sg13g2_nor3_1 | B | 0.00327 | 0.00301 | 0.00303 | 0.00303 |
| sg13g2_nor3_1 | C | 0.00338 | 0.00298 | 0.00263 | 0.00282 |
| sg13g2_a21oi_1 | A1 | 0.00289 | 0.00299 | 0.00319 | 0.00304 |
| sg13g2_a21oi_1 | A2 | 0.00323 | 0.00310 | 0.00318 | 0.00300 |
| sg13g2_a21oi_1 | B1 | 0.00331 | 0.00295 | 0.00278 | 0.00281 |
| sg13g2_o21ai_1 | A1 | 0.00355 | 0.00346 | 0.00349 | 0.00328 |
| sg13g2_o21ai_1 | A2 | 0.00359 | 0.00353 | 0.00291 | 0.00315 |
| sg13g2_o21ai_1 | B1 | 0.00327 | 0.00330 | 0.00338 | 0.00312 |
| sg13g2_xor2_1 | A | 0.00568 | 0.00581 | 0.00567 | 0.00568 |
| sg13g2_xor2_1 | B | 0.00504 | 0.00522 | 0.00496 | 0.00505 |
| sg13g2_mux2_1 | A0 | 0.00346 | 0.00282 | 0.00323 | 0.00274 |
| sg13g2_mux2_1 | A1 | 0.00346 | 0.00293 | 0.00323 | 0.00284 |
| sg13g2_mux2_1 | S | 0.00543 | 0.00510 | 0.00542 | 0.00500 |
| sg13g2_ebufn_2 | A | 0.00329 | 0.00266 | 0.00327 | 0.00258 |
| sg13g2_ebufn_2 | TE_B | 0.00619 | 0.00658 | 0.00608 | 0.00618 |
| sg13g2_buf_8 | A | 0.00966 | 0.00871 | 0.00960 | 0.00842 |

![error histograms](accuracy_tt.png)
