* each control line from its driver's input (pre_n, se, we) at 50 % to the
* line at the columns (pre_n_column, se_column, we_column) at 10 and 90 %,
* the slowest of both edges of the three lines
.control
save v(vdd) v(pre_n) v(se) v(we) v(pre_n_column) v(se_column) v(we_column)
run
let half = v(vdd)[0] * 0.5
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
let edge_ns = 0
let settle_ns = 0
foreach line pre_n se we
  meas tran start_up when v($line)=$&half rise=1
  meas tran start_down when v($line)=$&half fall=1
  meas tran up_low when v({$line}_column)=$&low rise=1
  meas tran up_high when v({$line}_column)=$&high rise=1
  meas tran down_high when v({$line}_column)=$&high fall=1
  meas tran down_low when v({$line}_column)=$&low fall=1
  let edge_ns = max(edge_ns, max(up_high - up_low, down_low - down_high) * 1e9)
  let settle_ns = max(settle_ns, max(up_high - start_up, down_low - start_down) * 1e9)
end
echo "edge_ns = $&edge_ns"
echo "settle_ns = $&settle_ns"
.endc
