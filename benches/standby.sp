* cahrel standby: the whole macro's current by block, and its own leakage ratio
.include ../build/include/state_access.spice
.include ../build/include/state_array.spice
.include ../cells/macro_supplies.spice

.param vdd=1.8 inv=0 wire=1

* the macro's pins and a supply for each periphery block
vdd vdd 0 {vdd}
vss vss 0 0
vdd_decoder vdd_decoder 0 {vdd}
vss_decoder vss_decoder 0 0
vdd_control vdd_control 0 {vdd}
vss_control vss_control 0 0
vdd_column vdd_column 0 {vdd}
vss_column vss_column 0 0
vhost vdd_host 0 {vdd}

* host pins: every control low, word 10 on the address and the
* checkerboard on the data, as the last access left them
xen 0 0 0 vdd_host vdd_host en sky130_fd_sc_hd__buf_2
xwle 0 0 0 vdd_host vdd_host wle sky130_fd_sc_hd__buf_2
xpre_n 0 0 0 vdd_host vdd_host pre_n sky130_fd_sc_hd__buf_2
xwe 0 0 0 vdd_host vdd_host we sky130_fd_sc_hd__buf_2
xse 0 0 0 vdd_host vdd_host se sky130_fd_sc_hd__buf_2
xaddress0 0 0 0 vdd_host vdd_host a0 sky130_fd_sc_hd__buf_2
xaddress1 vdd_host 0 0 vdd_host vdd_host a1 sky130_fd_sc_hd__buf_2
xaddress2 0 0 0 vdd_host vdd_host a2 sky130_fd_sc_hd__buf_2
xaddress3 vdd_host 0 0 vdd_host vdd_host a3 sky130_fd_sc_hd__buf_2
xdata0 0 0 0 vdd_host vdd_host d0 sky130_fd_sc_hd__buf_2
xdata1 vdd_host 0 0 vdd_host vdd_host d1 sky130_fd_sc_hd__buf_2
xdata2 0 0 0 vdd_host vdd_host d2 sky130_fd_sc_hd__buf_2
xdata3 vdd_host 0 0 vdd_host vdd_host d3 sky130_fd_sc_hd__buf_2
xdata4 0 0 0 vdd_host vdd_host d4 sky130_fd_sc_hd__buf_2
xdata5 vdd_host 0 0 vdd_host vdd_host d5 sky130_fd_sc_hd__buf_2
xdata6 0 0 0 vdd_host vdd_host d6 sky130_fd_sc_hd__buf_2
xdata7 vdd_host 0 0 vdd_host vdd_host d7 sky130_fd_sc_hd__buf_2
xdata8 0 0 0 vdd_host vdd_host d8 sky130_fd_sc_hd__buf_2
xdata9 vdd_host 0 0 vdd_host vdd_host d9 sky130_fd_sc_hd__buf_2
xdata10 0 0 0 vdd_host vdd_host d10 sky130_fd_sc_hd__buf_2
xdata11 vdd_host 0 0 vdd_host vdd_host d11 sky130_fd_sc_hd__buf_2
xdata12 0 0 0 vdd_host vdd_host d12 sky130_fd_sc_hd__buf_2
xdata13 vdd_host 0 0 vdd_host vdd_host d13 sky130_fd_sc_hd__buf_2
xdata14 0 0 0 vdd_host vdd_host d14 sky130_fd_sc_hd__buf_2
xdata15 vdd_host 0 0 vdd_host vdd_host d15 sky130_fd_sc_hd__buf_2

xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en wle pre_n we se vdd vss vdd_decoder vss_decoder vdd_control vss_control
+ vdd_column vss_column macro_supplies

* the macro has no state with every footer on, so a second array is held in
* it, with its bitlines at vdd and its wordlines low as the leakage bench
* drives it; its current replaces the macro array's own in the ratio
vdd_copy vdd_copy 0 {vdd}
vss_copy vss_copy 0 0
vbitline bitline 0 {vdd}
vfooter footer_gate 0 {vdd}
xarray bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ footer_gate footer_gate footer_gate footer_gate footer_gate footer_gate footer_gate footer_gate
+ footer_gate footer_gate footer_gate footer_gate footer_gate footer_gate footer_gate footer_gate
+ vdd_copy vss_copy array

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set sep = _
set inv = 0
set prefix = xmacro.xarray.xr
.include include/cell_save.spice
set prefix = xarray.xr
.include include/cell_save.spice
save v(vdd) vdd#branch vss#branch vdd_decoder#branch vss_decoder#branch vdd_control#branch vss_control#branch
save vdd_column#branch vss_column#branch
save vdd_copy#branch vss_copy#branch vbitline#branch
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.wl$line) v(xmacro.fg$line) v(xmacro.bl$line) v(xmacro.blb$line)
end
tran 100p 20n

* every wordline and footer gate held low and every bitline held at vdd
let line_offset = 0
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let line_offset = max(line_offset, vecmax(abs(v(xmacro.wl$line))))
  let line_offset = max(line_offset, vecmax(abs(v(xmacro.fg$line))))
  let line_offset = max(line_offset, vecmax(abs(v(vdd) - v(xmacro.bl$line))))
  let line_offset = max(line_offset, vecmax(abs(v(vdd) - v(xmacro.blb$line))))
end
let line_offset_mv = line_offset * 1e3
echo "line_offset_mv = $&line_offset_mv"

* cells against their pattern in the macro and in the copy
set prefix = xmacro.xarray.xr
.include include/cell_check.spice
let cell_errors = op_errors
set prefix = xarray.xr
.include include/cell_check.spice
let cell_errors = cell_errors + op_errors

* each block's share is the current that leaves through its own ground, so
* the shares add up to the whole; what the bitlines lose to the cells is the
* array's and what they lose to the write drivers is the columns'
meas tran array avg i(vss) from=10n to=20n
meas tran decoder avg i(vss_decoder) from=10n to=20n
meas tran control avg i(vss_control) from=10n to=20n
meas tran column avg i(vss_column) from=10n to=20n
meas tran footers_on avg i(vss_copy) from=10n to=20n
let supply_current = i(vdd) + i(vdd_decoder) + i(vdd_control) + i(vdd_column)
meas tran supplied avg supply_current from=10n to=20n
let standby = array + decoder + control + column
let array_pa = array * 1e12
let decoder_pa = decoder * 1e12
let control_pa = control * 1e12
let column_pa = column * 1e12
let periphery_pa = (standby - array) * 1e12
let standby_pa = standby * 1e12
let supplied_pa = -supplied * 1e12
let footers_on_pa = footers_on * 1e12
echo "cell_errors = $&cell_errors"
echo "standby_pa = $&standby_pa"
echo "supplied_pa = $&supplied_pa"
echo "array_pa = $&array_pa"
echo "periphery_pa = $&periphery_pa"
echo "decoder_pa = $&decoder_pa"
echo "control_pa = $&control_pa"
echo "column_pa = $&column_pa"
echo "footers_on_pa = $&footers_on_pa"

* the macro's ratio is the whole macro in standby over the same macro with its
* array's current replaced by the copy's; it means nothing once cells are lost
if cell_errors = 0
  let macro_ratio = standby / (standby - array + footers_on)
  echo "macro_ratio = $&macro_ratio"
else
  echo "cells lost: $&cell_errors, so no ratio is given"
end
.endc
.end
