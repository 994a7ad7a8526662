sense enable to q of the drawn column, reading a 1 and then a 0

.param split=0.9

vsup vdd 0 {vdd}

* se through a standard cell: a read at 4 ns and another at 14 ns
vse se_source 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 14n 0 14.1n {vdd})
xse se_source 0 0 vdd vdd se sky130_fd_sc_hd__buf_2
xpre_n vdd 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2

* blb falls by the split for the first read and bl for the second, through
* 2 kohm as a discharging cell
vbl bl_source 0 pwl(0 {vdd} 11n {vdd} 13n {vdd-split})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 3n {vdd-split} 7n {vdd-split} 7.5n {vdd})
rbl bl_source bl 2k
rblb blb_source blb 2k

* the extracted array's bitline: 21.2 fF of wire and 16 access drains
cw_bl bl 0 25f
cw_blb blb 0 25f

xdut pre_n se 0 0 bl blb q vdd 0 column

* output pin load
cl_q q 0 10f

* the output latch starts at 0, the complement of the first read
.nodeset v(xdut.xsense.state)=0 v(xdut.xsense.state_b)={vdd}

.tran 10p 17n 0 20p

.control
save v(vdd) v(se) v(q)
run
let half = v(vdd)[0] * 0.5
meas tran t_one trig v(se) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_zero trig v(se) val=$&half rise=2 targ v(q) val=$&half fall=1
let se_to_q_ns = max(t_one, t_zero) * 1e9
echo "se_to_q_ns = $&se_to_q_ns"
.endc

.end
