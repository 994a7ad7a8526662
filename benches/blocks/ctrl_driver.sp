ctrl_driver block bench

vsup vdd 0 {vdd}
vhost vdd_host 0 {vdd}

* input through a standard cell, as from the sequencer
vsrc src 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0)
xbuf src 0 0 vdd_host vdd_host in sky130_fd_sc_hd__buf_2

xdut in out vdd 0 ctrl_driver

* 16 column gates plus about 300 um of wire, 150 fF in all
cw_ctrl out 0 150f

.tran 2p 8n

.control
save v(vdd) v(in) v(out) vsup#branch
run
let half = v(vdd)[0] * 0.5
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran t_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran t_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran t_up trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran t_down trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1

* standby, input low, before the first edge
meas tran supply avg i(vsup) from=0.5n to=1.5n
let delay_rise_ns = t_rise * 1e9
let delay_fall_ns = t_fall * 1e9
let slew_rise_ps = t_up * 1e12
let slew_fall_ps = t_down * 1e12
let standby_pa = -supply * 1e12
print delay_rise_ns delay_fall_ns slew_rise_ps slew_fall_ps standby_pa
.endc

.end
