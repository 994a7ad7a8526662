* standby state from a short transient, so that the long one keeps only the
* nodes its checks read; reset starts the sequencer afresh for it
.include cell_save.spice
save v(vdd)
tran 1p 2p
.include cell_check.spice
set op_bad = "$&op_errors"
destroy all
delete all
reset
