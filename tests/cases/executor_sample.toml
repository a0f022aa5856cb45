# A small characterisation run twice (process pool, Dask LocalCluster) whose JSON
# results must be the same bytes: one inverter, two slews by two loads.
[cells]
list = ["sg13g2_inv_1"]

[grid]
pick_slews = [0, 6]
pick_loads = [0, 6]
