* cahrel model run: se through its column driver, and se to q at three splits

.param vdd=1.8 c_bl=40f split1=0.1 split2=0.3 split3=0.9

vdd vdd 0 {vdd}

vsense host_se 0 PWL(0 0 4n 0 4.1n {vdd})
xse host_se 0 0 vdd vdd se sky130_fd_sc_hd__buf_2
xse_driver se se_column vdd 0 ctrl_driver

* blb falls by the split before se, through 2k as a discharging cell, so
* the column reads 1; columns 0 to 2 take the three splits. Columns 3 to 5
* read 0 at the same three splits, with bl falling, since the latch's two
* outputs differ in speed and a read waits for the slower. Every other
* column takes the largest split and reads 1. c_bl is the whole bitline,
* the drawn column's own wire included, so that wire is counted twice here;
* it only loads the pair's gates, since each split has settled before se
vbl0 bl_source0 0 {vdd}
rbl0 bl_source0 bl0 2k
cbl0 bl0 0 {c_bl}
vblb0 blb_source0 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split1})
rblb0 blb_source0 blb0 2k
cblb0 blb0 0 {c_bl}
xcolumn0 vdd se_column 0 0 bl0 blb0 q0 vdd 0 column
cq0 q0 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa0 xcolumn0.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn0.xsense_state_b) - v(vdd))

vbl1 bl_source1 0 {vdd}
rbl1 bl_source1 bl1 2k
cbl1 bl1 0 {c_bl}
vblb1 blb_source1 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split2})
rblb1 blb_source1 blb1 2k
cblb1 blb1 0 {c_bl}
xcolumn1 vdd se_column 0 0 bl1 blb1 q1 vdd 0 column
cq1 q1 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa1 xcolumn1.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn1.xsense_state_b) - v(vdd))

vbl2 bl_source2 0 {vdd}
rbl2 bl_source2 bl2 2k
cbl2 bl2 0 {c_bl}
vblb2 blb_source2 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb2 blb_source2 blb2 2k
cblb2 blb2 0 {c_bl}
xcolumn2 vdd se_column 0 0 bl2 blb2 q2 vdd 0 column
cq2 q2 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa2 xcolumn2.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn2.xsense_state_b) - v(vdd))

vbl3 bl_source3 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split1})
rbl3 bl_source3 bl3 2k
cbl3 bl3 0 {c_bl}
vblb3 blb_source3 0 {vdd}
rblb3 blb_source3 blb3 2k
cblb3 blb3 0 {c_bl}
xcolumn3 vdd se_column 0 0 bl3 blb3 q3 vdd 0 column
cq3 q3 0 5f
* latch starts at 1, the complement of the 0 that it reads
bhold_sa3 xcolumn3.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * v(xcolumn3.xsense_state_b)

vbl4 bl_source4 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split2})
rbl4 bl_source4 bl4 2k
cbl4 bl4 0 {c_bl}
vblb4 blb_source4 0 {vdd}
rblb4 blb_source4 blb4 2k
cblb4 blb4 0 {c_bl}
xcolumn4 vdd se_column 0 0 bl4 blb4 q4 vdd 0 column
cq4 q4 0 5f
* latch starts at 1, the complement of the 0 that it reads
bhold_sa4 xcolumn4.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * v(xcolumn4.xsense_state_b)

vbl5 bl_source5 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rbl5 bl_source5 bl5 2k
cbl5 bl5 0 {c_bl}
vblb5 blb_source5 0 {vdd}
rblb5 blb_source5 blb5 2k
cblb5 blb5 0 {c_bl}
xcolumn5 vdd se_column 0 0 bl5 blb5 q5 vdd 0 column
cq5 q5 0 5f
* latch starts at 1, the complement of the 0 that it reads
bhold_sa5 xcolumn5.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * v(xcolumn5.xsense_state_b)

vbl6 bl_source6 0 {vdd}
rbl6 bl_source6 bl6 2k
cbl6 bl6 0 {c_bl}
vblb6 blb_source6 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb6 blb_source6 blb6 2k
cblb6 blb6 0 {c_bl}
xcolumn6 vdd se_column 0 0 bl6 blb6 q6 vdd 0 column
cq6 q6 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa6 xcolumn6.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn6.xsense_state_b) - v(vdd))

vbl7 bl_source7 0 {vdd}
rbl7 bl_source7 bl7 2k
cbl7 bl7 0 {c_bl}
vblb7 blb_source7 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb7 blb_source7 blb7 2k
cblb7 blb7 0 {c_bl}
xcolumn7 vdd se_column 0 0 bl7 blb7 q7 vdd 0 column
cq7 q7 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa7 xcolumn7.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn7.xsense_state_b) - v(vdd))

vbl8 bl_source8 0 {vdd}
rbl8 bl_source8 bl8 2k
cbl8 bl8 0 {c_bl}
vblb8 blb_source8 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb8 blb_source8 blb8 2k
cblb8 blb8 0 {c_bl}
xcolumn8 vdd se_column 0 0 bl8 blb8 q8 vdd 0 column
cq8 q8 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa8 xcolumn8.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn8.xsense_state_b) - v(vdd))

vbl9 bl_source9 0 {vdd}
rbl9 bl_source9 bl9 2k
cbl9 bl9 0 {c_bl}
vblb9 blb_source9 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb9 blb_source9 blb9 2k
cblb9 blb9 0 {c_bl}
xcolumn9 vdd se_column 0 0 bl9 blb9 q9 vdd 0 column
cq9 q9 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa9 xcolumn9.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn9.xsense_state_b) - v(vdd))

vbl10 bl_source10 0 {vdd}
rbl10 bl_source10 bl10 2k
cbl10 bl10 0 {c_bl}
vblb10 blb_source10 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb10 blb_source10 blb10 2k
cblb10 blb10 0 {c_bl}
xcolumn10 vdd se_column 0 0 bl10 blb10 q10 vdd 0 column
cq10 q10 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa10 xcolumn10.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn10.xsense_state_b) - v(vdd))

vbl11 bl_source11 0 {vdd}
rbl11 bl_source11 bl11 2k
cbl11 bl11 0 {c_bl}
vblb11 blb_source11 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb11 blb_source11 blb11 2k
cblb11 blb11 0 {c_bl}
xcolumn11 vdd se_column 0 0 bl11 blb11 q11 vdd 0 column
cq11 q11 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa11 xcolumn11.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn11.xsense_state_b) - v(vdd))

vbl12 bl_source12 0 {vdd}
rbl12 bl_source12 bl12 2k
cbl12 bl12 0 {c_bl}
vblb12 blb_source12 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb12 blb_source12 blb12 2k
cblb12 blb12 0 {c_bl}
xcolumn12 vdd se_column 0 0 bl12 blb12 q12 vdd 0 column
cq12 q12 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa12 xcolumn12.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn12.xsense_state_b) - v(vdd))

vbl13 bl_source13 0 {vdd}
rbl13 bl_source13 bl13 2k
cbl13 bl13 0 {c_bl}
vblb13 blb_source13 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb13 blb_source13 blb13 2k
cblb13 blb13 0 {c_bl}
xcolumn13 vdd se_column 0 0 bl13 blb13 q13 vdd 0 column
cq13 q13 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa13 xcolumn13.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn13.xsense_state_b) - v(vdd))

vbl14 bl_source14 0 {vdd}
rbl14 bl_source14 bl14 2k
cbl14 bl14 0 {c_bl}
vblb14 blb_source14 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb14 blb_source14 blb14 2k
cblb14 blb14 0 {c_bl}
xcolumn14 vdd se_column 0 0 bl14 blb14 q14 vdd 0 column
cq14 q14 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa14 xcolumn14.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn14.xsense_state_b) - v(vdd))

vbl15 bl_source15 0 {vdd}
rbl15 bl_source15 bl15 2k
cbl15 bl15 0 {c_bl}
vblb15 blb_source15 0 PWL(0 {vdd} 2n {vdd} 3n {vdd-split3})
rblb15 blb_source15 blb15 2k
cblb15 blb15 0 {c_bl}
xcolumn15 vdd se_column 0 0 bl15 blb15 q15 vdd 0 column
cq15 q15 0 5f
* latch starts at 0, the complement of the 1 that it reads
bhold_sa15 xcolumn15.xsense_state_b 0 I = (time > 0) ? 0 : 1e-3 * (v(xcolumn15.xsense_state_b) - v(vdd))

.control
save v(vdd) v(se) v(se_column) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
tran 5p 7n
let vhalf = v(vdd)[0] / 2
meas tran t_se_pin when v(se)=vhalf rise=1
meas tran t_se_column when v(se_column)=vhalf rise=1
let t_se_ns = (t_se_column - t_se_pin) * 1e9
echo "t_se_ns = $&t_se_ns"
meas tran t_q0 when v(q0)=vhalf rise=1
let t_sense_1_rise_ns = (t_q0 - t_se_column) * 1e9
echo "t_sense_1_rise_ns = $&t_sense_1_rise_ns"
meas tran t_q1 when v(q1)=vhalf rise=1
let t_sense_2_rise_ns = (t_q1 - t_se_column) * 1e9
echo "t_sense_2_rise_ns = $&t_sense_2_rise_ns"
meas tran t_q2 when v(q2)=vhalf rise=1
let t_sense_3_rise_ns = (t_q2 - t_se_column) * 1e9
echo "t_sense_3_rise_ns = $&t_sense_3_rise_ns"
meas tran t_q3 when v(q3)=vhalf fall=1
let t_sense_1_fall_ns = (t_q3 - t_se_column) * 1e9
echo "t_sense_1_fall_ns = $&t_sense_1_fall_ns"
meas tran t_q4 when v(q4)=vhalf fall=1
let t_sense_2_fall_ns = (t_q4 - t_se_column) * 1e9
echo "t_sense_2_fall_ns = $&t_sense_2_fall_ns"
meas tran t_q5 when v(q5)=vhalf fall=1
let t_sense_3_fall_ns = (t_q5 - t_se_column) * 1e9
echo "t_sense_3_fall_ns = $&t_sense_3_fall_ns"
.endc
.end
