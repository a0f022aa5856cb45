# Per-arc current stress at typ_1p20V_25C

Corner mos_tt/res_typ, 25 C, 1.2 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 236.3 | 105.1 | 64.6 | 234.6 | 104.4 | 61.1 |
| sg13g2_inv_1 | A rise -> Y fall | - | 73.5 | 34.0 | 1.7 | 287.1 | 151.7 | 73.8 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 236.1 | 105.0 | 64.5 | 234.1 | 104.2 | 60.4 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 71.8 | 27.0 | 1.5 | 152.1 | 80.3 | 51.6 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 236.1 | 104.2 | 61.1 | 232.2 | 102.9 | 55.5 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 61.5 | 25.4 | 1.5 | 152.0 | 80.3 | 53.9 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 131.3 | 41.6 | 31.0 | 70.6 | 34.1 | 27.4 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 65.1 | 9.2 | 2.0 | 291.9 | 152.7 | 55.6 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 73.9 | 34.8 | 30.0 | 70.6 | 34.1 | 27.0 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 53.4 | 10.5 | 1.7 | 295.3 | 155.4 | 67.0 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 71.4 | 34.5 | 29.1 | 73.6 | 34.1 | 26.6 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 41.3 | 18.1 | 1.2 | 298.3 | 157.7 | 74.4 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 129.3 | 56.8 | 42.6 | 109.0 | 51.5 | 38.8 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 66.1 | 7.8 | 1.5 | 150.2 | 78.6 | 40.8 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 128.9 | 51.8 | 39.8 | 108.3 | 50.8 | 35.2 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 59.2 | 7.7 | 1.5 | 150.2 | 78.6 | 42.3 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 151.5 | 69.8 | 49.9 | 150.3 | 69.2 | 46.5 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 110.1 | 52.0 | 40.3 | 109.5 | 51.5 | 37.5 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 110.1 | 51.6 | 37.8 | 108.7 | 50.9 | 34.1 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 62.8 | 28.2 | 1.5 | 286.6 | 151.4 | 73.3 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 55.9 | 25.3 | 1.4 | 286.6 | 151.4 | 73.4 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 55.7 | 21.3 | 1.4 | 286.5 | 150.6 | 71.5 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 120.3 | 43.7 | 32.1 | 89.7 | 42.8 | 28.0 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 69.1 | 10.4 | 1.9 | 149.4 | 77.2 | 45.9 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 91.5 | 43.5 | 30.7 | 89.8 | 42.8 | 27.3 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 58.1 | 24.0 | 1.5 | 151.0 | 78.4 | 53.2 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 193.6 | 88.3 | 58.2 | 191.7 | 87.6 | 54.3 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 193.6 | 88.0 | 57.6 | 191.6 | 87.0 | 51.9 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 193.6 | 88.3 | 58.1 | 191.7 | 87.6 | 54.3 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 79.6 | 28.5 | 1.7 | 151.2 | 78.4 | 50.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 75.9 | 10.3 | 1.8 | 149.7 | 77.2 | 44.6 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 79.6 | 32.8 | 1.8 | 201.9 | 103.7 | 60.2 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 176.1 | 64.5 | 16.6 | 280.6 | 148.6 | 88.7 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 189.7 | 52.1 | 40.5 | 108.2 | 50.8 | 35.1 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 132.3 | 53.6 | 44.1 | 108.5 | 51.4 | 41.4 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 122.3 | 13.7 | 2.5 | 150.2 | 78.6 | 42.3 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 150.7 | 58.8 | 14.2 | 280.5 | 148.5 | 88.4 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 136.7 | 56.3 | 42.8 | 108.5 | 51.4 | 38.7 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 123.3 | 51.6 | 40.7 | 111.1 | 50.7 | 37.6 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 82.5 | 9.3 | 1.6 | 150.2 | 78.6 | 40.8 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 73.4 | 39.2 | 13.9 | 278.0 | 147.3 | 83.8 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 78.6 | 45.7 | 15.2 | 278.9 | 147.9 | 86.6 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 232.4 | 104.4 | 77.2 | 230.4 | 103.4 | 72.8 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 232.1 | 104.1 | 75.6 | 230.8 | 103.3 | 71.6 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 74.2 | 41.0 | 14.8 | 278.0 | 147.3 | 83.8 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 78.0 | 45.6 | 15.2 | 278.8 | 147.9 | 86.6 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 232.1 | 104.3 | 77.0 | 230.5 | 103.4 | 72.8 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 232.0 | 104.1 | 75.6 | 230.8 | 103.3 | 71.6 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 216.3 | 79.0 | 25.3 | 278.9 | 147.8 | 87.1 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 237.9 | 104.6 | 80.0 | 230.4 | 103.0 | 72.4 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 232.1 | 104.5 | 77.6 | 230.5 | 103.3 | 73.0 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 114.2 | 55.7 | 22.7 | 278.9 | 147.2 | 90.0 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 159.1 | 57.1 | 12.3 | 303.9 | 160.4 | 121.5 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 219.4 | 103.8 | 89.4 | 218.6 | 103.2 | 85.8 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 260.7 | 91.2 | 17.2 | 304.0 | 160.7 | 124.6 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 405.2 | 149.7 | 88.4 | 218.7 | 103.3 | 80.6 |
| sg13g2_buf_8 | A fall -> X fall | - | 523.1 | 255.0 | 54.3 | 2268.4 | 1200.9 | 734.7 |
| sg13g2_buf_8 | A rise -> X rise | - | 1873.6 | 836.6 | 621.7 | 1866.7 | 832.3 | 597.8 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst +0.228% (sg13g2_nor3_1 C fall -> Y rise [A=0 B=0] (combinational) at slew 0.0576 load 0.001); RMS with the dip against I(out) RMS worst -0.107% (sg13g2_mux2_1 S fall -> X rise [A0=1 A1=0] (combinational) at slew 0.6408 load 0.0648); the dip before the vector carries up to 16.6% of the window's mean square (sg13g2_o21ai_1 A2 rise -> Y fall [A1=0 B1=1] (combinational) at slew 0.0186 load 0.001; 4610 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
