sense amplifier input offset by a slow differential ramp

* bl - blb ramps from -span/2 to +span/2 over 120 se cycles, 2 mV a cycle
.param span=0.24 period=2n cycles=120 common={vdd-0.1}

vsup vdd 0 {vdd}

* se through a standard cell with 100 ps edges
vse se_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 0.9n {period})
xse se_src 0 0 vdd vdd se sky130_fd_sc_hd__buf_2

* differential ramp around the common mode, through 2 kohm
vbl bl_src 0 pwl(0 {common-span/2} {cycles*period} {common+span/2})
vblb blb_src 0 pwl(0 {common+span/2} {cycles*period} {common-span/2})
rbl bl_src bl 2k
rblb blb_src blb 2k

* 16 cells and about 70 um of metal on each bitline
cw_bl bl 0 25f
cw_blb blb 0 25f

xdut se bl blb q vdd 0 sense_amp

* output pin load
cl_q q 0 10f

.nodeset v(xdut.state)=0 v(xdut.state_b)={vdd}

.tran 10p 241n

.control
save v(vdd) v(se) v(bl) v(blb) v(q)
run
let half = v(vdd)[0] * 0.5
let period = 2n

* the input at the se edge of the first cycle that reads 1
meas tran t_first when v(se)=$&half rise=1
meas tran t_flip when v(q)=$&half rise=1
let t_edge = t_first + floor((t_flip - t_first) / period) * period
meas tran bl_edge find v(bl) at=$&t_edge
meas tran blb_edge find v(blb) at=$&t_edge
let offset_v = bl_edge - blb_edge
print offset_v
.endc

.end
