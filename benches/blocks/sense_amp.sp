sense_amp block bench

.param split=0.1

vsup vdd 0 {vdd}

* se through a standard cell with 100 ps edges, two reads 10 ns apart
vse se_src 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0)
xse se_src 0 0 vdd vdd se sky130_fd_sc_hd__buf_2

* bitlines from precharge level, blb falls for the first read and bl for the second
vbl bl_src 0 pwl(0 {vdd} 11n {vdd} 13n {vdd-split} 17n {vdd-split} 17.5n {vdd})
vblb blb_src 0 pwl(0 {vdd} 1n {vdd} 3n {vdd-split} 7n {vdd-split} 7.5n {vdd})
rbl bl_src bl 2k
rblb blb_src blb 2k

* 16 cells and about 70 um of metal on each bitline
cw_bl bl 0 25f
cw_blb blb 0 25f

xdut se bl blb q vdd 0 sense_amp

* output pin load
cl_q q 0 10f

* the latch starts at the complement of the first read
.nodeset v(xdut.state)=0 v(xdut.state_b)={vdd}

* two more in standby, each on a ground of its own, one holding q at 1 and
* the other at 0, with each latch tied to its level at time 0 alone
vse_idle se_idle_src 0 0
xse_idle se_idle_src 0 0 vdd vdd se_idle sky130_fd_sc_hd__buf_2
vss_one vss_one 0 0
vss_zero vss_zero 0 0
xone se_idle vdd vdd q_high vdd vss_one sense_amp
xzero se_idle vdd vdd q_low vdd vss_zero sense_amp
cl_one q_high 0 10f
cl_zero q_low 0 10f
bhold_one xone.state 0 I = (time > 0) ? 0 : 1e-3 * (v(xone.state) - v(vdd))
bhold_zero xzero.state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xzero.state_b) - v(vdd))

.tran 5p 20n

.control
save v(vdd) v(se) v(bl) v(blb) v(q) v(q_high) v(q_low) vss_one#branch vss_zero#branch
run
let half = v(vdd)[0] * 0.5
meas tran q_start find v(q) at=0.5n
meas tran t_one trig v(se) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_zero trig v(se) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran q_one find v(q) at=9n
meas tran q_zero find v(q) at=19n
let se_to_q_one_ns = t_one * 1e9
let se_to_q_zero_ns = t_zero * 1e9
let q_one_v = q_one
let q_zero_v = q_zero

* standby current of each held level, and the worse of the two
meas tran held_one find v(q_high) at=19n
meas tran held_zero find v(q_low) at=19n
meas tran idle_one avg i(vss_one) from=2n to=20n
meas tran idle_zero avg i(vss_zero) from=2n to=20n
let held_one_v = held_one
let held_zero_v = held_zero
let standby_one_pa = idle_one * 1e12
let standby_zero_pa = idle_zero * 1e12
let standby_pa = max(standby_one_pa, standby_zero_pa)
print se_to_q_one_ns se_to_q_zero_ns q_one_v q_zero_v held_one_v held_zero_v standby_one_pa standby_zero_pa standby_pa
.endc

.end
