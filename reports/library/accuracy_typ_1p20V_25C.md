# Accuracy at typ_1p20V_25C: our tables vs the kit's sg13g2_stdcell_typ_1p20V_25C.lib

Corner mos_tt/res_typ, 25 C, 1.2 V; 63 cell(s); every value compared at the kit's own index points (error = |ours - kit| / |kit|). Produced by `peakcurrent report` from this checkout's own ngspice runs.

## Timing

Bound (mission): median delay error <= 25% for every cell. The last column is the median of the signed delay error (ours - kit) / kit: positive where our delays are the longer.

| cell | points | delay median | delay p90 | delay worst | slew median | slew p90 | slew worst | median within bound | delay signed median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21o_1 | 588 | 0.9 % | 1.9 % | 4.4 % | 1.5 % | 4.3 % | 7.6 % | yes | -0.8 % |
| sg13g2_a21o_2 | 588 | 3.0 % | 5.6 % | 8.6 % | 1.7 % | 9.5 % | 14.0 % | yes | -3.0 % |
| sg13g2_a21oi_1 | 588 | 1.9 % | 4.3 % | 6.5 % | 1.1 % | 4.6 % | 6.9 % | yes | -1.5 % |
| sg13g2_a21oi_2 | 588 | 2.7 % | 6.0 % | 10.3 % | 2.2 % | 6.4 % | 10.9 % | yes | -2.7 % |
| sg13g2_a221oi_1 | 2156 | 1.5 % | 3.8 % | 38.0 % | 1.3 % | 5.2 % | 45.7 % | yes | -1.3 % |
| sg13g2_a22oi_1 | 392 | 1.3 % | 5.3 % | 32.4 % | 1.2 % | 5.2 % | 44.9 % | yes | -0.3 % |
| sg13g2_and2_1 | 196 | 0.8 % | 1.9 % | 4.3 % | 1.5 % | 5.0 % | 8.1 % | yes | -0.6 % |
| sg13g2_and2_2 | 196 | 3.6 % | 5.9 % | 9.3 % | 1.9 % | 10.6 % | 14.1 % | yes | -3.6 % |
| sg13g2_and3_1 | 294 | 0.8 % | 2.0 % | 4.5 % | 1.4 % | 4.8 % | 8.3 % | yes | -0.5 % |
| sg13g2_and3_2 | 294 | 3.6 % | 5.8 % | 9.2 % | 2.3 % | 10.3 % | 14.0 % | yes | -3.6 % |
| sg13g2_and4_1 | 392 | 0.8 % | 2.0 % | 4.1 % | 1.1 % | 5.1 % | 9.3 % | yes | +0.3 % |
| sg13g2_and4_2 | 392 | 2.5 % | 4.7 % | 8.5 % | 2.1 % | 10.5 % | 14.3 % | yes | -2.5 % |
| sg13g2_antennanp | 0 | - | - | - | - | - | - | no timing arc | - |
| sg13g2_buf_1 | 98 | 2.0 % | 3.6 % | 6.2 % | 1.5 % | 5.5 % | 7.9 % | yes | -2.0 % |
| sg13g2_buf_16 | 98 | 8.6 % | 13.7 % | 18.3 % | 3.3 % | 17.8 % | 24.7 % | yes | -8.6 % |
| sg13g2_buf_2 | 98 | 4.8 % | 7.7 % | 10.5 % | 2.0 % | 11.0 % | 13.6 % | yes | -4.8 % |
| sg13g2_buf_4 | 98 | 6.8 % | 10.5 % | 13.5 % | 2.8 % | 14.7 % | 18.0 % | yes | -6.8 % |
| sg13g2_buf_8 | 98 | 7.4 % | 12.2 % | 15.8 % | 3.1 % | 16.7 % | 21.0 % | yes | -7.4 % |
| sg13g2_decap_4 | 0 | - | - | - | - | - | - | no timing arc | - |
| sg13g2_decap_8 | 0 | - | - | - | - | - | - | no timing arc | - |
| sg13g2_dlygate4sd1_1 | 98 | 3.9 % | 6.3 % | 8.3 % | 1.4 % | 5.2 % | 6.1 % | yes | -3.9 % |
| sg13g2_dlygate4sd2_1 | 98 | 3.6 % | 5.5 % | 6.8 % | 1.4 % | 4.6 % | 5.3 % | yes | -3.6 % |
| sg13g2_dlygate4sd3_1 | 98 | 2.9 % | 4.3 % | 4.9 % | 1.4 % | 3.1 % | 4.2 % | yes | -2.9 % |
| sg13g2_ebufn_2 | 294 | 4.9 % | 32.4 % | 80.1 % | 4.7 % | 24.9 % | 109.7 % | yes | -1.1 % |
| sg13g2_ebufn_4 | 294 | 6.8 % | 31.6 % | 106.8 % | 4.4 % | 21.6 % | 88.1 % | yes | -3.2 % |
| sg13g2_ebufn_8 | 294 | 8.3 % | 31.5 % | 124.9 % | 4.1 % | 19.9 % | 80.1 % | yes | -4.8 % |
| sg13g2_einvn_2 | 196 | 2.9 % | 27.8 % | 96.5 % | 3.3 % | 20.3 % | 146.1 % | yes | -0.4 % |
| sg13g2_einvn_4 | 196 | 2.9 % | 27.5 % | 109.1 % | 3.4 % | 20.2 % | 156.6 % | yes | -0.6 % |
| sg13g2_einvn_8 | 196 | 2.8 % | 23.5 % | 124.8 % | 3.3 % | 21.2 % | 162.4 % | yes | -1.1 % |
| sg13g2_inv_1 | 98 | 2.1 % | 4.8 % | 5.4 % | 2.0 % | 6.3 % | 7.0 % | yes | -2.1 % |
| sg13g2_inv_16 | 98 | 5.2 % | 22.8 % | 34.5 % | 3.8 % | 9.3 % | 26.0 % | yes | -5.2 % |
| sg13g2_inv_2 | 98 | 2.6 % | 6.3 % | 9.5 % | 2.4 % | 6.8 % | 9.2 % | yes | -2.6 % |
| sg13g2_inv_4 | 98 | 3.2 % | 9.4 % | 14.7 % | 3.1 % | 7.2 % | 10.4 % | yes | -3.2 % |
| sg13g2_inv_8 | 98 | 3.5 % | 12.2 % | 19.8 % | 3.2 % | 7.3 % | 12.4 % | yes | -3.5 % |
| sg13g2_mux2_1 | 490 | 1.1 % | 4.5 % | 39.1 % | 1.6 % | 6.3 % | 26.0 % | yes | -0.5 % |
| sg13g2_mux2_2 | 490 | 2.7 % | 4.8 % | 29.7 % | 1.9 % | 10.8 % | 13.7 % | yes | -2.6 % |
| sg13g2_mux4_1 | 588 | 1.6 % | 7.1 % | 39.9 % | 0.9 % | 3.1 % | 6.6 % | yes | +0.3 % |
| sg13g2_nand2_1 | 196 | 1.8 % | 5.1 % | 8.3 % | 1.1 % | 6.1 % | 8.6 % | yes | -1.2 % |
| sg13g2_nand2_2 | 196 | 3.1 % | 6.3 % | 11.2 % | 2.8 % | 7.0 % | 10.3 % | yes | -3.1 % |
| sg13g2_nand2b_1 | 196 | 1.5 % | 4.2 % | 6.5 % | 0.9 % | 4.3 % | 6.6 % | yes | -1.4 % |
| sg13g2_nand2b_2 | 196 | 3.8 % | 7.4 % | 11.0 % | 2.3 % | 7.2 % | 12.1 % | yes | -3.8 % |
| sg13g2_nand3_1 | 294 | 1.5 % | 5.0 % | 7.1 % | 0.8 % | 6.1 % | 7.9 % | yes | -0.9 % |
| sg13g2_nand3b_1 | 294 | 1.3 % | 4.3 % | 5.7 % | 0.7 % | 5.1 % | 6.8 % | yes | -1.1 % |
| sg13g2_nand4_1 | 392 | 1.5 % | 5.9 % | 12.8 % | 0.9 % | 5.9 % | 13.4 % | yes | -0.2 % |
| sg13g2_nor2_1 | 196 | 1.7 % | 4.3 % | 9.6 % | 0.8 % | 4.4 % | 7.8 % | yes | -1.2 % |
| sg13g2_nor2_2 | 196 | 3.2 % | 5.9 % | 9.7 % | 3.4 % | 6.7 % | 10.6 % | yes | -3.2 % |
| sg13g2_nor2b_1 | 196 | 1.7 % | 3.8 % | 6.3 % | 0.7 % | 4.0 % | 6.6 % | yes | -1.5 % |
| sg13g2_nor2b_2 | 196 | 3.5 % | 8.1 % | 11.2 % | 2.0 % | 7.7 % | 13.8 % | yes | -3.5 % |
| sg13g2_nor3_1 | 294 | 1.5 % | 3.5 % | 7.2 % | 1.1 % | 3.7 % | 5.7 % | yes | -1.2 % |
| sg13g2_nor3_2 | 294 | 2.7 % | 6.7 % | 11.7 % | 2.2 % | 6.7 % | 11.7 % | yes | -2.7 % |
| sg13g2_nor4_1 | 392 | 1.3 % | 3.5 % | 10.5 % | 0.9 % | 3.4 % | 9.5 % | yes | -0.7 % |
| sg13g2_nor4_2 | 392 | 2.7 % | 7.4 % | 13.3 % | 2.3 % | 7.9 % | 12.0 % | yes | -2.7 % |
| sg13g2_o21ai_1 | 392 | 1.5 % | 5.0 % | 60.6 % | 1.2 % | 5.3 % | 59.8 % | yes | -0.7 % |
| sg13g2_or2_1 | 196 | 1.2 % | 2.3 % | 4.2 % | 1.4 % | 4.4 % | 6.7 % | yes | -1.2 % |
| sg13g2_or2_2 | 196 | 4.0 % | 7.0 % | 9.6 % | 2.0 % | 11.0 % | 13.6 % | yes | -4.0 % |
| sg13g2_or3_1 | 294 | 1.0 % | 2.8 % | 5.4 % | 1.4 % | 4.2 % | 6.5 % | yes | -1.0 % |
| sg13g2_or3_2 | 294 | 3.9 % | 6.9 % | 10.1 % | 2.1 % | 10.5 % | 13.2 % | yes | -3.9 % |
| sg13g2_or4_1 | 392 | 0.7 % | 1.7 % | 3.9 % | 1.1 % | 3.4 % | 6.7 % | yes | -0.0 % |
| sg13g2_or4_2 | 392 | 2.6 % | 4.9 % | 8.0 % | 2.3 % | 9.9 % | 14.1 % | yes | -2.6 % |
| sg13g2_tiehi | 0 | - | - | - | - | - | - | no timing arc | - |
| sg13g2_tielo | 0 | - | - | - | - | - | - | no timing arc | - |
| sg13g2_xnor2_1 | 588 | 1.3 % | 4.3 % | 75.4 % | 0.9 % | 3.9 % | 46.5 % | yes | -0.8 % |
| sg13g2_xor2_1 | 588 | 1.2 % | 4.2 % | 104.0 % | 0.9 % | 3.6 % | 31.8 % | yes | -0.9 % |
| **all** | 18228 | 2.0 % | 6.0 % | 124.9 % | 1.6 % | 6.6 % | 162.4 % | yes | -1.6 % |

### By arc type

Bound (mission): the median error of each class of arcs, delay and transition, <= 25%.

| arc type | quantity | points | median | p90 | worst | median within bound |
|---|---|---|---|---|---|---|
| combinational | delay | 13230 | 2.1 % | 5.6 % | 111.6 % | yes |
| combinational | transition | 13230 | 1.5 % | 6.2 % | 162.4 % | yes |
| combinational, when | delay | 4116 | 1.6 % | 4.3 % | 10.3 % | yes |
| combinational, when | transition | 4116 | 1.4 % | 5.2 % | 14.0 % | yes |
| three_state_disable | delay | 441 | 12.7 % | 17.7 % | 32.4 % | yes |
| three_state_disable | transition | 441 | 12.7 % | 17.7 % | 32.4 % | yes |
| three_state_enable | delay | 441 | 3.4 % | 38.6 % | 124.9 % | yes |
| three_state_enable | transition | 441 | 2.1 % | 27.0 % | 109.7 % | yes |

### Histogram of delay and slew errors

```
       0-1 %  10531 ######################################
       1-2 %   9326 ##################################
       2-5 %  11078 ########################################
      5-10 %   3620 #############
     10-15 %   1081 ####
     15-25 %    391 #
     25-50 %    313 #
    50-100 %    100 
   100-inf %     16 
```

### Largest delay errors

| cell | arc | table | slew | load | ours | kit | error |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_8 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.018552 | -0.0183 | 0.07344 | 124.9 % |
| sg13g2_einvn_8 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.0189916 | -0.0184 | 0.07423 | 124.8 % |
| sg13g2_einvn_8 | A->Z combinational | cell_fall | 2.5074 | 0.0299164 | 0.225 | 0.1063 | 111.6 % |
| sg13g2_einvn_4 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.0100239 | -0.0068 | 0.07489 | 109.1 % |
| sg13g2_ebufn_4 | TE_B->Z three_state_enable | cell_rise | 2.5074 | 0.00984142 | -0.00508 | 0.07476 | 106.8 % |

### Where the largest timing errors sit
- **Default arcs beside `when` arcs** (xor2_1, mux2_1, a21oi_1/o21ai_1 B1 ...): 3136 values, median 1.6 %, worst 104.0 %; the `when` arcs of the same cells, state by state: median 1.5 %, worst 14.0 %. Our default table is the pointwise maximum over the states (what STA must assume when no state is known). Where the kit's states differ by more than 5 % (1674 values), the kit's own default is its slowest state (within 10 % of the spread) at 88% of them, as ours is; at the other 12% it lies below (median position 0.00, 0 = fastest state, 1 = slowest), and there our error has median 11.9 %, worst 104.0 %, against median 1.8 % where the kit takes the slowest state: the largest default-arc errors are where the kit's default is not the worst case of its own state tables.
- **three_state_enable** (ebufn_2, ebufn_4, ebufn_8, einvn_2, einvn_4, einvn_8): median 3.4 %, worst 124.9 %. Our delay runs from the input threshold to the output threshold, the output driven from the opposite rail, as for a combinational arc (`liberty.tables`); the kit's header does not state its definition. Load slope of the enable delay over that of the combinational delay of the same output edge (median over slews): cell_rise 1.01 x (ours 1.01 x), cell_fall 1.68 x (ours 1.00 x); the enable edge is driven by the same output devices once enabled, so the kit's enable cell_fall growing faster than its own combinational cell_fall is where its tables and ours part. 4 of our 441 delays are negative (the kit's: 0), all at input slews of 2.5074 ns and above: under a slow ramp the enable device switches while the input is still short of its 50 % threshold. Liberty allows negative delays; the worst error of this arc is at one of these points.
- **three_state_disable** (ebufn_2, ebufn_4, ebufn_8, einvn_2, einvn_4, einvn_8): median 12.7 %, worst 32.4 %. Our delay runs from the input threshold to the driver's current falling to 10% of its on-value, the output held at the output threshold by a probe; its transition tables hold that same delay, as the kit's do (a disabled output makes no edge, and OpenSTA takes a disable arc's transition as the output pin's slew) (`liberty.tables`); the kit's header does not state its definition. None of our delays is negative.

## Internal power and leakage

| cell | per-edge median | per-edge worst | rise+fall median | rise+fall worst | leakage median | leakage worst |
|---|---|---|---|---|---|---|
| sg13g2_a21o_1 | 39.0 % | 80.0 % | 2.6 % | 14.2 % | 23.6 % | 52.1 % |
| sg13g2_a21o_2 | 27.5 % | 51.5 % | 5.0 % | 9.5 % | 22.6 % | 44.9 % |
| sg13g2_a21oi_1 | 116.0 % | 233.3 % | 9.7 % | 54.8 % | 33.1 % | 77.4 % |
| sg13g2_a21oi_2 | 106.3 % | 215.0 % | 6.5 % | 33.5 % | 33.4 % | 77.4 % |
| sg13g2_a221oi_1 | 76.9 % | 175.9 % | 6.8 % | 41.7 % | 44.3 % | 89.9 % |
| sg13g2_a22oi_1 | 103.8 % | 286.4 % | 12.0 % | 44.6 % | 29.0 % | 78.7 % |
| sg13g2_and2_1 | 43.4 % | 89.3 % | 2.5 % | 11.2 % | 12.8 % | 28.5 % |
| sg13g2_and2_2 | 28.4 % | 51.5 % | 6.4 % | 10.3 % | 8.9 % | 24.5 % |
| sg13g2_and3_1 | 51.5 % | 114.6 % | 2.3 % | 10.3 % | 13.4 % | 30.5 % |
| sg13g2_and3_2 | 35.6 % | 68.6 % | 6.3 % | 11.0 % | 9.4 % | 27.1 % |
| sg13g2_and4_1 | 55.3 % | 130.3 % | 2.5 % | 9.5 % | 13.5 % | 37.3 % |
| sg13g2_and4_2 | 40.0 % | 81.7 % | 6.4 % | 12.9 % | 9.5 % | 28.7 % |
| sg13g2_antennanp | - | - | - | - | 1180.2 % | 2360.3 % |
| sg13g2_buf_1 | 31.1 % | 51.8 % | 2.5 % | 11.5 % | 13.3 % | 21.5 % |
| sg13g2_buf_16 | 14.4 % | 37.3 % | 14.5 % | 19.7 % | 11.2 % | 18.9 % |
| sg13g2_buf_2 | 19.3 % | 35.0 % | 7.4 % | 11.8 % | 11.4 % | 18.9 % |
| sg13g2_buf_4 | 15.8 % | 33.0 % | 12.2 % | 15.7 % | 9.4 % | 15.4 % |
| sg13g2_buf_8 | 16.6 % | 36.1 % | 13.5 % | 18.0 % | 11.2 % | 18.8 % |
| sg13g2_decap_4 | - | - | - | - | - | - |
| sg13g2_decap_8 | - | - | - | - | - | - |
| sg13g2_dlygate4sd1_1 | 11.4 % | 16.8 % | 5.0 % | 9.1 % | 9.4 % | 13.0 % |
| sg13g2_dlygate4sd2_1 | 9.4 % | 13.5 % | 3.7 % | 6.4 % | 9.3 % | 12.8 % |
| sg13g2_dlygate4sd3_1 | 5.9 % | 9.2 % | 2.2 % | 4.1 % | 4.4 % | 5.9 % |
| sg13g2_ebufn_2 | 52.9 % | 3195.4 % | - | - | 16.7 % | 27.0 % |
| sg13g2_ebufn_4 | 30.4 % | 2792.2 % | - | - | 15.2 % | 25.1 % |
| sg13g2_ebufn_8 | 32.9 % | 2462.5 % | - | - | 13.4 % | 23.3 % |
| sg13g2_einvn_2 | 142.1 % | 232.0 % | - | - | 12.9 % | 21.3 % |
| sg13g2_einvn_4 | 131.2 % | 211.7 % | - | - | 12.4 % | 20.9 % |
| sg13g2_einvn_8 | 110.2 % | 202.5 % | - | - | 12.7 % | 21.4 % |
| sg13g2_inv_1 | 145.0 % | 230.1 % | 2.3 % | 44.3 % | 20.5 % | 34.4 % |
| sg13g2_inv_16 | 129.7 % | 222.9 % | 11.7 % | 23.1 % | 21.1 % | 34.4 % |
| sg13g2_inv_2 | 150.5 % | 223.8 % | 6.6 % | 34.9 % | 20.8 % | 34.4 % |
| sg13g2_inv_4 | 139.3 % | 223.4 % | 8.6 % | 30.3 % | 21.0 % | 34.4 % |
| sg13g2_inv_8 | 129.9 % | 223.3 % | 11.1 % | 23.9 % | 21.1 % | 34.4 % |
| sg13g2_mux2_1 | 39.8 % | 125.3 % | 36.6 % | 99.1 % | 21.2 % | 38.4 % |
| sg13g2_mux2_2 | 31.0 % | 91.0 % | 19.4 % | 64.5 % | 16.6 % | 34.1 % |
| sg13g2_mux4_1 | 47.5 % | 3536.8 % | 26.0 % | 434.7 % | 21.9 % | 46.6 % |
| sg13g2_nand2_1 | 114.0 % | 501.0 % | 10.1 % | 61.0 % | 23.0 % | 40.0 % |
| sg13g2_nand2_2 | 127.3 % | 396.3 % | 7.9 % | 38.2 % | 23.1 % | 40.1 % |
| sg13g2_nand2b_1 | 114.7 % | 473.9 % | 68.5 % | 318.5 % | 18.5 % | 36.1 % |
| sg13g2_nand2b_2 | 104.5 % | 423.6 % | 55.1 % | 187.3 % | 16.6 % | 20.7 % |
| sg13g2_nand3_1 | 101.4 % | 543.2 % | 7.2 % | 44.4 % | 25.9 % | 55.8 % |
| sg13g2_nand3b_1 | 96.1 % | 499.7 % | 12.8 % | 277.2 % | 23.8 % | 46.1 % |
| sg13g2_nand4_1 | 95.4 % | 605.3 % | 11.8 % | 44.9 % | 24.7 % | 65.1 % |
| sg13g2_nor2_1 | 107.5 % | 178.1 % | 12.2 % | 36.9 % | 33.6 % | 78.7 % |
| sg13g2_nor2_2 | 89.9 % | 208.8 % | 6.4 % | 11.8 % | 33.8 % | 78.7 % |
| sg13g2_nor2b_1 | 130.4 % | 531.8 % | 75.4 % | 327.5 % | 23.1 % | 31.1 % |
| sg13g2_nor2b_2 | 110.1 % | 379.8 % | 48.5 % | 216.1 % | 21.7 % | 33.3 % |
| sg13g2_nor3_1 | 77.0 % | 163.6 % | 8.6 % | 25.7 % | 37.6 % | 80.8 % |
| sg13g2_nor3_2 | 66.8 % | 193.3 % | 6.3 % | 13.5 % | 36.8 % | 80.1 % |
| sg13g2_nor4_1 | 62.7 % | 154.1 % | 12.3 % | 29.6 % | 66.1 % | 94.6 % |
| sg13g2_nor4_2 | 51.6 % | 179.1 % | 6.7 % | 13.4 % | 66.3 % | 94.6 % |
| sg13g2_o21ai_1 | 111.2 % | 363.9 % | 11.8 % | 82.7 % | 42.6 % | 74.3 % |
| sg13g2_or2_1 | 29.2 % | 50.1 % | 2.7 % | 11.5 % | 21.6 % | 42.5 % |
| sg13g2_or2_2 | 18.7 % | 32.3 % | 6.6 % | 11.0 % | 17.7 % | 31.3 % |
| sg13g2_or3_1 | 24.5 % | 42.6 % | 2.6 % | 10.8 % | 30.0 % | 53.3 % |
| sg13g2_or3_2 | 16.7 % | 33.5 % | 5.9 % | 10.9 % | 23.7 % | 39.8 % |
| sg13g2_or4_1 | 24.5 % | 46.2 % | 3.7 % | 12.8 % | 38.1 % | 60.8 % |
| sg13g2_or4_2 | 16.1 % | 33.0 % | 4.5 % | 10.5 % | 29.3 % | 46.5 % |
| sg13g2_tiehi | - | - | - | - | - | - |
| sg13g2_tielo | - | - | - | - | - | - |
| sg13g2_xnor2_1 | 55.3 % | 193.9 % | 8.8 % | 36.5 % | 21.4 % | 43.9 % |
| sg13g2_xor2_1 | 49.5 % | 151.1 % | 7.7 % | 28.4 % | 22.9 % | 47.8 % |
| **all** | 57.5 % | 3536.8 % | 7.2 % | 434.7 % |  |  |

### Histogram of internal-energy errors (per edge, then per rise+fall cycle)

```
       0-1 %     65 
       1-2 %     77 #
       2-5 %    263 ##
      5-10 %    517 ####
     10-15 %    657 #####
     15-25 %   1795 ##############
     25-50 %   4521 ###################################
    50-100 %   5217 ########################################
   100-inf %   4675 ####################################

       0-1 %    611 ##########
       1-2 %    579 #########
       2-5 %   1795 ############################
      5-10 %   2521 ########################################
     10-15 %   1053 #################
     15-25 %    952 ###############
     25-50 %    473 ########
    50-100 %    183 ###
   100-inf %    212 ###
```

### Why power differs from the kit, and the bound

Internal energy is the paper's rule exactly: Vdd x the supply charge from the start of the input ramp to the output settling, minus C_load Vdd^2 on output rise only. Measured causes of the spread against the kit:

- **Partition between the edges.** Charge that the input driver couples into the VDD rail (gate-source and gate-drain capacitance of the pull-up) leaves the supply on one edge and returns on the other, so the paper's VDD-only rule loads it onto the rising edge and subtracts it from the falling one (falling-edge energies can be negative). Per-edge median error: 57.5 %. The same runs accounted symmetrically (each edge the mean of its VDD- and VSS-referenced energy) give 14.6 %, and the rise+fall cycle energy, which no partition changes, gives 7.2 % (p90 25.9 %): the kit partitions the same energy differently, it does not measure a different one.
- **Input-pin energy charged separately.** Where the kit gives an input pin an internal_power group without `when` (mux2_1 S, ebufn_2 A/TE_B), it charges that pin's own energy (mux2_1's select inverter) on every edge and leaves it out of the arc; our arc holds the whole energy of an edge that moves the output and our pin groups apply only in the states where no output moves (a `when` on each), so nothing is counted twice. This is the mux2_1 S outlier in the cycle column: sg13g2_mux2_1 S->X combinational: our cycle energy exceeds the kit's by 7.7 fJ (median over slews); the kit's S pin energy per cycle is 8.2 fJ; sg13g2_mux2_2 S->X combinational: our cycle energy exceeds the kit's by 6.4 fJ (median over slews); the kit's S pin energy per cycle is 8.2 fJ; sg13g2_mux4_1 S0->X combinational: our cycle energy exceeds the kit's by 28.1 fJ (median over slews); the kit's S0 pin energy per cycle is 31.1 fJ; sg13g2_mux4_1 S1->X combinational: our cycle energy exceeds the kit's by 8.3 fJ (median over slews); the kit's S1 pin energy per cycle is 9.4 fJ; sg13g2_nand2b_1 A_N->Y combinational: our cycle energy exceeds the kit's by 7.3 fJ (median over slews); the kit's A_N pin energy per cycle is 6.8 fJ; sg13g2_nand2b_2 A_N->Y combinational: our cycle energy exceeds the kit's by 10.8 fJ (median over slews); the kit's A_N pin energy per cycle is 12.8 fJ; sg13g2_nand3b_1 A_N->Y combinational: our cycle energy exceeds the kit's by 7.3 fJ (median over slews); the kit's A_N pin energy per cycle is 6.8 fJ; sg13g2_nor2b_1 B_N->Y combinational: our cycle energy exceeds the kit's by 8.8 fJ (median over slews); the kit's B_N pin energy per cycle is 8.1 fJ; sg13g2_nor2b_2 B_N->Y combinational: our cycle energy exceeds the kit's by 11.8 fJ (median over slews); the kit's B_N pin energy per cycle is 13.7 fJ.
- **Leakage.** The paper's figure is Vdd x I(VDD) alone; the kit's tracks the cell's whole static power, including what the input drivers deliver as gate leakage. Median error of the paper's figure: 23.1 % (worst 2360.3 %); with the input drivers' power added, from the same operating points: 5.1 % (worst 4820.6 %).

Bounds, set from this evidence: the median error of the rise+fall cycle energy against the kit is at most 15% (measured 7.2 %: within); the median error of the whole static power against the kit's leakage is at most 10% (measured 5.1 %: within). The per-edge energies and the paper's leakage figure are written as the paper defines them and reported against the kit without a bound: their spread is the kit's accounting convention, measured above.

## Input pin capacitance (pF)

| cell | pin | rise ours | rise kit | fall ours | fall kit |
|---|---|---|---|---|---|
| sg13g2_a21o_1 | A1 | 0.00314 | 0.00271 | 0.00323 | 0.00273 |
| sg13g2_a21o_1 | A2 | 0.00310 | 0.00285 | 0.00310 | 0.00276 |
| sg13g2_a21o_1 | B1 | 0.00330 | 0.00270 | 0.00330 | 0.00257 |
| sg13g2_a21o_2 | A1 | 0.00337 | 0.00286 | 0.00345 | 0.00293 |
| sg13g2_a21o_2 | A2 | 0.00331 | 0.00292 | 0.00330 | 0.00287 |
| sg13g2_a21o_2 | B1 | 0.00352 | 0.00280 | 0.00351 | 0.00270 |
| sg13g2_a21oi_1 | A1 | 0.00354 | 0.00299 | 0.00350 | 0.00304 |
| sg13g2_a21oi_1 | A2 | 0.00350 | 0.00310 | 0.00340 | 0.00300 |
| sg13g2_a21oi_1 | B1 | 0.00375 | 0.00295 | 0.00348 | 0.00281 |
| sg13g2_a21oi_2 | A1 | 0.00637 | 0.00576 | 0.00633 | 0.00587 |
| sg13g2_a21oi_2 | A2 | 0.00630 | 0.00617 | 0.00616 | 0.00599 |
| sg13g2_a21oi_2 | B1 | 0.00672 | 0.00578 | 0.00634 | 0.00550 |
| sg13g2_a221oi_1 | A1 | 0.00349 | 0.00294 | 0.00336 | 0.00299 |
| sg13g2_a221oi_1 | A2 | 0.00346 | 0.00305 | 0.00333 | 0.00295 |
| sg13g2_a221oi_1 | B1 | 0.00354 | 0.00292 | 0.00322 | 0.00293 |
| sg13g2_a221oi_1 | B2 | 0.00350 | 0.00309 | 0.00319 | 0.00296 |
| sg13g2_a221oi_1 | C1 | 0.00375 | 0.00293 | 0.00309 | 0.00278 |
| sg13g2_a22oi_1 | A1 | 0.00354 | 0.00308 | 0.00349 | 0.00313 |
| sg13g2_a22oi_1 | A2 | 0.00349 | 0.00315 | 0.00339 | 0.00304 |
| sg13g2_a22oi_1 | B1 | 0.00369 | 0.00318 | 0.00330 | 0.00290 |
| sg13g2_a22oi_1 | B2 | 0.00373 | 0.00308 | 0.00344 | 0.00295 |
| sg13g2_and2_1 | A | 0.00300 | 0.00254 | 0.00300 | 0.00254 |
| sg13g2_and2_1 | B | 0.00295 | 0.00259 | 0.00287 | 0.00248 |
| sg13g2_and2_2 | A | 0.00300 | 0.00254 | 0.00300 | 0.00253 |
| sg13g2_and2_2 | B | 0.00295 | 0.00261 | 0.00286 | 0.00250 |
| sg13g2_and3_1 | A | 0.00300 | 0.00253 | 0.00300 | 0.00254 |
| sg13g2_and3_1 | B | 0.00295 | 0.00256 | 0.00287 | 0.00247 |
| sg13g2_and3_1 | C | 0.00294 | 0.00258 | 0.00285 | 0.00247 |
| sg13g2_and3_2 | A | 0.00300 | 0.00255 | 0.00300 | 0.00256 |
| sg13g2_and3_2 | B | 0.00295 | 0.00257 | 0.00286 | 0.00248 |
| sg13g2_and3_2 | C | 0.00294 | 0.00259 | 0.00285 | 0.00247 |
| sg13g2_and4_1 | A | 0.00300 | 0.00236 | 0.00300 | 0.00238 |
| sg13g2_and4_1 | B | 0.00295 | 0.00253 | 0.00287 | 0.00246 |
| sg13g2_and4_1 | C | 0.00294 | 0.00253 | 0.00285 | 0.00245 |
| sg13g2_and4_1 | D | 0.00294 | 0.00255 | 0.00283 | 0.00245 |
| sg13g2_and4_2 | A | 0.00299 | 0.00236 | 0.00300 | 0.00238 |
| sg13g2_and4_2 | B | 0.00294 | 0.00253 | 0.00286 | 0.00245 |
| sg13g2_and4_2 | C | 0.00294 | 0.00254 | 0.00284 | 0.00244 |
| sg13g2_and4_2 | D | 0.00294 | 0.00255 | 0.00283 | 0.00244 |
| sg13g2_antennanp | A | 0.00168 | 0.00105 | 0.00168 | 0.00111 |
| sg13g2_buf_1 | A | 0.00280 | 0.00229 | 0.00280 | 0.00223 |
| sg13g2_buf_16 | A | 0.01860 | 0.01734 | 0.01859 | 0.01676 |
| sg13g2_buf_2 | A | 0.00330 | 0.00266 | 0.00330 | 0.00258 |
| sg13g2_buf_4 | A | 0.00452 | 0.00386 | 0.00452 | 0.00355 |
| sg13g2_buf_8 | A | 0.00969 | 0.00871 | 0.00969 | 0.00842 |
| sg13g2_dlygate4sd1_1 | A | 0.00172 | 0.00147 | 0.00172 | 0.00150 |
| sg13g2_dlygate4sd2_1 | A | 0.00172 | 0.00147 | 0.00172 | 0.00150 |
| sg13g2_dlygate4sd3_1 | A | 0.00172 | 0.00148 | 0.00171 | 0.00152 |
| sg13g2_ebufn_2 | A | 0.00330 | 0.00266 | 0.00330 | 0.00258 |
| sg13g2_ebufn_2 | TE_B | 0.00619 | 0.00658 | 0.00625 | 0.00618 |
| sg13g2_ebufn_4 | A | 0.00375 | 0.00301 | 0.00374 | 0.00291 |
| sg13g2_ebufn_4 | TE_B | 0.00932 | 0.01082 | 0.00942 | 0.01007 |
| sg13g2_ebufn_8 | A | 0.00672 | 0.00587 | 0.00671 | 0.00568 |
| sg13g2_ebufn_8 | TE_B | 0.01466 | 0.01825 | 0.01489 | 0.01687 |
| sg13g2_einvn_2 | A | 0.00669 | 0.00417 | 0.00606 | 0.00399 |
| sg13g2_einvn_2 | TE_B | 0.00503 | 0.00556 | 0.00507 | 0.00416 |
| sg13g2_einvn_4 | A | 0.01261 | 0.00814 | 0.01142 | 0.00779 |
| sg13g2_einvn_4 | TE_B | 0.00932 | 0.01040 | 0.00939 | 0.00773 |
| sg13g2_einvn_8 | A | 0.02445 | 0.01610 | 0.02214 | 0.01540 |
| sg13g2_einvn_8 | TE_B | 0.01466 | 0.01764 | 0.01484 | 0.01346 |
| sg13g2_inv_1 | A | 0.00375 | 0.00292 | 0.00373 | 0.00282 |
| sg13g2_inv_16 | A | 0.04830 | 0.04431 | 0.04817 | 0.04277 |
| sg13g2_inv_2 | A | 0.00672 | 0.00578 | 0.00670 | 0.00557 |
| sg13g2_inv_4 | A | 0.01266 | 0.01142 | 0.01262 | 0.01102 |
| sg13g2_inv_8 | A | 0.02454 | 0.02285 | 0.02447 | 0.02205 |
| sg13g2_mux2_1 | A0 | 0.00352 | 0.00282 | 0.00351 | 0.00274 |
| sg13g2_mux2_1 | A1 | 0.00352 | 0.00293 | 0.00351 | 0.00284 |
| sg13g2_mux2_1 | S | 0.00563 | 0.00510 | 0.00548 | 0.00500 |
| sg13g2_mux2_2 | A0 | 0.00352 | 0.00281 | 0.00350 | 0.00273 |
| sg13g2_mux2_2 | A1 | 0.00352 | 0.00291 | 0.00350 | 0.00284 |
| sg13g2_mux2_2 | S | 0.00562 | 0.00509 | 0.00548 | 0.00500 |
| sg13g2_mux4_1 | A0 | 0.00310 | 0.00283 | 0.00309 | 0.00274 |
| sg13g2_mux4_1 | A1 | 0.00310 | 0.00280 | 0.00309 | 0.00272 |
| sg13g2_mux4_1 | A2 | 0.00310 | 0.00282 | 0.00309 | 0.00274 |
| sg13g2_mux4_1 | A3 | 0.00310 | 0.00288 | 0.00309 | 0.00280 |
| sg13g2_mux4_1 | S0 | 0.00721 | 0.00983 | 0.00719 | 0.00667 |
| sg13g2_mux4_1 | S1 | 0.00551 | 0.00507 | 0.00531 | 0.00496 |
| sg13g2_nand2_1 | A | 0.00374 | 0.00293 | 0.00373 | 0.00284 |
| sg13g2_nand2_1 | B | 0.00369 | 0.00310 | 0.00356 | 0.00286 |
| sg13g2_nand2_2 | A | 0.00662 | 0.00568 | 0.00661 | 0.00550 |
| sg13g2_nand2_2 | B | 0.00654 | 0.00595 | 0.00636 | 0.00547 |
| sg13g2_nand2b_1 | A_N | 0.00280 | 0.00227 | 0.00280 | 0.00221 |
| sg13g2_nand2b_1 | B | 0.00369 | 0.00314 | 0.00357 | 0.00291 |
| sg13g2_nand2b_2 | A_N | 0.00280 | 0.00223 | 0.00280 | 0.00217 |
| sg13g2_nand2b_2 | B | 0.00662 | 0.00571 | 0.00661 | 0.00552 |
| sg13g2_nand3_1 | A | 0.00365 | 0.00292 | 0.00373 | 0.00284 |
| sg13g2_nand3_1 | B | 0.00361 | 0.00311 | 0.00356 | 0.00290 |
| sg13g2_nand3_1 | C | 0.00363 | 0.00310 | 0.00353 | 0.00286 |
| sg13g2_nand3b_1 | A_N | 0.00280 | 0.00225 | 0.00280 | 0.00219 |
| sg13g2_nand3b_1 | B | 0.00360 | 0.00308 | 0.00356 | 0.00287 |
| sg13g2_nand3b_1 | C | 0.00363 | 0.00311 | 0.00353 | 0.00287 |
| sg13g2_nand4_1 | A | 0.00342 | 0.00290 | 0.00372 | 0.00284 |
| sg13g2_nand4_1 | B | 0.00341 | 0.00311 | 0.00355 | 0.00291 |
| sg13g2_nand4_1 | C | 0.00348 | 0.00314 | 0.00352 | 0.00292 |
| sg13g2_nand4_1 | D | 0.00354 | 0.00312 | 0.00349 | 0.00288 |
| sg13g2_nor2_1 | A | 0.00357 | 0.00301 | 0.00353 | 0.00307 |
| sg13g2_nor2_1 | B | 0.00375 | 0.00299 | 0.00340 | 0.00285 |
| sg13g2_nor2_2 | A | 0.00642 | 0.00576 | 0.00657 | 0.00585 |
| sg13g2_nor2_2 | B | 0.00672 | 0.00575 | 0.00666 | 0.00546 |
| sg13g2_nor2b_1 | A | 0.00375 | 0.00300 | 0.00340 | 0.00285 |
| sg13g2_nor2b_1 | B_N | 0.00280 | 0.00230 | 0.00280 | 0.00224 |
| sg13g2_nor2b_2 | A | 0.00664 | 0.00583 | 0.00603 | 0.00552 |
| sg13g2_nor2b_2 | B_N | 0.00330 | 0.00273 | 0.00330 | 0.00264 |
| sg13g2_nor3_1 | A | 0.00362 | 0.00297 | 0.00346 | 0.00305 |
| sg13g2_nor3_1 | B | 0.00364 | 0.00301 | 0.00326 | 0.00303 |
| sg13g2_nor3_1 | C | 0.00382 | 0.00298 | 0.00309 | 0.00282 |
| sg13g2_nor3_2 | A | 0.00638 | 0.00569 | 0.00615 | 0.00583 |
| sg13g2_nor3_2 | B | 0.00642 | 0.00575 | 0.00581 | 0.00575 |
| sg13g2_nor3_2 | C | 0.00672 | 0.00574 | 0.00544 | 0.00540 |
| sg13g2_nor4_1 | A | 0.00353 | 0.00295 | 0.00332 | 0.00302 |
| sg13g2_nor4_1 | B | 0.00355 | 0.00299 | 0.00318 | 0.00301 |
| sg13g2_nor4_1 | C | 0.00357 | 0.00299 | 0.00302 | 0.00296 |
| sg13g2_nor4_1 | D | 0.00375 | 0.00292 | 0.00281 | 0.00274 |
| sg13g2_nor4_2 | A | 0.00634 | 0.00570 | 0.00603 | 0.00583 |
| sg13g2_nor4_2 | B | 0.00638 | 0.00570 | 0.00577 | 0.00573 |
| sg13g2_nor4_2 | C | 0.00642 | 0.00570 | 0.00544 | 0.00564 |
| sg13g2_nor4_2 | D | 0.00672 | 0.00572 | 0.00505 | 0.00535 |
| sg13g2_o21ai_1 | A1 | 0.00384 | 0.00346 | 0.00369 | 0.00328 |
| sg13g2_o21ai_1 | A2 | 0.00403 | 0.00353 | 0.00340 | 0.00315 |
| sg13g2_o21ai_1 | B1 | 0.00409 | 0.00330 | 0.00402 | 0.00312 |
| sg13g2_or2_1 | A | 0.00267 | 0.00246 | 0.00275 | 0.00248 |
| sg13g2_or2_1 | B | 0.00280 | 0.00235 | 0.00279 | 0.00225 |
| sg13g2_or2_2 | A | 0.00267 | 0.00244 | 0.00274 | 0.00247 |
| sg13g2_or2_2 | B | 0.00280 | 0.00234 | 0.00278 | 0.00223 |
| sg13g2_or3_1 | A | 0.00293 | 0.00260 | 0.00302 | 0.00258 |
| sg13g2_or3_1 | B | 0.00295 | 0.00256 | 0.00302 | 0.00249 |
| sg13g2_or3_1 | C | 0.00310 | 0.00250 | 0.00308 | 0.00231 |
| sg13g2_or3_2 | A | 0.00293 | 0.00259 | 0.00301 | 0.00258 |
| sg13g2_or3_2 | B | 0.00295 | 0.00256 | 0.00300 | 0.00249 |
| sg13g2_or3_2 | C | 0.00310 | 0.00249 | 0.00305 | 0.00230 |
| sg13g2_or4_1 | A | 0.00291 | 0.00260 | 0.00300 | 0.00257 |
| sg13g2_or4_1 | B | 0.00293 | 0.00253 | 0.00298 | 0.00246 |
| sg13g2_or4_1 | C | 0.00295 | 0.00252 | 0.00298 | 0.00241 |
| sg13g2_or4_1 | D | 0.00310 | 0.00249 | 0.00304 | 0.00228 |
| sg13g2_or4_2 | A | 0.00291 | 0.00258 | 0.00296 | 0.00256 |
| sg13g2_or4_2 | B | 0.00293 | 0.00253 | 0.00292 | 0.00246 |
| sg13g2_or4_2 | C | 0.00295 | 0.00251 | 0.00290 | 0.00241 |
| sg13g2_or4_2 | D | 0.00310 | 0.00248 | 0.00297 | 0.00227 |
| sg13g2_xnor2_1 | A | 0.00574 | 0.00565 | 0.00573 | 0.00559 |
| sg13g2_xnor2_1 | B | 0.00499 | 0.00511 | 0.00489 | 0.00507 |
| sg13g2_xor2_1 | A | 0.00582 | 0.00581 | 0.00582 | 0.00568 |
| sg13g2_xor2_1 | B | 0.00519 | 0.00522 | 0.00505 | 0.00505 |

![error histograms](accuracy_typ_1p20V_25C.png)
