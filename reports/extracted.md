# Schematic against extracted netlists, against the kit's typical tables

Written by `python3 -m peakcurrent.extract study --jobs 2`. 17 cells (the drivers buf_1..16 and inv_1..16, and the nine cells) characterised at tt on the kit's own 7 x 7 index grids with the shipped configuration, three times: from the kit's schematic netlist `sg13g2_stdcell.spice` (transistors with their junction areas, no wiring), and from each cell's layout in `sg13g2_stdcell.gds` extracted by Magic 8.3.629 with the kit's own ihp-sg13g2 setup (typical sheet and contact resistances), with wiring capacitance (C) and with capacitance and resistance (RC, Magic's `extresist`). Every extraction passed netgen 1.5.321 LVS against the schematic (device classes and counts after parallel merging, W and L within the kit's 1 %, nets, pins) and its parasitic netlist is the LVS netlist's circuit with resistors shorted; the input edge and its driver chain are the same in every run. Error = |ours - kit| / kit at the kit's own points; signed = the median of (ours - kit) / kit: negative where our delays are the shorter.

Mission bound: median delay error at most 10% per cell for extracted netlists (25% plain).

## Delay error per cell

| cell | points | schematic median | p90 | worst | signed | extracted C median | p90 | worst | signed | extracted RC median | p90 | worst | signed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | 98 | 2.0 % | 3.6 % | 6.2 % | -2.0 % | 4.2 % | 9.4 % | 15.0 % | +4.2 % | 2.8 % | 5.9 % | 9.6 % | +2.8 % |
| sg13g2_buf_2 | 98 | 4.8 % | 7.7 % | 10.5 % | -4.8 % | 4.7 % | 9.0 % | 15.7 % | +4.7 % | 2.7 % | 5.2 % | 9.5 % | +2.7 % |
| sg13g2_buf_4 | 98 | 6.8 % | 10.5 % | 13.5 % | -6.8 % | 1.8 % | 4.5 % | 9.7 % | +1.8 % | 1.0 % | 2.7 % | 7.1 % | +1.0 % |
| sg13g2_buf_8 | 98 | 7.4 % | 12.2 % | 15.8 % | -7.4 % | 1.4 % | 4.4 % | 9.0 % | +1.4 % | 1.2 % | 3.4 % | 8.2 % | +1.2 % |
| sg13g2_buf_16 | 98 | 8.6 % | 13.7 % | 18.3 % | -8.6 % | 0.9 % | 2.8 % | 5.9 % | +0.2 % | 0.7 % | 2.4 % | 6.3 % | +0.7 % |
| sg13g2_inv_1 | 98 | 2.1 % | 4.8 % | 5.4 % | -2.1 % | 2.0 % | 6.2 % | 13.6 % | -1.5 % | 1.7 % | 10.9 % | 21.2 % | -0.9 % |
| sg13g2_inv_2 | 98 | 2.6 % | 6.3 % | 9.5 % | -2.6 % | 2.1 % | 6.1 % | 16.0 % | -1.7 % | 1.7 % | 11.9 % | 27.0 % | -1.1 % |
| sg13g2_inv_4 | 98 | 3.2 % | 9.4 % | 14.7 % | -3.2 % | 2.3 % | 9.3 % | 21.9 % | -1.9 % | 1.6 % | 16.6 % | 36.9 % | -0.8 % |
| sg13g2_inv_8 | 98 | 3.5 % | 12.2 % | 19.8 % | -3.5 % | 2.5 % | 7.5 % | 20.0 % | -2.1 % | 1.6 % | 15.0 % | 34.9 % | -1.0 % |
| sg13g2_inv_16 | 98 | 5.2 % | 22.8 % | 34.5 % | -5.2 % | 3.3 % | 5.8 % | 13.0 % | -3.3 % | 2.1 % | 5.2 % | 12.1 % | -1.8 % |
| sg13g2_nand2_1 | 196 | 1.8 % | 5.1 % | 8.3 % | -1.2 % | 1.6 % | 9.7 % | 22.2 % | -0.6 % | 1.5 % | 17.6 % | 39.4 % | +0.2 % |
| sg13g2_nor3_1 | 294 | 1.5 % | 3.5 % | 7.2 % | -1.2 % | 1.3 % | 7.0 % | 19.5 % | -0.7 % | 1.0 % | 12.0 % | 29.6 % | +0.3 % |
| sg13g2_a21oi_1 | 588 | 1.9 % | 4.3 % | 6.5 % | -1.5 % | 1.5 % | 6.4 % | 15.3 % | -1.1 % | 1.1 % | 11.3 % | 23.5 % | +0.1 % |
| sg13g2_o21ai_1 | 392 | 1.5 % | 5.0 % | 60.6 % | -0.7 % | 1.5 % | 7.8 % | 61.7 % | -0.4 % | 1.5 % | 12.3 % | 70.7 % | +0.4 % |
| sg13g2_xor2_1 | 588 | 1.2 % | 4.2 % | 104.0 % | -0.9 % | 2.3 % | 11.2 % | 151.6 % | +0.8 % | 2.1 % | 9.9 % | 138.8 % | +1.2 % |
| sg13g2_mux2_1 | 490 | 1.1 % | 4.5 % | 39.1 % | -0.5 % | 7.5 % | 19.8 % | 76.2 % | +7.5 % | 5.8 % | 15.3 % | 67.4 % | +5.8 % |
| sg13g2_ebufn_2 | 294 | 4.9 % | 32.4 % | 80.1 % | -1.1 % | 9.4 % | 34.3 % | 78.0 % | +7.0 % | 6.6 % | 33.8 % | 72.1 % | +5.2 % |

Largest per-cell median delay error: schematic 8.6 % (sg13g2_buf_16); extracted C 9.4 % (sg13g2_ebufn_2); extracted RC 6.6 % (sg13g2_ebufn_2).

## Error per class of arcs

Median |error| of each class of arcs over every cell, delay and transition apart, against the mission's bound (25% schematic, 10% extracted):

| arc type | quantity | schematic median | within | extracted C median | within | extracted RC median | within |
|---|---|---|---|---|---|---|---|
| combinational | delay | 2.3 % | yes | 2.2 % | yes | 1.8 % | yes |
| combinational | transition | 1.7 % | yes | 1.3 % | yes | 1.3 % | yes |
| combinational, when | delay | 1.4 % | yes | 2.7 % | yes | 2.5 % | yes |
| combinational, when | transition | 1.3 % | yes | 1.0 % | yes | 1.2 % | yes |
| three_state_disable | delay | 7.6 % | yes | 10.2 % | **no** | 9.1 % | yes |
| three_state_disable | transition | 7.6 % | yes | 10.2 % | **no** | 9.1 % | yes |
| three_state_enable | delay | 17.3 % | yes | 15.9 % | **no** | 16.0 % | **no** |
| three_state_enable | transition | 2.6 % | yes | 3.0 % | yes | 3.7 % | yes |

Three-state delay tables, signed median (ours - kit) / kit, schematic, extracted C, extracted RC: three_state_disable cell_fall +7.0 % / +16.6 % / +20.4 %; three_state_disable cell_rise -8.3 % / +10.1 % / +5.3 %; three_state_enable cell_fall -30.6 % / -26.6 % / -26.5 %; three_state_enable cell_rise +0.7 % / +1.9 % / +1.6 %.

## Where the errors sit

Signed delay error pooled over every cell, at each table's smallest kit load (0.001 pF for most cells, at or below the extracted output net's own capacitance) and at the other loads, and each run's largest error (by magnitude):

| run | smallest load: signed median | p90 | other loads: signed median | p90 | largest error |
|---|---|---|---|---|---|
| schematic | +1.7 % | +11.7 % | -1.6 % | +0.2 % | +104.0 % (sg13g2_xor2_1 B->X combinational cell_fall, slew 0.0186 ns, load 0.001 pF) |
| extracted C | +10.1 % | +29.5 % | -0.2 % | +7.7 % | +151.6 % (sg13g2_xor2_1 B->X combinational cell_fall, slew 0.0186 ns, load 0.001 pF) |
| extracted RC | +13.5 % | +32.2 % | +0.5 % | +5.7 % | +138.8 % (sg13g2_xor2_1 B->X combinational cell_fall, slew 0.0186 ns, load 0.001 pF) |

## The drive-strength trend

Signed median delay error (and output slew, input pin capacitance) per drive strength:

| cell | schematic delay | extracted C delay | extracted RC delay | schematic slew | extracted C slew | extracted RC slew | schematic pin cap | extracted C pin cap | extracted RC pin cap |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_1 | -2.0 % | +4.2 % | +2.8 % | -1.5 % | -0.2 % | +0.5 % | +23.6 % | +52.4 % | +45.7 % |
| sg13g2_buf_2 | -4.8 % | +4.7 % | +2.7 % | -2.0 % | -0.3 % | +0.2 % | +26.0 % | +52.5 % | +45.0 % |
| sg13g2_buf_4 | -6.8 % | +1.8 % | +1.0 % | -2.8 % | -0.8 % | +0.3 % | +22.3 % | +50.5 % | +46.2 % |
| sg13g2_buf_8 | -7.4 % | +1.4 % | +1.2 % | -3.1 % | -1.1 % | +0.6 % | +13.1 % | +45.3 % | +42.9 % |
| sg13g2_buf_16 | -8.6 % | +0.2 % | +0.7 % | -3.3 % | -1.6 % | +0.6 % | +9.1 % | +42.2 % | +41.9 % |
| sg13g2_inv_1 | -2.1 % | -1.5 % | -0.9 % | -1.9 % | -0.7 % | +0.2 % | +29.6 % | +44.6 % | +50.4 % |
| sg13g2_inv_2 | -2.6 % | -1.7 % | -1.1 % | -2.4 % | -0.8 % | +0.1 % | +17.4 % | +42.4 % | +47.4 % |
| sg13g2_inv_4 | -3.2 % | -1.9 % | -0.8 % | -3.1 % | -1.7 % | +0.1 % | +11.9 % | +46.3 % | +52.9 % |
| sg13g2_inv_8 | -3.5 % | -2.1 % | -1.0 % | -3.2 % | -1.8 % | +0.2 % | +8.4 % | +43.5 % | +48.8 % |
| sg13g2_inv_16 | -5.2 % | -3.3 % | -1.8 % | -3.8 % | -2.6 % | +0.1 % | +10.0 % | +45.9 % | +50.2 % |

- **buf_1 -> buf_16**: the signed median moves by -6.6 points with the schematic netlist (-2.0 % -> -8.6 %), by -2.1 points extracted RC (+2.8 % -> +0.7 %) and -4.0 points extracted C (+4.2 % -> +0.2 %).
- **inv_1 -> inv_16**: the signed median moves by -3.0 points with the schematic netlist (-2.1 % -> -5.2 %), by -0.9 points extracted RC (-0.9 % -> -1.8 %) and -1.7 points extracted C (-1.5 % -> -3.3 %).

Extraction explains most of the trend: with the extracted RC netlist the strongest and weakest drivers' signed medians differ by at most 2.1 points (schematic 6.6), and no driver's signed median exceeds 2.8 % (schematic 8.6 %).

What extraction does not bring closer to the kit: at each table's smallest load the extracted netlists are the slower (signed median +10.1 % C, +13.5 % RC, schematic +1.7 %; other loads -0.2 %, +0.5 %, -1.6 %), and the drivers' input pin capacitance moves further above the kit's (median +15.3 % schematic, +45.6 % C, +46.8 % RC).

## What extraction adds

Per cell: the schematic's transistors and the layout's (one per finger), and the extracted capacitance on the output and input nets (fF; a coupling capacitor counted on both of its nets), C and RC; the RC netlist's resistors.

| cell | transistors (schematic) | transistors (layout) | output net C / RC (fF) | input nets C / RC (fF) | resistors (RC) |
|---|---|---|---|---|---|
| sg13g2_buf_1 | 4 | 4 | X 0.53/0.62 | A 0.42/0.50 | 13 |
| sg13g2_buf_2 | 4 | 6 | X 0.75/0.77 | A 0.43/0.50 | 28 |
| sg13g2_buf_4 | 4 | 11 | X 1.35/2.00 | A 0.51/0.63 | 50 |
| sg13g2_buf_8 | 4 | 22 | X 2.83/4.00 | A 0.81/1.00 | 99 |
| sg13g2_buf_16 | 4 | 44 | X 5.33/7.76 | A 1.31/1.70 | 197 |
| sg13g2_inv_1 | 2 | 2 | Y 0.47/0.71 | A 0.36/0.54 | 10 |
| sg13g2_inv_2 | 2 | 4 | Y 0.77/1.24 | A 0.54/0.83 | 21 |
| sg13g2_inv_4 | 2 | 8 | Y 1.58/2.67 | A 1.10/1.84 | 40 |
| sg13g2_inv_8 | 2 | 16 | Y 2.81/4.72 | A 1.84/3.04 | 75 |
| sg13g2_inv_16 | 2 | 32 | Y 4.88/7.94 | A 3.27/5.19 | 147 |
| sg13g2_nand2_1 | 4 | 4 | Y 0.80/1.43 | A 0.47/0.82 B 0.44/0.71 | 17 |
| sg13g2_nor3_1 | 6 | 6 | Y 0.87/1.31 | A 0.35/0.54 B 0.43/0.78 C 0.36/0.61 | 24 |
| sg13g2_a21oi_1 | 6 | 6 | Y 0.64/0.97 | A1 0.43/0.74 A2 0.44/0.64 B1 0.42/0.68 | 25 |
| sg13g2_o21ai_1 | 6 | 6 | Y 0.66/1.07 | A1 0.49/0.76 A2 0.54/0.92 B1 0.50/0.86 | 26 |
| sg13g2_xor2_1 | 10 | 10 | X 0.64/0.70 | A 0.80/1.11 B 0.81/1.10 | 43 |
| sg13g2_mux2_1 | 12 | 12 | X 0.56/0.76 | A0 0.54/0.93 A1 1.14/1.57 S 0.62/0.79 | 58 |
| sg13g2_ebufn_2 | 8 | 12 | Z 0.51/0.53 | A 0.45/0.65 TE_B 0.79/1.14 | 44 |

Resistance is extracted with Magic's `extresist` on every cell here; on the kit's antenna cell (sg13g2_antennanp, two diodes) Magic crashes during resistance extraction (`peakcurrent extract cells --cells sg13g2_antennanp` stops with PC-620), so that cell extracts with `parasitics = "c"` only. The RC netlist puts each net's capacitance on its own resistor nodes, to ground, where the C netlist keeps couplings between signal nets: the same layout gives different per-net totals in the two.
