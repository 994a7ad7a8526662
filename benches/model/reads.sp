* cahrel model run: a clocked read of word 10 and an early read of word 5, both from standby
.include ../../build/include/state_access.spice
.include ../../cells/macro.spice

.param vdd=1.8 inv=0 wire=1 early=0.8n

vdd vdd 0 {vdd}
vhost vdd_host 0 {vdd}

* control pins as the sequencer drives them, clock edges 2.5 ns apart; the
* second read raises se early after wle, before the split has saturated
vaccess host_en 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
vwordline host_wle 0 PWL(0 0 4.5n 0 4.6n {vdd} 9.5n {vdd} 9.6n 0 18.5n 0 18.6n {vdd} 23.5n {vdd} 23.6n 0)
vsense host_se 0 PWL(0 0 7n 0 7.1n {vdd} 12n {vdd} 12.1n 0 {18.5e-9+early} 0 {18.6e-9+early} {vdd} 26n {vdd} 26.1n 0)
xen host_en 0 0 vdd_host vdd_host en sky130_fd_sc_hd__buf_2
xpre_n host_en 0 0 vdd_host vdd_host pre_n sky130_fd_sc_hd__buf_2
xwle host_wle 0 0 vdd_host vdd_host wle sky130_fd_sc_hd__buf_2
xse host_se 0 0 vdd_host vdd_host se sky130_fd_sc_hd__buf_2
xwe 0 0 0 vdd_host vdd_host we sky130_fd_sc_hd__buf_2

* word 10, then word 5 from 14 ns
vaddress0 host_a0 0 PWL(0 0 14n 0 14.1n {vdd})
vaddress1 host_a1 0 PWL(0 {vdd} 14n {vdd} 14.1n 0)
vaddress2 host_a2 0 PWL(0 0 14n 0 14.1n {vdd})
vaddress3 host_a3 0 PWL(0 {vdd} 14n {vdd} 14.1n 0)
xaddress0 host_a0 0 0 vdd_host vdd_host a0 sky130_fd_sc_hd__buf_2
xaddress1 host_a1 0 0 vdd_host vdd_host a1 sky130_fd_sc_hd__buf_2
xaddress2 host_a2 0 0 vdd_host vdd_host a2 sky130_fd_sc_hd__buf_2
xaddress3 host_a3 0 0 vdd_host vdd_host a3 sky130_fd_sc_hd__buf_2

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
save v(vdd) v(xmacro.wl10) v(xmacro.wl5) v(xmacro.se_column)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 28n 0 200p
let vhalf = v(vdd)[0] / 2
let rail = v(vdd)[0]

* each read: the slowest q after its wordline; word 10 holds bit c = c mod 2,
* word 5 its complement, and q starts at the complement of word 10
let start_errors = 0
let data_errors = 0
meas tran t_wl_clocked when v(xmacro.wl10)=vhalf rise=1
meas tran t_wl_early when v(xmacro.wl5)=vhalf rise=1
let clocked_access = 0
let early_access = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = $column % 2
  meas tran q_start find v(q$column) at=0
  if abs(q_start - rail * (1 - bit)) > 0.1 * rail
    let start_errors = start_errors + 1
  end
  if bit = 1
    meas tran t_first when v(q$column)=vhalf rise=1
    meas tran t_second when v(q$column)=vhalf fall=1 td=14n
  else
    meas tran t_first when v(q$column)=vhalf fall=1
    meas tran t_second when v(q$column)=vhalf rise=1 td=14n
  end
  meas tran q_clocked find v(q$column) at=13n
  meas tran q_early find v(q$column) at=27.5n
  if abs(q_clocked - rail * bit) > 0.1 * rail
    let data_errors = data_errors + 1
  end
  if abs(q_early - rail * (1 - bit)) > 0.1 * rail
    let data_errors = data_errors + 1
  end
  if t_first - t_wl_clocked > clocked_access
    let clocked_access = t_first - t_wl_clocked
  end
  if t_second - t_wl_early > early_access
    let early_access = t_second - t_wl_early
  end
end
echo "start_errors = $&start_errors"
echo "data_errors = $&data_errors"
let clocked_access_ns = clocked_access * 1e9
let early_access_ns = early_access * 1e9
echo "clocked_access_ns = $&clocked_access_ns"
echo "early_access_ns = $&early_access_ns"
.endc
.end
