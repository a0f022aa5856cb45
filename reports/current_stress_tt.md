# Per-arc current stress at tt

Corner mos_tt/res_typ, 25 C, 1.2 V. Currents in uA over the arc window from the start of the input ramp to the output settling within 0.0001 x Vdd of its rail. 'max' is over the whole slew x load grid; 'mid' is at the grid's middle point. Every point of every arc is in build/results/<corner>/<cell>_stress.csv (regenerated, not committed).

| cell | transition | side inputs | I(VDD) peak max | I(VDD) RMS max | I(VDD) RMS mid | I(out) peak max | I(out) RMS max | I(out) RMS mid |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A fall -> Y rise | - | 270.8 | 105.2 | 82.3 | 237.0 | 104.5 | 79.6 |
| sg13g2_inv_1 | A rise -> Y fall | - | 71.0 | 38.2 | 1.6 | 289.4 | 152.0 | 106.7 |
| sg13g2_nand2_1 | A fall -> Y rise | B=1 | 270.7 | 105.1 | 82.1 | 236.4 | 104.3 | 78.9 |
| sg13g2_nand2_1 | A rise -> Y fall | B=1 | 69.6 | 28.8 | 1.3 | 155.2 | 80.4 | 64.9 |
| sg13g2_nand2_1 | B fall -> Y rise | A=1 | 270.6 | 104.3 | 79.7 | 233.9 | 103.0 | 75.1 |
| sg13g2_nand2_1 | B rise -> Y fall | A=1 | 59.5 | 27.6 | 1.3 | 152.7 | 80.3 | 65.7 |
| sg13g2_nor3_1 | A fall -> Y rise | B=0 C=0 | 173.9 | 42.7 | 32.8 | 70.7 | 34.1 | 30.5 |
| sg13g2_nor3_1 | A rise -> Y fall | B=0 C=0 | 62.6 | 9.8 | 2.0 | 292.0 | 152.9 | 86.5 |
| sg13g2_nor3_1 | B fall -> Y rise | A=0 C=0 | 89.4 | 35.1 | 32.3 | 70.7 | 34.1 | 30.2 |
| sg13g2_nor3_1 | B rise -> Y fall | A=0 C=0 | 50.4 | 11.1 | 1.6 | 295.9 | 155.7 | 102.5 |
| sg13g2_nor3_1 | C fall -> Y rise | A=0 B=0 | 79.3 | 34.5 | 31.8 | 88.4 | 34.1 | 30.1 |
| sg13g2_nor3_1 | C rise -> Y fall | A=0 B=0 | 39.6 | 19.3 | 1.1 | 300.6 | 158.0 | 108.6 |
| sg13g2_a21oi_1 | A1 fall -> Y rise | A2=1 B1=0 | 175.5 | 58.5 | 47.2 | 109.1 | 51.5 | 44.6 |
| sg13g2_a21oi_1 | A1 rise -> Y fall | A2=1 B1=0 | 63.1 | 8.2 | 1.4 | 150.3 | 78.7 | 57.3 |
| sg13g2_a21oi_1 | A2 fall -> Y rise | A1=1 B1=0 | 174.8 | 51.8 | 45.6 | 108.3 | 50.9 | 42.2 |
| sg13g2_a21oi_1 | A2 rise -> Y fall | A1=1 B1=0 | 57.0 | 8.3 | 1.4 | 150.3 | 78.7 | 57.9 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=0 | 161.3 | 69.9 | 59.3 | 153.7 | 69.3 | 56.9 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=0 A2=1 | 121.6 | 52.0 | 46.0 | 119.5 | 51.5 | 44.0 |
| sg13g2_a21oi_1 | B1 fall -> Y rise | A1=1 A2=0 | 121.6 | 51.6 | 44.5 | 118.9 | 50.9 | 41.7 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=0 | 60.2 | 30.2 | 1.4 | 288.8 | 151.7 | 106.0 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=0 A2=1 | 53.5 | 27.2 | 1.2 | 288.8 | 151.7 | 106.1 |
| sg13g2_a21oi_1 | B1 rise -> Y fall | A1=1 A2=0 | 53.3 | 22.4 | 1.2 | 288.7 | 150.9 | 103.9 |
| sg13g2_o21ai_1 | A1 fall -> Y rise | A2=0 B1=1 | 167.6 | 43.7 | 37.9 | 89.8 | 42.8 | 34.9 |
| sg13g2_o21ai_1 | A1 rise -> Y fall | A2=0 B1=1 | 66.7 | 11.1 | 1.7 | 149.5 | 77.2 | 60.0 |
| sg13g2_o21ai_1 | A2 fall -> Y rise | A1=0 B1=1 | 104.6 | 43.5 | 37.1 | 90.6 | 42.8 | 34.6 |
| sg13g2_o21ai_1 | A2 rise -> Y fall | A1=0 B1=1 | 55.6 | 25.7 | 1.2 | 151.5 | 78.4 | 64.5 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=0 A2=1 | 233.3 | 88.4 | 72.0 | 193.9 | 87.7 | 69.1 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=0 | 233.3 | 88.1 | 71.2 | 193.8 | 87.0 | 67.0 |
| sg13g2_o21ai_1 | B1 fall -> Y rise | A1=1 A2=1 | 233.3 | 88.4 | 71.9 | 193.9 | 87.7 | 69.0 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=0 A2=1 | 76.9 | 30.1 | 1.4 | 158.2 | 78.4 | 63.5 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=0 | 72.9 | 10.8 | 1.6 | 157.2 | 77.3 | 59.3 |
| sg13g2_o21ai_1 | B1 rise -> Y fall | A1=1 A2=1 | 76.7 | 35.0 | 1.6 | 203.6 | 103.8 | 79.6 |
| sg13g2_xor2_1 | A fall -> X fall | B=0 | 235.6 | 67.5 | 15.5 | 280.6 | 148.7 | 111.4 |
| sg13g2_xor2_1 | A fall -> X rise | B=1 | 247.4 | 52.2 | 46.0 | 108.2 | 50.8 | 42.1 |
| sg13g2_xor2_1 | A rise -> X rise | B=0 | 126.4 | 54.7 | 47.4 | 108.8 | 51.4 | 45.7 |
| sg13g2_xor2_1 | A rise -> X fall | B=1 | 118.4 | 14.7 | 2.6 | 150.3 | 78.7 | 57.9 |
| sg13g2_xor2_1 | B fall -> X fall | A=0 | 178.5 | 61.1 | 13.1 | 280.5 | 148.6 | 111.0 |
| sg13g2_xor2_1 | B fall -> X rise | A=1 | 189.3 | 58.2 | 47.3 | 108.5 | 51.5 | 44.5 |
| sg13g2_xor2_1 | B rise -> X rise | A=0 | 116.2 | 51.7 | 45.6 | 114.5 | 50.8 | 43.4 |
| sg13g2_xor2_1 | B rise -> X fall | A=1 | 79.0 | 9.9 | 1.6 | 150.3 | 78.7 | 57.3 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=0 S=0 | 93.2 | 39.8 | 13.0 | 278.0 | 147.4 | 107.4 |
| sg13g2_mux2_1 | A0 fall -> X fall | A1=1 S=0 | 96.9 | 46.3 | 14.2 | 278.9 | 148.0 | 109.5 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=0 S=0 | 232.5 | 104.4 | 88.0 | 230.5 | 103.4 | 84.9 |
| sg13g2_mux2_1 | A0 rise -> X rise | A1=1 S=0 | 232.1 | 104.2 | 86.9 | 230.8 | 103.3 | 84.1 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=0 S=1 | 95.0 | 41.6 | 13.8 | 278.0 | 147.4 | 107.4 |
| sg13g2_mux2_1 | A1 fall -> X fall | A0=1 S=1 | 97.9 | 46.2 | 14.2 | 278.9 | 148.0 | 109.5 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=0 S=1 | 232.1 | 104.3 | 87.8 | 230.6 | 103.4 | 84.9 |
| sg13g2_mux2_1 | A1 rise -> X rise | A0=1 S=1 | 232.1 | 104.1 | 86.8 | 230.8 | 103.3 | 84.1 |
| sg13g2_mux2_1 | S fall -> X fall | A0=0 A1=1 | 294.6 | 81.5 | 23.7 | 278.9 | 147.9 | 109.9 |
| sg13g2_mux2_1 | S fall -> X rise | A0=1 A1=0 | 239.8 | 104.7 | 90.9 | 230.5 | 103.1 | 85.4 |
| sg13g2_mux2_1 | S rise -> X rise | A0=0 A1=1 | 232.2 | 104.6 | 88.2 | 230.5 | 103.4 | 85.1 |
| sg13g2_mux2_1 | S rise -> X fall | A0=1 A1=0 | 110.5 | 57.3 | 20.5 | 279.1 | 147.3 | 110.0 |
| sg13g2_ebufn_2 | A fall -> Z fall | TE_B=0 | 206.7 | 59.1 | 10.7 | 303.9 | 160.5 | 138.3 |
| sg13g2_ebufn_2 | A rise -> Z rise | TE_B=0 | 219.5 | 103.8 | 95.6 | 218.6 | 103.3 | 93.3 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall | A=0 | 352.9 | 95.7 | 14.8 | 304.0 | 160.7 | 140.6 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise | A=1 | 533.8 | 153.7 | 96.4 | 218.8 | 103.3 | 91.1 |
| sg13g2_buf_8 | A fall -> X fall | - | 597.2 | 261.0 | 49.0 | 2268.5 | 1201.6 | 915.9 |
| sg13g2_buf_8 | A rise -> X rise | - | 1874.2 | 837.0 | 708.6 | 1866.7 | 832.6 | 692.3 |
