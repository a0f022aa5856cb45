# Per-arc current stress at fast_1p65V_m40C

Corner mos_ff/res_bcs, -40 C, 1.65 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 692.0 | 286.1 | 128.7 | 687.6 | 284.0 | 117.8 |
| sg13g2_inv_1 | A rise -> Y fall | - | 116.5 | 47.5 | 8.9 | 785.2 | 374.9 | 133.6 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 691.5 | 285.9 | 128.2 | 686.2 | 283.3 | 116.4 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 115.1 | 45.8 | 6.5 | 428.7 | 201.0 | 99.4 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 691.3 | 284.7 | 125.5 | 680.8 | 280.5 | 110.2 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 100.4 | 46.8 | 6.6 | 428.6 | 201.1 | 108.5 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 290.3 | 112.5 | 78.7 | 217.7 | 95.0 | 67.4 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 102.2 | 24.9 | 7.6 | 800.0 | 378.8 | 111.5 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 228.4 | 96.6 | 74.7 | 217.7 | 95.0 | 65.3 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 84.2 | 21.8 | 7.0 | 807.5 | 384.4 | 121.0 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 220.1 | 96.1 | 70.9 | 218.6 | 95.0 | 63.3 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 69.4 | 28.4 | 6.2 | 815.3 | 389.1 | 133.6 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 356.4 | 148.3 | 100.5 | 332.4 | 142.8 | 88.8 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 106.3 | 21.0 | 5.7 | 423.7 | 197.6 | 89.4 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 356.4 | 144.2 | 97.8 | 330.0 | 141.4 | 83.4 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 95.1 | 22.8 | 5.9 | 423.8 | 197.8 | 94.8 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 457.0 | 192.6 | 109.0 | 453.4 | 190.8 | 98.6 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 335.2 | 144.1 | 92.7 | 332.8 | 142.7 | 83.9 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 335.2 | 143.6 | 91.3 | 330.5 | 141.4 | 79.9 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 103.4 | 41.9 | 7.8 | 783.8 | 374.2 | 132.8 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 92.7 | 37.6 | 7.1 | 783.9 | 374.2 | 132.7 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 92.0 | 36.1 | 7.1 | 783.6 | 372.1 | 130.1 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 306.3 | 118.2 | 83.5 | 265.7 | 115.6 | 70.3 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 109.8 | 23.4 | 5.7 | 411.4 | 190.6 | 96.4 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 270.5 | 117.7 | 77.6 | 265.7 | 115.6 | 67.1 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 100.7 | 44.3 | 4.9 | 415.8 | 193.2 | 106.4 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 554.9 | 234.3 | 117.4 | 550.2 | 232.1 | 106.5 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 554.9 | 233.5 | 118.8 | 549.9 | 230.2 | 103.2 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 554.8 | 234.2 | 117.7 | 550.1 | 232.1 | 106.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 128.2 | 49.2 | 5.8 | 416.0 | 192.9 | 95.9 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 119.8 | 21.9 | 6.3 | 411.8 | 190.6 | 92.1 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 127.6 | 52.7 | 6.9 | 550.8 | 254.1 | 109.3 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 372.8 | 161.2 | 43.0 | 772.2 | 369.6 | 192.9 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 412.4 | 145.0 | 99.7 | 329.6 | 141.3 | 83.3 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 361.6 | 144.3 | 114.2 | 330.9 | 142.5 | 104.9 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 193.6 | 31.5 | 5.6 | 423.8 | 197.8 | 94.8 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 279.5 | 143.4 | 38.4 | 771.9 | 369.2 | 194.8 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 366.3 | 148.8 | 101.0 | 330.8 | 142.7 | 88.6 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 361.5 | 143.4 | 107.7 | 339.6 | 141.0 | 96.6 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 127.1 | 21.0 | 5.5 | 423.9 | 197.6 | 89.4 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 224.8 | 111.0 | 38.7 | 764.6 | 367.0 | 182.9 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 249.2 | 126.6 | 40.5 | 767.9 | 368.0 | 188.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 682.5 | 284.5 | 184.4 | 676.9 | 281.6 | 169.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 681.0 | 283.9 | 180.6 | 676.9 | 281.4 | 166.3 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 238.2 | 115.8 | 40.3 | 764.6 | 367.0 | 182.9 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 249.2 | 126.4 | 40.4 | 767.8 | 368.0 | 188.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 681.7 | 284.2 | 183.6 | 677.1 | 281.7 | 169.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 680.7 | 283.7 | 180.3 | 676.9 | 281.4 | 166.3 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 512.3 | 208.5 | 73.7 | 768.1 | 367.9 | 190.0 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 738.9 | 285.3 | 197.2 | 676.9 | 280.9 | 173.6 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 682.8 | 284.9 | 192.9 | 677.1 | 281.7 | 170.5 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 305.9 | 146.1 | 62.0 | 767.9 | 366.8 | 202.6 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 395.7 | 140.1 | 37.1 | 858.4 | 402.3 | 276.4 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 668.9 | 288.0 | 229.4 | 666.2 | 286.2 | 216.1 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 547.7 | 227.9 | 48.6 | 858.7 | 403.3 | 287.0 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 1060.5 | 391.1 | 214.6 | 666.2 | 286.6 | 186.5 |
| sg13g2_buf_8 | A fall -> X fall | - | 1683.8 | 707.8 | 159.6 | 6240.8 | 2980.7 | 1578.0 |
| sg13g2_buf_8 | A rise -> X rise | - | 5506.8 | 2281.0 | 1468.2 | 5484.4 | 2267.5 | 1386.3 |

## The CCS vectors are these currents

The library's `output_current_rise` / `output_current_fall` groups (one `vector` per input slew (`index_1`) and load (`index_2`) of every combinational and three-state-enable arc) hold the current into the load, I(out) above, from the same ngspice run as these figures: `index_3` are times in the library's time unit and `values` the current in its current unit (positive into the load on a rising output, negative on a falling one); the input crossed its threshold at `reference_time` on the same time axis. Between samples the current is a straight line (Liberty's reading). A vector starts when the load is back at the rail it starts from after the dip the input couples onto it (OpenSTA rebuilds the load voltage from 0 V at the first sample) and ends where it settles; the dip before it is not in the vector. So:

* the peak of a vector is I(out) peak at that point;
* I(out) RMS over the arc window is sqrt((integral of the vector's i^2 + the dip's) / window), the window being from the start of the input edge to the output settling (the CSV's `window_s`, and the dip's integral of i^2 its `dip_i2_A2s`); the dip's share of that mean square is largest at the fastest input and lightest load;
* a default arc (no `when`) holds at each point the vector of its slowest side state.

Measured over the 4640 vectors of this run (errors as the numerical floor takes them, bench/floor.toml): vector peak against I(out) peak worst -0.434% (sg13g2_o21ai_1 B1 fall -> Y rise [A1=1 A2=0] (combinational) at slew 0.0576 load 0.001); RMS with the dip against I(out) RMS worst -0.131% (sg13g2_mux2_1 S fall -> X rise [A0=1 A1=0] (combinational) at slew 0.3294 load 0.108); the dip before the vector carries up to 13.5% of the window's mean square (sg13g2_ebufn_2 TE_B fall -> Z fall [A=0] (three_state_enable) at slew 0.0186 load 0.0083996; 4610 vectors start after a dip). reports/ccs.md states the sampling rule and its errors.
