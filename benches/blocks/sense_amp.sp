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

.tran 5p 20n

.control
save v(vdd) v(se) v(bl) v(blb) v(q)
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
print se_to_q_one_ns se_to_q_zero_ns q_one_v q_zero_v
.endc

.end
