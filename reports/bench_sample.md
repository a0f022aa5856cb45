# Regression bench: a real run

Baseline bench/baseline.toml: 9 cell(s) at tt, reltol 0.001, method trap; engine ngspice; kit files verified against the pinned hashes. The run (baseline and 14 change set(s), max_capacitance by root finding where a cell changed) took 27.1 min wall clock on 6 ngspice worker(s) and 134.4 CPU-min (load average 3.6 at the start, 7.5 at the end, 8 cores).

| change set | expected | values compared | flagged | (cell, arc, quantity) flagged | as expected | cells simulated | CPU |
|---|---|---|---|---|---|---|---|
| corner_ff | flags | 28981 | 28621 | 670 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.9 min |
| corner_fs | flags | 28981 | 23987 | 651 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.8 min |
| corner_sf | flags | 28981 | 24315 | 650 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.6 min |
| corner_ss | flags | 28981 | 28470 | 670 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 11.7 min |
| fault_buf8_long_output_stage | flags | 28981 | 892 | 22 | yes | buf_8 | 0.3 min |
| fault_cv2_on_fall | flags | 28981 | 2842 | 58 | yes | - (cached) | 0.0 min |
| fault_nand2_one_long_transistor | flags | 28981 | 1198 | 40 | yes | nand2_1 | 0.5 min |
| method_gear | quiet | 28981 | 7 | 2 | **no** | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.8 min |
| model_card | flags | 28981 | 14982 | 563 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.6 min |
| model_card_include | flags | 28981 | 12077 | 508 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.8 min |
| reltol_1e-2 | any | 28981 | 72 | 6 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 10.4 min |
| reltol_1e-4 | quiet | 28981 | 0 | 0 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 11.1 min |
| timestep_coarse | any | 28981 | 36 | 27 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 7.7 min |
| timestep_fine | quiet | 28981 | 0 | 0 | yes | inv_1, nand2_1, nor3_1, a21oi_1, o21ai_1, xor2_1, mux2_1, ebufn_2, buf_8 | 15.8 min |

## Where the time goes

Per configuration, what it simulated itself (a cell whose results another configuration of the run or the cache already holds costs nothing) and its max_capacitance root findings (cells, ngspice runs); CPU time of the workers and their ngspice. Wall clock 27.1 min on 6 worker(s), 134.4 CPU-min in all (load average 3.6 at the start, 7.5 at the end).

| configuration | cells simulated | decks | points | deck CPU-min | root findings | root-finding CPU-min |
|---|---|---|---|---|---|---|
| baseline | all 9 | 195 | 3332 | 8.6 | 9 (249 runs) | 2.1 |
| corner_ff | all 9 | 195 | 3332 | 8.4 | 9 (268 runs) | 2.5 |
| corner_fs | all 9 | 195 | 3332 | 8.6 | 9 (251 runs) | 2.2 |
| corner_sf | all 9 | 195 | 3332 | 8.4 | 9 (265 runs) | 2.2 |
| corner_ss | all 9 | 195 | 3332 | 10.0 | 9 (249 runs) | 1.8 |
| fault_buf8_long_output_stage | buf_8 | 5 | 98 | 0.2 | 1 (39 runs) | 0.1 |
| fault_cv2_on_fall | - (cached) | 0 | 0 | 0.0 | - | - |
| fault_nand2_one_long_transistor | nand2_1 | 13 | 224 | 0.4 | 1 (27 runs) | 0.1 |
| method_gear | all 9 | 195 | 3332 | 8.7 | 9 (253 runs) | 2.1 |
| model_card | all 9 | 195 | 3332 | 8.6 | 9 (254 runs) | 2.0 |
| model_card_include | all 9 | 195 | 3332 | 8.8 | 9 (256 runs) | 2.1 |
| reltol_1e-2 | all 9 | 195 | 3332 | 8.4 | 9 (247 runs) | 1.9 |
| reltol_1e-4 | all 9 | 195 | 3332 | 9.1 | 9 (254 runs) | 2.0 |
| timestep_coarse | all 9 | 195 | 3332 | 6.2 | 9 (251 runs) | 1.5 |
| timestep_fine | all 9 | 195 | 3332 | 12.9 | 9 (250 runs) | 2.8 |
| **all** |  | 2358 | 40306 | 107.2 | 3113 runs | 25.6 |

## Tolerances against the numerical spread

Relative tolerance each quantity would need for the change sets that must move nothing (their other terms kept), next to the configured one:

| quantity | needed, method_gear | needed, reltol_1e-4 | needed, timestep_fine | needed, worst | configured |
|---|---|---|---|---|---|
| delay | 0 | 0 | 0 | 0 | rel 0.023, abs 2e-13, 0.002 x slew |
| idd_avg | 0.00649 | 0.00608 | 0.00515 | 0.00649 | rel 0.02, abs 1e-12, 0.001 x arc max |
| idd_peak | 0.012 | 0 | 0.00851 | 0.012 | rel 0.011, abs 1e-12, 0.00055 x arc max |
| idd_rms | 0.00288 | 0 | 0.000943 | 0.00288 | rel 0.0032, abs 1e-12, 0.00016 x arc max |
| input_capacitance | 0 | 0 | 0 | 0 | rel 0.0017, abs 1e-17 |
| internal_power | 0.00319 | 0 | 0 | 0.00319 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 |
| iout_avg | 0.00754 | 0.00613 | 0.00721 | 0.00754 | rel 0.019, abs 1e-12, 0.00095 x arc max |
| iout_peak | 0.00753 | 0 | 0.0035 | 0.00753 | rel 0.0073, abs 1e-12, 0.000365 x arc max |
| iout_rms | 0.00103 | 0 | 0 | 0.00103 | rel 0.0051, abs 1e-12, 0.000255 x arc max |
| leakage_power | 0 | 0 | 0 | 0 | rel 0.001, abs 1e-13 |
| max_capacitance | 0 | 0 | 0 | 0 | rel 0.02, abs 1e-16 |
| passive_power | 0 | 0 | 0 | 0 | rel 0.0028, abs 5e-17 |
| transition | 0 | 0 | 0 | 0 | rel 0.0094, abs 5e-13, 0.002 x slew |

## corner_ff

MOS section mos_ff with the kit's fast conditions (res_bcs, -40 C, 1.32 V): every arc must move.

(arc, quantity) pairs flagged per cell: a21oi_1 116/116, buf_8 22/22, ebufn_2 52/52, inv_1 22/22, mux2_1 134/134, nand2_1 46/46, nor3_1 80/80, o21ai_1 116/116, xor2_1 82/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 3.08e-01 | 1.53e+01 | rel 0.023, abs 2e-13, 0.002 x slew | 2856 |
| idd_avg | 2842 | 6.15e-01 | 4.91e+02 | rel 0.02, abs 1e-12, 0.001 x arc max | 2835 |
| idd_peak | 2842 | 6.19e-01 | 5.43e+00 | rel 0.011, abs 1e-12, 0.00055 x arc max | 2842 |
| idd_rms | 2842 | 5.68e-01 | 3.93e+00 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 2842 |
| input_capacitance | 2842 | 6.36e-02 | 2.28e-01 | rel 0.0017, abs 1e-17 | 2841 |
| internal_power | 2842 | 4.74e-01 | 5.28e+02 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 2570 |
| iout_avg | 2842 | 4.22e-01 | 1.65e+00 | rel 0.019, abs 1e-12, 0.00095 x arc max | 2763 |
| iout_peak | 2842 | 5.92e-01 | 7.68e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 2842 |
| iout_rms | 2842 | 4.81e-01 | 9.83e-01 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 2842 |
| leakage_power | 48 | 6.90e-01 | 1.95e+00 | rel 0.001, abs 1e-13 | 48 |
| max_capacitance | 9 | 5.55e-01 | 5.62e-01 | rel 0.02, abs 1e-16 | 9 |
| passive_power | 476 | 2.89e-01 | 8.82e+01 | rel 0.0028, abs 5e-17 | 475 |
| transition | 2856 | 2.99e-01 | 9.83e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 2856 |

Histogram of |relative delta| over every value:

```
   0..0.0001      1 
0.0001..0.001      1 
 0.001..0.01      7 
  0.01..0.05     82 
   0.05..0.1   2450 #####
   0.1..0.25   3416 #######
     0.25..1  20848 ########################################
      1..inf   2176 ####
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | leakage | leakage_power | !A&!TE_B | 3.205e-10 | 8.265e-10 | +157.90 % | 1578.99 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&!B1 | 7.945e-11 | 2.281e-10 | +187.09 % | 1486.41 |
| sg13g2_mux2_1 | leakage | leakage_power | !A0&!A1&!S | 2.129e-10 | 5.224e-10 | +145.33 % | 1453.34 |
| sg13g2_ebufn_2 | leakage | leakage_power | A&!TE_B | 2.56e-10 | 6.244e-10 | +143.87 % | 1438.70 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&!A2&!B1 | 8.784e-11 | 2.15e-10 | +144.72 % | 1271.24 |
| sg13g2_xor2_1 | leakage | leakage_power | !A&!B | 1.859e-10 | 4.208e-10 | +126.35 % | 1263.45 |
| sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&!S | 2.065e-10 | 4.647e-10 | +124.99 % | 1249.90 |
| sg13g2_xor2_1 | A rise -> X fall when B=1 (combinational) | idd_avg | slew 1.263 load 0.001 | -5.614e-08 | 1.149e-06 | +2145.88 % | 1072.94 |

Flags (28621 points in 670 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_ebufn_2 | leakage | leakage_power | !A&!TE_B | base 3.20472e-10 | new 8.26496e-10 | delta +5.06e-10 (+157.90 %) | limit 3.2e-13 [4 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&!B1 | base 7.94509e-11 | new 2.28092e-10 | delta +1.486e-10 (+187.09 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&!A1&!S | base 2.12921e-10 | new 5.22368e-10 | delta +3.094e-10 (+145.33 %) | limit 2.13e-13 [8 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | !A1&!A2&!B1 | base 8.78395e-11 | new 2.14963e-10 | delta +1.271e-10 (+144.72 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_xor2_1 | leakage | leakage_power | !A&!B | base 1.85922e-10 | new 4.20825e-10 | delta +2.349e-10 (+126.35 %) | limit 1.86e-13 [4 point(s)]
FLAG sg13g2_xor2_1 | A rise -> X fall when B=1 (combinational) | idd_avg | slew 1.263 load 0.001 | base -5.61382e-08 | new 1.14852e-06 | delta +1.205e-06 (+2145.88 %) | limit 1.12e-09 [49 point(s)]
FLAG sg13g2_a21oi_1 | A2 rise -> Y fall when A1=1,B1=0 (combinational) | idd_rms | slew 2.5074 load 0.18 | base 4.71914e-07 | new 1.90448e-06 | delta +1.433e-06 (+303.57 %) | limit 1.51e-09 [49 point(s)]
FLAG sg13g2_buf_8 | leakage | leakage_power | !A | base 7.61687e-10 | new 1.48173e-09 | delta +7.2e-10 (+94.53 %) | limit 7.62e-13 [2 point(s)]
```

![deltas](deltas_corner_ff.png)

## corner_fs

MOS section mos_fs (fast nMOS, slow pMOS) at the typical kit library's own temperature and supply (read from its operating_conditions), resistors res_typ; no kit library to compare against: the arcs of the weaker device must move.

(arc, quantity) pairs flagged per cell: a21oi_1 114/116, buf_8 22/22, ebufn_2 52/52, inv_1 22/22, mux2_1 128/134, nand2_1 46/46, nor3_1 71/80, o21ai_1 114/116, xor2_1 82/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 8.61e-02 | 8.28e+00 | rel 0.023, abs 2e-13, 0.002 x slew | 2649 |
| idd_avg | 2842 | 6.50e-02 | 3.84e+01 | rel 0.02, abs 1e-12, 0.001 x arc max | 2445 |
| idd_peak | 2842 | 5.57e-02 | 1.23e-01 | rel 0.011, abs 1e-12, 0.00055 x arc max | 2573 |
| idd_rms | 2842 | 3.75e-02 | 9.73e-02 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 2619 |
| input_capacitance | 2842 | 3.37e-03 | 3.06e-02 | rel 0.0017, abs 1e-17 | 1995 |
| internal_power | 2842 | 1.89e-02 | 3.61e+01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 860 |
| iout_avg | 2842 | 4.39e-02 | 1.50e-01 | rel 0.019, abs 1e-12, 0.00095 x arc max | 2358 |
| iout_peak | 2842 | 8.32e-02 | 1.35e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 2742 |
| iout_rms | 2842 | 5.29e-02 | 9.34e-02 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 2719 |
| leakage_power | 48 | 5.61e-01 | 7.50e-01 | rel 0.001, abs 1e-13 | 48 |
| max_capacitance | 9 | 9.51e-02 | 9.67e-02 | rel 0.02, abs 1e-16 | 9 |
| passive_power | 476 | 2.46e-02 | 1.01e+00 | rel 0.0028, abs 5e-17 | 335 |
| transition | 2856 | 7.02e-02 | 6.96e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 2635 |

Histogram of |relative delta| over every value:

```
   0..0.0001     47 
0.0001..0.001    383 #
 0.001..0.01   4240 ###############
  0.01..0.05   9498 ##################################
   0.05..0.1  11093 ########################################
   0.1..0.25   2996 ###########
     0.25..1    623 ##
      1..inf    101 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | leakage | leakage_power | A&B | 1.016e-10 | 2.56e-11 | -74.80 % | 748.03 |
| sg13g2_nand2_1 | leakage | leakage_power | A&B | 1.082e-10 | 2.754e-11 | -74.55 % | 745.46 |
| sg13g2_ebufn_2 | leakage | leakage_power | A&TE_B | 1.365e-10 | 4.268e-11 | -68.72 % | 687.21 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | 8.874e-11 | 2.235e-11 | -74.81 % | 663.85 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&!A2&B1 | 9.646e-11 | 3.738e-11 | -61.24 % | 590.78 |
| sg13g2_nor3_1 | leakage | leakage_power | !A&!B&C | 9.646e-11 | 3.738e-11 | -61.24 % | 590.77 |
| sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | 1.25e-10 | 1.981e-10 | +58.45 % | 584.51 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | 9.255e-11 | 1.481e-10 | +60.01 % | 555.40 |

Flags (23987 points in 651 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&B | base 1.01592e-10 | new 2.55985e-11 | delta -7.599e-11 (-74.80 %) | limit 1.02e-13 [4 point(s)]
FLAG sg13g2_nand2_1 | leakage | leakage_power | A&B | base 1.08189e-10 | new 2.75387e-11 | delta -8.065e-11 (-74.55 %) | limit 1.08e-13 [4 point(s)]
FLAG sg13g2_ebufn_2 | leakage | leakage_power | A&TE_B | base 1.36451e-10 | new 4.26803e-11 | delta -9.377e-11 (-68.72 %) | limit 1.36e-13 [4 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | base 8.87375e-11 | new 2.2352e-11 | delta -6.639e-11 (-74.81 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_nor3_1 | leakage | leakage_power | !A&!B&C | base 9.64614e-11 | new 3.7384e-11 | delta -5.908e-11 (-61.24 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | base 9.25452e-11 | new 1.48085e-10 | delta +5.554e-11 (+60.01 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&S | base 1.93187e-10 | new 1.07624e-10 | delta -8.556e-11 (-44.29 %) | limit 1.93e-13 [8 point(s)]
FLAG sg13g2_inv_1 | leakage | leakage_power | A | base 5.40947e-11 | new 1.37693e-11 | delta -4.033e-11 (-74.55 %) | limit 1e-13 [2 point(s)]
```

## corner_sf

MOS section mos_sf (slow nMOS, fast pMOS) at the typical kit library's own temperature and supply (read from its operating_conditions), resistors res_typ; no kit library to compare against: the arcs of the weaker device must move.

(arc, quantity) pairs flagged per cell: a21oi_1 114/116, buf_8 22/22, ebufn_2 52/52, inv_1 22/22, mux2_1 128/134, nand2_1 46/46, nor3_1 70/80, o21ai_1 114/116, xor2_1 82/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 9.24e-02 | 7.85e+00 | rel 0.023, abs 2e-13, 0.002 x slew | 2663 |
| idd_avg | 2842 | 8.81e-02 | 4.03e+01 | rel 0.02, abs 1e-12, 0.001 x arc max | 2508 |
| idd_peak | 2842 | 5.79e-02 | 1.51e-01 | rel 0.011, abs 1e-12, 0.00055 x arc max | 2558 |
| idd_rms | 2842 | 3.80e-02 | 1.34e-01 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 2666 |
| input_capacitance | 2842 | 4.04e-03 | 3.81e-02 | rel 0.0017, abs 1e-17 | 2191 |
| internal_power | 2842 | 1.69e-02 | 4.10e+01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 837 |
| iout_avg | 2842 | 5.28e-02 | 1.35e-01 | rel 0.019, abs 1e-12, 0.00095 x arc max | 2409 |
| iout_peak | 2842 | 8.86e-02 | 1.65e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 2735 |
| iout_rms | 2842 | 6.16e-02 | 1.33e-01 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 2728 |
| leakage_power | 48 | 1.05e+00 | 2.29e+00 | rel 0.001, abs 1e-13 | 48 |
| max_capacitance | 9 | 1.28e-01 | 1.29e-01 | rel 0.02, abs 1e-16 | 9 |
| passive_power | 476 | 2.45e-02 | 2.84e+00 | rel 0.0028, abs 5e-17 | 328 |
| transition | 2856 | 8.54e-02 | 5.64e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 2635 |

Histogram of |relative delta| over every value:

```
   0..0.0001     25 
0.0001..0.001    290 #
 0.001..0.01   4208 ####################
  0.01..0.05   8579 ########################################
   0.05..0.1   7723 ####################################
   0.1..0.25   7360 ##################################
     0.25..1    647 ###
      1..inf    149 #
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | leakage | leakage_power | A&B | 1.016e-10 | 3.304e-10 | +225.21 % | 2252.09 |
| sg13g2_nand2_1 | leakage | leakage_power | A&B | 1.082e-10 | 3.491e-10 | +222.70 % | 2227.03 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | 8.874e-11 | 2.88e-10 | +224.60 % | 1993.08 |
| sg13g2_ebufn_2 | leakage | leakage_power | A&TE_B | 1.365e-10 | 3.925e-10 | +187.64 % | 1876.40 |
| sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&S | 1.932e-10 | 5.129e-10 | +165.49 % | 1654.90 |
| sg13g2_mux2_1 | leakage | leakage_power | A0&A1&S | 1.647e-10 | 4.202e-10 | +155.17 % | 1551.73 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&!A2&B1 | 9.646e-11 | 2.507e-10 | +159.86 % | 1542.03 |
| sg13g2_nor3_1 | leakage | leakage_power | !A&!B&C | 9.646e-11 | 2.507e-10 | +159.86 % | 1542.01 |

Flags (24315 points in 650 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&B | base 1.01592e-10 | new 3.30386e-10 | delta +2.288e-10 (+225.21 %) | limit 1.02e-13 [4 point(s)]
FLAG sg13g2_nand2_1 | leakage | leakage_power | A&B | base 1.08189e-10 | new 3.4913e-10 | delta +2.409e-10 (+222.70 %) | limit 1.08e-13 [4 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | base 8.87375e-11 | new 2.88046e-10 | delta +1.993e-10 (+224.60 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_ebufn_2 | leakage | leakage_power | A&TE_B | base 1.36451e-10 | new 3.92488e-10 | delta +2.56e-10 (+187.64 %) | limit 1.36e-13 [4 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&S | base 1.93187e-10 | new 5.12891e-10 | delta +3.197e-10 (+165.49 %) | limit 1.93e-13 [8 point(s)]
FLAG sg13g2_nor3_1 | leakage | leakage_power | !A&!B&C | base 9.64614e-11 | new 2.50662e-10 | delta +1.542e-10 (+159.86 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | !A1&A2&B1 | base 8.60005e-11 | new 2.23934e-10 | delta +1.379e-10 (+160.39 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_inv_1 | leakage | leakage_power | A | base 5.40947e-11 | new 1.74565e-10 | delta +1.205e-10 (+222.70 %) | limit 1e-13 [2 point(s)]
```

## corner_ss

MOS section mos_ss with the kit's slow conditions (res_wcs, 125 C, 1.08 V): every arc must move.

(arc, quantity) pairs flagged per cell: a21oi_1 116/116, buf_8 22/22, ebufn_2 52/52, inv_1 22/22, mux2_1 134/134, nand2_1 46/46, nor3_1 80/80, o21ai_1 116/116, xor2_1 82/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 4.86e-01 | 1.21e+01 | rel 0.023, abs 2e-13, 0.002 x slew | 2856 |
| idd_avg | 2842 | 3.90e-01 | 1.00e+02 | rel 0.02, abs 1e-12, 0.001 x arc max | 2828 |
| idd_peak | 2842 | 3.73e-01 | 7.83e-01 | rel 0.011, abs 1e-12, 0.00055 x arc max | 2842 |
| idd_rms | 2842 | 3.73e-01 | 6.79e-01 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 2842 |
| input_capacitance | 2842 | 5.95e-02 | 1.68e-01 | rel 0.0017, abs 1e-17 | 2842 |
| internal_power | 2842 | 2.56e-01 | 1.32e+02 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 2435 |
| iout_avg | 2842 | 3.67e-01 | 5.67e-01 | rel 0.019, abs 1e-12, 0.00095 x arc max | 2757 |
| iout_peak | 2842 | 4.21e-01 | 4.64e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 2842 |
| iout_rms | 2842 | 3.88e-01 | 5.10e-01 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 2842 |
| leakage_power | 48 | 4.31e+00 | 3.18e+01 | rel 0.001, abs 1e-13 | 48 |
| max_capacitance | 9 | 3.58e-01 | 1.20e+00 | rel 0.02, abs 1e-16 | 9 |
| passive_power | 476 | 2.37e-01 | 1.29e+01 | rel 0.0028, abs 5e-17 | 471 |
| transition | 2856 | 5.45e-01 | 6.77e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 2856 |

Histogram of |relative delta| over every value:

```
   0..0.0001      0 
0.0001..0.001      1 
 0.001..0.01     14 
  0.01..0.05    108 
   0.05..0.1   2482 #####
   0.1..0.25   3996 #######
     0.25..1  21874 ########################################
      1..inf    506 #
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_xor2_1 | leakage | leakage_power | A&B | 1.016e-10 | 1.221e-09 | +1102.01 % | 11020.11 |
| sg13g2_o21ai_1 | leakage | leakage_power | A1&!A2&B1 | 5.924e-11 | 1.044e-09 | +1662.63 % | 9848.74 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | 8.874e-11 | 1.006e-09 | +1033.95 % | 9174.97 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&A2&B1 | 8.6e-11 | 8.802e-10 | +923.47 % | 7941.90 |
| sg13g2_nand2_1 | leakage | leakage_power | A&B | 1.082e-10 | 9.415e-10 | +770.26 % | 7702.56 |
| sg13g2_nor3_1 | leakage | leakage_power | A&!B&!C | 4.428e-11 | 8.049e-10 | +1717.63 % | 7605.87 |
| sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&S | 1.932e-10 | 1.469e-09 | +660.34 % | 6603.40 |
| sg13g2_o21ai_1 | leakage | leakage_power | A1&A2&B1 | 4.178e-11 | 6.83e-10 | +1534.80 % | 6412.22 |

Flags (28470 points in 670 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&B | base 1.01592e-10 | new 1.22115e-09 | delta +1.12e-09 (+1102.01 %) | limit 1.02e-13 [4 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | A1&!A2&B1 | base 5.92357e-11 | new 1.04411e-09 | delta +9.849e-10 (+1662.63 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | A1&A2&!B1 | base 8.87375e-11 | new 1.00623e-09 | delta +9.175e-10 (+1033.95 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_nand2_1 | leakage | leakage_power | A&B | base 1.08189e-10 | new 9.41525e-10 | delta +8.333e-10 (+770.26 %) | limit 1.08e-13 [4 point(s)]
FLAG sg13g2_nor3_1 | leakage | leakage_power | A&!B&!C | base 4.42811e-11 | new 8.04868e-10 | delta +7.606e-10 (+1717.63 %) | limit 1e-13 [8 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&S | base 1.93187e-10 | new 1.46888e-09 | delta +1.276e-09 (+660.34 %) | limit 1.93e-13 [8 point(s)]
FLAG sg13g2_ebufn_2 | leakage | leakage_power | !A&TE_B | base 1.08075e-10 | new 7.51608e-10 | delta +6.435e-10 (+595.45 %) | limit 1.08e-13 [4 point(s)]
FLAG sg13g2_buf_8 | leakage | leakage_power | !A | base 7.61687e-10 | new 4.20197e-09 | delta +3.44e-09 (+451.67 %) | limit 7.62e-13 [2 point(s)]
```

## fault_buf8_long_output_stage

Planted fault: sg13g2_buf_8's output-stage transistors (those whose drain or source is X) with channel length doubled; must move buf_8's peak current and delay beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 22/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 9.96e-01 | rel 0.023, abs 2e-13, 0.002 x slew | 98 |
| idd_avg | 2842 | 0.00e+00 | 4.84e-01 | rel 0.02, abs 1e-12, 0.001 x arc max | 98 |
| idd_peak | 2842 | 0.00e+00 | 5.20e-01 | rel 0.011, abs 1e-12, 0.00055 x arc max | 97 |
| idd_rms | 2842 | 0.00e+00 | 4.89e-01 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 98 |
| input_capacitance | 2842 | 0.00e+00 | 8.57e-02 | rel 0.0017, abs 1e-17 | 25 |
| internal_power | 2842 | 0.00e+00 | 7.61e-01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 98 |
| iout_avg | 2842 | 0.00e+00 | 4.87e-01 | rel 0.019, abs 1e-12, 0.00095 x arc max | 89 |
| iout_peak | 2842 | 0.00e+00 | 5.20e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 98 |
| iout_rms | 2842 | 0.00e+00 | 4.90e-01 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 93 |
| leakage_power | 48 | 0.00e+00 | 1.40e+00 | rel 0.001, abs 1e-13 | 2 |
| max_capacitance | 9 | 0.00e+00 | 5.17e-01 | rel 0.02, abs 1e-16 | 1 |
| passive_power | 476 | 0.00e+00 | 0.00e+00 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 0.00e+00 | 9.46e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 95 |

Histogram of |relative delta| over every value:

```
   0..0.0001  28036 ########################################
0.0001..0.001     31 
 0.001..0.01     16 
  0.01..0.05     20 
   0.05..0.1     67 
   0.1..0.25    322 
     0.25..1    488 #
      1..inf      1 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | leakage | leakage_power | A | 4.835e-10 | 1.161e-09 | +140.19 % | 1401.92 |
| sg13g2_buf_8 | leakage | leakage_power | !A | 7.617e-10 | 1.113e-09 | +46.14 % | 461.41 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | rise_power | slew 0.0966 load 0.001 | 2.31e-14 | 3.88e-14 | +67.94 % | 161.77 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | rise_power | slew 0.0186 load 0.001 | 2.363e-14 | 3.925e-14 | +66.10 % | 157.39 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | rise_power | slew 0.174 load 0.001 | 2.371e-14 | 3.927e-14 | +65.61 % | 156.22 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | idd_rms | slew 0.0186 load 2.4 | 0.0008366 | 0.0004273 | -48.93 % | 152.91 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | idd_rms | slew 0.0186 load 1.44 | 0.0008326 | 0.0004266 | -48.77 % | 152.39 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | idd_rms | slew 0.0966 load 2.4 | 0.0008271 | 0.0004246 | -48.66 % | 152.08 |

Flags (892 points in 22 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_buf_8 | leakage | leakage_power | A | base 4.83541e-10 | new 1.16143e-09 | delta +6.779e-10 (+140.19 %) | limit 4.84e-13 [2 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | rise_power | slew 0.0966 load 0.001 | base 2.31019e-14 | new 3.87977e-14 | delta +1.57e-14 (+67.94 %) | limit 9.7e-17 [49 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | idd_rms | slew 0.0186 load 2.4 | base 0.000836643 | new 0.000427261 | delta -0.0004094 (-48.93 %) | limit 2.68e-06 [49 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | rise_transition | slew 0.0186 load 0.5184 | base 2.66632e-10 | new 5.18735e-10 | delta +2.521e-10 (+94.55 %) | limit 2.51e-12 [48 point(s)]
FLAG sg13g2_buf_8 | A fall -> X fall (combinational) | fall_power | slew 0.0966 load 0.001 | base 3.53304e-14 | new 4.97543e-14 | delta +1.442e-14 (+40.83 %) | limit 1.48e-16 [49 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | iout_rms | slew 0.0186 load 2.4 | base 0.000832285 | new 0.000424109 | delta -0.0004082 (-49.04 %) | limit 4.24e-06 [47 point(s)]
FLAG sg13g2_buf_8 | A fall -> X fall (combinational) | idd_rms | slew 0.6408 load 0.1872 | base 4.47199e-05 | new 5.59394e-05 | delta +1.122e-05 (+25.09 %) | limit 1.43e-07 [49 point(s)]
FLAG sg13g2_buf_8 | A rise -> X rise (combinational) | iout_peak | slew 0.0186 load 2.4 | base 0.00186667 | new 0.000896495 | delta -0.0009702 (-51.97 %) | limit 1.36e-05 [49 point(s)]
```

![deltas](deltas_fault_buf8_long_output_stage.png)

## fault_cv2_on_fall

Planted fault: C_load Vdd^2 subtracted on the output fall instead of the rise; must be flagged on internal power.

(arc, quantity) pairs flagged per cell: a21oi_1 10/116, buf_8 2/22, ebufn_2 4/52, inv_1 2/22, mux2_1 12/134, nand2_1 4/46, nor3_1 6/80, o21ai_1 10/116, xor2_1 8/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 0.00e+00 | rel 0.023, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 0.00e+00 | 0.00e+00 | rel 0.02, abs 1e-12, 0.001 x arc max | 0 |
| idd_peak | 2842 | 0.00e+00 | 0.00e+00 | rel 0.011, abs 1e-12, 0.00055 x arc max | 0 |
| idd_rms | 2842 | 0.00e+00 | 0.00e+00 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 0 |
| input_capacitance | 2842 | 0.00e+00 | 0.00e+00 | rel 0.0017, abs 1e-17 | 0 |
| internal_power | 2842 | 1.92e+01 | 5.80e+04 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 2842 |
| iout_avg | 2842 | 0.00e+00 | 0.00e+00 | rel 0.019, abs 1e-12, 0.00095 x arc max | 0 |
| iout_peak | 2842 | 0.00e+00 | 0.00e+00 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 0 |
| iout_rms | 2842 | 0.00e+00 | 0.00e+00 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 0 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.001, abs 1e-13 | 0 |
| max_capacitance | 9 | 0.00e+00 | 0.00e+00 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 0.00e+00 | 0.00e+00 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 0.00e+00 | 0.00e+00 | rel 0.0094, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  26139 ########################################
0.0001..0.001      0 
 0.001..0.01      0 
  0.01..0.05     10 
   0.05..0.1     30 
   0.1..0.25    170 
     0.25..1     99 
      1..inf   2533 ####
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | A fall -> Z fall when TE_B=0 (combinational) | fall_power | slew 0.3294 load 0.223404 | 1.244e-14 | -3.093e-13 | -2586.29 % | 500.00 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | fall_power | slew 1.263 load 0.0542036 | 1.869e-14 | -5.936e-14 | -417.54 % | 500.00 |
| sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.0234 | 4.723e-15 | 3.842e-14 | +713.43 % | 500.00 |
| sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.0648 | 4.789e-15 | 9.81e-14 | +1948.48 % | 500.00 |
| sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.108 | 4.801e-15 | 1.603e-13 | +3239.19 % | 500.00 |
| sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.18 | 4.804e-15 | 2.64e-13 | +5395.95 % | 500.00 |
| sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.3 | 4.793e-15 | 4.368e-13 | +9013.52 % | 500.00 |
| sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0966 load 0.0234 | 4.474e-15 | 3.817e-14 | +753.18 % | 500.00 |

Flags (2842 points in 58 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_ebufn_2 | A fall -> Z fall when TE_B=0 (combinational) | fall_power | slew 0.3294 load 0.223404 | base 1.24387e-14 | new -3.09263e-13 | delta -3.217e-13 (-2586.29 %) | limit 6.43e-16 [49 point(s)]
FLAG sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | fall_power | slew 1.263 load 0.0542036 | base 1.86937e-14 | new -5.93595e-14 | delta -7.805e-14 (-417.54 %) | limit 1.56e-16 [49 point(s)]
FLAG sg13g2_inv_1 | A fall -> Y rise (combinational) | rise_power | slew 0.0186 load 0.0234 | base 4.72308e-15 | new 3.84191e-14 | delta +3.37e-14 (+713.43 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_inv_1 | A rise -> Y fall (combinational) | fall_power | slew 0.0186 load 0.0234 | base -7.74294e-16 | new -3.44703e-14 | delta -3.37e-14 (-4351.84 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | rise_power | slew 0.0186 load 0.0234 | base 5.59356e-15 | new 3.92896e-14 | delta +3.37e-14 (+602.41 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 0.0186 load 0.0234 | base -2.55444e-16 | new -3.39514e-14 | delta -3.37e-14 (-13191.15 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | B fall -> Y rise when A=1 (combinational) | rise_power | slew 0.0186 load 0.0234 | base 7.15548e-15 | new 4.08515e-14 | delta +3.37e-14 (+470.91 %) | limit 6.74e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | fall_power | slew 0.0186 load 0.0234 | base -2.28468e-16 | new -3.39245e-14 | delta -3.37e-14 (-14748.67 %) | limit 6.74e-17 [49 point(s)]
```

## fault_nand2_one_long_transistor

Planted fault: one transistor of sg13g2_nand2_1 (XN0, the pull-down next to Y, gate A) with its channel length doubled; must move the A arcs of nand2_1 beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 40/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 9.50e-01 | rel 0.023, abs 2e-13, 0.002 x slew | 69 |
| idd_avg | 2842 | 0.00e+00 | 3.81e+01 | rel 0.02, abs 1e-12, 0.001 x arc max | 104 |
| idd_peak | 2842 | 0.00e+00 | 1.06e+00 | rel 0.011, abs 1e-12, 0.00055 x arc max | 69 |
| idd_rms | 2842 | 0.00e+00 | 7.60e-01 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 169 |
| input_capacitance | 2842 | 0.00e+00 | 3.28e-01 | rel 0.0017, abs 1e-17 | 172 |
| internal_power | 2842 | 0.00e+00 | 4.13e+01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 116 |
| iout_avg | 2842 | 0.00e+00 | 1.84e-01 | rel 0.019, abs 1e-12, 0.00095 x arc max | 84 |
| iout_peak | 2842 | 0.00e+00 | 1.67e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 142 |
| iout_rms | 2842 | 0.00e+00 | 1.31e-01 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 135 |
| leakage_power | 48 | 0.00e+00 | 1.78e+00 | rel 0.001, abs 1e-13 | 3 |
| max_capacitance | 9 | 0.00e+00 | 5.20e-02 | rel 0.02, abs 1e-16 | 1 |
| passive_power | 476 | 0.00e+00 | 3.81e-02 | rel 0.0028, abs 5e-17 | 1 |
| transition | 2856 | 0.00e+00 | 1.79e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 133 |

Histogram of |relative delta| over every value:

```
   0..0.0001  27072 ########################################
0.0001..0.001    112 
 0.001..0.01    584 #
  0.01..0.05    502 #
   0.05..0.1    245 
   0.1..0.25    337 
     0.25..1     96 
      1..inf     33 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_1 | leakage | leakage_power | !A&B | 4.066e-11 | 1.132e-10 | +178.48 % | 725.69 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 2.5074 load 0.039 | 1.389e-06 | 2.305e-06 | +65.93 % | 206.04 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 2.5074 load 0.0234 | 1.688e-06 | 2.733e-06 | +61.87 % | 193.34 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 2.5074 load 0.0648 | 1.094e-06 | 1.859e-06 | +70.02 % | 177.01 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 2.5074 load 0.001 | 2.834e-06 | 4.201e-06 | +48.23 % | 150.72 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 1.263 load 0.0234 | 1.308e-06 | 1.912e-06 | +46.15 % | 139.55 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 2.5074 load 0.108 | 8.06e-07 | 1.391e-06 | +72.62 % | 135.30 |
| sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 1.263 load 0.039 | 1.022e-06 | 1.508e-06 | +47.55 % | 112.36 |

Flags (1198 points in 40 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_nand2_1 | leakage | leakage_power | !A&B | base 4.06588e-11 | new 1.13227e-10 | delta +7.257e-11 (+178.48 %) | limit 1e-13 [3 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_rms | slew 2.5074 load 0.039 | base 1.38904e-06 | new 2.30488e-06 | delta +9.158e-07 (+65.93 %) | limit 4.44e-09 [48 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | rise_power | slew 2.5074 load 0.001 | base 1.34185e-14 | new 1.92937e-14 | delta +5.875e-15 (+43.78 %) | limit 5.64e-17 [44 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | fall_power | slew 2.5074 load 0.001 | base 7.31515e-15 | new 1.25078e-14 | delta +5.193e-15 (+70.99 %) | limit 5e-17 [23 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | idd_rms | slew 2.5074 load 0.001 | base 4.61142e-06 | new 6.24653e-06 | delta +1.635e-06 (+35.46 %) | limit 1.68e-08 [34 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | input_capacitance | slew 2.5074 load 0.0234 | base 3.749e-15 | new 4.62869e-15 | delta +8.797e-16 (+23.46 %) | limit 1e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A fall -> Y rise when B=1 (combinational) | input_capacitance | slew 0.174 load 0.001 | base 3.74873e-15 | new 4.6282e-15 | delta +8.795e-16 (+23.46 %) | limit 1e-17 [49 point(s)]
FLAG sg13g2_nand2_1 | A rise -> Y fall when B=1 (combinational) | idd_avg | slew 0.6408 load 0.001 | base 2.2896e-07 | new 6.12968e-07 | delta +3.84e-07 (+167.72 %) | limit 4.58e-09 [46 point(s)]
```

## method_gear

Integration method gear instead of trap: a numerical change that must move nothing beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 1/52, inv_1 0/22, mux2_1 1/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 4.46e-05 | 1.68e-01 | rel 0.023, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 1.44e-04 | 1.59e-01 | rel 0.02, abs 1e-12, 0.001 x arc max | 0 |
| idd_peak | 2842 | 1.36e-04 | 1.20e-02 | rel 0.011, abs 1e-12, 0.00055 x arc max | 6 |
| idd_rms | 2842 | 1.29e-04 | 2.88e-03 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 0 |
| input_capacitance | 2842 | 9.49e-05 | 1.36e-03 | rel 0.0017, abs 1e-17 | 0 |
| internal_power | 2842 | 3.16e-04 | 1.34e-01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 4.46e-05 | 7.54e-03 | rel 0.019, abs 1e-12, 0.00095 x arc max | 0 |
| iout_peak | 2842 | 7.78e-05 | 7.53e-03 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 1 |
| iout_rms | 2842 | 9.73e-05 | 6.06e-03 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 0 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.001, abs 1e-13 | 0 |
| max_capacitance | 9 | 9.94e-06 | 5.78e-04 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 5.19e-05 | 5.43e-03 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 6.95e-05 | 8.53e-03 | rel 0.0094, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  14966 ########################################
0.0001..0.001  11910 ################################
 0.001..0.01   2035 #####
  0.01..0.05     57 
   0.05..0.1      8 
   0.1..0.25      5 
     0.25..1      0 
      1..inf      0 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.0234 | 8.925e-05 | 9.032e-05 | +1.20 % | 1.09 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.3 | 8.895e-05 | 8.997e-05 | +1.16 % | 1.05 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.18 | 8.899e-05 | 9.002e-05 | +1.15 % | 1.05 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.108 | 8.906e-05 | 9.008e-05 | +1.15 % | 1.04 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.0648 | 8.914e-05 | 9.016e-05 | +1.14 % | 1.04 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.039 | 8.923e-05 | 9.024e-05 | +1.14 % | 1.03 |
| sg13g2_ebufn_2 | TE_B fall -> Z rise when A=1 (three_state_enable) | iout_peak | slew 2.5074 load 0.0054993 | 1.599e-05 | 1.587e-05 | -0.75 % | 1.03 |
| sg13g2_o21ai_1 | A1 rise -> Y fall when A2=0,B1=1 (combinational) | idd_avg | slew 0.174 load 0.039 | 2.661e-08 | 2.594e-08 | -2.50 % | 0.95 |

Flags (7 points in 2 (cell, arc, quantity); worst point of each):

```
FLAG sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.0234 | base 8.92511e-05 | new 9.03193e-05 | delta +1.068e-06 (+1.20 %) | limit 9.82e-07 [6 point(s)]
FLAG sg13g2_ebufn_2 | TE_B fall -> Z rise when A=1 (three_state_enable) | iout_peak | slew 2.5074 load 0.0054993 | base 1.59945e-05 | new 1.5874e-05 | delta -1.205e-07 (-0.75 %) | limit 1.17e-07 [1 point(s)]
```

## model_card

A model-card update: a copy of cornerMOSlv.lib (generated under build/) with the nmos flat-band factor sg13g2_lv_nmos_vfbo of mos_tt raised 3 % (the nmos threshold 28 mV lower: -9.43 mV per % of the factor, reports/bench_sensitivity.md): nmos-driven edges must move.

(arc, quantity) pairs flagged per cell: a21oi_1 93/116, buf_8 21/22, ebufn_2 44/52, inv_1 20/22, mux2_1 123/134, nand2_1 38/46, nor3_1 56/80, o21ai_1 94/116, xor2_1 74/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 3.54e-02 | 4.93e-01 | rel 0.023, abs 2e-13, 0.002 x slew | 1644 |
| idd_avg | 2842 | 2.34e-02 | 6.57e+01 | rel 0.02, abs 1e-12, 0.001 x arc max | 1392 |
| idd_peak | 2842 | 3.35e-03 | 4.63e-01 | rel 0.011, abs 1e-12, 0.00055 x arc max | 876 |
| idd_rms | 2842 | 1.17e-02 | 3.13e-01 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 1833 |
| input_capacitance | 2842 | 3.55e-03 | 2.54e-02 | rel 0.0017, abs 1e-17 | 2554 |
| internal_power | 2842 | 1.84e-02 | 6.31e+01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 1014 |
| iout_avg | 2842 | 9.12e-03 | 6.01e-02 | rel 0.019, abs 1e-12, 0.00095 x arc max | 1013 |
| iout_peak | 2842 | 1.85e-02 | 1.26e-01 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 1588 |
| iout_rms | 2842 | 9.66e-03 | 5.64e-02 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 1543 |
| leakage_power | 48 | 1.39e-01 | 6.23e-01 | rel 0.001, abs 1e-13 | 30 |
| max_capacitance | 9 | 4.10e-04 | 6.36e-02 | rel 0.02, abs 1e-16 | 2 |
| passive_power | 476 | 6.77e-05 | 1.02e+01 | rel 0.0028, abs 5e-17 | 62 |
| transition | 2856 | 1.69e-02 | 2.41e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 1431 |

Histogram of |relative delta| over every value:

```
   0..0.0001   1648 #######
0.0001..0.001   3984 #################
 0.001..0.01   9442 ########################################
  0.01..0.05   8254 ###################################
   0.05..0.1   3821 ################
   0.1..0.25    947 ####
     0.25..1    748 ###
      1..inf    137 #
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | 9.255e-11 | 1.475e-10 | +59.37 % | 549.44 |
| sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | 1.25e-10 | 1.931e-10 | +54.48 % | 544.76 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&A2&!B1 | 8.132e-11 | 1.244e-10 | +53.00 % | 430.95 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&!A2&!B1 | 7.897e-11 | 1.198e-10 | +51.77 % | 408.80 |
| sg13g2_buf_8 | leakage | leakage_power | A | 4.835e-10 | 6.559e-10 | +35.65 % | 356.50 |
| sg13g2_xor2_1 | leakage | leakage_power | A&!B | 1.227e-10 | 1.658e-10 | +35.12 % | 351.21 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&A2&!B1 | 7.273e-11 | 1.036e-10 | +42.41 % | 308.43 |
| sg13g2_o21ai_1 | leakage | leakage_power | A1&!A2&!B1 | 7.273e-11 | 1.036e-10 | +42.41 % | 308.43 |

Flags (14982 points in 563 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | base 9.25452e-11 | new 1.4749e-10 | delta +5.494e-11 (+59.37 %) | limit 1e-13 [5 point(s)]
FLAG sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | base 1.2503e-10 | new 1.93142e-10 | delta +6.811e-11 (+54.48 %) | limit 1.25e-13 [1 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | !A1&A2&!B1 | base 8.13175e-11 | new 1.24412e-10 | delta +4.309e-11 (+53.00 %) | limit 1e-13 [3 point(s)]
FLAG sg13g2_buf_8 | leakage | leakage_power | A | base 4.83541e-10 | new 6.55922e-10 | delta +1.724e-10 (+35.65 %) | limit 4.84e-13 [2 point(s)]
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&!B | base 1.22706e-10 | new 1.65802e-10 | delta +4.31e-11 (+35.12 %) | limit 1.23e-13 [3 point(s)]
FLAG sg13g2_mux2_1 | leakage | leakage_power | !A0&A1&!S | base 2.06526e-10 | new 2.69694e-10 | delta +6.317e-11 (+30.59 %) | limit 2.07e-13 [8 point(s)]
FLAG sg13g2_ebufn_2 | leakage | leakage_power | A&!TE_B | base 2.56048e-10 | new 3.24769e-10 | delta +6.872e-11 (+26.84 %) | limit 2.56e-13 [4 point(s)]
FLAG sg13g2_inv_1 | leakage | leakage_power | !A | base 4.06588e-11 | new 6.22063e-11 | delta +2.155e-11 (+53.00 %) | limit 1e-13 [1 point(s)]
```

![deltas](deltas_model_card.png)

## model_card_include

A model-card update in a file the corner library includes: the kit's cornerMOSlv.lib word for word, beside a copy of the sg13g2_moslv_mod.lib it includes in which every nmos instance's mobility factor factuo reads 0.9 (generated under build/, the other model files linked): nmos-driven edges must move although the corner library's own text does not.

(arc, quantity) pairs flagged per cell: a21oi_1 79/116, buf_8 22/22, ebufn_2 41/52, inv_1 17/22, mux2_1 119/134, nand2_1 34/46, nor3_1 47/80, o21ai_1 80/116, xor2_1 69/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 3.48e-02 | 1.85e-01 | rel 0.023, abs 2e-13, 0.002 x slew | 1589 |
| idd_avg | 2842 | 1.53e-02 | 1.78e+01 | rel 0.02, abs 1e-12, 0.001 x arc max | 1243 |
| idd_peak | 2842 | 4.85e-03 | 1.30e-01 | rel 0.011, abs 1e-12, 0.00055 x arc max | 684 |
| idd_rms | 2842 | 1.61e-02 | 1.09e-01 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 1831 |
| input_capacitance | 2842 | 1.99e-04 | 2.55e-02 | rel 0.0017, abs 1e-17 | 429 |
| internal_power | 2842 | 5.07e-03 | 1.72e+01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 449 |
| iout_avg | 2842 | 1.17e-02 | 1.04e-01 | rel 0.019, abs 1e-12, 0.00095 x arc max | 1160 |
| iout_peak | 2842 | 2.25e-02 | 9.01e-02 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 1588 |
| iout_rms | 2842 | 1.58e-02 | 8.43e-02 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 1613 |
| leakage_power | 48 | 1.11e-02 | 5.12e-02 | rel 0.001, abs 1e-13 | 30 |
| max_capacitance | 9 | 1.99e-03 | 8.37e-02 | rel 0.02, abs 1e-16 | 2 |
| passive_power | 476 | 5.65e-05 | 2.73e+00 | rel 0.0028, abs 5e-17 | 34 |
| transition | 2856 | 2.23e-02 | 1.10e-01 | rel 0.0094, abs 5e-13, 0.002 x slew | 1425 |

Histogram of |relative delta| over every value:

```
   0..0.0001   2465 ############
0.0001..0.001   4750 ######################
 0.001..0.01   8559 ########################################
  0.01..0.05   6127 #############################
   0.05..0.1   6465 ##############################
   0.1..0.25    457 ##
     0.25..1    126 #
      1..inf     32 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | 1.25e-10 | 1.192e-10 | -4.68 % | 46.75 |
| sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | 9.255e-11 | 8.803e-11 | -4.88 % | 45.17 |
| sg13g2_a21oi_1 | leakage | leakage_power | !A1&A2&!B1 | 8.132e-11 | 7.762e-11 | -4.55 % | 37.01 |
| sg13g2_a21oi_1 | leakage | leakage_power | A1&!A2&!B1 | 7.897e-11 | 7.546e-11 | -4.45 % | 35.12 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_rms | slew 2.5074 load 0.18 | 6.354e-07 | 5.72e-07 | -9.97 % | 31.16 |
| sg13g2_xor2_1 | B rise -> X fall when A=1 (combinational) | idd_rms | slew 2.5074 load 0.108 | 7.593e-07 | 6.848e-07 | -9.82 % | 30.70 |
| sg13g2_buf_8 | leakage | leakage_power | A | 4.835e-10 | 4.687e-10 | -3.06 % | 30.62 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_rms | slew 2.5074 load 0.108 | 9.556e-07 | 8.624e-07 | -9.75 % | 30.48 |

Flags (12077 points in 508 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_nor3_1 | leakage | leakage_power | !A&!B&!C | base 1.2503e-10 | new 1.19185e-10 | delta -5.845e-12 (-4.68 %) | limit 1.25e-13 [1 point(s)]
FLAG sg13g2_o21ai_1 | leakage | leakage_power | !A1&!A2&B1 | base 9.25452e-11 | new 8.80284e-11 | delta -4.517e-12 (-4.88 %) | limit 1e-13 [5 point(s)]
FLAG sg13g2_a21oi_1 | leakage | leakage_power | !A1&A2&!B1 | base 8.13175e-11 | new 7.76164e-11 | delta -3.701e-12 (-4.55 %) | limit 1e-13 [3 point(s)]
FLAG sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_rms | slew 2.5074 load 0.18 | base 6.35366e-07 | new 5.72012e-07 | delta -6.335e-08 (-9.97 %) | limit 2.03e-09 [49 point(s)]
FLAG sg13g2_xor2_1 | B rise -> X fall when A=1 (combinational) | idd_rms | slew 2.5074 load 0.108 | base 7.59349e-07 | new 6.84761e-07 | delta -7.459e-08 (-9.82 %) | limit 2.43e-09 [49 point(s)]
FLAG sg13g2_buf_8 | leakage | leakage_power | A | base 4.83541e-10 | new 4.68737e-10 | delta -1.48e-11 (-3.06 %) | limit 4.84e-13 [2 point(s)]
FLAG sg13g2_a21oi_1 | A1 rise -> Y fall when A2=1,B1=0 (combinational) | idd_rms | slew 2.5074 load 0.108 | base 7.8377e-07 | new 7.07873e-07 | delta -7.59e-08 (-9.68 %) | limit 2.51e-09 [49 point(s)]
FLAG sg13g2_xor2_1 | leakage | leakage_power | A&!B | base 1.22706e-10 | new 1.19005e-10 | delta -3.701e-12 (-3.02 %) | limit 1.23e-13 [3 point(s)]
```

## reltol_1e-2

ngspice reltol loosened from 1e-3 to 1e-2: shows which quantities a sloppy simulation setting moves.

(arc, quantity) pairs flagged per cell: a21oi_1 2/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 1/134, nand2_1 0/46, nor3_1 1/80, o21ai_1 2/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 2.63e-05 | 6.33e-03 | rel 0.023, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 9.74e-05 | 1.53e+00 | rel 0.02, abs 1e-12, 0.001 x arc max | 70 |
| idd_peak | 2842 | 4.62e-05 | 1.10e-02 | rel 0.011, abs 1e-12, 0.00055 x arc max | 0 |
| idd_rms | 2842 | 8.93e-05 | 2.97e-03 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 0 |
| input_capacitance | 2842 | 1.34e-04 | 1.41e-03 | rel 0.0017, abs 1e-17 | 0 |
| internal_power | 2842 | 2.98e-04 | 1.46e+00 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 0.00e+00 | 6.37e-03 | rel 0.019, abs 1e-12, 0.00095 x arc max | 0 |
| iout_peak | 2842 | 2.21e-05 | 8.28e-03 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 2 |
| iout_rms | 2842 | 3.72e-05 | 2.19e-03 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 0 |
| leakage_power | 48 | 0.00e+00 | 1.72e-03 | rel 0.001, abs 1e-13 | 0 |
| max_capacitance | 9 | 1.10e-05 | 6.91e-04 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 9.12e-05 | 1.94e-02 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 4.29e-05 | 4.24e-03 | rel 0.0094, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  17020 ########################################
0.0001..0.001   9552 ######################
 0.001..0.01   2085 #####
  0.01..0.05    258 #
   0.05..0.1     41 
   0.1..0.25      9 
     0.25..1     14 
      1..inf      2 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0966 load 0.039 | -3.892e-08 | -3.47e-08 | +10.83 % | 4.64 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.001 | -1.118e-07 | -1.025e-07 | +8.33 % | 4.16 |
| sg13g2_a21oi_1 | A2 rise -> Y fall when A1=1,B1=0 (combinational) | idd_avg | slew 0.0966 load 0.001 | -2.992e-08 | -2.745e-08 | +8.23 % | 3.78 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0966 load 0.0648 | 3.333e-09 | 6.586e-09 | +97.58 % | 3.58 |
| sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_avg | slew 0.0186 load 0.001 | 8.24e-08 | 8.82e-08 | +7.03 % | 3.52 |
| sg13g2_o21ai_1 | A1 rise -> Y fall when A2=0,B1=1 (combinational) | idd_avg | slew 0.0966 load 0.0234 | 4.308e-08 | 4.588e-08 | +6.50 % | 3.25 |
| sg13g2_o21ai_1 | A1 rise -> Y fall when A2=0,B1=1 (combinational) | idd_avg | slew 0.174 load 0.0234 | 4.025e-09 | 6.285e-09 | +56.13 % | 3.21 |
| sg13g2_o21ai_1 | A1 rise -> Y fall when A2=0,B1=1 (combinational) | idd_avg | slew 0.174 load 0.039 | 2.661e-08 | 2.877e-08 | +8.14 % | 3.08 |

Flags (72 points in 6 (cell, arc, quantity); worst point of each):

```
FLAG sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0966 load 0.039 | base -3.89156e-08 | new -3.47021e-08 | delta +4.213e-09 (+10.83 %) | limit 9.09e-10 [13 point(s)]
FLAG sg13g2_a21oi_1 | A2 rise -> Y fall when A1=1,B1=0 (combinational) | idd_avg | slew 0.0966 load 0.001 | base -2.99178e-08 | new -2.74542e-08 | delta +2.464e-09 (+8.23 %) | limit 6.52e-10 [16 point(s)]
FLAG sg13g2_o21ai_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | idd_avg | slew 0.0186 load 0.001 | base 8.24022e-08 | new 8.81982e-08 | delta +5.796e-09 (+7.03 %) | limit 1.65e-09 [8 point(s)]
FLAG sg13g2_o21ai_1 | A1 rise -> Y fall when A2=0,B1=1 (combinational) | idd_avg | slew 0.0966 load 0.0234 | base 4.30795e-08 | new 4.58778e-08 | delta +2.798e-09 (+6.50 %) | limit 8.62e-10 [18 point(s)]
FLAG sg13g2_a21oi_1 | A1 rise -> Y fall when A2=1,B1=0 (combinational) | idd_avg | slew 0.0966 load 0.0234 | base 2.75086e-08 | new 2.95764e-08 | delta +2.068e-09 (+7.52 %) | limit 8.07e-10 [15 point(s)]
FLAG sg13g2_mux2_1 | A0 rise -> X rise when A1=1,S=0 (combinational) | iout_peak | slew 1.263 load 0.001 | base 1.29148e-05 | new 1.30176e-05 | delta +1.028e-07 (+0.80 %) | limit 9.43e-08 [2 point(s)]
```

## reltol_1e-4

ngspice reltol tightened from 1e-3 to 1e-4: a numerical change that must move nothing beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 0.00e+00 | 2.97e-02 | rel 0.023, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 5.50e-06 | 2.46e-02 | rel 0.02, abs 1e-12, 0.001 x arc max | 0 |
| idd_peak | 2842 | 0.00e+00 | 1.01e-03 | rel 0.011, abs 1e-12, 0.00055 x arc max | 0 |
| idd_rms | 2842 | 3.88e-06 | 5.60e-04 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 0 |
| input_capacitance | 2842 | 2.73e-06 | 2.32e-04 | rel 0.0017, abs 1e-17 | 0 |
| internal_power | 2842 | 8.29e-06 | 1.26e-02 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 0.00e+00 | 6.13e-03 | rel 0.019, abs 1e-12, 0.00095 x arc max | 0 |
| iout_peak | 2842 | 0.00e+00 | 1.46e-03 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 0 |
| iout_rms | 2842 | 2.59e-06 | 1.12e-03 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 0 |
| leakage_power | 48 | 0.00e+00 | 2.59e-06 | rel 0.001, abs 1e-13 | 0 |
| max_capacitance | 9 | 3.82e-07 | 2.91e-05 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 5.18e-06 | 1.32e-03 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 0.00e+00 | 1.43e-03 | rel 0.0094, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  27593 ########################################
0.0001..0.001   1097 ##
 0.001..0.01    285 
  0.01..0.05      6 
   0.05..0.1      0 
   0.1..0.25      0 
     0.25..1      0 
      1..inf      0 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.0648 | 5.927e-08 | 5.856e-08 | -1.20 % | 0.60 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.108 | 4.889e-08 | 4.848e-08 | -0.83 % | 0.42 |
| sg13g2_mux2_1 | S fall -> X fall when A0=0,A1=1 (combinational) | iout_avg | slew 0.0966 load 0.0234 | -5.037e-05 | -5.006e-05 | +0.61 % | 0.32 |
| sg13g2_xor2_1 | B rise -> X fall when A=1 (combinational) | idd_avg | slew 0.0186 load 0.0234 | -1.078e-07 | -1.085e-07 | -0.63 % | 0.31 |
| sg13g2_mux2_1 | A0 rise -> X rise when A1=0,S=0 (combinational) | iout_avg | slew 0.0966 load 0.0234 | 4.14e-05 | 4.164e-05 | +0.58 % | 0.31 |
| sg13g2_mux2_1 | S fall -> X fall when A0=0,A1=1 (combinational) | idd_avg | slew 0.0966 load 0.0234 | 2.809e-05 | 2.792e-05 | -0.61 % | 0.30 |
| sg13g2_mux2_1 | A0 rise -> X rise when A1=0,S=0 (combinational) | idd_avg | slew 0.0966 load 0.0234 | 4.775e-05 | 4.803e-05 | +0.58 % | 0.29 |
| sg13g2_buf_8 | A rise -> X rise (combinational) | iout_avg | slew 0.3294 load 0.5184 | 0.0003627 | 0.0003608 | -0.51 % | 0.27 |

No move beyond tolerance.

## timestep_coarse

Maximum time step four times coarser (step_points 40 -> 10): shows what an under-resolved edge moves.

(arc, quantity) pairs flagged per cell: a21oi_1 7/116, buf_8 0/22, ebufn_2 0/52, inv_1 2/22, mux2_1 3/134, nand2_1 5/46, nor3_1 3/80, o21ai_1 2/116, xor2_1 5/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 1.08e-05 | 2.28e-02 | rel 0.023, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 3.84e-04 | 1.90e-01 | rel 0.02, abs 1e-12, 0.001 x arc max | 15 |
| idd_peak | 2842 | 5.97e-05 | 9.72e-03 | rel 0.011, abs 1e-12, 0.00055 x arc max | 0 |
| idd_rms | 2842 | 2.60e-05 | 3.07e-03 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 0 |
| input_capacitance | 2842 | 3.65e-05 | 1.43e-03 | rel 0.0017, abs 1e-17 | 0 |
| internal_power | 2842 | 7.77e-05 | 2.13e-01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 2.96e-04 | 2.78e-02 | rel 0.019, abs 1e-12, 0.00095 x arc max | 6 |
| iout_peak | 2842 | 5.04e-05 | 1.74e-02 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 12 |
| iout_rms | 2842 | 1.07e-05 | 5.98e-03 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 1 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.001, abs 1e-13 | 0 |
| max_capacitance | 9 | 0.00e+00 | 3.29e-03 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 0.00e+00 | 5.96e-03 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 1.10e-05 | 1.19e-02 | rel 0.0094, abs 5e-13, 0.002 x slew | 2 |

Histogram of |relative delta| over every value:

```
   0..0.0001  17201 ########################################
0.0001..0.001   7638 ##################
 0.001..0.01   3908 #########
  0.01..0.05    225 #
   0.05..0.1      3 
   0.1..0.25      6 
     0.25..1      0 
      1..inf      0 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | iout_peak | slew 0.174 load 0.001 | 1.84e-05 | 1.808e-05 | -1.74 % | 2.38 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.0234 | 5.238e-08 | 5.018e-08 | -4.20 % | 2.10 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.0648 | 5.927e-08 | 5.711e-08 | -3.64 % | 1.82 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.039 | 6.056e-08 | 5.849e-08 | -3.42 % | 1.71 |
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | idd_avg | slew 0.0186 load 0.001 | -3.246e-06 | -3.354e-06 | -3.35 % | 1.67 |
| sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | iout_avg | slew 0.0186 load 0.001 | -9.458e-06 | -9.721e-06 | -2.78 % | 1.46 |
| sg13g2_o21ai_1 | B1 fall -> Y rise when A1=1,A2=0 (combinational) | iout_peak | slew 0.3294 load 0.001 | 1.026e-05 | 1.037e-05 | +1.04 % | 1.42 |
| sg13g2_xor2_1 | A rise -> X fall when B=1 (combinational) | iout_peak | slew 0.0966 load 0.001 | 2.246e-05 | 2.223e-05 | -1.03 % | 1.40 |

Flags (36 points in 27 (cell, arc, quantity); worst point of each, first 8):

```
FLAG sg13g2_a21oi_1 | B1 rise -> Y fall when A1=1,A2=0 (combinational) | iout_peak | slew 0.174 load 0.001 | base 1.84027e-05 | new 1.80827e-05 | delta -3.2e-07 (-1.74 %) | limit 1.34e-07 [1 point(s)]
FLAG sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.0234 | base 5.23817e-08 | new 5.01831e-08 | delta -2.199e-09 (-4.20 %) | limit 1.05e-09 [5 point(s)]
FLAG sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | idd_avg | slew 0.0186 load 0.001 | base -3.24554e-06 | new -3.35414e-06 | delta -1.086e-07 (-3.35 %) | limit 6.49e-08 [1 point(s)]
FLAG sg13g2_nand2_1 | B rise -> Y fall when A=1 (combinational) | iout_avg | slew 0.0186 load 0.001 | base -9.45804e-06 | new -9.72099e-06 | delta -2.63e-07 (-2.78 %) | limit 1.8e-07 [1 point(s)]
FLAG sg13g2_o21ai_1 | B1 fall -> Y rise when A1=1,A2=0 (combinational) | iout_peak | slew 0.3294 load 0.001 | base 1.02637e-05 | new 1.03701e-05 | delta +1.064e-07 (+1.04 %) | limit 7.49e-08 [2 point(s)]
FLAG sg13g2_xor2_1 | A rise -> X fall when B=1 (combinational) | iout_peak | slew 0.0966 load 0.001 | base 2.24647e-05 | new 2.22344e-05 | delta -2.303e-07 (-1.03 %) | limit 1.64e-07 [1 point(s)]
FLAG sg13g2_xor2_1 | B rise -> X fall when A=1 (combinational) | iout_peak | slew 0.3294 load 0.001 | base 1.3205e-05 | new 1.30768e-05 | delta -1.282e-07 (-0.97 %) | limit 9.64e-08 [1 point(s)]
FLAG sg13g2_nor3_1 | C rise -> Y fall when A=0,B=0 (combinational) | iout_avg | slew 0.0186 load 0.001 | base -1.50898e-05 | new -1.54648e-05 | delta -3.75e-07 (-2.49 %) | limit 2.87e-07 [1 point(s)]
```

## timestep_fine

Maximum time step halved (step_points 40 -> 80): a numerical change that must move nothing beyond tolerance.

(arc, quantity) pairs flagged per cell: a21oi_1 0/116, buf_8 0/22, ebufn_2 0/52, inv_1 0/22, mux2_1 0/134, nand2_1 0/46, nor3_1 0/80, o21ai_1 0/116, xor2_1 0/82.

| quantity | values | median |rel delta| | max |rel delta| | tolerance (SI) | flagged |
|---|---|---|---|---|---|
| delay | 2856 | 1.29e-05 | 2.72e-02 | rel 0.023, abs 2e-13, 0.002 x slew | 0 |
| idd_avg | 2842 | 4.72e-04 | 1.32e-01 | rel 0.02, abs 1e-12, 0.001 x arc max | 0 |
| idd_peak | 2842 | 8.89e-05 | 8.51e-03 | rel 0.011, abs 1e-12, 0.00055 x arc max | 0 |
| idd_rms | 2842 | 3.20e-05 | 9.43e-04 | rel 0.0032, abs 1e-12, 0.00016 x arc max | 0 |
| input_capacitance | 2842 | 3.07e-05 | 8.95e-04 | rel 0.0017, abs 1e-17 | 0 |
| internal_power | 2842 | 5.20e-05 | 1.88e-01 | rel 0.0042, abs 5e-17, 0.002 x C Vdd^2 | 0 |
| iout_avg | 2842 | 4.19e-04 | 7.21e-03 | rel 0.019, abs 1e-12, 0.00095 x arc max | 0 |
| iout_peak | 2842 | 4.39e-05 | 3.50e-03 | rel 0.0073, abs 1e-12, 0.000365 x arc max | 0 |
| iout_rms | 2842 | 1.24e-05 | 1.03e-03 | rel 0.0051, abs 1e-12, 0.000255 x arc max | 0 |
| leakage_power | 48 | 0.00e+00 | 0.00e+00 | rel 0.001, abs 1e-13 | 0 |
| max_capacitance | 9 | 0.00e+00 | 8.19e-05 | rel 0.02, abs 1e-16 | 0 |
| passive_power | 476 | 0.00e+00 | 1.82e-03 | rel 0.0028, abs 5e-17 | 0 |
| transition | 2856 | 2.01e-05 | 1.51e-03 | rel 0.0094, abs 5e-13, 0.002 x slew | 0 |

Histogram of |relative delta| over every value:

```
   0..0.0001  18521 ########################################
0.0001..0.001   8319 ##################
 0.001..0.01   2117 #####
  0.01..0.05     21 
   0.05..0.1      1 
   0.1..0.25      2 
     0.25..1      0 
      1..inf      0 
```

Largest moves (by delta over tolerance):

| cell | arc | quantity | point | base | new | delta | x tolerance |
|---|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.039 | 8.923e-05 | 8.999e-05 | +0.85 % | 0.77 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.0648 | 8.914e-05 | 8.986e-05 | +0.80 % | 0.73 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.108 | 8.906e-05 | 8.975e-05 | +0.77 % | 0.70 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.18 | 8.899e-05 | 8.966e-05 | +0.75 % | 0.69 |
| sg13g2_mux2_1 | S rise -> X fall when A0=1,A1=0 (combinational) | idd_peak | slew 0.0966 load 0.3 | 8.895e-05 | 8.961e-05 | +0.74 % | 0.68 |
| sg13g2_nor3_1 | B rise -> Y fall when A=0,C=0 (combinational) | idd_avg | slew 0.0186 load 0.0234 | 5.238e-08 | 5.305e-08 | +1.27 % | 0.63 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | idd_peak | slew 0.3294 load 0.607404 | 7.519e-05 | 7.467e-05 | -0.70 % | 0.63 |
| sg13g2_ebufn_2 | TE_B fall -> Z fall when A=0 (three_state_enable) | idd_peak | slew 0.3294 load 0.367404 | 7.526e-05 | 7.476e-05 | -0.66 % | 0.60 |

No move beyond tolerance.
