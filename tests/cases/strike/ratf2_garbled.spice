* ratf2 with a device line whose model name is mangled
.subckt ratf2 bl blb wl rl rlb vdd vss
X0 q rlb xpb vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.75 as=0.11 ps=1.37 w=0.42 l=0.15
X1 vdd xpa q vdd sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.07 ps=0.75 w=0.42 l=0.15
X2 qb xpb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.75 as=0.06 ps=0.7 w=0.42 l=0.15
X3 xpa rlb qb vdd sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.37 as=0.07 ps=0.75 w=0.42 l=0.15
X4 q wl bl vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.17 as=0.11 ps=1.37 w=0.42 l=0.15
X5 vss xna q vss sky130_fd_pr__nfet_0lv8 ad=0.12 pd=1.12 as=0.12 ps=1.17 w=0.84 l=0.15
X6 q rl xnb vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.11 ps=1.37 w=0.42 l=0.15
X7 qb xnb vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.17 as=0.12 ps=1.12 w=0.84 l=0.15
X8 blb wl qb vss sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.37 as=0.12 ps=1.17 w=0.42 l=0.15
X9 xna rl qb vss sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.37 as=0.12 ps=1.42 w=0.42 l=0.15
Cw0 q vss 2.9e-16
Cw1 qb vss 2.9e-16
Cw2 q qb 4e-17
Cw3 xpa vdd 1e-17
.ends
