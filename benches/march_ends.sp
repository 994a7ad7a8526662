* cahrel march on the end words: 0, 7, 8 and 15 written and read both ways
.include include/sequencer_pins.spice
.include include/host.spice
.include ../build/include/stimulus_march_ends.spice
.include ../build/include/state_macro.spice
.include ../cells/macro.spice

.param vdd=1.8 inv=0 wire=1 first=0

* first=1 stops after the standby check and writes its state to start.ic
* (scripts/two_pass.tcl)
.csparam first_pass={first}

xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en wle pre_n we se vdd vss macro

vdd vdd 0 {vdd}
vss vss 0 0
vhost vdd_host 0 {vdd}
aclock [clk] clock_source
.model clock_source d_source(input_file="$ROOT/build/include/clock_march_ends.txt")

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set prefix = xmacro.xarray.xr
set sep = _
set wordline = xmacro.wl
let period = 2.5n
let first_edge = 5n + 4 * period

set inv = 0
if const.first_pass = 1
  set start_file = start.ic
end
.include include/standby_check.spice
if const.first_pass = 1
  quit
end
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xmacro.wl0) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl15)
tran 20p 350n 0 1n
let since = time - first_edge
setscale since
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let read_margin_min = v(vdd)[0]
let accesses = 0
let read_errors = 0

* the flipped pattern is written to the four words and read, then the
* starting pattern
let access_index = 0
foreach flip 1 0
  foreach read 0 1
    foreach word 0 7 8 15
      set access = "$&access_index"
      .include include/access_check.spice
      let access_index = access_index + 1
    end
  end
end

echo "accesses = $&accesses"
echo "accesses_expected = 16"
if accesses = 16
  let errors = $op_bad + read_errors
  echo "errors = $&errors"
  echo "read_margin_min = $&read_margin_min"
else
  echo "lost access: the sequencer made $&accesses of 16, so no data figure is given"
end
.endc
.end
