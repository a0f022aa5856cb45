# Accuracy at slow_1p35V_125C: our tables vs the kit's sg13g2_stdcell_slow_1p35V_125C.lib

Corner mos_ss/res_wcs, 125 C, 1.35 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 1.9 % | 4.5 % | 5.0 % | 2.1 % | 5.2 % | 7.0 % | yes | -1.9 % |
| sg13g2_nand2_1 | 196 | 1.5 % | 4.5 % | 8.5 % | 0.9 % | 4.6 % | 9.9 % | yes | -0.9 % |
| sg13g2_nor3_1 | 294 | 1.2 % | 2.9 % | 28.7 % | 0.8 % | 3.2 % | 7.0 % | yes | -0.9 % |
| sg13g2_a21oi_1 | 588 | 1.4 % | 3.6 % | 6.7 % | 1.0 % | 3.6 % | 8.0 % | yes | -1.1 % |
| sg13g2_o21ai_1 | 392 | 1.3 % | 4.8 % | 61.2 % | 1.0 % | 4.6 % | 72.2 % | yes | -0.5 % |
| sg13g2_xor2_1 | 588 | 1.1 % | 3.7 % | 99.3 % | 0.9 % | 3.0 % | 35.0 % | yes | -0.7 % |
| sg13g2_mux2_1 | 490 | 1.2 % | 5.4 % | 38.8 % | 1.3 % | 5.7 % | 21.9 % | yes | -0.3 % |
| sg13g2_ebufn_2 | 294 | 4.3 % | 23.5 % | 333.9 % | 4.7 % | 11.8 % | 118.0 % | yes | -1.1 % |
| sg13g2_buf_8 | 98 | 7.2 % | 13.8 % | 16.0 % | 2.5 % | 16.6 % | 21.0 % | yes | -7.2 % |
| **all** | 3038 | 1.4 % | 6.4 % | 333.9 % | 1.2 % | 5.0 % | 118.0 % | yes | -0.9 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 1862 | 1.4 % | 6.0 % | 99.3 % | yes |
| combinational | transition | 1862 | 1.2 % | 4.7 % | 90.8 % | yes |
| combinational, when | delay | 980 | 1.2 % | 3.5 % | 8.3 % | yes |
| combinational, when | transition | 980 | 1.0 % | 3.7 % | 9.4 % | yes |
| three_state_disable | delay | 98 | 9.4 % | 11.4 % | 11.7 % | yes |
| three_state_disable | transition | 98 | 9.4 % | 11.4 % | 11.7 % | yes |
| three_state_enable | delay | 98 | 14.8 % | 28.6 % | 333.9 % | yes |
| three_state_enable | transition | 98 | 2.0 % | 32.8 % | 118.0 % | yes |

### Histogram of delay and slew errors

```
       0-1 %   2438 ########################################
       1-2 %   1429 #######################
       2-5 %   1531 #########################
      5-10 %    372 ######
     10-15 %    149 ##
     15-25 %     61 #
     25-50 %     64 #
    50-100 %     28 
   100-inf %      4 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.00582931 | -0.1437 | 0.06142 | 333.9 % |
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.07906 | 0.03967 | 99.3 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.08811 | 0.04517 | 95.1 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.2743 | 0.1581 | 73.5 % |
| sg13g2_o21ai_1 | B1->Y combinational | cell_fall | 2.5074 | 0.001 | 0.2033 | 0.1261 | 61.2 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 1.5 %, worst 99.3 %; the `when` arcs of the same cells, state by state: median 1.1 %, worst 9.4 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (485 values), the kit's own default is its slowest state (within 10 % of the spread) at 81% of them, as ours is; at the other 19% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.6 %, worst 99.3 %, against median 1.3 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2): median 14.8 %, worst 333.9 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.04 x (ours 1.03 x), cell_fall 1.42 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. 1 of our 98 delays are negative (the kit's: 0), all at input slews of 2.5074 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.
- **three_state_disable** (ebufn_2): median 9.4 %, worst 11.7 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 132.4 % | 307.5 % | 3.3 % | 57.4 % | 2.8 % | 3.9 % |
| sg13g2_nand2_1 | 103.9 % | 448.6 % | 10.8 % | 63.4 % | 3.5 % | 12.4 % |
| sg13g2_nor3_1 | 62.4 % | 143.0 % | 9.0 % | 28.2 % | 3.6 % | 13.2 % |
| sg13g2_a21oi_1 | 101.5 % | 254.0 % | 9.4 % | 59.0 % | 5.3 % | 15.3 % |
| sg13g2_o21ai_1 | 100.1 % | 341.3 % | 12.2 % | 87.1 % | 8.5 % | 19.5 % |
| sg13g2_xor2_1 | 44.5 % | 165.4 % | 7.6 % | 28.9 % | 3.6 % | 5.0 % |
| sg13g2_mux2_1 | 35.2 % | 174.9 % | 35.0 % | 145.3 % | 3.4 % | 5.9 % |
| sg13g2_ebufn_2 | 83.7 % | 1637.3 % | - | - | 2.9 % | 3.8 % |
| sg13g2_buf_8 | 13.7 % | 35.9 % | 13.0 % | 18.4 % | 1.8 % | 3.1 % |
| **all** | 70.9 % | 1637.3 % | 10.1 % | 145.3 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     20 #
       1-2 %     11 
       2-5 %     28 #
      5-10 %     78 ###
     10-15 %     83 ###
     15-25 %    193 ########
     25-50 %    687 ############################
    50-100 %    844 ##################################
   100-inf %    996 ########################################

       0-1 %     87 ############
       1-2 %    103 ##############
       2-5 %    207 #############################
      5-10 %    286 ########################################
     10-15 %    205 #############################
     15-25 %    212 ##############################
     25-50 %    215 ##############################
    50-100 %     50 #######
   100-inf %      7 #
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 70.9 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 15.9 %, and the rise+fall cycle energy, which no partition changes, gives 10.1 % (p90 37.8 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 10.0 fJ (median over slews); the kit's S pin energy per cycle is 11.2 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 3.7 % (worst 19.5 %); with the input drivers' power added, from the same operating points: 0.9 % (worst 3.2 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 10.1 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 0.9 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00364 | 0.00286 | 0.00361 | 0.00276 |
| sg13g2_nand2_1 | A | 0.00363 | 0.00285 | 0.00361 | 0.00279 |
| sg13g2_nand2_1 | B | 0.00358 | 0.00307 | 0.00347 | 0.00280 |
| sg13g2_nor3_1 | A | 0.00353 | 0.00290 | 0.00334 | 0.00303 |
| sg13g2_nor3_1 | B | 0.00356 | 0.00295 | 0.00314 | 0.00298 |
| sg13g2_nor3_1 | C | 0.00371 | 0.00293 | 0.00297 | 0.00274 |
| sg13g2_a21oi_1 | A1 | 0.00346 | 0.00291 | 0.00338 | 0.00301 |
| sg13g2_a21oi_1 | A2 | 0.00342 | 0.00307 | 0.00330 | 0.00297 |
| sg13g2_a21oi_1 | B1 | 0.00364 | 0.00290 | 0.00334 | 0.00274 |
| sg13g2_o21ai_1 | A1 | 0.00376 | 0.00342 | 0.00359 | 0.00327 |
| sg13g2_o21ai_1 | A2 | 0.00393 | 0.00349 | 0.00330 | 0.00308 |
| sg13g2_o21ai_1 | B1 | 0.00398 | 0.00322 | 0.00390 | 0.00308 |
| sg13g2_xor2_1 | A | 0.00568 | 0.00577 | 0.00567 | 0.00565 |
| sg13g2_xor2_1 | B | 0.00503 | 0.00512 | 0.00491 | 0.00499 |
| sg13g2_mux2_1 | A0 | 0.00342 | 0.00278 | 0.00341 | 0.00268 |
| sg13g2_mux2_1 | A1 | 0.00342 | 0.00291 | 0.00341 | 0.00278 |
| sg13g2_mux2_1 | S | 0.00548 | 0.00505 | 0.00533 | 0.00491 |
| sg13g2_ebufn_2 | A | 0.00321 | 0.00263 | 0.00320 | 0.00254 |
| sg13g2_ebufn_2 | TE_B | 0.00603 | 0.00641 | 0.00609 | 0.00583 |
| sg13g2_buf_8 | A | 0.00937 | 0.00862 | 0.00937 | 0.00829 |

![error histograms](accuracy_slow_1p35V_125C.png)
