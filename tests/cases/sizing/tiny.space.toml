# Wide pull-ups and long P lengths, so every point misses the area goal
cell = "ratf2"
kit = "sky130"

[sizes]
w_inv_n = {low = 0.84, high = 0.84, step = 0.06}
l_inv_n = {low = 0.15, high = 0.15, step = 0.03}
w_inv_p = {low = 1.14, high = 1.20, step = 0.06}
l_inv_p = {low = 0.21, high = 0.24, step = 0.03}
w_sw_n = {low = 0.42, high = 0.42, step = 0.06}
l_sw_n = {low = 0.15, high = 0.15, step = 0.03}
w_sw_p = {low = 1.14, high = 1.20, step = 0.06}
l_sw_p = {low = 0.21, high = 0.21, step = 0.03}
w_access = {low = 0.42, high = 0.48, step = 0.06}
l_access = {low = 0.15, high = 0.15, step = 0.03}
