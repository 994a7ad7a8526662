* cahrel retention: one row through droop and ground bounce, 1 ms of standby, wake and read
.include include/sequencer_pins.spice
.include include/host.spice
.include ../build/include/stimulus_retention.spice
.include ../build/include/state_row.spice
.include ../cells/array_schematic.spice
.include ../cells/decoder_schematic.spice
.include ../cells/ctrl_driver_schematic.spice

.param vdd=1.8 inv=0 start=0 wire=1
.include include/retention_row.spice

.control
set rows = ( 0 )
set prefix = xr
set sep = .
set wordline = wl
let period = 2.5n
let first_edge = 1000000n + 4 * period

foreach start 0 1
  foreach pattern 0 1
    set inv = $pattern
    alterparam inv=$pattern
    alterparam start=$start
    reset
    .include include/cell_save.spice
    save v(vdd) v(wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
    tran 100p 1000040n 0 50u
    .include include/retention_checks.spice
    destroy all
    delete all
  end
end
.endc
.end
