# Accuracy at slow_1p08V_125C: our tables vs the kit's sg13g2_stdcell_slow_1p08V_125C.lib

Corner mos_ss/res_wcs, 125 C, 1.08 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 2.1 % | 4.3 % | 5.5 % | 1.0 % | 5.7 % | 8.4 % | yes | -2.1 % |
| sg13g2_nand2_1 | 196 | 1.3 % | 4.4 % | 7.5 % | 0.5 % | 4.8 % | 10.3 % | yes | -0.8 % |
| sg13g2_nor3_1 | 294 | 1.0 % | 2.5 % | 7.5 % | 0.5 % | 3.6 % | 6.5 % | yes | -0.7 % |
| sg13g2_a21oi_1 | 588 | 1.2 % | 3.2 % | 6.9 % | 0.7 % | 3.9 % | 7.7 % | yes | -1.0 % |
| sg13g2_o21ai_1 | 392 | 1.2 % | 4.3 % | 49.2 % | 0.8 % | 5.0 % | 52.7 % | yes | -0.4 % |
| sg13g2_xor2_1 | 588 | 1.0 % | 3.6 % | 108.8 % | 0.6 % | 3.1 % | 30.9 % | yes | -0.6 % |
| sg13g2_mux2_1 | 490 | 0.9 % | 5.0 % | 40.0 % | 1.2 % | 5.7 % | 31.1 % | yes | -0.1 % |
| sg13g2_ebufn_2 | 294 | 3.2 % | 38.0 % | 51.7 % | 3.8 % | 19.7 % | 113.6 % | yes | -1.1 % |
| sg13g2_buf_8 | 98 | 7.0 % | 12.9 % | 16.8 % | 2.3 % | 15.1 % | 21.4 % | yes | -7.0 % |
| **all** | 3038 | 1.2 % | 5.8 % | 108.8 % | 1.0 % | 5.6 % | 113.6 % | yes | -0.7 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 1862 | 1.2 % | 5.4 % | 108.8 % | yes |
| combinational | transition | 1862 | 1.0 % | 4.7 % | 93.4 % | yes |
| combinational, when | delay | 980 | 1.0 % | 3.1 % | 6.5 % | yes |
| combinational, when | transition | 980 | 0.8 % | 3.8 % | 9.7 % | yes |
| three_state_disable | delay | 98 | 9.1 % | 16.1 % | 51.7 % | yes |
| three_state_disable | transition | 98 | 9.1 % | 16.1 % | 51.7 % | yes |
| three_state_enable | delay | 98 | 18.2 % | 43.9 % | 47.3 % | yes |
| three_state_enable | transition | 98 | 2.1 % | 36.0 % | 113.6 % | yes |

### Histogram of delay and slew errors

```
       0-1 %   2869 ########################################
       1-2 %   1270 ##################
       2-5 %   1257 ##################
      5-10 %    385 #####
     10-15 %    107 #
     15-25 %     67 #
     25-50 %     81 #
    50-100 %     34 
   100-inf %      6 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.1231 | 0.05896 | 108.8 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.1357 | 0.06676 | 103.3 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.5019 | 0.2818 | 78.1 % |
| sg13g2_xor2_1 | A->X combinational | cell_rise | 2.5074 | 0.001 | 0.5683 | 0.3469 | 63.8 % |
| sg13g2_ebufn_2 | TE_B->Z three_state_disable | cell_fall | 2.5074 | 0.00838324 | 0.06086 | 0.04011 | 51.7 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 1.4 %, worst 108.8 %; the `when` arcs of the same cells, state by state: median 0.9 %, worst 9.7 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (456 values), the kit's own default is its slowest state (within 10 % of the spread) at 79% of them, as ours is; at the other 21% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.3 %, worst 108.8 %, against median 1.1 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2): median 18.2 %, worst 47.3 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.02 x (ours 1.01 x), cell_fall 1.90 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. None of our delays is negative.
- **three_state_disable** (ebufn_2): median 9.1 %, worst 51.7 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 142.8 % | 216.7 % | 4.2 % | 45.2 % | 1.6 % | 1.7 % |
| sg13g2_nand2_1 | 112.5 % | 444.9 % | 13.0 % | 61.9 % | 3.2 % | 4.6 % |
| sg13g2_nor3_1 | 71.2 % | 157.1 % | 10.1 % | 27.4 % | 1.5 % | 4.2 % |
| sg13g2_a21oi_1 | 119.6 % | 222.7 % | 12.2 % | 53.6 % | 2.3 % | 4.8 % |
| sg13g2_o21ai_1 | 107.1 % | 361.2 % | 15.9 % | 83.6 % | 2.9 % | 6.5 % |
| sg13g2_xor2_1 | 47.9 % | 149.6 % | 8.2 % | 26.9 % | 1.7 % | 1.9 % |
| sg13g2_mux2_1 | 35.9 % | 123.6 % | 31.8 % | 63.3 % | 1.5 % | 2.2 % |
| sg13g2_ebufn_2 | 77.0 % | 1023.2 % | - | - | 1.6 % | 1.9 % |
| sg13g2_buf_8 | 18.4 % | 36.4 % | 15.3 % | 18.8 % | 1.1 % | 1.6 % |
| **all** | 88.1 % | 1023.2 % | 12.1 % | 83.6 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     22 #
       1-2 %     15 
       2-5 %     32 #
      5-10 %     65 ##
     10-15 %     66 ##
     15-25 %     99 ###
     25-50 %    596 ####################
    50-100 %    835 ############################
   100-inf %   1210 ########################################

       0-1 %     46 ######
       1-2 %     49 #######
       2-5 %    180 #########################
      5-10 %    291 ########################################
     10-15 %    239 #################################
     15-25 %    275 ######################################
     25-50 %    256 ###################################
    50-100 %     36 #####
   100-inf %      0 
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 88.1 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 18.6 %, and the rise+fall cycle energy, which no partition changes, gives 12.1 % (p90 35.9 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 5.2 fJ (median over slews); the kit's S pin energy per cycle is 6.4 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 1.7 % (worst 6.5 %); with the input drivers' power added, from the same operating points: 0.9 % (worst 3.3 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 12.1 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 0.9 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00355 | 0.00276 | 0.00343 | 0.00265 |
| sg13g2_nand2_1 | A | 0.00337 | 0.00277 | 0.00339 | 0.00267 |
| sg13g2_nand2_1 | B | 0.00340 | 0.00288 | 0.00326 | 0.00269 |
| sg13g2_nor3_1 | A | 0.00337 | 0.00281 | 0.00313 | 0.00281 |
| sg13g2_nor3_1 | B | 0.00341 | 0.00284 | 0.00295 | 0.00281 |
| sg13g2_nor3_1 | C | 0.00362 | 0.00280 | 0.00267 | 0.00267 |
| sg13g2_a21oi_1 | A1 | 0.00317 | 0.00283 | 0.00313 | 0.00281 |
| sg13g2_a21oi_1 | A2 | 0.00323 | 0.00288 | 0.00309 | 0.00278 |
| sg13g2_a21oi_1 | B1 | 0.00355 | 0.00278 | 0.00294 | 0.00265 |
| sg13g2_o21ai_1 | A1 | 0.00353 | 0.00323 | 0.00337 | 0.00304 |
| sg13g2_o21ai_1 | A2 | 0.00369 | 0.00329 | 0.00296 | 0.00299 |
| sg13g2_o21ai_1 | B1 | 0.00371 | 0.00312 | 0.00358 | 0.00294 |
| sg13g2_xor2_1 | A | 0.00548 | 0.00541 | 0.00545 | 0.00522 |
| sg13g2_xor2_1 | B | 0.00495 | 0.00493 | 0.00479 | 0.00475 |
| sg13g2_mux2_1 | A0 | 0.00334 | 0.00263 | 0.00331 | 0.00256 |
| sg13g2_mux2_1 | A1 | 0.00334 | 0.00273 | 0.00331 | 0.00267 |
| sg13g2_mux2_1 | S | 0.00520 | 0.00470 | 0.00512 | 0.00457 |
| sg13g2_ebufn_2 | A | 0.00313 | 0.00249 | 0.00313 | 0.00240 |
| sg13g2_ebufn_2 | TE_B | 0.00584 | 0.00618 | 0.00586 | 0.00580 |
| sg13g2_buf_8 | A | 0.00911 | 0.00816 | 0.00910 | 0.00785 |

![error histograms](accuracy_slow_1p08V_125C.png)
