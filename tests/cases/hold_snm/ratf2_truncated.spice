* ratf2 for sky130 cut off after the fourth device, with no .ends (hold_snm test input)
.subckt ratf2 bl blb wl rl rlb vdd vss
Xpa q xpa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0588 pd=0.3300 ps=0.2800
Xna q xna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1176 pd=0.5400 ps=0.2800
Xpb qb xpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0588 pd=0.3300 ps=0.2800
Xnb qb xnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1176 pd=0.5400 ps=0.2800
