* cahrel macro: standby through droop and bounce, wake, read, write the inverse, read
.include include/sequencer_pins.spice
.include include/host.spice
.include ../build/include/stimulus_macro.spice
.include ../build/include/state_macro_schematic.spice
.include ../cells/array_schematic.spice
.include ../cells/decoder_schematic.spice
.include ../cells/ctrl_driver_schematic.spice
.include ../cells/macro_schematic.spice

.param vdd=1.8 inv=0 wire=1 first=0

* the pattern for the checks; first=1 stops after the standby check and
* writes its state to start.ic (scripts/two_pass.tcl)
.csparam pattern={inv}
.csparam first_pass={first}

xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en wle pre_n we se vdd vss macro_schematic

* macro supply: droop to 1.46 V for 20 ns with 100 mV ground bounce, then 1 ms
* of standby before the clock starts, so that a disturbed cell has time to flip
vdd vdd 0 PWL(0 {vdd} 10n {vdd} 11n 1.46 31n 1.46 32n {vdd})
vss vss 0 PWL(0 0 14n 0 15n 0.1 17n 0.1 18n 0 22n 0 23n -0.1 25n -0.1 26n 0)
vhost vdd_host 0 {vdd}

* clock edges from 1 ms on; before that the sequencer's outputs are static,
* so the macro sees the same pins as with a running clock
aclock [clk] clock_source
.model clock_source d_source(input_file="$ROOT/build/include/clock_macro.txt")

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set prefix = xmacro.xarray.xr
set sep = .
set wordline = xmacro.wl
let period = 2.5n
let first_edge = 1000000n + 4 * period

set inv = "$&const.pattern"
if const.first_pass = 1
  set start_file = start.ic
end
.include include/standby_check.spice
if const.first_pass = 1
  quit
end
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7)
save v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
tran 100p 1001000n 0 50u

* checks on a time scale from the first access's clock edge, since a
* control variable keeps only six digits of an absolute time
let since = time - first_edge
setscale since
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let read_margin_min = v(vdd)[0]
let accesses = 0

* step 0 reads every word after the wake (accesses 0 to 15), step 1
* writes the inverse and step 2 reads it back
let read_errors = 0
let access_index = 0
foreach step 0 1 2
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set access = "$&access_index"
    set read = 1
    set flip = 1
    if $step = 1
      set read = 0
    end
    if $step = 0
      set flip = 0
    end
    .include include/access_check.spice
    let access_index = access_index + 1
  end
  if $step = 0
    let wake_errors = read_errors
    let read_errors = 0
  end
end
let march_errors = read_errors

echo "accesses = $&accesses"
echo "accesses_expected = 48"
if accesses = 48
  let errors = $op_bad + wake_errors + march_errors
  echo "errors = $&errors"
  echo "march_errors = $&march_errors"
  echo "read_margin_min = $&read_margin_min"
else
  echo "lost access: the sequencer made $&accesses of 48, so no data figure is given"
end
.endc
.end
