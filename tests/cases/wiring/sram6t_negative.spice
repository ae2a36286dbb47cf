* sram6t with a negative capacitor
.subckt sram6t bl blb wl vdd vss
X0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 q vss -0.29f
C1 vss qb 2.5e-16
C2 bl q 44a
C3 q qb 1.5e-4p
C4 qb wl 0.088fF
c5 qb vdd 0.2F
C6 bl blb 30a
C7 wl vss 0.1f
.ends sram6t
