* one inverter, a short nfet and a long pfet
.subckt inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter

* a cell with a line that is no device
.subckt resistive in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
rload out vdd 1meg
.ends resistive
