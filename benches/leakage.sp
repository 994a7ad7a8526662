* cahrel array leakage, standby against every footer on
.include ../build/include/state_array.spice

.param vdd=1.98 inv=0 footers=0

* supplies; bitlines held at vdd as precharge holds them
vdd vdd 0 {vdd}
vbitline bitline 0 {vdd}
vfooter fg 0 {footers*vdd}
rfooter fg fg_in 1k

xarray bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fg_in fg_in fg_in fg_in fg_in fg_in fg_in fg_in
+ fg_in fg_in fg_in fg_in fg_in fg_in fg_in fg_in
+ vdd 0 array

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set prefix = xarray.xr
set sep = _
set inv = 0
foreach state 0 1
  alterparam footers=$state
  reset
  .include include/cell_save.spice
  save v(vdd) vdd#branch vbitline#branch
  tran 100p 20n
  .include include/cell_check.spice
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
