# Per-arc current stress at slow_1p35V_125C

Corner mos_ss/res_wcs, 125 C, 1.35 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 250.8 | 108.6 | 69.3 | 248.8 | 107.9 | 65.5 |
| sg13g2_inv_1 | A rise -> Y fall | - | 79.7 | 35.7 | 1.7 | 277.5 | 151.7 | 78.5 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 250.5 | 108.5 | 69.2 | 248.3 | 107.7 | 64.6 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 78.3 | 28.7 | 1.6 | 160.7 | 84.2 | 55.3 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 250.5 | 107.7 | 64.8 | 246.3 | 106.2 | 58.7 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 67.3 | 27.7 | 1.6 | 160.6 | 84.2 | 57.6 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 139.3 | 42.8 | 32.8 | 77.1 | 35.7 | 28.9 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 71.8 | 9.8 | 2.3 | 281.9 | 152.3 | 57.1 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 79.7 | 36.3 | 31.8 | 77.1 | 35.7 | 28.5 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 56.7 | 10.9 | 1.9 | 285.3 | 155.2 | 70.0 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 78.1 | 36.1 | 30.8 | 82.3 | 35.7 | 28.1 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 42.3 | 17.9 | 1.1 | 288.3 | 157.7 | 79.0 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 137.6 | 58.6 | 45.2 | 118.2 | 53.8 | 41.1 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 72.7 | 8.2 | 1.6 | 158.7 | 82.3 | 42.2 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 137.0 | 54.1 | 41.8 | 117.4 | 53.1 | 36.7 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 65.3 | 8.2 | 1.7 | 158.7 | 82.3 | 43.7 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 163.6 | 72.8 | 53.3 | 162.3 | 72.2 | 49.5 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 119.4 | 54.3 | 42.8 | 118.8 | 53.8 | 39.8 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 119.4 | 53.9 | 39.7 | 118.0 | 53.1 | 35.7 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 65.9 | 28.8 | 1.5 | 277.0 | 151.4 | 77.8 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 57.9 | 25.5 | 1.3 | 277.0 | 151.4 | 77.9 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 57.6 | 21.3 | 1.3 | 276.9 | 150.6 | 75.7 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 131.0 | 46.0 | 33.4 | 98.5 | 45.1 | 29.0 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 76.3 | 10.7 | 2.0 | 151.9 | 77.1 | 45.9 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 100.5 | 45.9 | 31.9 | 98.6 | 45.1 | 28.3 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 63.3 | 25.3 | 1.5 | 153.5 | 78.4 | 54.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 209.6 | 92.6 | 62.6 | 207.4 | 91.8 | 58.3 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 209.6 | 92.3 | 61.9 | 207.4 | 91.1 | 55.7 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 209.6 | 92.6 | 62.6 | 207.4 | 91.8 | 58.3 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 87.0 | 29.6 | 1.6 | 153.8 | 78.4 | 52.4 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 83.5 | 10.5 | 1.9 | 152.2 | 77.2 | 44.6 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 86.8 | 34.2 | 1.8 | 201.6 | 102.8 | 62.5 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 191.0 | 69.0 | 18.3 | 272.2 | 149.0 | 92.7 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 201.3 | 54.4 | 42.5 | 117.3 | 53.0 | 36.7 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 143.8 | 55.9 | 46.6 | 117.7 | 53.7 | 43.6 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 134.6 | 14.2 | 2.6 | 158.7 | 82.3 | 43.7 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 164.1 | 62.9 | 15.9 | 272.1 | 148.8 | 92.2 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 148.2 | 59.0 | 45.5 | 117.6 | 53.7 | 41.0 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 132.6 | 53.9 | 42.5 | 120.5 | 53.0 | 39.1 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 91.5 | 9.7 | 1.7 | 158.7 | 82.3 | 42.2 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 80.6 | 42.3 | 15.6 | 270.2 | 147.8 | 87.9 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 85.9 | 49.6 | 17.1 | 270.8 | 148.3 | 90.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 246.6 | 107.9 | 81.7 | 244.4 | 106.9 | 76.7 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 246.2 | 107.7 | 80.1 | 244.8 | 106.8 | 75.6 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 81.4 | 44.1 | 16.5 | 270.2 | 147.8 | 87.9 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 85.8 | 49.5 | 17.1 | 270.8 | 148.2 | 90.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 246.2 | 107.8 | 81.4 | 244.5 | 106.9 | 76.7 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 246.1 | 107.6 | 80.0 | 244.8 | 106.8 | 75.6 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 235.0 | 84.0 | 28.4 | 270.9 | 148.2 | 90.9 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 256.2 | 108.2 | 85.2 | 244.4 | 106.5 | 76.7 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 246.3 | 108.1 | 82.3 | 244.5 | 106.8 | 77.0 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 124.5 | 59.5 | 24.5 | 270.9 | 147.6 | 93.3 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 171.9 | 61.0 | 13.9 | 321.4 | 168.4 | 129.9 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 237.9 | 108.5 | 94.5 | 237.1 | 107.9 | 90.7 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 286.7 | 97.8 | 19.4 | 321.5 | 168.6 | 133.1 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 437.8 | 156.7 | 94.4 | 237.2 | 108.0 | 85.5 |
| sg13g2_buf_8 | A fall -> X fall | - | 583.7 | 279.6 | 61.0 | 2199.0 | 1202.9 | 768.8 |
| sg13g2_buf_8 | A rise -> X rise | - | 1988.1 | 865.0 | 657.8 | 1980.7 | 860.4 | 632.1 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst +0.231% (sg13g2_nor3_1 C fall -> Y rise [A=0 B=0] (combinational) at slew 0.0576 load 0.001); RMS with the dip against I(out) RMS worst -0.102% (sg13g2_xor2_1 A rise -> X rise [B=0] (combinational) at slew 0.3294 load 0.039); the dip before the vector carries up to 15.2% of the window's mean square (sg13g2_o21ai_1 A2 rise -> Y fall [A1=0 B1=1] (combinational) at slew 0.0186 load 0.001; 4603 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
