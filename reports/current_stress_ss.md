# Per-arc current stress at ss

Corner mos_ss/res_wcs, 125 C, 1.08 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 135.5 | 62.3 | 44.3 | 134.4 | 61.9 | 42.1 |
| sg13g2_inv_1 | A rise -> Y fall | - | 57.7 | 25.5 | 1.3 | 154.7 | 84.3 | 51.1 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 135.3 | 62.2 | 44.2 | 134.1 | 61.7 | 41.5 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 57.1 | 18.7 | 1.1 | 82.5 | 44.7 | 32.8 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 135.3 | 61.6 | 39.6 | 133.0 | 60.8 | 36.1 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 49.1 | 17.4 | 1.1 | 82.4 | 44.7 | 33.6 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 80.2 | 24.4 | 19.0 | 40.2 | 20.1 | 16.9 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 53.7 | 5.8 | 1.4 | 157.1 | 84.2 | 33.5 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 43.8 | 20.5 | 18.5 | 40.2 | 20.1 | 16.7 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 43.0 | 6.5 | 1.2 | 159.1 | 86.1 | 42.9 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 40.8 | 20.3 | 18.1 | 44.2 | 20.1 | 16.6 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 31.2 | 12.4 | 0.9 | 160.9 | 87.7 | 51.5 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 79.9 | 33.9 | 26.9 | 62.2 | 30.4 | 24.7 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 53.8 | 4.7 | 1.0 | 81.4 | 43.6 | 23.0 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 79.6 | 30.5 | 23.7 | 61.7 | 30.0 | 21.0 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 48.5 | 4.5 | 1.0 | 81.4 | 43.6 | 23.5 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 86.5 | 41.3 | 32.9 | 85.8 | 40.9 | 30.7 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 62.8 | 30.7 | 25.8 | 62.6 | 30.4 | 24.1 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 62.8 | 30.4 | 22.8 | 62.1 | 30.0 | 20.6 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 47.6 | 19.6 | 1.1 | 154.4 | 84.1 | 50.6 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 42.3 | 17.7 | 1.0 | 154.4 | 84.1 | 50.6 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 42.1 | 14.4 | 1.0 | 154.4 | 83.7 | 49.1 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 77.7 | 26.1 | 18.3 | 52.2 | 25.5 | 16.1 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 56.9 | 6.1 | 1.2 | 80.2 | 42.1 | 25.7 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 53.4 | 26.0 | 17.7 | 52.3 | 25.6 | 15.8 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 45.6 | 16.1 | 1.0 | 81.1 | 42.9 | 32.6 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 113.2 | 53.1 | 39.6 | 112.0 | 52.7 | 37.1 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 113.2 | 52.9 | 38.9 | 112.0 | 52.3 | 35.4 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 113.2 | 53.1 | 39.5 | 112.0 | 52.7 | 37.0 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 63.6 | 19.5 | 1.2 | 81.3 | 42.9 | 31.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 62.1 | 6.1 | 1.2 | 80.5 | 42.2 | 25.2 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 63.6 | 23.0 | 1.3 | 108.6 | 56.9 | 38.9 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 125.5 | 40.3 | 11.2 | 151.3 | 82.6 | 54.9 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 129.3 | 30.7 | 24.0 | 61.6 | 29.9 | 21.0 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 108.2 | 33.8 | 27.1 | 61.8 | 30.3 | 25.3 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 100.3 | 8.1 | 1.6 | 81.4 | 43.6 | 23.5 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 114.1 | 37.4 | 9.5 | 151.2 | 82.5 | 54.8 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 88.0 | 34.1 | 27.0 | 61.8 | 30.4 | 24.6 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 98.9 | 30.5 | 23.6 | 63.1 | 29.9 | 21.7 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 69.8 | 5.7 | 1.1 | 81.4 | 43.6 | 23.0 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 47.5 | 23.5 | 9.1 | 150.0 | 81.9 | 52.3 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 47.7 | 27.4 | 10.2 | 150.3 | 82.2 | 53.8 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 132.9 | 61.8 | 48.6 | 131.8 | 61.2 | 45.8 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 132.8 | 61.6 | 47.6 | 132.1 | 61.1 | 45.2 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 49.0 | 24.5 | 9.7 | 150.0 | 81.9 | 52.3 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 48.3 | 27.4 | 10.2 | 150.3 | 82.2 | 53.8 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 132.7 | 61.7 | 48.4 | 131.8 | 61.2 | 45.8 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 132.8 | 61.6 | 47.6 | 132.1 | 61.1 | 45.2 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 138.6 | 47.7 | 16.8 | 150.3 | 82.1 | 53.9 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 134.9 | 61.9 | 49.7 | 131.8 | 61.0 | 45.3 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 132.7 | 61.9 | 48.8 | 131.8 | 61.1 | 45.8 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 92.4 | 33.9 | 13.9 | 150.4 | 81.8 | 54.3 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 97.0 | 34.5 | 8.0 | 164.9 | 89.4 | 72.7 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 125.1 | 61.3 | 54.6 | 124.6 | 61.0 | 52.5 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 185.1 | 55.7 | 11.0 | 164.9 | 89.5 | 74.1 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 247.6 | 90.4 | 55.7 | 124.7 | 61.0 | 51.0 |
| sg13g2_buf_8 | A fall -> X fall | - | 302.8 | 157.3 | 35.8 | 1223.1 | 667.2 | 459.8 |
| sg13g2_buf_8 | A rise -> X rise | - | 1072.3 | 495.3 | 392.6 | 1068.5 | 492.8 | 378.5 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst +0.361% (sg13g2_nor3_1 C fall -> Y rise [A=0 B=0] (combinational) at slew 0.0186 load 0.001); RMS with the dip against I(out) RMS worst -0.080% (sg13g2_a21oi_1 B1 rise -> Y fall [A1=1 A2=0] (combinational) at slew 1.263 load 0.00324); the dip before the vector carries up to 19.3% of the window's mean square (sg13g2_o21ai_1 A2 rise -> Y fall [A1=0 B1=1] (combinational) at slew 0.0186 load 0.001; 4601 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
