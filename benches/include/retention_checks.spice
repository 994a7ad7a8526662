* one retention case after its transient: the standby state, the split
* just before the wake, the wake access and its read
.include cell_check.spice
set op_bad = "$&op_errors"

* checks on a time scale from the access's clock edge, since a control
* variable keeps only six digits of an absolute time
let since = time - first_edge
setscale since
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let read_margin_min = v(vdd)[0]
let accesses = 0
let read_errors = 0

* least signed cell split a clock before the clock starts
let quiet = -5 * period
meas tran vg find v(xr0.vg) at=$&quiet
meas tran vdd_quiet find v(vdd) at=$&quiet
let split_min = vdd_quiet
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = abs($column % 2 - $inv)
  meas tran q_cell find v(xr0.xc{$column}.q) at=$&quiet
  meas tran qb_cell find v(xr0.xc{$column}.qb) at=$&quiet
  let split = (q_cell - qb_cell) * (2 * bit - 1)
  if split < split_min
    let split_min = split
  end
end

set access = 0
set word = 0
set flip = 0
set read = 1
.include access_check.spice

echo "accesses = $&accesses"
echo "accesses_expected = 1"
if accesses = 1
  let errors = $op_bad + read_errors
  echo "errors = $&errors"
else
  echo "lost access: the sequencer made $&accesses of 1, so no data figure is given"
end
echo "vg = $&vg"
echo "split_min = $&split_min"
echo "read_margin_min = $&read_margin_min"
