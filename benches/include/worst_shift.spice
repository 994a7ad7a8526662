* the gated-ground worst threshold pattern (A. Agarwal, H. Li and K. Roy,
* DRG-Cache, DAC 2002, section 4.4) at pattern_scale sigma on row 0, set
* after each reset, which drops every alter. The pattern follows each cell's
* data, so the side that holds 0 is named first. A pfet's delvto adds to its
* negative vth0, so a positive shift makes it fast.
let shift_error = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = abs($column % 2 - $inv)
  if bit = 1
    set zero = qb
    set one = q
  else
    set zero = q
    set one = qb
  end
  * on pull-down of the 0 node, slow
  set device = m.xr0.xc{$column}.xpd_{$zero}.msky130_fd_pr__nfet_01v8
  let base = @{$device}[delvto]
  let wanted = base + pattern_scale * sigma_pd
  alter @{$device}[delvto] = wanted
  let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
  * off pull-up of the 0 node, fast
  set device = m.xr0.xc{$column}.xpu_{$zero}.msky130_fd_pr__pfet_01v8
  let base = @{$device}[delvto]
  let wanted = base + pattern_scale * sigma_pu
  alter @{$device}[delvto] = wanted
  let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
  * access device of the 0 node, fast
  set device = m.xr0.xc{$column}.xpg_{$zero}.msky130_fd_pr__nfet_01v8
  let base = @{$device}[delvto]
  let wanted = base - pattern_scale * sigma_pg
  alter @{$device}[delvto] = wanted
  let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
  * off pull-down of the 1 node, fast
  set device = m.xr0.xc{$column}.xpd_{$one}.msky130_fd_pr__nfet_01v8
  let base = @{$device}[delvto]
  let wanted = base - pattern_scale * sigma_pd
  alter @{$device}[delvto] = wanted
  let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
  * on pull-up of the 1 node, slow
  set device = m.xr0.xc{$column}.xpu_{$one}.msky130_fd_pr__pfet_01v8
  let base = @{$device}[delvto]
  let wanted = base - pattern_scale * sigma_pu
  alter @{$device}[delvto] = wanted
  let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
  * access device of the 1 node, fast
  set device = m.xr0.xc{$column}.xpg_{$one}.msky130_fd_pr__nfet_01v8
  let base = @{$device}[delvto]
  let wanted = base - pattern_scale * sigma_pg
  alter @{$device}[delvto] = wanted
  let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
end

* footer, slow
set device = m.xr0.xfooter.msky130_fd_pr__nfet_01v8
let base = @{$device}[delvto]
let wanted = base + pattern_scale * sigma_footer
alter @{$device}[delvto] = wanted
let shift_error = max(shift_error, abs(@{$device}[delvto] - wanted))
let shift_error_uv = shift_error * 1e6
echo "shift_error_uv = $&shift_error_uv"
