# Per-arc current stress at ff

Corner mos_ff/res_bcs, -40 C, 1.32 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 449.8 | 178.3 | 101.2 | 410.6 | 177.1 | 94.8 |
| sg13g2_inv_1 | A rise -> Y fall | - | 87.8 | 48.7 | 2.7 | 480.2 | 234.4 | 112.3 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 449.6 | 178.1 | 101.3 | 409.5 | 176.6 | 93.8 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 86.1 | 37.8 | 2.3 | 248.1 | 121.9 | 77.8 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 449.5 | 177.2 | 98.3 | 405.6 | 174.7 | 88.4 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 73.0 | 36.3 | 2.1 | 245.9 | 122.0 | 80.4 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 228.1 | 71.8 | 51.9 | 124.5 | 58.1 | 45.5 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 77.7 | 13.5 | 2.9 | 484.8 | 236.3 | 86.4 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 150.6 | 59.7 | 50.0 | 124.5 | 58.2 | 44.6 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 62.7 | 15.3 | 2.6 | 491.4 | 240.2 | 104.3 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 131.8 | 58.9 | 48.4 | 145.0 | 58.2 | 44.0 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 52.5 | 26.7 | 1.9 | 498.5 | 243.5 | 112.9 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 268.1 | 96.8 | 69.9 | 191.6 | 87.8 | 63.1 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 77.1 | 12.0 | 2.2 | 242.0 | 119.7 | 65.1 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 268.0 | 88.5 | 67.2 | 190.2 | 86.8 | 58.7 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 68.4 | 12.1 | 2.2 | 242.1 | 119.7 | 67.0 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 275.3 | 118.8 | 80.6 | 266.1 | 117.7 | 74.4 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 204.3 | 88.6 | 66.0 | 202.2 | 87.8 | 61.0 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 204.3 | 88.1 | 63.7 | 201.2 | 86.9 | 56.9 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 77.6 | 40.2 | 2.4 | 479.2 | 234.0 | 111.5 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 69.9 | 36.5 | 2.2 | 479.2 | 234.0 | 111.5 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 69.6 | 30.4 | 2.2 | 479.1 | 232.7 | 108.4 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 246.0 | 72.8 | 55.2 | 153.9 | 71.3 | 47.6 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 79.3 | 16.3 | 2.6 | 242.5 | 118.7 | 72.0 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 170.2 | 72.5 | 52.8 | 155.0 | 71.3 | 46.6 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 70.9 | 34.8 | 2.0 | 245.7 | 120.4 | 79.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 374.2 | 146.3 | 91.6 | 328.6 | 145.0 | 84.7 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 374.2 | 145.8 | 91.2 | 328.4 | 143.9 | 80.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 374.2 | 146.2 | 91.6 | 328.6 | 145.0 | 84.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 94.9 | 39.9 | 2.4 | 252.3 | 120.3 | 76.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 88.3 | 15.6 | 2.6 | 250.5 | 118.8 | 69.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 94.6 | 45.4 | 2.6 | 331.3 | 159.6 | 90.9 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 303.7 | 106.3 | 26.1 | 465.8 | 229.9 | 138.9 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 341.5 | 89.1 | 68.4 | 189.9 | 86.7 | 58.5 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 195.1 | 89.0 | 73.0 | 191.1 | 87.5 | 68.7 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 141.4 | 21.7 | 3.5 | 242.1 | 119.7 | 67.1 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 239.5 | 94.6 | 23.0 | 465.7 | 229.8 | 138.2 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 282.4 | 94.9 | 70.2 | 190.5 | 87.7 | 62.9 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 195.4 | 88.1 | 69.6 | 202.1 | 86.6 | 64.4 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 93.7 | 14.1 | 2.3 | 242.2 | 119.7 | 65.2 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 149.4 | 66.3 | 23.0 | 461.3 | 228.2 | 130.7 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 157.4 | 76.7 | 24.5 | 463.0 | 229.0 | 135.1 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 402.6 | 176.8 | 124.8 | 399.4 | 175.0 | 117.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 401.9 | 176.4 | 122.0 | 399.6 | 174.9 | 115.1 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 151.3 | 69.3 | 24.3 | 461.3 | 228.2 | 130.7 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 158.0 | 76.5 | 24.5 | 462.9 | 229.0 | 135.0 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 402.1 | 176.6 | 124.4 | 399.5 | 175.1 | 117.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 401.8 | 176.3 | 121.8 | 399.6 | 174.9 | 115.1 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 416.9 | 132.5 | 41.1 | 463.1 | 228.8 | 136.4 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 419.3 | 177.2 | 135.4 | 399.9 | 174.5 | 121.1 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 402.2 | 177.0 | 126.1 | 399.4 | 175.0 | 118.1 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 191.4 | 92.4 | 37.0 | 463.9 | 228.0 | 139.7 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 322.3 | 91.4 | 19.7 | 489.4 | 243.8 | 186.3 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 385.3 | 176.9 | 148.7 | 383.6 | 175.8 | 142.4 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 472.4 | 147.4 | 27.9 | 489.8 | 244.2 | 192.6 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 802.7 | 251.1 | 146.2 | 383.9 | 176.0 | 131.6 |
| sg13g2_buf_8 | A fall -> X fall | - | 938.1 | 422.7 | 89.7 | 3766.3 | 1856.3 | 1140.5 |
| sg13g2_buf_8 | A rise -> X rise | - | 3249.0 | 1417.9 | 1005.0 | 3235.6 | 1410.0 | 963.1 |
