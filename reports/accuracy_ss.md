# Accuracy at ss: our tables vs the kit's sg13g2_stdcell_slow_1p08V_125C.lib

Corner mos_ss/res_wcs, 125 C, 1.08 V; 9 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 98 | 4.0 % | 10.3 % | 12.1 % | 3.6 % | 14.7 % | 19.7 % | yes |
| sg13g2_nand2_1 | 196 | 3.4 % | 8.2 % | 9.4 % | 2.3 % | 11.8 % | 15.2 % | yes |
| sg13g2_nor3_1 | 294 | 2.4 % | 10.1 % | 12.1 % | 1.3 % | 14.5 % | 19.8 % | yes |
| sg13g2_a21oi_1 | 588 | 3.0 % | 8.8 % | 12.1 % | 1.7 % | 12.6 % | 19.7 % | yes |
| sg13g2_o21ai_1 | 392 | 2.8 % | 7.7 % | 52.7 % | 1.9 % | 10.5 % | 52.9 % | yes |
| sg13g2_xor2_1 | 588 | 1.7 % | 6.9 % | 106.8 % | 0.8 % | 7.6 % | 30.8 % | yes |
| sg13g2_mux2_1 | 490 | 1.5 % | 6.4 % | 38.6 % | 1.2 % | 5.5 % | 34.4 % | yes |
| sg13g2_ebufn_2 | 294 | 17.7 % | 76.9 % | 393.4 % | 6.8 % | 114.8 % | 2873.8 % | yes |
| sg13g2_buf_8 | 98 | 6.8 % | 12.0 % | 20.4 % | 2.4 % | 12.4 % | 29.1 % | yes |
| **all** | 3038 | 2.5 % | 10.4 % | 393.4 % | 1.4 % | 12.9 % | 2873.8 % | yes |

### By arc type

| arc type | quantity | points | median | p90 | worst |
|---|---|---|---|---|---|
| combinational | delay | 1862 | 2.7 % | 8.8 % | 106.8 % |
| combinational | transition | 1862 | 1.5 % | 11.2 % | 93.3 % |
| combinational, when | delay | 980 | 1.7 % | 7.2 % | 12.1 % |
| combinational, when | transition | 980 | 1.0 % | 9.6 % | 19.7 % |
| three_state_disable | delay | 98 | 38.1 % | 226.2 % | 393.4 % |
| three_state_disable | transition | 98 | 73.1 % | 1400.1 % | 2873.8 % |
| three_state_enable | delay | 98 | 16.7 % | 43.8 % | 47.4 % |
| three_state_enable | transition | 98 | 2.3 % | 35.2 % | 113.5 % |

### Histogram of delay and slew errors

```
       0-1 %   2069 ########################################
       1-2 %    987 ###################
       2-5 %   1251 ########################
      5-10 %    994 ###################
     10-15 %    344 #######
     15-25 %    156 ###
     25-50 %    125 ##
    50-100 %     88 ##
   100-inf %     62 #
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | TE_B->Z three_state_disable | cell_fall | 2.5074 | 0.00838324 | -0.1177 | 0.04011 | 393.4 % |
| sg13g2_xor2_1 | B->X combinational | cell_fall | 0.0186 | 0.001 | 0.1219 | 0.05896 | 106.8 % |
| sg13g2_xor2_1 | A->X combinational | cell_fall | 0.0186 | 0.001 | 0.1342 | 0.06676 | 101.0 % |
| sg13g2_xor2_1 | B->X combinational | cell_rise | 2.5074 | 0.001 | 0.515 | 0.2818 | 82.7 % |
| sg13g2_xor2_1 | A->X combinational | cell_rise | 2.5074 | 0.001 | 0.583 | 0.3469 | 68.1 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 980 values, median 2.8 %, worst 106.8 %; the `when` arcs of the same cells, state by state: median 1.4 %, worst 19.7 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (456 values), the kit's own default is its slowest state (within 10 % of the spread) at 79% of them, as ours is; at the other 21% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 12.2 %, worst 106.8 %, against median 2.9 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2 TE_B): median 16.7 %, worst 47.4 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.
- **three_state_disable** (ebufn_2 TE_B): median 38.1 %, worst 393.4 %. Our delay runs from the input threshold to the driver's current falling to (100 - upper slew threshold) % of its on-value, the output held at the slew threshold by a probe (`liberty.tables`); the kit's header does not state its definition. 21 of our 98 delays are negative (the kit's: 0), all at input slews of 0.6408 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 142.9 % | 218.2 % | 3.4 % | 45.9 % | 1.6 % | 1.7 % |
| sg13g2_nand2_1 | 113.6 % | 444.8 % | 13.5 % | 62.0 % | 3.2 % | 4.6 % |
| sg13g2_nor3_1 | 70.4 % | 156.8 % | 10.3 % | 28.0 % | 1.5 % | 4.2 % |
| sg13g2_a21oi_1 | 119.7 % | 224.2 % | 12.7 % | 53.6 % | 2.3 % | 4.8 % |
| sg13g2_o21ai_1 | 107.4 % | 362.9 % | 16.4 % | 83.5 % | 2.9 % | 6.5 % |
| sg13g2_xor2_1 | 48.1 % | 149.8 % | 8.3 % | 27.1 % | 1.7 % | 1.9 % |
| sg13g2_mux2_1 | 35.9 % | 123.7 % | 31.9 % | 65.4 % | 1.5 % | 2.2 % |
| sg13g2_ebufn_2 | 77.8 % | 1034.2 % | - | - | 1.6 % | 1.9 % |
| sg13g2_buf_8 | 19.6 % | 36.7 % | 14.4 % | 18.8 % | 1.1 % | 1.6 % |
| **all** | 88.2 % | 1034.2 % | 12.4 % | 83.5 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     24 #
       1-2 %     14 
       2-5 %     39 #
      5-10 %     59 ##
     10-15 %     62 ##
     15-25 %    103 ###
     25-50 %    599 ####################
    50-100 %    825 ###########################
   100-inf %   1215 ########################################

       0-1 %     40 #####
       1-2 %     40 #####
       2-5 %    153 ####################
      5-10 %    309 ########################################
     10-15 %    256 #################################
     15-25 %    274 ###################################
     25-50 %    257 #################################
    50-100 %     43 ######
   100-inf %      0 
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 88.2 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 18.9 %, and the rise+fall cycle energy, which no partition changes, gives 12.4 % (p90 36.5 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 5.3 fJ (median over slews); the kit's S pin energy per cycle is 6.4 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 1.7 % (worst 6.5 %); with the input drivers' power added, from the same operating points: 0.9 % (worst 3.3 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 12.4 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 0.9 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.00291 | 0.00276 | 0.00282 | 0.00265 |
| sg13g2_nand2_1 | A | 0.00263 | 0.00277 | 0.00280 | 0.00267 |
| sg13g2_nand2_1 | B | 0.00300 | 0.00288 | 0.00277 | 0.00269 |
| sg13g2_nor3_1 | A | 0.00282 | 0.00281 | 0.00302 | 0.00281 |
| sg13g2_nor3_1 | B | 0.00287 | 0.00284 | 0.00283 | 0.00281 |
| sg13g2_nor3_1 | C | 0.00292 | 0.00280 | 0.00242 | 0.00267 |
| sg13g2_a21oi_1 | A1 | 0.00259 | 0.00283 | 0.00295 | 0.00281 |
| sg13g2_a21oi_1 | A2 | 0.00298 | 0.00288 | 0.00294 | 0.00278 |
| sg13g2_a21oi_1 | B1 | 0.00289 | 0.00278 | 0.00252 | 0.00265 |
| sg13g2_o21ai_1 | A1 | 0.00327 | 0.00323 | 0.00325 | 0.00304 |
| sg13g2_o21ai_1 | A2 | 0.00329 | 0.00329 | 0.00267 | 0.00299 |
| sg13g2_o21ai_1 | B1 | 0.00294 | 0.00312 | 0.00302 | 0.00294 |
| sg13g2_xor2_1 | A | 0.00523 | 0.00541 | 0.00523 | 0.00522 |
| sg13g2_xor2_1 | B | 0.00471 | 0.00493 | 0.00467 | 0.00475 |
| sg13g2_mux2_1 | A0 | 0.00308 | 0.00263 | 0.00283 | 0.00256 |
| sg13g2_mux2_1 | A1 | 0.00308 | 0.00273 | 0.00283 | 0.00267 |
| sg13g2_mux2_1 | S | 0.00512 | 0.00470 | 0.00512 | 0.00457 |
| sg13g2_ebufn_2 | A | 0.00308 | 0.00249 | 0.00302 | 0.00240 |
| sg13g2_ebufn_2 | TE_B | 0.00584 | 0.00618 | 0.00573 | 0.00580 |
| sg13g2_buf_8 | A | 0.00898 | 0.00816 | 0.00876 | 0.00785 |

![error histograms](accuracy_ss.png)
