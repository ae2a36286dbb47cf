* ratf2 with a negative capacitor on q, so that the transient cannot converge (a made-up failure)
.subckt ratf2 bl blb wl rl rlb vdd vss
Xpa q xpa vdd vdd sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.1683 as=0.1428 pd=0.3300 ps=0.2800
Xna q xna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1176 pd=0.5400 ps=0.2800
Xpb qb xpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.1683 as=0.1428 pd=0.3300 ps=0.2800
Xnb qb xnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1176 pd=0.5400 ps=0.2800
Xspa qb rlb xpa vdd sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.1683 as=0.2703 pd=0.3300 ps=1.5500
Xsna qb rl xna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1113 pd=1.0000 ps=0.9500
Xspb q rlb xpb vdd sky130_fd_pr__pfet_01v8 w=1.02 l=0.15 ad=0.1683 as=0.2703 pd=0.3300 ps=1.5500
Xsnb q rl xnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1113 pd=1.0000 ps=0.9500
Xal bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1218 pd=0.9500 ps=0.5400
Xar blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 as=0.1218 pd=0.9500 ps=0.5400
Cneg q vss -10f
.ends ratf2
