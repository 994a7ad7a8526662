write_driver block bench
.include ../../cells/array_schematic.spice

vsup vdd 0 {vdd}

* two writes 20 ns apart on 2.5 ns clocks, 1 into a cell holding 0, then 0
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vwl wl_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 9.5n {vdd} 9.6n 0 24.5n 0 24.6n {vdd} 29.5n {vdd} 29.6n 0)
vwe we_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 9.5n {vdd} 9.6n 0 24.5n 0 24.6n {vdd} 29.5n {vdd} 29.6n 0)
vd d_src 0 pwl(0 {vdd} 17n {vdd} 17.1n 0)

* inputs through standard cells
xpre pre_src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwl wl_src 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
xwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

xdut we d bl blb vdd 0 write_driver
xprecharge pre_n bl blb vdd precharge
xcell bl blb wl vdd 0 0 bitcell_schematic

* 16 cells and about 70 um of metal on each bitline
cw_bl bl 0 25f
cw_blb blb 0 25f

* two more in standby, each on a ground of its own, with d at 1 and at 0 and
* the bitlines held by the precharge; what a driver draws from its bitlines
* leaves through its ground too
vidle idle_src 0 0
xwe_idle idle_src 0 0 vdd vdd we_idle sky130_fd_sc_hd__buf_2
xpre_idle idle_src 0 0 vdd vdd pre_idle sky130_fd_sc_hd__buf_2
xd_one vdd 0 0 vdd vdd d_one sky130_fd_sc_hd__buf_2
xd_zero idle_src 0 0 vdd vdd d_zero sky130_fd_sc_hd__buf_2
vss_one vss_one 0 0
vss_zero vss_zero 0 0
xone we_idle d_one bl_one blb_one vdd vss_one write_driver
xzero we_idle d_zero bl_zero blb_zero vdd vss_zero write_driver
xprecharge_one pre_idle bl_one blb_one vdd precharge
xprecharge_zero pre_idle bl_zero blb_zero vdd precharge
cw_bl_one bl_one 0 25f
cw_blb_one blb_one 0 25f
cw_bl_zero bl_zero 0 25f
cw_blb_zero blb_zero 0 25f

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 5p 36n

.control
save v(vdd) v(we) v(bl) v(blb) v(xcell.q) v(xcell.qb) vss_one#branch vss_zero#branch
run
let half = v(vdd)[0] * 0.5
let split = v(xcell.q) - v(xcell.qb)
meas tran t_one trig v(we) val=$&half rise=1 targ split val=0 rise=1
meas tran t_zero trig v(we) val=$&half rise=2 targ split val=0 fall=1
meas tran q_one find v(xcell.q) at=20n
meas tran q_zero find v(xcell.q) at=35n
let write_one_ns = t_one * 1e9
let write_zero_ns = t_zero * 1e9
let cell_one_v = q_one
let cell_zero_v = q_zero

* standby current at each level of d, and the worse of the two
meas tran idle_one avg i(vss_one) from=2n to=36n
meas tran idle_zero avg i(vss_zero) from=2n to=36n
let standby_one_pa = idle_one * 1e12
let standby_zero_pa = idle_zero * 1e12
let standby_pa = max(standby_one_pa, standby_zero_pa)
print write_one_ns write_zero_ns cell_one_v cell_zero_v standby_one_pa standby_zero_pa standby_pa
.endc

.end
