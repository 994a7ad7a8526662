* a read of word 10 from standby on the macro instance xmacro, wordline to
* data and split at se; the deck includes its macro and start state and sets
* vg to the node of row 10's virtual ground in a .control section before it
.param vdd=1.8 inv=0 wire=1

vdd vdd 0 {vdd}
vhost vdd_host 0 {vdd}

* control pins as the sequencer drives them: clock edges 2.5 ns apart
vaccess host_en 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
vwordline host_wle 0 PWL(0 0 4.5n 0 4.6n {vdd} 9.5n {vdd} 9.6n 0)
vsense host_se 0 PWL(0 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0)
xen host_en 0 0 vdd_host vdd_host en sky130_fd_sc_hd__buf_2
xpre_n host_en 0 0 vdd_host vdd_host pre_n sky130_fd_sc_hd__buf_2
xwle host_wle 0 0 vdd_host vdd_host wle sky130_fd_sc_hd__buf_2
xse host_se 0 0 vdd_host vdd_host se sky130_fd_sc_hd__buf_2
xwe 0 0 0 vdd_host vdd_host we sky130_fd_sc_hd__buf_2

* word 10
xaddress0 0 0 0 vdd_host vdd_host a0 sky130_fd_sc_hd__buf_2
xaddress1 vdd_host 0 0 vdd_host vdd_host a1 sky130_fd_sc_hd__buf_2
xaddress2 0 0 0 vdd_host vdd_host a2 sky130_fd_sc_hd__buf_2
xaddress3 vdd_host 0 0 vdd_host vdd_host a3 sky130_fd_sc_hd__buf_2

xmacro a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en wle pre_n we se vdd 0 macro

* output loads: a register input and 30 um of wire
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

.control
save v(vdd) v(xmacro.wl10) v(xmacro.se_column) v($vg)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.bl0) v(xmacro.bl1) v(xmacro.bl2) v(xmacro.bl3) v(xmacro.bl4) v(xmacro.bl5) v(xmacro.bl6) v(xmacro.bl7)
+ v(xmacro.bl8) v(xmacro.bl9) v(xmacro.bl10) v(xmacro.bl11) v(xmacro.bl12) v(xmacro.bl13) v(xmacro.bl14) v(xmacro.bl15)
+ v(xmacro.blb0) v(xmacro.blb1) v(xmacro.blb2) v(xmacro.blb3) v(xmacro.blb4) v(xmacro.blb5) v(xmacro.blb6) v(xmacro.blb7)
+ v(xmacro.blb8) v(xmacro.blb9) v(xmacro.blb10) v(xmacro.blb11) v(xmacro.blb12) v(xmacro.blb13) v(xmacro.blb14) v(xmacro.blb15)
tran 10p 14n 0 200p
let vhalf = v(vdd)[0] / 2
let rail = v(vdd)[0]
meas tran vg_standby find v($vg) at=1n

* fg's fall couples through the footer's gate-drain capacitance as en falls
meas tran vg_undershoot min v($vg) from=12n to=14n
meas tran t_wl when v(xmacro.wl10)=vhalf rise=1
meas tran t_se when v(xmacro.se_column)=vhalf rise=1
let start_errors = 0
let t_access = 0
let split_v = rail
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = $column % 2
  let sign = 2 * bit - 1
  meas tran q_start find v(q$column) at=0
  if abs(q_start - rail * (1 - bit)) > 0.1 * rail
    let start_errors = start_errors + 1
  end
  if bit = 1
    meas tran t_q when v(q$column)=vhalf rise=1
  else
    meas tran t_q when v(q$column)=vhalf fall=1
  end
  if t_q - t_wl > t_access
    let t_access = t_q - t_wl
  end
  meas tran bl_se find v(xmacro.bl$column) at=$&t_se
  meas tran blb_se find v(xmacro.blb$column) at=$&t_se
  let split = (bl_se - blb_se) * sign
  if split < split_v
    let split_v = split
  end
end
echo "start_errors = $&start_errors"
echo "split_v = $&split_v"
if start_errors = 0
  let t_access_ns = t_access * 1e9
  echo "t_access_ns = $&t_access_ns"
end
.endc
