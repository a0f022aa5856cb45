# Per-arc current stress at ss

Corner mos_ss/res_wcs, 125 C, 1.08 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 164.9 | 62.3 | 48.1 | 136.1 | 61.9 | 45.8 |
| sg13g2_inv_1 | A rise -> Y fall | - | 56.4 | 27.3 | 1.4 | 156.1 | 84.4 | 58.2 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 164.9 | 62.2 | 47.9 | 135.7 | 61.8 | 45.1 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 55.6 | 19.8 | 1.2 | 85.4 | 44.8 | 35.2 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 164.9 | 61.6 | 42.5 | 133.9 | 60.8 | 38.8 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 48.0 | 18.5 | 1.2 | 82.8 | 44.7 | 35.6 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 113.9 | 25.0 | 19.3 | 40.3 | 20.1 | 17.2 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 52.7 | 6.1 | 1.5 | 157.2 | 84.3 | 36.8 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 57.3 | 20.7 | 19.0 | 40.3 | 20.1 | 17.1 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 40.7 | 6.9 | 1.4 | 159.3 | 86.2 | 48.2 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 50.3 | 20.4 | 18.6 | 54.0 | 20.2 | 17.0 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 30.0 | 13.2 | 1.0 | 162.2 | 87.8 | 58.7 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 113.9 | 34.8 | 27.8 | 62.2 | 30.4 | 25.5 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 52.1 | 4.9 | 1.1 | 81.5 | 43.6 | 24.2 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 113.4 | 30.5 | 24.3 | 61.7 | 30.0 | 21.6 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 47.8 | 4.8 | 1.1 | 81.5 | 43.6 | 24.5 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 96.5 | 41.3 | 34.8 | 89.0 | 41.0 | 32.5 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 74.9 | 30.7 | 26.9 | 71.2 | 30.5 | 25.1 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 74.9 | 30.4 | 23.6 | 70.9 | 30.0 | 21.4 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 45.6 | 20.8 | 1.3 | 155.7 | 84.2 | 57.5 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 40.5 | 18.8 | 1.2 | 155.7 | 84.2 | 57.6 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 40.4 | 15.2 | 1.1 | 155.7 | 83.8 | 55.8 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 111.8 | 26.1 | 18.7 | 52.3 | 25.6 | 16.4 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 56.0 | 6.3 | 1.3 | 80.2 | 42.1 | 26.8 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 66.3 | 26.0 | 18.2 | 52.7 | 25.6 | 16.2 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 43.9 | 16.9 | 1.1 | 81.3 | 42.9 | 34.4 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 147.4 | 53.2 | 42.6 | 113.7 | 52.8 | 39.9 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 147.4 | 53.0 | 41.8 | 113.7 | 52.4 | 38.1 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 147.4 | 53.2 | 42.5 | 113.7 | 52.8 | 39.9 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 61.7 | 20.6 | 1.3 | 87.7 | 43.0 | 33.9 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 60.3 | 6.4 | 1.3 | 87.4 | 42.2 | 26.5 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 61.7 | 24.4 | 1.5 | 109.9 | 56.9 | 42.6 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 168.4 | 42.2 | 12.1 | 151.3 | 82.7 | 57.8 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 177.8 | 30.7 | 24.7 | 61.7 | 29.9 | 21.6 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 104.6 | 35.0 | 27.6 | 61.9 | 30.3 | 25.8 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 98.9 | 8.6 | 1.8 | 81.5 | 43.6 | 24.5 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 137.8 | 38.8 | 10.3 | 151.2 | 82.5 | 57.6 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 127.7 | 35.2 | 27.9 | 61.8 | 30.4 | 25.4 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 94.3 | 30.5 | 24.0 | 64.4 | 29.9 | 22.0 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 68.3 | 6.1 | 1.2 | 81.5 | 43.6 | 24.2 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 61.8 | 23.8 | 9.8 | 150.0 | 81.9 | 55.2 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 62.6 | 27.7 | 10.9 | 150.3 | 82.2 | 56.7 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 133.0 | 61.8 | 50.2 | 131.8 | 61.2 | 47.3 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 132.8 | 61.6 | 49.3 | 132.1 | 61.1 | 46.7 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 63.7 | 24.8 | 10.4 | 150.0 | 81.9 | 55.2 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 64.0 | 27.7 | 10.9 | 150.3 | 82.2 | 56.7 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 132.8 | 61.7 | 50.0 | 131.8 | 61.2 | 47.3 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 132.8 | 61.6 | 49.2 | 132.1 | 61.1 | 46.7 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 197.6 | 49.1 | 18.0 | 150.3 | 82.1 | 56.7 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 157.7 | 62.0 | 51.3 | 131.8 | 61.0 | 47.0 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 132.9 | 61.9 | 50.4 | 131.8 | 61.2 | 47.3 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 90.4 | 34.8 | 14.2 | 150.4 | 81.8 | 56.0 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 131.6 | 35.5 | 8.3 | 165.0 | 89.5 | 75.0 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 125.2 | 61.3 | 55.6 | 124.6 | 61.0 | 53.4 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 259.5 | 58.4 | 11.5 | 165.0 | 89.6 | 76.3 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 350.5 | 92.8 | 57.5 | 124.7 | 61.0 | 52.6 |
| sg13g2_buf_8 | A fall -> X fall | - | 385.6 | 160.4 | 38.1 | 1223.2 | 667.4 | 484.2 |
| sg13g2_buf_8 | A rise -> X rise | - | 1072.6 | 495.4 | 405.4 | 1068.6 | 492.9 | 390.8 |
