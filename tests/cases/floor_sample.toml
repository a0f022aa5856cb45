# A small per-quantity floor for the tolerance derivation's tests (the layout the
# convergence study writes; these values are test inputs, not measurements).
corner = "tt"
source = "tests/cases/floor_sample.toml"

[quantities]
delay = { worst = 0.0004, p99 = 0.0002, where = "sg13g2_inv_1 A rise -> Y fall at slew 0.0186 load 0.3" }
transition = { worst = 0.0049 }
internal_energy = { worst = 0.0029 }
leakage = 0.0
input_capacitance = 0.0012
idd_avg = 0.0021
idd_rms = 0.0019
idd_peak = { worst = 0.0063, p99 = 0.004 }
iout_avg = 0.002
iout_rms = 0.0029
iout_peak = 0.0075
