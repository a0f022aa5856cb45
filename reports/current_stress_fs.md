# Per-arc current stress at fs

Corner mos_fs/res_typ, 25 C, 1.2 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 212.4 | 95.8 | 60.6 | 210.8 | 95.2 | 57.5 |
| sg13g2_inv_1 | A rise -> Y fall | - | 71.5 | 32.8 | 1.6 | 319.0 | 162.2 | 76.6 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 212.2 | 95.7 | 60.5 | 210.3 | 95.0 | 56.8 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 69.8 | 26.8 | 1.5 | 165.7 | 84.9 | 53.8 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 212.2 | 95.0 | 57.4 | 208.7 | 93.8 | 52.2 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 59.8 | 25.6 | 1.5 | 165.6 | 84.9 | 56.4 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 116.3 | 37.5 | 28.3 | 63.0 | 30.9 | 25.1 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 64.0 | 9.2 | 2.0 | 324.1 | 163.1 | 57.8 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 65.2 | 31.6 | 27.5 | 63.0 | 30.9 | 24.8 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 51.7 | 10.4 | 1.7 | 328.0 | 166.1 | 69.5 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 63.8 | 31.3 | 26.7 | 66.3 | 31.0 | 24.4 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 38.7 | 17.2 | 1.1 | 331.4 | 168.5 | 77.2 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 116.2 | 51.4 | 39.2 | 97.5 | 46.8 | 35.8 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 64.5 | 7.8 | 1.5 | 163.6 | 83.1 | 42.5 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 115.8 | 47.1 | 36.7 | 96.8 | 46.2 | 32.5 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 58.1 | 7.8 | 1.5 | 163.7 | 83.1 | 44.3 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 135.7 | 63.5 | 46.4 | 134.6 | 63.0 | 43.3 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 98.4 | 47.2 | 37.2 | 97.9 | 46.8 | 34.7 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 98.4 | 46.9 | 35.0 | 97.3 | 46.3 | 31.5 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 60.2 | 27.0 | 1.4 | 318.4 | 161.8 | 76.1 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 53.0 | 24.1 | 1.3 | 318.4 | 161.8 | 76.2 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 52.7 | 20.4 | 1.3 | 318.3 | 161.0 | 74.3 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 109.9 | 40.3 | 29.9 | 81.6 | 39.5 | 26.1 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 68.0 | 10.6 | 1.9 | 162.4 | 81.4 | 47.9 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 83.2 | 40.2 | 28.7 | 81.7 | 39.5 | 25.5 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 56.3 | 24.0 | 1.4 | 164.2 | 82.6 | 55.7 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 176.8 | 81.7 | 54.9 | 175.0 | 81.1 | 51.3 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 176.8 | 81.4 | 54.3 | 174.9 | 80.5 | 49.1 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 176.8 | 81.7 | 54.9 | 175.0 | 81.1 | 51.3 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 77.6 | 28.2 | 1.6 | 164.4 | 82.6 | 52.8 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 74.4 | 10.4 | 1.8 | 162.7 | 81.4 | 46.5 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 77.6 | 32.5 | 1.8 | 220.5 | 109.5 | 62.5 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 164.7 | 60.2 | 16.2 | 310.4 | 158.4 | 90.8 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 176.7 | 47.3 | 37.2 | 96.7 | 46.2 | 32.4 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 129.7 | 49.9 | 40.8 | 97.1 | 46.7 | 38.5 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 120.1 | 13.6 | 2.5 | 163.7 | 83.1 | 44.3 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 144.3 | 55.1 | 13.9 | 310.2 | 158.2 | 90.4 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 124.3 | 51.5 | 39.4 | 97.0 | 46.8 | 35.7 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 120.2 | 47.0 | 37.6 | 100.0 | 46.2 | 34.8 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 81.2 | 9.3 | 1.6 | 163.6 | 83.1 | 42.5 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 66.1 | 36.4 | 13.6 | 306.6 | 156.6 | 84.8 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 70.7 | 42.7 | 15.0 | 308.1 | 157.3 | 88.2 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 209.2 | 95.3 | 72.9 | 207.4 | 94.4 | 68.9 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 209.0 | 95.0 | 71.6 | 207.8 | 94.3 | 68.0 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 66.9 | 38.0 | 14.4 | 306.6 | 156.6 | 84.8 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 70.3 | 42.6 | 15.0 | 308.1 | 157.3 | 88.2 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 208.9 | 95.2 | 72.7 | 207.4 | 94.4 | 68.9 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 208.9 | 95.0 | 71.5 | 207.8 | 94.3 | 68.0 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 195.5 | 72.9 | 24.6 | 308.2 | 157.2 | 88.7 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 215.8 | 95.5 | 73.9 | 207.4 | 94.1 | 66.9 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 208.9 | 95.5 | 73.3 | 207.4 | 94.3 | 69.1 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 111.5 | 52.3 | 22.2 | 308.1 | 156.7 | 94.4 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 144.3 | 55.5 | 12.2 | 330.9 | 169.4 | 125.5 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 196.2 | 94.4 | 82.8 | 195.5 | 93.9 | 79.7 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 242.9 | 88.3 | 17.3 | 331.0 | 169.7 | 128.8 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 368.0 | 137.6 | 81.5 | 195.7 | 93.9 | 74.4 |
| sg13g2_buf_8 | A fall -> X fall | - | 506.6 | 243.1 | 54.4 | 2513.0 | 1280.6 | 753.5 |
| sg13g2_buf_8 | A rise -> X rise | - | 1685.0 | 763.1 | 586.9 | 1679.0 | 759.3 | 565.3 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst +0.288% (sg13g2_nor3_1 C fall -> Y rise [A=0 B=0] (combinational) at slew 0.0186 load 0.001); RMS with the dip against I(out) RMS worst -0.133% (sg13g2_mux2_1 S fall -> X rise [A0=1 A1=0] (combinational) at slew 1.263 load 0.0648); the dip before the vector carries up to 16.2% of the window's mean square (sg13g2_o21ai_1 A2 rise -> Y fall [A1=0 B1=1] (combinational) at slew 0.0186 load 0.001; 4608 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
