# Regression bench: a real run

Baseline bench/baseline.toml: 9 cell(s) at tt, reltol 0.001, method trap; engine ngspice; kit files verified against the pinned hashes. The full run (baseline and 11 change sets, every cell simulated afresh, with max_capacitance found by ngspice root finding on every configuration) took 45 min on 8 ngspice workers; every flagged point of it is in build/bench/flags_<change set>.txt.

| change set | expected | values compared | flagged | (cell, arc, quantity) flagged | as expected |
|---|---|---|---|---|---|
| corner_ff | flags | 28981 | 28356 | 669 | yes |
| corner_ss | flags | 28981 | 27902 | 670 | yes |
| fault_buf8_long_output_stage | flags | 28981 | 890 | 22 | yes |
| fault_cv2_on_fall | flags | 28981 | 2842 | 58 | yes |
| fault_nand2_one_long_transistor | flags | 28981 | 770 | 39 | yes |
| method_gear | quiet | 28981 | 0 | 0 | yes |
| model_card | flags | 28981 | 6815 | 387 | yes |
| reltol_1e-2 | any | 28981 | 0 | 0 | yes |
| reltol_1e-4 | quiet | 28981 | 0 | 0 | yes |
| timestep_coarse | any | 28981 | 71 | 39 | yes |
| timestep_fine | quiet | 28981 | 0 | 0 | yes |

## Tolerances against the numerical spread

Relative tolerance each quantity would need for the change sets that must move nothing (their other terms kept), next to the configured one:

| quantity | needed, method_gear | needed, reltol_1e-4 | needed, timestep_fine | needed, worst | configured |
|---|---|---|---|---|---|
| delay | 0.00165 | 0 | 0 | 0.00165 | rel 0.005, abs 2e-13, 0.002 x slew |
| idd_avg | 0.0297 | 0.0101 | 0.00853 | 0.0297 | rel 0.05, abs 1e-07 |
| idd_peak | 0.0451 | 0.0144 | 0.0335 | 0.0451 | rel 0.1, abs 5e-07 |
| idd_rms | 0.0349 | 0.000336 | 0 | 0.0349 | rel 0.1, abs 1e-07 |
| input_capacitance | 0.00122 | 0 | 0 | 0.00122 | rel 0.005, abs 1e-17 |
| internal_power | 0.00427 | 0 | 0 | 0.00427 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 |
| iout_avg | 0.0298 | 0.00792 | 0.00674 | 0.0298 | rel 0.05, abs 1e-07 |
| iout_peak | 0.0191 | 0.00636 | 0.05 | 0.05 | rel 0.1, abs 5e-07 |
| iout_rms | 0.0102 | 0.000455 | 0.000482 | 0.0102 | rel 0.02, abs 1e-07 |
| leakage_power | 0 | 0 | 0 | 0 | rel 0.005, abs 1e-13 |
| max_capacitance | 0 | 0 | 0 | 0 | rel 0.02, abs 1e-16 |
| passive_power | 0 | 0 | 0 | 0 | rel 0.01, abs 5e-17 |
| transition | 0.0172 | 0 | 0 | 0.0172 | rel 0.05, abs 5e-13, 0.002 x slew |

## corner_ff

MOS section mos_ff with the kit's fast conditions (res_bcs, -40 C, 1.32 V): every arc must move.

(arc, quantity) pairs flagged per cell: a21oi_1 116/116, buf_8 22/22, ebufn_2 51/52, inv_1 22/22, mux2_1 134/134, nand2_1 46/46, nor3_1 80/80, o21ai_1 116/116, xor2_1 82/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 3.07e-01 | 6.79e+02 | rel 0.005, abs 2e-13, 0.002 x slew | 2856 |
| idd_avg | 2842 | 6.37e-01 | 3.56e+02 | rel 0.05, abs 1e-07 | 2627 |
| idd_peak | 2842 | 6.18e-01 | 5.25e+00 | rel 0.1, abs 5e-07 | 2793 |
| idd_rms | 2842 | 5.93e-01 | 4.04e+00 | rel 0.1, abs 1e-07 | 2839 |
| input_capacitance | 2842 | 7.11e-02 | 2.02e-01 | rel 0.005, abs 1e-17 | 2838 |
| internal_power | 2842 | 4.90e-01 | 3.07e+02 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 2577 |
| iout_avg | 2842 | 4.51e-01 | 2.75e+00 | rel 0.05, abs 1e-07 | 2763 |
| iout_peak | 2842 | 6.06e-01 | 8.66e-01 | rel 0.1, abs 5e-07 | 2842 |
| iout_rms | 2842 | 5.00e-01 | 1.37e+00 | rel 0.02, abs 1e-07 | 2842 |
| leakage_power | 48 | 6.90e-01 | 1.95e+00 | rel 0.005, abs 1e-13 | 48 |
| max_capacitance | 9 | 5.71e-01 | 6.19e-01 | rel 0.02, abs 1e-16 | 9 |
| passive_power | 476 | 2.89e-01 | 3.61e+01 | rel 0.01, abs 5e-17 | 473 |
| transition | 2856 | 3.03e-01 | 3.67e-01 | rel 0.05, abs 5e-13, 0.002 x slew | 2849 |

Histogram of |relative delta| over every value:

```
   0..0.0001      0 
0.0001..0.001      1 
 0.001..0.01     12 
  0.01..0.05     70 
   0.05..0.1   2214 ####
   0.1..0.25   3513 #######
     0.25..1  20859 ########################################
      1..inf   2312 ####
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_1 | leakage | leakage_power | !A&!B | 4.718e-11 | 1.394e-10 | +195.48 % | 390.96 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&!B1 | 7.945e-11 | 2.281e-10 | +187.09 % | 374.17 |
| sg13g2_ebufn_2 | TE_B rise -> Z none when A=1 (passive) | passive_rise_power | slew 2.5074 | 2.884e-15 | 1.886e-14 | +554.02 % | 319.59 |
| sg13g2_ebufn_2 | TE_B rise -> Z none when A=0 (passive) | passive_rise_power | slew 2.5074 | 2.752e-15 | 1.873e-14 | +580.70 % | 319.57 |
| sg13g2_ebufn_2 | leakage | leakage_power | !A&!TE_B | 3.205e-10 | 8.265e-10 | +157.90 % | 315.80 |
| sg13g2_xor2_1 | A rise -> X fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.001 | 3.724e-15 | 1.849e-14 | +396.62 % | 295.39 |
| sg13g2_mux2_1 | leakage | leakage_power | !A0&!A1&!S | 2.129e-10 | 5.224e-10 | +145.33 % | 290.67 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&!A2&!B1 | 8.784e-11 | 2.15e-10 | +144.72 % | 289.45 |

Flags (28356 points in 669 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_nand2_1 | leakage | leakage_power | !A&!B | base 4.71808e-11 | new 1.39409e-10 | delta +9.223e-11 (+195.48 %) | limit 2.36e-13 [4 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&!B1 | base 7.94509e-11 | new 2.28092e-10 | delta +1.486e-10 (+187.09 %) | limit 3.97e-13 [8 point(s)]
FLAG sg13g2_ebufn_2 | TE_B rise -> Z none when A=1 (passive) | passive_rise_power | slew 2.5074 | base 2.88431e-15 | new 1.88639e-14 | delta +1.598e-14 (+554.02 %) | limit 5e-17 [7 point(s)]
FLAG sg13g2_ebufn_2 | TE_B rise -> Z none when A=0 (passive) | passive_rise_power | slew 2.5074 | base 2.75159e-15 | new 1.87301e-14 | delta +1.598e-14 (+580.70 %) | limit 5e-17 [7 point(s)]
FLAG sg13g2_ebufn_2 | leakage | leakage_power | !A&!TE_B | base 3.20472e-10 | new 8.26496e-10 | delta +5.06e-10 (+157.90 %) | limit 1.6e-12 [4 point(s)]
FLAG sg13g2_xor2_1 | A rise -> X fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.001 | base 3.72386e-15 | new 1.84936e-14 | delta +1.477e-14 (+396.62 %) | limit 5e-17 [39 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&!A1&!S | base 2.12921e-10 | new 5.22368e-10 | delta +3.094e-10 (+145.33 %) | limit 1.06e-12 [8 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | !A1&!A2&!B1 | base 8.78395e-11 | new 2.14963e-10 | delta +1.271e-10 (+144.72 %) | limit 4.39e-13 [8 point(s)]
```

![deltas](deltas_corner_ff.png)

## corner_ss

MOS section mos_ss with the kit's slow conditions (res_wcs, 125 C, 1.08 V): every arc must move.

(arc, quantity) pairs flagged per cell: a21oi_1 116/116, buf_8 22/22, ebufn_2 52/52, inv_1 22/22, mux2_1 134/134, nand2_1 46/46, nor3_1 80/80, o21ai_1 116/116, xor2_1 82/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 4.89e-01 | 5.27e+02 | rel 0.005, abs 2e-13, 0.002 x slew | 2855 |
| idd_avg | 2842 | 3.95e-01 | 3.41e+02 | rel 0.05, abs 1e-07 | 2431 |
| idd_peak | 2842 | 3.58e-01 | 8.01e-01 | rel 0.1, abs 5e-07 | 2672 |
| idd_rms | 2842 | 3.79e-01 | 6.89e-01 | rel 0.1, abs 1e-07 | 2833 |
| input_capacitance | 2842 | 6.80e-02 | 1.68e-01 | rel 0.005, abs 1e-17 | 2838 |
| internal_power | 2842 | 2.62e-01 | 6.18e+02 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 2444 |
| iout_avg | 2842 | 3.79e-01 | 6.19e-01 | rel 0.05, abs 1e-07 | 2765 |
| iout_peak | 2842 | 4.25e-01 | 4.77e-01 | rel 0.1, abs 5e-07 | 2842 |
| iout_rms | 2842 | 3.95e-01 | 5.15e-01 | rel 0.02, abs 1e-07 | 2842 |
| leakage_power | 48 | 4.31e+00 | 3.18e+01 | rel 0.005, abs 1e-13 | 48 |
| max_capacitance | 9 | 3.56e-01 | 1.22e+00 | rel 0.02, abs 1e-16 | 9 |
| passive_power | 476 | 2.38e-01 | 5.82e+00 | rel 0.01, abs 5e-17 | 472 |
| transition | 2856 | 5.48e-01 | 7.04e-01 | rel 0.05, abs 5e-13, 0.002 x slew | 2851 |

Histogram of |relative delta| over every value:

```
   0..0.0001      0 
0.0001..0.001      2 
 0.001..0.01     20 
  0.01..0.05    116 
   0.05..0.1   2269 ####
   0.1..0.25   4140 ########
     0.25..1  21924 ########################################
      1..inf    510 #
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nor3_1 | leakage | leakage_power | A&B&!C | 1.335e-11 | 4.385e-10 | +3183.51 % | 4251.36 |
| sg13g2_nor3_1 | leakage | leakage_power | A&!B&!C | 4.428e-11 | 8.049e-10 | +1717.63 % | 3435.27 |
| sg13g2_o21ai_1 | leakage | leakage_power | A1&!A2&B1 | 5.924e-11 | 1.044e-09 | +1662.63 % | 3325.27 |
| sg13g2_o21ai_1 | leakage | leakage_power | A1&A2&B1 | 4.178e-11 | 6.83e-10 | +1534.80 % | 3069.59 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&B1 | 2.221e-11 | 2.959e-10 | +1232.08 % | 2464.15 |
| sg13g2_nor3_1 | leakage | leakage_power | A&!B&C | 1.826e-11 | 2.506e-10 | +1271.98 % | 2322.97 |
| sg13g2_xor2_1 | leakage | leakage_power | A&B | 1.016e-10 | 1.221e-09 | +1102.01 % | 2204.02 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | 8.874e-11 | 1.006e-09 | +1033.95 % | 2067.89 |

Flags (27902 points in 670 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_nor3_1 | leakage | leakage_power | A&B&!C | base 1.33543e-11 | new 4.38491e-10 | delta +4.251e-10 (+3183.51 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | A1&!A2&B1 | base 5.92357e-11 | new 1.04411e-09 | delta +9.849e-10 (+1662.63 %) | limit 2.96e-13 [8 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&B1 | base 2.22131e-11 | new 2.95895e-10 | delta +2.737e-10 (+1232.08 %) | limit 1.11e-13 [8 point(s)]
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&B | base 1.01592e-10 | new 1.22115e-09 | delta +1.12e-09 (+1102.01 %) | limit 5.08e-13 [4 point(s)]
FLAG sg13g2_inv_1 | leakage | leakage_power | A | base 5.40947e-11 | new 4.70763e-10 | delta +4.167e-10 (+770.26 %) | limit 2.7e-13 [2 point(s)]
FLAG sg13g2_nand2_1 | leakage | leakage_power | A&B | base 1.08189e-10 | new 9.41525e-10 | delta +8.333e-10 (+770.26 %) | limit 5.41e-13 [4 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&S | base 1.93187e-10 | new 1.46888e-09 | delta +1.276e-09 (+660.34 %) | limit 9.66e-13 [8 point(s)]
FLAG sg13g2_ebufn_2 | leakage | leakage_power | !A&TE_B | base 1.08075e-10 | new 7.51608e-10 | delta +6.435e-10 (+595.45 %) | limit 5.4e-13 [4 point(s)]
```

## fault_buf8_long_output_stage

Planted fault: sg13g2_buf_8's output-stage transistors (those whose drain or source is X) with channel length doubled; must move buf_8's peak current and delay beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 22/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 9.99e-01 | rel 0.005, abs 2e-13, 0.002 x slew | 98 |
| idd_avg | 2842 | 0.00e+00 | 4.85e-01 | rel 0.05, abs 1e-07 | 94 |
| idd_peak | 2842 | 0.00e+00 | 5.20e-01 | rel 0.1, abs 5e-07 | 88 |
| idd_rms | 2842 | 0.00e+00 | 4.89e-01 | rel 0.1, abs 1e-07 | 88 |
| input_capacitance | 2842 | 0.00e+00 | 9.16e-02 | rel 0.005, abs 1e-17 | 44 |
| internal_power | 2842 | 0.00e+00 | 7.70e-01 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 98 |
| iout_avg | 2842 | 0.00e+00 | 4.88e-01 | rel 0.05, abs 1e-07 | 94 |
| iout_peak | 2842 | 0.00e+00 | 5.20e-01 | rel 0.1, abs 5e-07 | 93 |
| iout_rms | 2842 | 0.00e+00 | 4.91e-01 | rel 0.02, abs 1e-07 | 96 |
| leakage_power | 48 | 0.00e+00 | 1.40e+00 | rel 0.005, abs 1e-13 | 2 |
| max_capacitance | 9 | 0.00e+00 | 5.25e-01 | rel 0.02, abs 1e-16 | 1 |
| passive_power | 476 | 0.00e+00 | 0.00e+00 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 0.00e+00 | 9.46e-01 | rel 0.05, abs 5e-13, 0.002 x slew | 94 |

Histogram of |relative delta| over every value:

```
   0..0.0001  28015 ########################################
0.0001..0.001     26 
 0.001..0.01     17 
  0.01..0.05     46 
   0.05..0.1     65 
   0.1..0.25    320 
     0.25..1    491 #
      1..inf      1 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | leakage | leakage_power | A | 4.835e-10 | 1.161e-09 | +140.19 % | 280.38 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0186 load 2.4 | 8.765e-10 | 1.752e-09 | +99.91 % | 199.81 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0186 load 1.44 | 5.462e-10 | 1.086e-09 | +98.87 % | 197.74 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0186 load 0.864 | 3.48e-10 | 6.865e-10 | +97.27 % | 194.55 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0966 load 2.4 | 9.103e-10 | 1.787e-09 | +96.30 % | 192.61 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0186 load 0.5184 | 2.29e-10 | 4.464e-10 | +94.93 % | 189.85 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.174 load 2.4 | 9.369e-10 | 1.819e-09 | +94.19 % | 188.39 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0966 load 1.44 | 5.8e-10 | 1.121e-09 | +93.27 % | 186.54 |

Flags (890 points in 22 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_buf_8 | leakage | leakage_power | A | base 4.83541e-10 | new 1.16143e-09 | delta +6.779e-10 (+140.19 %) | limit 2.42e-12 [2 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | cell_rise | slew 0.0186 load 2.4 | base 8.76458e-10 | new 1.7521e-09 | delta +8.756e-10 (+99.91 %) | limit 4.38e-12 [49 point(s)]
FLAG sg13g2_buf_8 | A fall -> X fall (combinational) | cell_fall | slew 0.0186 load 0.001 | base 5.172e-11 | new 7.3752e-11 | delta +2.203e-11 (+42.60 %) | limit 2.59e-13 [49 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | rise_power | slew 0.0966 load 0.001 | base 2.29738e-14 | new 3.85768e-14 | delta +1.56e-14 (+67.92 %) | limit 2.3e-16 [49 point(s)]
FLAG sg13g2_buf_8 | A fall -> X fall (combinational) | fall_power | slew 0.0186 load 0.001 | base 3.57948e-14 | new 5.02843e-14 | delta +1.449e-14 (+40.48 %) | limit 3.58e-16 [49 point(s)]
FLAG sg13g2_buf_8 | X output | max_capacitance | - | base 2.46313e-14 | new 3.7573e-14 | delta +1.294e-14 (+52.54 %) | limit 4.93e-16 [1 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | iout_rms | slew 0.0186 load 2.4 | base 0.000832642 | new 0.000424217 | delta -0.0004084 (-49.05 %) | limit 1.67e-05 [48 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | rise_transition | slew 0.0186 load 0.5184 | base 2.66631e-10 | new 5.18735e-10 | delta +2.521e-10 (+94.55 %) | limit 1.33e-11 [48 point(s)]
```

![deltas](deltas_fault_buf8_long_output_stage.png)

## fault_cv2_on_fall

Planted fault: C_load Vdd^2 subtracted on the output fall instead of the rise; must be flagged on internal power.

(arc, quantity) pairs flagged per cell: a21oi_1 10/116, buf_8 2/22, ebufn_2 4/52, inv_1 2/22, mux2_1 12/134, nand2_1 4/46, nor3_1 6/80, o21ai_1 10/116, xor2_1 8/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 0.00e+00 | rel 0.005, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 0.00e+00 | 0.00e+00 | rel 0.05, abs 1e-07 | 0 |
| idd_peak | 2842 | 0.00e+00 | 0.00e+00 | rel 0.1, abs 5e-07 | 0 |
| idd_rms | 2842 | 0.00e+00 | 0.00e+00 | rel 0.1, abs 1e-07 | 0 |
| input_capacitance | 2842 | 0.00e+00 | 0.00e+00 | rel 0.005, abs 1e-17 | 0 |
| internal_power | 2842 | 1.90e+01 | 4.56e+05 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 2842 |
| iout_avg | 2842 | 0.00e+00 | 0.00e+00 | rel 0.05, abs 1e-07 | 0 |
| iout_peak | 2842 | 0.00e+00 | 0.00e+00 | rel 0.1, abs 5e-07 | 0 |
| iout_rms | 2842 | 0.00e+00 | 0.00e+00 | rel 0.02, abs 1e-07 | 0 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.005, abs 1e-13 | 0 |
| max_capacitance | 9 | 0.00e+00 | 0.00e+00 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 0.00e+00 | 0.00e+00 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 0.00e+00 | 0.00e+00 | rel 0.05, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  26139 ########################################
0.0001..0.001      0 
 0.001..0.01      0 
  0.01..0.05     10 
   0.05..0.1     36 
   0.1..0.25    166 
     0.25..1     98 
      1..inf   2532 ####
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | A fall -> Z fall when TE_B=0 (combinational) | fall_power | slew 1.263 load 0.223404 | 1.501e-14 | -3.067e-13 | -2143.79 % | 500.00 |
| sg13g2_ebufn_2 | A fall -> Z fall when TE_B=0 (combinational) | fall_power | slew 2.5074 load 0.367404 | 1.932e-14 | -5.097e-13 | -2737.89 % | 500.00 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.108 | 2.238e-15 | -1.533e-13 | -6948.32 % | 500.00 |
| sg13g2_xor2_1 | A fall -> X fall when B=0 (combinational) | fall_power | slew 0.6408 load 0.108 | 1.346e-14 | -1.421e-13 | -1155.30 % | 500.00 |
| sg13g2_mux2_1 | A0 fall -> X fall when A1=0,S=0 (combinational) | fall_power | slew 1.263 load 0.108 | 1.416e-14 | -1.414e-13 | -1098.37 % | 500.00 |
| sg13g2_mux2_1 | A1 fall -> X fall when A0=0,S=1 (combinational) | fall_power | slew 0.6408 load 0.108 | 1.293e-14 | -1.426e-13 | -1202.36 % | 500.00 |
| sg13g2_mux2_1 | A1 fall -> X fall when A0=0,S=1 (combinational) | fall_power | slew 1.263 load 0.108 | 1.469e-14 | -1.408e-13 | -1058.90 % | 500.00 |
| sg13g2_inv_1 | A rise -> Y fall (combinational) | fall_power | slew 0.0186 load 0.0234 | -7.749e-16 | -3.447e-14 | -4348.52 % | 500.00 |

Flags (2842 points in 58 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_ebufn_2 | A fall -> Z fall when TE_B=0 (combinational) | fall_power | slew 1.263 load 0.223404 | base 1.50062e-14 | new -3.06696e-13 | delta -3.217e-13 (-2143.79 %) | limit 6.43e-16 [49 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.108 | base 2.23824e-15 | new -1.53282e-13 | delta -1.555e-13 (-6948.32 %) | limit 3.11e-16 [49 point(s)]
FLAG sg13g2_xor2_1 | A fall -> X fall when B=0 (combinational) | fall_power | slew 0.6408 load 0.108 | base 1.34615e-14 | new -1.42059e-13 | delta -1.555e-13 (-1155.30 %) | limit 3.11e-16 [49 point(s)]
FLAG sg13g2_mux2_1 | A0 fall -> X fall when A1=0,S=0 (combinational) | fall_power | slew 1.263 load 0.108 | base 1.41592e-14 | new -1.41361e-13 | delta -1.555e-13 (-1098.37 %) | limit 3.11e-16 [49 point(s)]
FLAG sg13g2_mux2_1 | A1 fall -> X fall when A0=0,S=1 (combinational) | fall_power | slew 0.6408 load 0.108 | base 1.29346e-14 | new -1.42585e-13 | delta -1.555e-13 (-1202.36 %) | limit 3.11e-16 [49 point(s)]
FLAG sg13g2_inv_1 | A rise -> Y fall (combinational) | fall_power | slew 0.0186 load 0.0234 | base -7.74884e-16 | new -3.44709e-14 | delta -3.37e-14 (-4348.52 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.0234 | base 4.72968e-15 | new 3.84257e-14 | delta +3.37e-14 (+712.44 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | rise_power | slew 0.0186 load 0.0234 | base 5.59776e-15 | new 3.92938e-14 | delta +3.37e-14 (+601.96 %) | limit 6.74e-17 [49 point(s)]
```

## fault_nand2_one_long_transistor

Planted fault: one transistor of sg13g2_nand2_1 (XN0, the pull-down next to Y, gate A) with its channel length doubled; must move the A arcs of nand2_1 beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 39/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 1.02e+00 | rel 0.005, abs 2e-13, 0.002 x slew | 156 |
| idd_avg | 2842 | 0.00e+00 | 1.11e+01 | rel 0.05, abs 1e-07 | 41 |
| idd_peak | 2842 | 0.00e+00 | 1.01e+00 | rel 0.1, abs 5e-07 | 27 |
| idd_rms | 2842 | 0.00e+00 | 7.77e-01 | rel 0.1, abs 1e-07 | 34 |
| input_capacitance | 2842 | 0.00e+00 | 3.32e-01 | rel 0.005, abs 1e-17 | 139 |
| internal_power | 2842 | 0.00e+00 | 1.23e+01 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 118 |
| iout_avg | 2842 | 0.00e+00 | 1.88e-01 | rel 0.05, abs 1e-07 | 79 |
| iout_peak | 2842 | 0.00e+00 | 1.53e-01 | rel 0.1, abs 5e-07 | 7 |
| iout_rms | 2842 | 0.00e+00 | 1.34e-01 | rel 0.02, abs 1e-07 | 102 |
| leakage_power | 48 | 0.00e+00 | 1.78e+00 | rel 0.005, abs 1e-13 | 3 |
| max_capacitance | 9 | 0.00e+00 | 4.67e-02 | rel 0.02, abs 1e-16 | 1 |
| passive_power | 476 | 0.00e+00 | 3.76e-02 | rel 0.01, abs 5e-17 | 1 |
| transition | 2856 | 0.00e+00 | 2.00e-01 | rel 0.05, abs 5e-13, 0.002 x slew | 62 |

Histogram of |relative delta| over every value:

```
   0..0.0001  27099 ########################################
0.0001..0.001     99 
 0.001..0.01    546 #
  0.01..0.05    479 #
   0.05..0.1    283 
   0.1..0.25    330 
     0.25..1    109 
      1..inf     36 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_1 | leakage | leakage_power | !A&B | 4.066e-11 | 1.132e-10 | +178.48 % | 356.96 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.001 | 8.013e-15 | 1.382e-14 | +72.41 % | 72.41 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.0234 | 4.85e-15 | 9.394e-15 | +93.72 % | 67.44 |
| sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.0186 load 0.3 | 2.646e-15 | 3.524e-15 | +33.22 % | 66.43 |
| sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.0186 load 0.18 | 2.646e-15 | 3.524e-15 | +33.17 % | 66.34 |
| sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.0186 load 0.108 | 2.647e-15 | 3.523e-15 | +33.10 % | 66.20 |
| sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.0186 load 0.0648 | 2.648e-15 | 3.521e-15 | +32.99 % | 65.98 |
| sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.0186 load 0.039 | 2.649e-15 | 3.519e-15 | +32.81 % | 65.63 |

Flags (770 points in 39 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_nand2_1 | leakage | leakage_power | !A&B | base 4.06588e-11 | new 1.13227e-10 | delta +7.257e-11 (+178.48 %) | limit 2.03e-13 [3 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.001 | base 8.01316e-15 | new 1.38156e-14 | delta +5.802e-15 (+72.41 %) | limit 8.01e-17 [24 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.0186 load 0.3 | base 2.64561e-15 | new 3.52436e-15 | delta +8.788e-16 (+33.22 %) | limit 1.32e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | rise_power | slew 2.5074 load 0.0234 | base 1.09374e-14 | new 1.64024e-14 | delta +5.465e-15 (+49.97 %) | limit 1.09e-16 [44 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | input_capacitance | slew 1.263 load 0.0648 | base 3.5411e-15 | new 4.37628e-15 | delta +8.352e-16 (+23.59 %) | limit 1.77e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | cell_fall | slew 2.5074 load 0.039 | base 8.0597e-10 | new 6.2817e-10 | delta -1.778e-10 (-22.06 %) | limit 5.01e-12 [45 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | cell_rise | slew 2.5074 load 0.001 | base 1.1304e-10 | new 2.2884e-10 | delta +1.158e-10 (+102.44 %) | limit 5.01e-12 [34 point(s)]
FLAG sg13g2_nand2_1 | B fall -> Y rise when A=1 (combinational) | cell_rise | slew 0.174 load 0.001 | base 6.9096e-11 | new 7.6646e-11 | delta +7.55e-12 (+10.93 %) | limit 3.48e-13 [39 point(s)]
```

## method_gear

Integration method gear instead of trap: a numerical change that must move nothing beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 6.12e-05 | 7.63e+00 | rel 0.005, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 2.04e-04 | 9.65e-01 | rel 0.05, abs 1e-07 | 0 |
| idd_peak | 2842 | 5.79e-04 | 4.51e-02 | rel 0.1, abs 5e-07 | 0 |
| idd_rms | 2842 | 2.23e-04 | 3.49e-02 | rel 0.1, abs 1e-07 | 0 |
| input_capacitance | 2842 | 2.14e-04 | 1.93e-03 | rel 0.005, abs 1e-17 | 0 |
| internal_power | 2842 | 3.53e-04 | 1.52e+00 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 4.32e-05 | 7.04e-02 | rel 0.05, abs 1e-07 | 0 |
| iout_peak | 2842 | 4.18e-04 | 1.95e-02 | rel 0.1, abs 5e-07 | 0 |
| iout_rms | 2842 | 1.26e-04 | 3.64e-02 | rel 0.02, abs 1e-07 | 0 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.005, abs 1e-13 | 0 |
| max_capacitance | 9 | 4.22e-06 | 6.04e-04 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 5.47e-05 | 4.42e-03 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 7.00e-05 | 1.12e-01 | rel 0.05, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  11905 ########################################
0.0001..0.001  11334 ######################################
 0.001..0.01   5337 ##################
  0.01..0.05    387 #
   0.05..0.1      6 
   0.1..0.25      5 
     0.25..1      5 
      1..inf      2 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | rise_transition | slew 1.263 load 0.001 | 2.172e-11 | 2.416e-11 | +11.23 % | 0.97 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_avg | slew 1.263 load 0.001 | 1.26e-06 | 1.347e-06 | +6.91 % | 0.87 |
| sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | rise_transition | slew 0.6408 load 0.001 | 2.023e-11 | 2.107e-11 | +4.16 % | 0.66 |
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | iout_rms | slew 0.174 load 0.001 | 7.736e-06 | 7.83e-06 | +1.21 % | 0.61 |
| sg13g2_o21ai_1 | B1 fall -> Y rise when A1=1,A2=1 (combinational) | iout_avg | slew 0.174 load 0.001 | 3.675e-06 | 3.784e-06 | +2.98 % | 0.60 |
| sg13g2_o21ai_1 | B1 fall -> Y rise when A1=1,A2=1 (combinational) | idd_avg | slew 0.174 load 0.001 | 1.758e-05 | 1.81e-05 | +2.97 % | 0.59 |
| sg13g2_o21ai_1 | B1 fall -> Y rise when A1=0,A2=1 (combinational) | idd_avg | slew 0.174 load 0.001 | 1.76e-05 | 1.812e-05 | +2.96 % | 0.59 |
| sg13g2_o21ai_1 | B1 fall -> Y rise when A1=0,A2=1 (combinational) | iout_avg | slew 0.174 load 0.001 | 3.676e-06 | 3.785e-06 | +2.96 % | 0.59 |

No move beyond tolerance.

## model_card

A model-card update: a copy of cornerMOSlv.lib (generated under build/) with the nmos flat-band factor sg13g2_lv_nmos_vfbo of mos_tt raised 3 % (about 28 mV of threshold): nmos-driven edges must move.

(arc, quantity) pairs flagged per cell: a21oi_1 62/116, buf_8 17/22, ebufn_2 29/52, inv_1 15/22, mux2_1 88/134, nand2_1 28/46, nor3_1 35/80, o21ai_1 64/116, xor2_1 49/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 3.55e-02 | 3.08e+00 | rel 0.005, abs 2e-13, 0.002 x slew | 2048 |
| idd_avg | 2842 | 2.68e-02 | 6.08e+01 | rel 0.05, abs 1e-07 | 531 |
| idd_peak | 2842 | 2.24e-03 | 4.84e-01 | rel 0.1, abs 5e-07 | 241 |
| idd_rms | 2842 | 1.14e-02 | 4.87e-01 | rel 0.1, abs 1e-07 | 252 |
| input_capacitance | 2842 | 3.80e-03 | 2.87e-02 | rel 0.005, abs 1e-17 | 801 |
| internal_power | 2842 | 2.03e-02 | 7.97e+01 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 1003 |
| iout_avg | 2842 | 7.39e-03 | 1.15e+00 | rel 0.05, abs 1e-07 | 6 |
| iout_peak | 2842 | 1.05e-02 | 1.19e-01 | rel 0.1, abs 5e-07 | 4 |
| iout_rms | 2842 | 7.25e-03 | 4.71e-01 | rel 0.02, abs 1e-07 | 1079 |
| leakage_power | 48 | 1.39e-01 | 6.23e-01 | rel 0.005, abs 1e-13 | 30 |
| max_capacitance | 9 | 2.39e-04 | 6.63e-02 | rel 0.02, abs 1e-16 | 2 |
| passive_power | 476 | 9.16e-06 | 4.17e+00 | rel 0.01, abs 5e-17 | 56 |
| transition | 2856 | 9.90e-03 | 7.95e-02 | rel 0.05, abs 5e-13, 0.002 x slew | 762 |

Histogram of |relative delta| over every value:

```
   0..0.0001   3630 ##################
0.0001..0.001   3524 #################
 0.001..0.01   8074 ########################################
  0.01..0.05   7872 #######################################
   0.05..0.1   3917 ###################
   0.1..0.25   1041 #####
     0.25..1    785 ####
      1..inf    138 #
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | leakage | leakage_power | A1&A2&!B1 | 4.952e-11 | 8.036e-11 | +62.29 % | 124.57 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | 9.255e-11 | 1.475e-10 | +59.37 % | 118.74 |
| sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | 1.25e-10 | 1.931e-10 | +54.48 % | 108.95 |
| sg13g2_inv_1 | leakage | leakage_power | !A | 4.066e-11 | 6.221e-11 | +53.00 % | 105.99 |
| sg13g2_nand2_1 | leakage | leakage_power | !A&B | 4.066e-11 | 6.221e-11 | +53.00 % | 105.99 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&A2&!B1 | 8.132e-11 | 1.244e-10 | +53.00 % | 105.99 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&!A2&!B1 | 7.897e-11 | 1.198e-10 | +51.77 % | 103.54 |
| sg13g2_nand2_1 | leakage | leakage_power | A&!B | 3.831e-11 | 5.764e-11 | +50.46 % | 100.93 |

Flags (6815 points in 387 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_o21ai_1 | leakage | leakage_power | A1&A2&!B1 | base 4.95186e-11 | new 8.03614e-11 | delta +3.084e-11 (+62.29 %) | limit 2.48e-13 [5 point(s)]
FLAG sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | base 1.2503e-10 | new 1.93142e-10 | delta +6.811e-11 (+54.48 %) | limit 6.25e-13 [1 point(s)]
FLAG sg13g2_inv_1 | leakage | leakage_power | !A | base 4.06588e-11 | new 6.22063e-11 | delta +2.155e-11 (+53.00 %) | limit 2.03e-13 [1 point(s)]
FLAG sg13g2_nand2_1 | leakage | leakage_power | !A&B | base 4.06588e-11 | new 6.22063e-11 | delta +2.155e-11 (+53.00 %) | limit 2.03e-13 [3 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | !A1&A2&!B1 | base 8.13175e-11 | new 1.24412e-10 | delta +4.309e-11 (+53.00 %) | limit 4.07e-13 [3 point(s)]
FLAG sg13g2_buf_8 | leakage | leakage_power | A | base 4.83541e-10 | new 6.55922e-10 | delta +1.724e-10 (+35.65 %) | limit 2.42e-12 [2 point(s)]
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&!B | base 1.22706e-10 | new 1.65802e-10 | delta +4.31e-11 (+35.12 %) | limit 6.14e-13 [3 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&!S | base 2.06526e-10 | new 2.69694e-10 | delta +6.317e-11 (+30.59 %) | limit 1.03e-12 [8 point(s)]
```

![deltas](deltas_model_card.png)

## reltol_1e-2

ngspice reltol loosened from 1e-3 to 1e-2: shows which quantities a sloppy simulation setting moves.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 2.40e-05 | 3.68e-01 | rel 0.005, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 8.28e-05 | 4.06e+00 | rel 0.05, abs 1e-07 | 0 |
| idd_peak | 2842 | 4.98e-05 | 1.33e-02 | rel 0.1, abs 5e-07 | 0 |
| idd_rms | 2842 | 7.72e-05 | 2.85e-03 | rel 0.1, abs 1e-07 | 0 |
| input_capacitance | 2842 | 6.10e-05 | 1.41e-03 | rel 0.005, abs 1e-17 | 0 |
| internal_power | 2842 | 2.44e-04 | 5.62e+00 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 0.00e+00 | 1.04e-02 | rel 0.05, abs 1e-07 | 0 |
| iout_peak | 2842 | 2.74e-05 | 1.08e-02 | rel 0.1, abs 5e-07 | 0 |
| iout_rms | 2842 | 3.39e-05 | 3.13e-03 | rel 0.02, abs 1e-07 | 0 |
| leakage_power | 48 | 0.00e+00 | 1.72e-03 | rel 0.005, abs 1e-13 | 0 |
| max_capacitance | 9 | 9.71e-06 | 6.68e-04 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 8.27e-05 | 1.76e-02 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 3.24e-05 | 4.72e-03 | rel 0.05, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  18327 ########################################
0.0001..0.001   8230 ##################
 0.001..0.01   2132 #####
  0.01..0.05    241 #
   0.05..0.1     32 
   0.1..0.25     10 
     0.25..1      3 
      1..inf      6 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | idd_avg | slew 0.0186 load 0.001 | -3.36e-06 | -3.302e-06 | +1.73 % | 0.35 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&B1 | 2.221e-11 | 2.225e-11 | +0.17 % | 0.34 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | cell_fall | slew 0.0186 load 0.001 | 3.854e-11 | 3.86e-11 | +0.16 % | 0.30 |
| sg13g2_mux2_1 | S rise -> X rise when A0=0,A1=1 (combinational) | rise_power | slew 0.0186 load 0.0234 | 6.225e-15 | 6.205e-15 | -0.32 % | 0.30 |
| sg13g2_buf_8 | A fall -> X fall (combinational) | input_capacitance | slew 1.263 load 0.312 | 9.686e-15 | 9.672e-15 | -0.14 % | 0.28 |
| sg13g2_mux2_1 | S rise -> X rise when A0=0,A1=1 (combinational) | rise_power | slew 0.0186 load 0.001 | 5.719e-15 | 5.705e-15 | -0.24 % | 0.24 |
| sg13g2_o21ai_1 | B1 fall -> Y rise when A1=1,A2=0 (combinational) | input_capacitance | slew 2.5074 load 0.0234 | 4.096e-15 | 4.091e-15 | -0.11 % | 0.23 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=1 (combinational) | idd_avg | slew 0.174 load 0.001 | -2.404e-06 | -2.376e-06 | +1.14 % | 0.23 |

No move beyond tolerance.

## reltol_1e-4

ngspice reltol tightened from 1e-3 to 1e-4: a numerical change that must move nothing beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 2.37e-01 | rel 0.005, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 6.63e-06 | 2.84e-01 | rel 0.05, abs 1e-07 | 0 |
| idd_peak | 2842 | 0.00e+00 | 2.54e-02 | rel 0.1, abs 5e-07 | 0 |
| idd_rms | 2842 | 5.49e-06 | 3.82e-03 | rel 0.1, abs 1e-07 | 0 |
| input_capacitance | 2842 | 1.79e-06 | 1.04e-03 | rel 0.005, abs 1e-17 | 0 |
| internal_power | 2842 | 1.06e-05 | 2.04e-01 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 0.00e+00 | 1.44e-02 | rel 0.05, abs 1e-07 | 0 |
| iout_peak | 2842 | 0.00e+00 | 1.35e-02 | rel 0.1, abs 5e-07 | 0 |
| iout_rms | 2842 | 4.36e-06 | 1.90e-02 | rel 0.02, abs 1e-07 | 0 |
| leakage_power | 48 | 0.00e+00 | 2.59e-06 | rel 0.005, abs 1e-13 | 0 |
| max_capacitance | 9 | 1.68e-06 | 1.37e-05 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 4.49e-06 | 2.02e-04 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 0.00e+00 | 5.63e-02 | rel 0.05, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  24729 ########################################
0.0001..0.001   2869 #####
 0.001..0.01   1353 ##
  0.01..0.05     24 
   0.05..0.1      1 
   0.1..0.25      4 
     0.25..1      1 
      1..inf      0 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | iout_rms | slew 2.5074 load 0.001 | 3.446e-06 | 3.381e-06 | -1.90 % | 0.65 |
| sg13g2_a21oi_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | iout_avg | slew 0.174 load 0.001 | -3.913e-06 | -3.856e-06 | +1.44 % | 0.29 |
| sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | rise_transition | slew 2.5074 load 0.001 | 2.539e-11 | 2.396e-11 | -5.63 % | 0.29 |
| sg13g2_a21oi_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_avg | slew 0.174 load 0.001 | -3.114e-06 | -3.071e-06 | +1.39 % | 0.28 |
| sg13g2_inv_1 | A rise -> Y fall (combinational) | idd_peak | slew 0.0966 load 0.0234 | 1.14e-05 | 1.169e-05 | +2.54 % | 0.25 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=1 (combinational) | iout_avg | slew 0.174 load 0.001 | -3.838e-06 | -3.791e-06 | +1.23 % | 0.25 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | fall_transition | slew 2.5074 load 0.001 | 2.687e-11 | 2.57e-11 | -4.35 % | 0.23 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=1 (combinational) | idd_avg | slew 0.174 load 0.001 | -2.404e-06 | -2.377e-06 | +1.11 % | 0.22 |

No move beyond tolerance.

## timestep_coarse

Maximum time step four times coarser (step_points 40 -> 10): shows what an under-resolved edge moves.

(arc, quantity) pairs flagged per cell: a21oi_1 3/116, buf_8 4/22, ebufn_2 2/52, inv_1 5/22, mux2_1 15/134, nand2_1 3/46, nor3_1 2/80, o21ai_1 5/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 1.11e-05 | 7.15e-03 | rel 0.005, abs 2e-13, 0.002 x slew | 3 |
| idd_avg | 2842 | 1.45e-04 | 1.06e+00 | rel 0.05, abs 1e-07 | 3 |
| idd_peak | 2842 | 5.36e-05 | 4.32e-02 | rel 0.1, abs 5e-07 | 0 |
| idd_rms | 2842 | 5.86e-06 | 2.00e-02 | rel 0.1, abs 1e-07 | 0 |
| input_capacitance | 2842 | 5.99e-05 | 9.78e-03 | rel 0.005, abs 1e-17 | 34 |
| internal_power | 2842 | 5.03e-05 | 1.57e-01 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 2 |
| iout_avg | 2842 | 1.13e-04 | 5.86e-02 | rel 0.05, abs 1e-07 | 1 |
| iout_peak | 2842 | 7.82e-05 | 5.48e-02 | rel 0.1, abs 5e-07 | 0 |
| iout_rms | 2842 | 6.64e-06 | 4.29e-02 | rel 0.02, abs 1e-07 | 18 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.005, abs 1e-13 | 0 |
| max_capacitance | 9 | 0.00e+00 | 2.53e-03 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 0.00e+00 | 9.97e-03 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 1.64e-06 | 1.03e-01 | rel 0.05, abs 5e-13, 0.002 x slew | 10 |

Histogram of |relative delta| over every value:

```
   0..0.0001  17177 ########################################
0.0001..0.001   5675 #############
 0.001..0.01   5229 ############
  0.01..0.05    872 ##
   0.05..0.1     22 
   0.1..0.25      5 
     0.25..1      0 
      1..inf      1 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | A fall -> X fall (combinational) | iout_rms | slew 0.174 load 0.001 | 1.079e-05 | 1.125e-05 | +4.29 % | 2.15 |
| sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | rise_transition | slew 0.3294 load 0.001 | 1.973e-11 | 2.177e-11 | +10.30 % | 2.06 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.00840361 | 5.177e-15 | 5.126e-15 | -0.98 % | 1.96 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.0542036 | 5.193e-15 | 5.143e-15 | -0.96 % | 1.92 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.0854036 | 5.195e-15 | 5.146e-15 | -0.96 % | 1.92 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.137004 | 5.197e-15 | 5.147e-15 | -0.96 % | 1.91 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.223404 | 5.198e-15 | 5.149e-15 | -0.96 % | 1.91 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.367404 | 5.199e-15 | 5.15e-15 | -0.96 % | 1.91 |

Flags (71 points in 39 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_buf_8 | A fall -> X fall (combinational) | iout_rms | slew 0.174 load 0.001 | base 1.07908e-05 | new 1.12538e-05 | delta +4.63e-07 (+4.29 %) | limit 2.16e-07 [3 point(s)]
FLAG sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | rise_transition | slew 0.3294 load 0.001 | base 1.9734e-11 | new 2.1766e-11 | delta +2.032e-12 (+10.30 %) | limit 9.87e-13 [3 point(s)]
FLAG sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | input_capacitance | slew 0.0186 load 0.00840361 | base 5.17656e-15 | new 5.12595e-15 | delta -5.061e-17 (-0.98 %) | limit 2.59e-17 [7 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | rise_transition | slew 0.174 load 0.001 | base 1.7692e-11 | new 1.9262e-11 | delta +1.57e-12 (+8.87 %) | limit 8.85e-13 [1 point(s)]
FLAG sg13g2_ebufn_2 | TE_B fall -> Z rise when A=1 (three_state_enable) | input_capacitance | slew 0.0186 load 0.604499 | base 5.58399e-15 | new 5.53577e-15 | delta -4.822e-17 (-0.86 %) | limit 2.79e-17 [7 point(s)]
FLAG sg13g2_mux2_1 | S rise -> X rise when A0=0,A1=1 (combinational) | rise_power | slew 0.0966 load 0.0234 | base 5.80896e-15 | new 5.91444e-15 | delta +1.055e-16 (+1.82 %) | limit 6.74e-17 [1 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | iout_rms | slew 0.3294 load 0.001 | base 7.45154e-06 | new 7.67744e-06 | delta +2.259e-07 (+3.03 %) | limit 1.49e-07 [2 point(s)]
FLAG sg13g2_inv_1 | A rise -> Y fall (combinational) | iout_rms | slew 0.0966 load 0.001 | base 1.33465e-05 | new 1.37437e-05 | delta +3.972e-07 (+2.98 %) | limit 2.67e-07 [1 point(s)]
```

## timestep_fine

Maximum time step halved (step_points 40 -> 80): a numerical change that must move nothing beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 1.21e-05 | 2.05e+00 | rel 0.005, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 5.61e-04 | 9.70e-01 | rel 0.05, abs 1e-07 | 0 |
| idd_peak | 2842 | 2.21e-04 | 3.35e-02 | rel 0.1, abs 5e-07 | 0 |
| idd_rms | 2842 | 3.38e-05 | 2.91e-03 | rel 0.1, abs 1e-07 | 0 |
| input_capacitance | 2842 | 1.66e-04 | 1.59e-03 | rel 0.005, abs 1e-17 | 0 |
| internal_power | 2842 | 7.17e-05 | 1.17e+00 | rel 0.01, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 4.44e-04 | 1.41e-02 | rel 0.05, abs 1e-07 | 0 |
| iout_peak | 2842 | 1.51e-04 | 5.00e-02 | rel 0.1, abs 5e-07 | 0 |
| iout_rms | 2842 | 1.08e-05 | 1.62e-02 | rel 0.02, abs 1e-07 | 0 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.005, abs 1e-13 | 0 |
| max_capacitance | 9 | 0.00e+00 | 7.00e-05 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 0.00e+00 | 1.11e-03 | rel 0.01, abs 5e-17 | 0 |
| transition | 2856 | 1.11e-05 | 4.49e-02 | rel 0.05, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  15885 ########################################
0.0001..0.001   8991 #######################
 0.001..0.01   3940 ##########
  0.01..0.05    154 
   0.05..0.1      4 
   0.1..0.25      2 
     0.25..1      3 
      1..inf      2 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | S fall -> X rise when A0=1,A1=0 (combinational) | iout_rms | slew 2.5074 load 0.001 | 3.446e-06 | 3.39e-06 | -1.62 % | 0.56 |
| sg13g2_o21ai_1 | A2 fall -> Y rise when A1=0,B1=1 (combinational) | iout_peak | slew 0.0186 load 0.001 | 1.661e-05 | 1.744e-05 | +5.00 % | 0.50 |
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | idd_peak | slew 0.0186 load 0.3 | 3.893e-05 | 4.023e-05 | +3.35 % | 0.34 |
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | idd_peak | slew 0.0186 load 0.18 | 3.9e-05 | 4.03e-05 | +3.34 % | 0.33 |
| sg13g2_inv_1 | A rise -> Y fall (combinational) | idd_peak | slew 0.0186 load 0.3 | 3.889e-05 | 4.019e-05 | +3.33 % | 0.33 |
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | idd_peak | slew 0.0186 load 0.108 | 3.912e-05 | 4.042e-05 | +3.32 % | 0.33 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_peak | slew 0.0186 load 0.3 | 3.897e-05 | 4.026e-05 | +3.32 % | 0.33 |
| sg13g2_inv_1 | A rise -> Y fall (combinational) | idd_peak | slew 0.0186 load 0.18 | 3.894e-05 | 4.023e-05 | +3.31 % | 0.33 |

No move beyond tolerance.
