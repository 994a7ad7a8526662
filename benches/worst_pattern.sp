* cahrel worst pattern: the retention case with the gated-ground worst threshold pattern on row 0
.include include/sequencer_pins.spice
.include include/host.spice
.include ../build/include/stimulus_retention.spice
.include ../build/include/state_row.spice
.include ../cells/array_schematic.spice
.include ../cells/decoder_schematic.spice
.include ../cells/ctrl_driver_schematic.spice

.param vdd=1.8 inv=0 start=0 wire=1 scale=3

* threshold sigma of each device of the row from the kit's mismatch model for
* its size, as the kit's own delvto scales its matching constant
.csparam sigma_pd = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor/sqrt(0.64*0.15)*(0.008*8/0.15+0.992)*(0.035*7/0.64+0.965)*(0.001*56/(0.64*0.15)+0.999)}
.csparam sigma_pg = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor/sqrt(0.42*0.15)*(0.008*8/0.15+0.992)*(0.035*7/0.42+0.965)*(0.001*56/(0.42*0.15)+0.999)}
.csparam sigma_pu = {sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor/sqrt(0.42*0.5)}
.csparam sigma_footer = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor/sqrt(24*0.15)*(0.008*8/0.15+0.992)*(0.035*7/24+0.965)*(0.001*56/(24*0.15)+0.999)}
.csparam pattern_scale = {scale}

.include include/retention_row.spice

.control
set rows = ( 0 )
set prefix = xr
set sep = .
set wordline = wl
let period = 2.5n
let first_edge = 1000000n + 4 * period
let sigma_pd_mv = sigma_pd * 1e3
let sigma_pg_mv = sigma_pg * 1e3
let sigma_pu_mv = sigma_pu * 1e3
let sigma_footer_mv = sigma_footer * 1e3
echo "scale = $&pattern_scale"
echo "sigma_pd_mv = $&sigma_pd_mv"
echo "sigma_pg_mv = $&sigma_pg_mv"
echo "sigma_pu_mv = $&sigma_pu_mv"
echo "sigma_footer_mv = $&sigma_footer_mv"

foreach start 0 1
  foreach pattern 0 1
    set inv = $pattern
    alterparam inv=$pattern
    alterparam start=$start
    reset
    .include include/worst_shift.spice
    .include include/cell_save.spice
    save v(vdd) v(wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
    tran 100p 1000040n 0 10u
    .include include/retention_checks.spice
    destroy all
    delete all
  end
end
.endc
.end
