# Per-arc current stress at ff

Corner mos_ff/res_bcs, -40 C, 1.32 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 449.8 | 178.3 | 122.8 | 410.6 | 177.1 | 118.2 |
| sg13g2_inv_1 | A rise -> Y fall | - | 87.8 | 48.7 | 2.0 | 480.2 | 234.4 | 144.5 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 449.6 | 178.1 | 122.7 | 409.5 | 176.6 | 117.3 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 86.1 | 37.8 | 1.7 | 248.1 | 121.9 | 92.0 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 449.5 | 177.2 | 120.8 | 405.6 | 174.7 | 113.2 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 73.0 | 36.3 | 1.7 | 245.9 | 122.0 | 93.8 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 228.1 | 71.8 | 54.3 | 124.5 | 58.1 | 50.1 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 77.7 | 13.5 | 2.6 | 484.8 | 236.3 | 123.3 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 150.6 | 59.5 | 53.0 | 124.5 | 58.2 | 49.5 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 62.7 | 15.3 | 2.0 | 491.4 | 240.2 | 140.6 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 131.8 | 58.9 | 52.0 | 145.0 | 58.2 | 49.1 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 52.5 | 26.7 | 1.3 | 498.5 | 243.5 | 146.6 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 268.1 | 96.8 | 76.1 | 191.6 | 87.8 | 71.5 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 77.1 | 12.0 | 1.9 | 242.0 | 119.7 | 84.3 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 268.0 | 88.5 | 74.4 | 190.2 | 86.8 | 68.5 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 68.4 | 12.1 | 1.9 | 242.1 | 119.7 | 85.8 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 275.3 | 118.8 | 92.5 | 266.1 | 117.7 | 88.3 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 204.3 | 88.6 | 73.4 | 202.2 | 87.8 | 70.1 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 204.3 | 88.1 | 72.0 | 201.2 | 86.9 | 67.3 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 77.6 | 40.2 | 1.8 | 479.2 | 234.0 | 143.8 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 69.9 | 36.5 | 1.6 | 479.2 | 234.0 | 143.9 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 69.6 | 30.4 | 1.6 | 479.1 | 232.7 | 140.9 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 246.0 | 72.8 | 62.0 | 153.9 | 71.3 | 56.6 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 79.3 | 16.3 | 2.1 | 242.5 | 118.7 | 87.8 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 170.2 | 72.5 | 60.3 | 155.0 | 71.3 | 55.8 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 70.9 | 34.8 | 1.5 | 245.7 | 120.4 | 93.0 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 374.2 | 146.3 | 107.9 | 328.6 | 145.0 | 103.1 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 374.2 | 145.8 | 107.1 | 328.4 | 143.9 | 99.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 374.2 | 146.2 | 107.8 | 328.6 | 145.0 | 103.0 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 94.9 | 39.9 | 1.8 | 252.3 | 120.3 | 90.8 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 88.3 | 15.6 | 2.0 | 250.5 | 118.8 | 86.1 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 94.6 | 45.4 | 2.0 | 331.3 | 159.6 | 111.5 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 302.9 | 106.3 | 22.6 | 465.8 | 229.9 | 165.2 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 341.5 | 89.1 | 75.2 | 189.9 | 86.7 | 68.4 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 197.1 | 89.0 | 78.2 | 191.9 | 87.5 | 75.4 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 141.4 | 21.7 | 3.3 | 242.1 | 119.7 | 85.8 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 236.0 | 94.6 | 19.8 | 465.7 | 229.8 | 164.5 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 282.4 | 94.1 | 76.2 | 190.5 | 87.7 | 71.4 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 195.6 | 88.1 | 76.2 | 202.1 | 86.6 | 72.6 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 93.7 | 14.1 | 2.0 | 242.2 | 119.7 | 84.3 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 149.4 | 66.3 | 19.9 | 461.2 | 228.2 | 158.4 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 157.4 | 76.7 | 21.3 | 463.0 | 229.0 | 161.7 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 402.6 | 176.8 | 140.4 | 399.4 | 175.0 | 135.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 401.9 | 176.4 | 138.4 | 399.6 | 174.9 | 133.8 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 151.3 | 69.3 | 21.0 | 461.3 | 228.2 | 158.4 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 158.0 | 76.5 | 21.3 | 462.9 | 229.0 | 161.7 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 402.1 | 176.6 | 140.1 | 399.5 | 175.1 | 135.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 401.8 | 176.3 | 138.3 | 399.6 | 174.9 | 133.8 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 416.9 | 132.5 | 36.1 | 463.1 | 228.8 | 162.9 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 428.4 | 177.2 | 148.0 | 413.1 | 174.5 | 137.9 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 402.1 | 177.0 | 141.3 | 399.4 | 175.0 | 135.9 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 191.1 | 92.4 | 32.7 | 465.8 | 228.0 | 165.2 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 322.3 | 91.5 | 16.6 | 489.4 | 243.8 | 204.8 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 385.3 | 176.9 | 158.0 | 383.5 | 175.8 | 153.8 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 472.4 | 147.6 | 23.0 | 489.8 | 244.2 | 209.0 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 802.7 | 252.3 | 156.0 | 383.9 | 176.0 | 146.3 |
| sg13g2_buf_8 | A fall -> X fall | - | 929.7 | 422.7 | 76.0 | 3766.1 | 1856.3 | 1347.9 |
| sg13g2_buf_8 | A rise -> X rise | - | 3249.0 | 1417.9 | 1132.0 | 3235.6 | 1410.0 | 1103.7 |
