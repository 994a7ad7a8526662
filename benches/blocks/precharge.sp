precharge block bench

vsup vdd 0 {vdd}

* pre_n through a standard cell with 100 ps edges
vpre src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf src 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

xdut pre_n bl blb vdd precharge

* 16 cells and about 70 um of metal on each bitline
cw_bl bl 0 25f
cw_blb blb 0 25f

* bl left at ground by a write, blb still high
.ic v(bl)=0 v(blb)={vdd}

.tran 5p 8n

.control
save v(vdd) v(pre_n) v(bl) v(blb)
run
let half = v(vdd)[0] * 0.5
let restored = v(vdd)[0] * 0.95
let split = v(blb) - v(bl)
let equal = v(vdd)[0] * 0.01
meas tran t_restore trig v(pre_n) val=$&half fall=1 targ v(bl) val=$&restored rise=1
meas tran t_equal trig v(pre_n) val=$&half fall=1 targ split val=$&equal fall=1
meas tran bl_end find v(bl) at=7n
let restore_ns = t_restore * 1e9
let equal_ns = t_equal * 1e9
let bl_v = bl_end
print restore_ns equal_ns bl_v
.endc

.end
