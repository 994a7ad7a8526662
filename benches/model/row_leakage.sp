* cahrel model run: one row's leakage with its footer off and on, and its standby vg
.include ../../build/include/state_row_cells.spice
.include ../../cells/array_schematic.spice

.param vdd=1.8 inv=0 footers=0 wire=1

* supplies; bitlines held at vdd as precharge holds them
vdd vdd 0 {vdd}
vbitline bitline 0 {vdd}
vfooter fg 0 {footers*vdd}
rfooter fg fg_in 1k

xr0 bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline 0 fg_in vdd 0 row_schematic

.control
set rows = ( 0 )
set prefix = xr
set sep = .
set inv = 0
foreach state 0 1
  alterparam footers=$state
  reset
  .include ../include/cell_save.spice
  save v(vdd) vdd#branch vbitline#branch
  tran 100p 20n
  .include ../include/cell_check.spice
  let state_errors = op_errors
  meas tran supply avg i(vdd) from=10n to=20n
  meas tran bitlines avg i(vbitline) from=10n to=20n
  let leakage = -(supply + bitlines)
  if $state = 0
    set standby = $&leakage
    set standby_errors = "$&state_errors"
  else
    set footers_on = $&leakage
    set footers_on_errors = "$&state_errors"
  end
end
let standby_pa = $standby * 1e12
let footers_on_pa = $footers_on * 1e12
let ratio = $standby / $footers_on
echo "standby_pa = $&standby_pa"
echo "footers_on_pa = $&footers_on_pa"
* a ratio means nothing once the standby cells have lost their data
if $standby_errors + $footers_on_errors = 0
  echo "ratio = $&ratio"
else
  echo "cells lost: $standby_errors in standby, $footers_on_errors with the footers on, so no ratio is given"
end
.endc
.end
