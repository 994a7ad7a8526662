* no end
.subckt array a b
X0 xr0_xc0_q a b vss sky130_fd_pr__nfet_01v8 w=1 l=1
