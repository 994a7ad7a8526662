* standby state from a short transient, so that the long one keeps only the
* nodes its checks read; reset starts the sequencer afresh for it. With
* start_file set, the state is also written there as .ic lines
.include cell_save.spice
save v(vdd)
tran 1p 2p
.include cell_check.spice
set op_bad = "$&op_errors"
if $?start_file
  wrnodev $start_file
end
destroy all
delete all
reset
