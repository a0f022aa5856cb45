# CI overlay for the regression bench: the fixed sample cells on a reduced grid.
[cells]
list = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]

[grid]
pick_slews = [0, 3, 6]
pick_loads = [0, 3, 6]
