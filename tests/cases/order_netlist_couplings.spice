* one cell with couplings of every kind
.subckt array bl0 blb0 wl0 fg0 vdd vss
X0 xr0_xc0_q wl0 bl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 xr0_xc0_qb wl0 blb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 xr0_vg fg0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
Cw0 bl0 blb0 4e-15
Cw1 bl0 fg0 5e-17
Cw2 blb0 fg0 3e-18
Cw3 bl0 vdd 2e-17
Cw4 wl0 vss 1e-17
Cw5 xr0_vg wl0 2e-16
Cw6 xr0_xc0_q xr0_xc0_qb 9e-17
Cw7 xr0_xc0_q vss 1e-15
.ends
