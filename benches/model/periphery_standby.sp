* cahrel model run: the periphery's standby current without its array
.include ../../build/include/state_periphery.spice
.include ../../cells/macro_periphery.spice

.param vdd=1.8 inv=0 wire=1

vdd vdd 0 {vdd}
vhost vdd_host 0 {vdd}

* host pins: every control low, word 10 on the address and the
* checkerboard on the data
xen 0 0 0 vdd_host vdd_host en sky130_fd_sc_hd__buf_2
xwle 0 0 0 vdd_host vdd_host wle sky130_fd_sc_hd__buf_2
xpre_n 0 0 0 vdd_host vdd_host pre_n sky130_fd_sc_hd__buf_2
xwe 0 0 0 vdd_host vdd_host we sky130_fd_sc_hd__buf_2
xse 0 0 0 vdd_host vdd_host se sky130_fd_sc_hd__buf_2
xaddress0 0 0 0 vdd_host vdd_host a0 sky130_fd_sc_hd__buf_2
xaddress1 vdd_host 0 0 vdd_host vdd_host a1 sky130_fd_sc_hd__buf_2
xaddress2 0 0 0 vdd_host vdd_host a2 sky130_fd_sc_hd__buf_2
xaddress3 vdd_host 0 0 vdd_host vdd_host a3 sky130_fd_sc_hd__buf_2
xdata0 0 0 0 vdd_host vdd_host d0 sky130_fd_sc_hd__buf_2
xdata1 vdd_host 0 0 vdd_host vdd_host d1 sky130_fd_sc_hd__buf_2
xdata2 0 0 0 vdd_host vdd_host d2 sky130_fd_sc_hd__buf_2
xdata3 vdd_host 0 0 vdd_host vdd_host d3 sky130_fd_sc_hd__buf_2
xdata4 0 0 0 vdd_host vdd_host d4 sky130_fd_sc_hd__buf_2
xdata5 vdd_host 0 0 vdd_host vdd_host d5 sky130_fd_sc_hd__buf_2
xdata6 0 0 0 vdd_host vdd_host d6 sky130_fd_sc_hd__buf_2
xdata7 vdd_host 0 0 vdd_host vdd_host d7 sky130_fd_sc_hd__buf_2
xdata8 0 0 0 vdd_host vdd_host d8 sky130_fd_sc_hd__buf_2
xdata9 vdd_host 0 0 vdd_host vdd_host d9 sky130_fd_sc_hd__buf_2
xdata10 0 0 0 vdd_host vdd_host d10 sky130_fd_sc_hd__buf_2
xdata11 vdd_host 0 0 vdd_host vdd_host d11 sky130_fd_sc_hd__buf_2
xdata12 0 0 0 vdd_host vdd_host d12 sky130_fd_sc_hd__buf_2
xdata13 vdd_host 0 0 vdd_host vdd_host d13 sky130_fd_sc_hd__buf_2
xdata14 0 0 0 vdd_host vdd_host d14 sky130_fd_sc_hd__buf_2
xdata15 vdd_host 0 0 vdd_host vdd_host d15 sky130_fd_sc_hd__buf_2

xperiphery a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en wle pre_n we se vdd 0 macro_periphery

.control
save v(vdd) vdd#branch
tran 100p 20n
meas tran supply avg i(vdd) from=10n to=20n
let periphery_pa = -supply * 1e12
echo "periphery_pa = $&periphery_pa"
.endc
.end
