* cahrel supply power: reads and writes alternating at 50 MHz
.include include/sequencer_pins.spice
.include include/host.spice
.include ../build/include/stimulus_power.spice
.include ../build/include/state_macro_schematic.spice
.include ../cells/array_schematic.spice
.include ../cells/decoder_schematic.spice
.include ../cells/ctrl_driver_schematic.spice
.include ../cells/macro_schematic.spice

.param vdd=1.8 inv=0 wire=1

xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ en wle pre_n we se vdd vss macro_schematic

* the macro alone on vdd; sequencer and host registers on vdd_host
vdd vdd 0 {vdd}
vss vss 0 0
vhost vdd_host 0 {vdd}
aclock [clk] clock_source
.model clock_source d_source(input_file="$ROOT/build/include/clock_power.txt")

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set prefix = xmacro.xarray.xr
set sep = .
set wordline = xmacro.wl
let period = 2.5n
let first_edge = 5n + 4 * period

set inv = 0
.include include/standby_check.spice
save v(vdd) i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xmacro.wl3) v(xmacro.wl5) v(xmacro.wl10) v(xmacro.wl12)
tran 20p 190n 0 200p
meas tran supply_current avg i(vdd) from=15n to=175n
let power_mw = -supply_current * v(vdd)[0] * 1e3

let since = time - first_edge
setscale since
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let read_margin_min = v(vdd)[0]
let accesses = 0
let read_errors = 0

* each word is written with its pattern, flipped for words 3 and 5, and read back
let access_index = 0
foreach word 3 12 5 10
  set flip = 0
  if $word % 2 = 1
    set flip = 1
  end
  foreach read 0 1
    set access = "$&access_index"
    .include include/access_check.spice
    let access_index = access_index + 1
  end
end

echo "accesses = $&accesses"
echo "accesses_expected = 8"
if accesses = 8
  let errors = $op_bad + read_errors
  echo "errors = $&errors"
  echo "power_mw = $&power_mw"
else
  echo "lost access: the sequencer made $&accesses of 8, so no data figure is given"
end
.endc
.end
