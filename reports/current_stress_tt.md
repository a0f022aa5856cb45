# Per-arc current stress at tt

Corner mos_tt/res_typ, 25 C, 1.2 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 270.8 | 105.2 | 71.6 | 237.0 | 104.5 | 67.7 |
| sg13g2_inv_1 | A rise -> Y fall | - | 71.0 | 38.2 | 1.9 | 289.4 | 152.0 | 87.5 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 270.7 | 105.1 | 71.5 | 236.4 | 104.3 | 66.9 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 69.6 | 28.8 | 1.7 | 155.2 | 80.4 | 57.1 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 270.6 | 104.3 | 67.4 | 233.9 | 103.0 | 61.2 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 59.5 | 27.6 | 1.7 | 152.7 | 80.3 | 58.2 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 173.9 | 42.7 | 31.9 | 70.7 | 34.1 | 28.2 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 62.6 | 9.8 | 2.1 | 292.0 | 152.9 | 62.9 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 89.4 | 35.1 | 31.0 | 70.7 | 34.1 | 27.9 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 50.4 | 11.1 | 1.8 | 295.9 | 155.7 | 78.7 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 79.3 | 34.5 | 30.2 | 88.4 | 34.1 | 27.6 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 39.6 | 19.3 | 1.3 | 300.6 | 158.0 | 88.2 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 175.5 | 58.5 | 44.7 | 109.1 | 51.5 | 40.7 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 63.1 | 8.2 | 1.6 | 150.3 | 78.7 | 44.4 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 174.8 | 51.8 | 41.6 | 108.3 | 50.9 | 36.7 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 57.0 | 8.3 | 1.6 | 150.3 | 78.7 | 45.2 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 161.3 | 69.9 | 54.0 | 153.7 | 69.3 | 50.3 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 121.6 | 52.0 | 42.8 | 119.5 | 51.5 | 39.8 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 121.6 | 51.6 | 39.9 | 118.9 | 50.9 | 36.0 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 60.2 | 30.2 | 1.7 | 288.8 | 151.7 | 86.8 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 53.5 | 27.2 | 1.6 | 288.8 | 151.7 | 86.9 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 53.3 | 22.4 | 1.5 | 288.7 | 150.9 | 84.1 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 167.6 | 43.7 | 33.2 | 89.8 | 42.8 | 28.9 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 66.7 | 11.1 | 2.0 | 149.5 | 77.2 | 49.4 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 104.6 | 43.5 | 32.0 | 90.6 | 42.8 | 28.5 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 55.6 | 25.7 | 1.6 | 151.5 | 78.4 | 57.2 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 233.3 | 88.4 | 64.1 | 193.9 | 87.7 | 59.8 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 233.3 | 88.1 | 63.2 | 193.8 | 87.0 | 57.0 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 233.3 | 88.4 | 64.0 | 193.9 | 87.7 | 59.7 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 76.9 | 30.1 | 1.8 | 158.2 | 78.4 | 55.8 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 72.9 | 10.8 | 1.9 | 157.2 | 77.3 | 48.4 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 76.7 | 35.0 | 2.0 | 203.6 | 103.8 | 68.0 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 235.6 | 67.5 | 18.1 | 280.6 | 148.7 | 95.1 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 247.4 | 52.2 | 42.2 | 108.2 | 50.8 | 36.6 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 126.4 | 55.0 | 45.0 | 108.8 | 51.4 | 42.3 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 118.4 | 14.7 | 2.7 | 150.3 | 78.7 | 45.3 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 178.7 | 61.1 | 15.5 | 280.5 | 148.6 | 94.6 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 189.3 | 58.2 | 44.9 | 108.5 | 51.5 | 40.6 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 116.3 | 51.7 | 41.6 | 114.5 | 50.8 | 38.4 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 79.0 | 9.9 | 1.7 | 150.3 | 78.7 | 44.5 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 93.2 | 39.8 | 15.1 | 278.0 | 147.4 | 89.9 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 96.9 | 46.3 | 16.5 | 278.9 | 148.0 | 92.8 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 232.5 | 104.4 | 80.1 | 230.5 | 103.4 | 75.5 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 232.1 | 104.2 | 78.5 | 230.9 | 103.3 | 74.4 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 95.0 | 41.6 | 16.1 | 278.0 | 147.4 | 89.9 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 97.9 | 46.2 | 16.5 | 278.9 | 148.0 | 92.8 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 232.1 | 104.3 | 79.8 | 230.6 | 103.4 | 75.5 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 232.1 | 104.1 | 78.4 | 230.9 | 103.3 | 74.4 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 294.6 | 81.5 | 27.2 | 278.9 | 147.9 | 93.3 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 239.8 | 104.7 | 84.5 | 230.5 | 103.1 | 76.4 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 232.3 | 104.6 | 80.5 | 230.5 | 103.4 | 75.8 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 110.5 | 57.3 | 23.5 | 279.1 | 147.3 | 93.8 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 206.7 | 59.1 | 12.8 | 304.0 | 160.5 | 127.3 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 219.5 | 103.8 | 91.3 | 218.7 | 103.3 | 87.7 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 352.9 | 95.7 | 18.1 | 304.0 | 160.7 | 130.6 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 533.8 | 153.7 | 92.6 | 218.8 | 103.3 | 84.4 |
| sg13g2_buf_8 | A fall -> X fall | - | 597.2 | 261.0 | 58.5 | 2268.5 | 1201.6 | 789.6 |
| sg13g2_buf_8 | A rise -> X rise | - | 1874.2 | 837.0 | 645.6 | 1867.0 | 832.6 | 621.0 |
