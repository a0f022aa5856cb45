# Per-arc current stress at typ_1p50V_25C

Corner mos_tt/res_typ, 25 C, 1.5 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 417.5 | 175.3 | 96.4 | 414.5 | 174.1 | 90.3 |
| sg13g2_inv_1 | A rise -> Y fall | - | 99.1 | 42.5 | 3.0 | 495.0 | 258.7 | 108.7 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 417.2 | 175.1 | 96.3 | 413.6 | 173.7 | 89.3 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 96.9 | 38.7 | 2.5 | 282.3 | 142.2 | 79.6 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 417.1 | 174.1 | 93.1 | 410.4 | 171.7 | 83.6 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 83.4 | 38.1 | 2.4 | 282.2 | 142.3 | 84.9 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 208.0 | 69.6 | 50.8 | 129.2 | 57.8 | 44.5 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 86.6 | 14.6 | 3.6 | 503.7 | 260.9 | 87.1 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 137.3 | 58.9 | 48.8 | 129.2 | 57.8 | 43.4 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 69.4 | 16.0 | 3.0 | 509.0 | 265.1 | 97.6 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 130.7 | 58.5 | 46.8 | 131.2 | 57.9 | 42.4 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 54.1 | 23.4 | 2.1 | 514.1 | 268.6 | 109.4 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 222.4 | 93.6 | 67.8 | 197.9 | 87.1 | 61.1 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 88.8 | 12.8 | 2.6 | 278.9 | 139.5 | 67.7 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 222.4 | 87.7 | 65.0 | 196.5 | 86.1 | 56.6 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 79.5 | 13.1 | 2.6 | 279.0 | 139.6 | 71.1 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 273.3 | 117.7 | 77.0 | 271.2 | 116.6 | 71.0 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 199.8 | 87.8 | 63.3 | 198.5 | 87.1 | 58.4 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 199.8 | 87.4 | 61.1 | 197.1 | 86.1 | 54.4 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 84.3 | 36.2 | 2.7 | 494.0 | 258.1 | 108.0 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 74.3 | 32.1 | 2.5 | 494.0 | 258.2 | 108.0 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 73.9 | 29.3 | 2.4 | 493.9 | 256.7 | 105.3 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 201.9 | 73.9 | 54.4 | 162.3 | 72.4 | 46.8 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 92.4 | 17.2 | 3.0 | 269.0 | 132.9 | 73.5 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 165.4 | 73.6 | 51.4 | 162.4 | 72.4 | 45.2 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 80.1 | 35.3 | 2.1 | 271.9 | 134.8 | 82.5 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 342.8 | 147.6 | 87.9 | 339.6 | 146.3 | 81.2 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 342.9 | 147.1 | 87.5 | 339.4 | 145.1 | 77.7 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 342.8 | 147.5 | 87.9 | 339.5 | 146.3 | 81.2 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 107.6 | 40.6 | 2.5 | 272.1 | 134.7 | 77.4 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 101.5 | 16.4 | 3.0 | 269.4 | 132.9 | 71.5 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 107.4 | 45.5 | 2.8 | 357.0 | 176.6 | 88.2 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 271.1 | 106.3 | 27.4 | 485.4 | 254.0 | 141.6 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 284.7 | 88.2 | 66.2 | 196.3 | 86.0 | 56.5 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 209.3 | 88.2 | 72.7 | 197.1 | 86.9 | 68.0 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 163.3 | 22.7 | 3.6 | 279.0 | 139.6 | 71.1 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 212.1 | 95.3 | 24.3 | 485.3 | 253.8 | 141.8 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 231.4 | 93.8 | 68.1 | 197.0 | 87.0 | 60.9 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 210.2 | 87.4 | 68.3 | 202.4 | 85.9 | 62.7 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 108.5 | 14.8 | 2.6 | 278.9 | 139.5 | 67.7 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 129.2 | 68.5 | 24.2 | 481.3 | 252.0 | 133.4 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 142.4 | 79.5 | 25.9 | 483.0 | 252.8 | 137.6 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 411.5 | 174.4 | 124.4 | 407.9 | 172.7 | 116.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 410.7 | 174.0 | 121.9 | 408.3 | 172.5 | 114.5 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 135.1 | 71.5 | 25.4 | 481.3 | 252.0 | 133.4 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 142.5 | 79.4 | 25.9 | 482.9 | 252.8 | 137.6 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 410.9 | 174.2 | 124.0 | 408.0 | 172.7 | 116.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 410.5 | 173.9 | 121.7 | 408.3 | 172.5 | 114.5 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 346.3 | 133.4 | 44.3 | 483.1 | 252.7 | 138.9 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 437.2 | 174.9 | 130.6 | 407.9 | 172.2 | 116.4 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 410.9 | 174.7 | 126.4 | 408.0 | 172.6 | 116.9 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 197.0 | 94.2 | 39.3 | 483.1 | 251.8 | 146.6 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 265.5 | 95.8 | 22.4 | 564.6 | 284.3 | 203.5 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 398.3 | 175.6 | 147.9 | 396.8 | 174.6 | 141.2 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 391.3 | 153.8 | 30.8 | 564.8 | 284.9 | 209.9 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 690.3 | 249.9 | 142.8 | 397.0 | 174.7 | 127.6 |
| sg13g2_buf_8 | A fall -> X fall | - | 994.4 | 443.8 | 96.3 | 3922.7 | 2051.0 | 1164.9 |
| sg13g2_buf_8 | A rise -> X rise | - | 3316.3 | 1397.2 | 996.9 | 3303.4 | 1389.4 | 953.3 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst -0.275% (sg13g2_o21ai_1 B1 fall -> Y rise [A1=1 A2=0] (combinational) at slew 0.0576 load 0.001); RMS with the dip against I(out) RMS worst -0.135% (sg13g2_mux2_1 S fall -> X rise [A0=1 A1=0] (combinational) at slew 0.174 load 0.0648); the dip before the vector carries up to 14.5% of the window's mean square (sg13g2_ebufn_2 TE_B fall -> Z fall [A=0] (three_state_enable) at slew 0.0186 load 0.00841048; 4613 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
