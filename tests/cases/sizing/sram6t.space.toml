# The own 6T, which is sized by its rule
cell = "sram6t"
kit = "sky130"

[sizes]
w_pull_down = {low = 0.42, high = 0.84, step = 0.06}
