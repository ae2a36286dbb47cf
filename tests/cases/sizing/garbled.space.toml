# The RATF2 space with a broken table
cell = "ratf2"
kit = "sky130"

[sizes
w_inv_n = {low = 0.84, high = 0.84, step = 0.06}
