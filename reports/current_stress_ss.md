# Per-arc current stress at ss

Corner mos_ss/res_wcs, 125 C, 1.08 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 164.9 | 62.3 | 52.9 | 136.1 | 61.9 | 51.4 |
| sg13g2_inv_1 | A rise -> Y fall | - | 56.4 | 27.3 | 1.1 | 156.1 | 84.4 | 66.7 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 164.9 | 62.2 | 52.7 | 135.7 | 61.8 | 50.8 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 55.6 | 19.8 | 0.9 | 85.4 | 44.8 | 38.6 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 164.9 | 61.6 | 50.1 | 133.9 | 60.8 | 47.3 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 48.0 | 18.5 | 0.9 | 82.8 | 44.7 | 38.9 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 113.9 | 25.0 | 19.7 | 40.3 | 20.1 | 18.3 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 52.7 | 6.1 | 1.4 | 157.1 | 84.3 | 49.2 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 57.3 | 20.7 | 19.5 | 40.3 | 20.1 | 18.3 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 40.7 | 6.9 | 1.2 | 159.3 | 86.2 | 62.0 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 50.3 | 20.4 | 19.2 | 54.0 | 20.2 | 18.2 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 30.0 | 13.2 | 0.8 | 162.2 | 87.8 | 68.0 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 113.9 | 34.8 | 28.8 | 62.2 | 30.4 | 27.4 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 52.1 | 4.9 | 0.9 | 81.5 | 43.6 | 31.2 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 113.4 | 30.5 | 27.2 | 61.7 | 30.0 | 25.3 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 47.8 | 4.8 | 0.9 | 81.5 | 43.6 | 31.4 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 96.5 | 41.3 | 37.1 | 89.0 | 41.0 | 35.6 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 74.9 | 30.7 | 28.3 | 71.2 | 30.5 | 27.1 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 74.9 | 30.4 | 26.7 | 70.9 | 30.0 | 25.1 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 45.6 | 20.8 | 1.0 | 155.7 | 84.2 | 66.2 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 40.5 | 18.8 | 0.9 | 155.7 | 84.2 | 66.2 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 40.4 | 15.2 | 0.9 | 155.7 | 83.8 | 64.9 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 111.8 | 26.1 | 22.1 | 52.3 | 25.6 | 20.4 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 56.0 | 6.3 | 1.1 | 80.2 | 42.1 | 33.4 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 66.3 | 26.0 | 21.8 | 52.7 | 25.6 | 20.3 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 43.9 | 16.9 | 0.8 | 81.3 | 42.9 | 37.5 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 147.4 | 53.2 | 46.2 | 113.7 | 52.8 | 44.4 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 147.4 | 53.0 | 45.6 | 113.7 | 52.4 | 43.1 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 147.4 | 53.2 | 46.2 | 113.7 | 52.8 | 44.4 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 61.7 | 20.6 | 1.0 | 87.7 | 43.0 | 37.2 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 60.3 | 6.4 | 1.1 | 87.4 | 42.2 | 33.2 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 61.7 | 24.4 | 1.1 | 109.9 | 56.9 | 47.6 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 168.4 | 42.2 | 10.3 | 151.3 | 82.7 | 66.0 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 177.8 | 30.7 | 27.5 | 61.7 | 29.9 | 25.3 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 104.6 | 35.0 | 28.7 | 61.9 | 30.3 | 27.5 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 98.9 | 8.6 | 1.7 | 81.5 | 43.6 | 31.4 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 137.8 | 38.8 | 8.7 | 151.2 | 82.5 | 65.9 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 127.7 | 35.2 | 28.9 | 61.8 | 30.4 | 27.3 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 94.1 | 30.5 | 26.9 | 64.4 | 29.9 | 25.5 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 68.3 | 6.1 | 1.1 | 81.5 | 43.6 | 31.2 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 61.5 | 23.8 | 8.3 | 150.0 | 81.9 | 64.0 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 62.4 | 27.7 | 9.3 | 150.3 | 82.2 | 65.1 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 133.0 | 61.8 | 54.2 | 131.8 | 61.2 | 52.2 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 132.8 | 61.6 | 53.6 | 132.1 | 61.1 | 51.8 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 63.4 | 24.8 | 8.8 | 150.0 | 81.9 | 64.0 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 63.8 | 27.7 | 9.3 | 150.3 | 82.2 | 65.1 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 132.8 | 61.7 | 54.0 | 131.8 | 61.2 | 52.2 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 132.8 | 61.6 | 53.5 | 132.1 | 61.1 | 51.8 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 197.6 | 49.1 | 15.5 | 150.3 | 82.1 | 65.1 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 157.7 | 62.0 | 54.8 | 133.6 | 61.0 | 51.9 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 132.8 | 61.9 | 54.3 | 131.8 | 61.2 | 52.2 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 90.4 | 34.8 | 12.3 | 151.1 | 81.8 | 64.4 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 131.6 | 35.4 | 6.9 | 164.9 | 89.5 | 80.1 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 125.1 | 61.3 | 57.6 | 124.7 | 61.0 | 56.3 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 259.5 | 58.4 | 9.4 | 165.0 | 89.6 | 80.9 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 350.5 | 91.8 | 58.9 | 124.7 | 61.0 | 55.8 |
| sg13g2_buf_8 | A fall -> X fall | - | 385.6 | 160.4 | 31.6 | 1223.1 | 667.4 | 545.1 |
| sg13g2_buf_8 | A rise -> X rise | - | 1072.5 | 495.4 | 436.5 | 1068.5 | 492.9 | 427.0 |
