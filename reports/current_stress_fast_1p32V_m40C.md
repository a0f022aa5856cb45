# Per-arc current stress at fast_1p32V_m40C

Corner mos_ff/res_bcs, -40 C, 1.32 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 409.4 | 178.0 | 89.3 | 406.5 | 176.8 | 84.0 |
| sg13g2_inv_1 | A rise -> Y fall | - | 90.3 | 40.3 | 2.1 | 475.7 | 233.8 | 94.5 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 409.1 | 177.8 | 89.6 | 405.7 | 176.3 | 83.3 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 88.3 | 35.1 | 1.9 | 244.7 | 121.8 | 69.3 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 409.0 | 176.9 | 87.2 | 402.5 | 174.4 | 78.6 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 75.4 | 33.4 | 1.9 | 244.6 | 121.8 | 73.5 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 196.0 | 69.9 | 49.7 | 124.5 | 58.1 | 43.6 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 78.2 | 12.7 | 2.7 | 484.2 | 235.7 | 76.9 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 132.4 | 59.2 | 47.7 | 124.4 | 58.1 | 42.5 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 66.1 | 14.6 | 2.2 | 489.1 | 239.6 | 85.6 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 125.8 | 58.8 | 45.6 | 125.4 | 58.2 | 41.4 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 54.8 | 24.3 | 1.6 | 494.0 | 242.8 | 95.3 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 212.5 | 93.4 | 65.5 | 191.4 | 87.7 | 59.2 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 80.6 | 11.3 | 2.0 | 241.7 | 119.5 | 58.6 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 212.5 | 88.4 | 63.0 | 190.0 | 86.8 | 55.1 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 71.5 | 11.3 | 2.0 | 241.8 | 119.6 | 61.6 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 264.7 | 118.7 | 73.2 | 262.6 | 117.6 | 67.7 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 193.1 | 88.5 | 60.9 | 191.8 | 87.7 | 56.3 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 193.1 | 88.1 | 59.1 | 190.5 | 86.8 | 52.8 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 80.2 | 35.4 | 2.0 | 474.8 | 233.3 | 93.8 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 72.6 | 32.1 | 1.8 | 474.8 | 233.4 | 93.9 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 72.1 | 29.0 | 1.8 | 474.7 | 232.1 | 91.4 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 189.5 | 72.8 | 52.4 | 153.8 | 71.2 | 45.3 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 82.9 | 15.2 | 2.4 | 242.1 | 118.6 | 65.6 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 156.7 | 72.5 | 49.4 | 153.8 | 71.3 | 43.6 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 74.1 | 32.2 | 1.8 | 244.7 | 120.3 | 73.3 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 328.4 | 146.1 | 81.8 | 325.3 | 144.8 | 75.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 328.4 | 145.6 | 81.8 | 325.2 | 143.7 | 72.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 328.4 | 146.0 | 81.8 | 325.3 | 144.8 | 75.8 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 98.0 | 37.3 | 2.1 | 244.9 | 120.2 | 68.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 91.8 | 14.8 | 2.4 | 242.4 | 118.6 | 63.6 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 98.0 | 41.9 | 2.2 | 328.7 | 159.3 | 78.2 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 250.0 | 101.0 | 23.8 | 465.8 | 229.8 | 127.9 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 264.7 | 88.9 | 64.1 | 189.8 | 86.7 | 55.0 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 195.1 | 88.7 | 70.8 | 190.4 | 87.5 | 66.4 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 147.0 | 20.2 | 3.2 | 241.8 | 119.6 | 61.6 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 194.2 | 90.4 | 21.0 | 465.6 | 229.6 | 128.4 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 218.6 | 92.4 | 65.7 | 190.4 | 87.6 | 59.0 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 195.5 | 88.0 | 66.7 | 194.9 | 86.5 | 61.5 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 98.3 | 13.2 | 2.1 | 241.8 | 119.6 | 58.7 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 123.7 | 64.9 | 21.0 | 461.2 | 228.0 | 120.8 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 134.2 | 75.1 | 22.4 | 462.9 | 228.8 | 124.8 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 402.4 | 176.6 | 118.7 | 399.3 | 174.9 | 111.4 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 401.8 | 176.2 | 116.0 | 399.6 | 174.8 | 109.3 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 123.9 | 68.0 | 22.2 | 461.3 | 228.0 | 120.8 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 133.4 | 75.0 | 22.4 | 462.9 | 228.8 | 124.8 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 402.0 | 176.5 | 118.3 | 399.4 | 175.0 | 111.4 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 401.7 | 176.2 | 115.8 | 399.6 | 174.8 | 109.3 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 322.0 | 127.9 | 37.7 | 463.1 | 228.6 | 125.8 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 418.9 | 177.0 | 125.5 | 399.3 | 174.4 | 112.9 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 402.0 | 176.9 | 119.9 | 399.4 | 174.9 | 112.0 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 182.2 | 89.4 | 35.1 | 463.0 | 227.9 | 131.7 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 251.4 | 87.4 | 18.6 | 489.4 | 243.6 | 176.1 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 385.0 | 176.8 | 143.9 | 383.5 | 175.8 | 137.7 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 355.2 | 140.5 | 26.2 | 489.5 | 244.1 | 181.8 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 647.6 | 243.5 | 137.3 | 383.7 | 176.0 | 123.7 |
| sg13g2_buf_8 | A fall -> X fall | - | 902.8 | 410.6 | 81.9 | 3765.9 | 1854.5 | 1048.7 |
| sg13g2_buf_8 | A rise -> X rise | - | 3247.6 | 1416.8 | 953.0 | 3235.1 | 1408.9 | 912.7 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst -0.285% (sg13g2_o21ai_1 B1 fall -> Y rise [A1=1 A2=0] (combinational) at slew 0.0576 load 0.001); RMS with the dip against I(out) RMS worst -0.121% (sg13g2_mux2_1 S fall -> X rise [A0=1 A1=0] (combinational) at slew 0.6408 load 0.108); the dip before the vector carries up to 16.2% of the window's mean square (sg13g2_ebufn_2 TE_B fall -> Z fall [A=0] (three_state_enable) at slew 0.0186 load 0.00845587; 4617 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
