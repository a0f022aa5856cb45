# Per-arc current stress at sf

Corner mos_sf/res_typ, 25 C, 1.2 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 267.9 | 118.2 | 69.7 | 265.8 | 117.4 | 65.9 |
| sg13g2_inv_1 | A rise -> Y fall | - | 75.1 | 35.0 | 1.7 | 254.9 | 140.0 | 70.5 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 267.7 | 118.0 | 69.7 | 265.2 | 117.1 | 65.1 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 73.4 | 27.1 | 1.6 | 138.5 | 75.2 | 49.1 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 267.6 | 117.2 | 66.1 | 263.1 | 115.7 | 60.1 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 62.9 | 25.1 | 1.5 | 138.4 | 75.2 | 51.0 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 145.3 | 47.0 | 34.6 | 80.5 | 38.4 | 30.5 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 66.1 | 9.2 | 2.0 | 259.4 | 140.9 | 53.1 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 85.1 | 39.3 | 33.4 | 80.5 | 38.4 | 29.9 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 55.6 | 10.6 | 1.7 | 262.3 | 143.5 | 64.2 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 81.4 | 38.9 | 32.2 | 82.8 | 38.4 | 29.4 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 44.3 | 19.3 | 1.3 | 265.0 | 145.6 | 71.1 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 145.6 | 63.9 | 47.0 | 124.0 | 58.0 | 42.7 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 67.4 | 7.8 | 1.5 | 136.7 | 73.6 | 38.8 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 145.6 | 58.4 | 44.2 | 123.2 | 57.3 | 39.0 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 60.3 | 7.6 | 1.5 | 136.8 | 73.6 | 40.2 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 172.0 | 78.6 | 54.5 | 170.7 | 77.9 | 50.6 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 125.3 | 58.5 | 44.3 | 124.5 | 58.0 | 41.1 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 125.3 | 58.1 | 41.8 | 123.7 | 57.3 | 37.7 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 65.7 | 29.3 | 1.6 | 254.4 | 139.7 | 70.0 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 59.3 | 26.6 | 1.5 | 254.4 | 139.7 | 70.0 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 59.0 | 22.3 | 1.4 | 254.4 | 139.0 | 68.1 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 133.8 | 48.4 | 35.3 | 100.4 | 47.4 | 30.8 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 70.1 | 10.2 | 1.8 | 135.9 | 72.2 | 43.6 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 102.4 | 48.2 | 33.6 | 100.4 | 47.4 | 29.9 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 60.5 | 23.9 | 1.5 | 137.4 | 73.4 | 50.4 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 216.0 | 97.7 | 62.5 | 213.6 | 96.9 | 58.2 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 216.0 | 97.3 | 62.0 | 213.5 | 96.1 | 55.6 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 216.0 | 97.7 | 62.4 | 213.6 | 96.9 | 58.2 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 81.3 | 28.6 | 1.7 | 137.6 | 73.4 | 48.3 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 77.0 | 10.3 | 1.8 | 136.2 | 72.3 | 42.4 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 81.3 | 32.8 | 1.8 | 182.5 | 96.8 | 57.5 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 191.0 | 70.0 | 17.0 | 250.2 | 137.6 | 86.0 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 204.7 | 58.7 | 44.9 | 123.0 | 57.2 | 38.9 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 134.0 | 59.0 | 48.3 | 123.3 | 57.8 | 45.3 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 124.3 | 13.7 | 2.5 | 136.8 | 73.6 | 40.2 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 158.1 | 63.4 | 14.4 | 250.1 | 137.5 | 85.8 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 152.2 | 62.8 | 47.2 | 123.3 | 57.9 | 42.6 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 127.1 | 58.1 | 44.9 | 125.5 | 57.1 | 41.3 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 83.9 | 9.3 | 1.6 | 136.8 | 73.6 | 38.9 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 82.9 | 42.8 | 14.3 | 248.6 | 136.7 | 82.1 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 89.0 | 49.5 | 15.5 | 249.0 | 137.1 | 84.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 262.6 | 117.1 | 82.6 | 260.5 | 115.9 | 77.6 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 262.2 | 116.8 | 80.6 | 260.8 | 115.8 | 76.2 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 83.6 | 44.8 | 15.2 | 248.6 | 136.7 | 82.2 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 88.2 | 49.4 | 15.5 | 249.0 | 137.1 | 84.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 262.3 | 116.9 | 82.3 | 260.5 | 115.9 | 77.7 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 262.1 | 116.7 | 80.5 | 260.8 | 115.8 | 76.2 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 239.0 | 86.8 | 25.8 | 249.1 | 137.0 | 84.8 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 267.2 | 117.3 | 87.9 | 260.5 | 115.6 | 79.7 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 262.3 | 117.2 | 83.0 | 260.6 | 115.9 | 78.0 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 116.4 | 59.8 | 23.3 | 249.1 | 136.5 | 84.8 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 177.4 | 59.0 | 12.3 | 276.9 | 150.4 | 116.8 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 249.5 | 116.8 | 97.9 | 248.5 | 116.2 | 93.9 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 280.9 | 94.4 | 17.1 | 277.0 | 150.6 | 119.7 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 451.4 | 165.0 | 97.5 | 248.7 | 116.3 | 88.8 |
| sg13g2_buf_8 | A fall -> X fall | - | 544.6 | 270.8 | 54.2 | 2020.1 | 1110.7 | 710.6 |
| sg13g2_buf_8 | A rise -> X rise | - | 2119.5 | 939.3 | 665.5 | 2111.6 | 934.2 | 639.0 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst -0.392% (sg13g2_o21ai_1 A2 fall -> Y rise [A1=0 B1=1] (combinational) at slew 0.0966 load 0.001); RMS with the dip against I(out) RMS worst -0.090% (sg13g2_mux2_1 S fall -> X rise [A0=1 A1=0] (combinational) at slew 1.263 load 0.108); the dip before the vector carries up to 16.8% of the window's mean square (sg13g2_o21ai_1 A2 rise -> Y fall [A1=0 B1=1] (combinational) at slew 0.0186 load 0.001; 4613 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
