* two rows of two cells, in Magic's order
.subckt array bl0 bl1 blb0 blb1 wl0 wl1 fg0 fg1 vdd vss
X0 xr1_vg fg1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
X1 xr1_xc1_q wl1 bl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
X3 xr0_xc1_q xr0_xc1_qb xr0_vg vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 xr0_vg fg0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
X5 xr0_xc0_qb wl0 blb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 xr1_xc0_q wl1 bl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 xr0_xc0_q xr0_xc0_qb xr0_vg vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Cw0 bl0 bl1 1e-15
Cw1 xr0_vg vss 2e-15
.ends
