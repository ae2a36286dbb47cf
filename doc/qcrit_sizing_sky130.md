# RATF2 in SKY130: sizes tried for the RL-high critical charge

The row qcrit_ratio asks that RATF2's least critical charge with RL high, struck 1 ns after the word line falls on the write, be at least 1.3 times that of the own 6T at every corner. The first sizes (inverters and access as in the 6T, switches at 0.42/0.15 um) read 0.72 at fast_cold on the schematic and 0.89 on the extracted netlist. The sizes below were set directly while the sizing search is not built. The 6T is fixed by its own rule and was never changed.

## How the points were run

Each point is a sizing file rendered with `lowrad netlist --kit sky130 --sizing FILE ratf2` and measured with `lowrad bench qcrit-rl-high --kit sky130 --corner C` against the committed sram6t netlist. These are schematic netlists with the junctions of the layout generator and no wiring. The runs were made on 2026-12-24 with the strike deck and benches of commit 75d5aaf. The area is the generator's tile with the outer rail halves, against 8.439 um² for the 6T. The 6T reads 28.76 fC at fast_cold, 20.91 at tt, 15.19 at slow_hot and 30.03 at fast_hot.

| Point | Sizes changed (um) | Area ratio | fast_cold | tt | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| first sizes | none | 1.788 | 0.716 | 0.935 | | 0.978 |
| c01 | w_inv_p 0.84 | 1.935 | 0.912 | | | |
| c02 | w_inv_p, w_sw_p 0.84 | 1.935 | 0.943 | | | |
| c03 | w_inv_n, w_access 1.26 | 2.055 | 0.817 | | | |
| c04 | l_sw_n, l_sw_p 0.30 | 1.970 | 0.956 | | | |
| c05 | w_inv_p, w_sw_p 0.82, l_sw 0.20 | 1.993 | 0.735 | | | |
| c06 (committed) | w_inv_p, w_sw_p 1.02 | 1.998 | 1.017 | 1.334 | 1.827 | 1.606 |
| c07 | w_inv_p, w_sw_p 0.66, l_sw 0.25 | 1.999 | 0.684 | | | |
| c08 | w_access 0.84 | 1.913 | 0.730 | | | |
| c09 | l_sw_n 0.30 | 1.970 | 0.740 | | | |
| c10 | l_sw_n 0.25 | 1.909 | 0.732 | | | |
| c11 | w_inv_p, w_sw_p 0.84, l_sw_n 0.18 | 1.974 | 0.946 | | | |
| c12 | l_sw_n 0.50 | 2.212 | 0.767 | | | |
| c13 | l_sw_p 0.30 | 1.970 | 0.813 | | | |
| c14 | l_sw 0.25 | 1.909 | 0.705 | | | |
| c15 | l_sw 0.50 | 2.212 | 3.170 | | | 0.886 |
| c16 | l_sw 0.32 | 1.994 | 1.115 | 2.926 | 4.087 | 0.824 |
| c17 | l_sw 0.35 | 2.030 | 1.452 | 2.936 | 4.428 | 0.827 |
| c18 | l_sw 0.40 | 2.091 | 2.277 | | | |
| c19 | l_sw 0.28 | 1.946 | 0.834 | | | |
| c20 | l_sw 0.33, w_inv_n 0.42 | 1.995 | 1.034 | | | |
| c21 | w_inv_p, w_sw_p 0.84, l_sw 0.35 | 2.197 | 0.749 | | | 1.050 |
| c22 | w_inv_p, w_sw_p 1.68 | 2.228 | 1.512 | | | 0.000 |

l_sw sets both switch lengths. An empty cell was not run. At c22 the write of q = 0 fails at fast_hot (q stays at VDD), so the bench reads a critical charge of zero.

## What we learned

Two mechanisms harden the cell, and they favour opposite corners. A long switch delays the gate node of the other inverter, which helps most at fast_cold (the q n+ figure there goes from 20.3 fC at 0.25 um to 65.5 fC at 0.40 um). At fast_hot the worst case is an n+ strike on xna or xnb, whose current is drawn through the NMOS switch straight out of the high data node, and a long PMOS switch also leaves the pull-up's gate further from ground after the write, so fast_hot drops as the switches grow. Wide pull-ups restore the struck high node and help at fast_hot, where the pull-up gate settles nearer ground, but much less at fast_cold. Combining wide pull-ups with long switches (c21) was worse at fast_cold than either alone. The area goal caps the switch length at 0.32 um at the narrowest widths and leaves no room for longer switches at c06.

c06 was committed because it has the highest ratio at its worst corner. It builds DRC-clean and on the extracted netlist of the signoff run that followed it reads 1.15 at fast_cold, 1.52 at tt, 2.03 at slow_hot and 1.66 at fast_hot, so the row is still missed at fast_cold. Its write margin is not measured, because there is no write bench yet, and a wider pull-up makes the write harder (c22 fails it).
