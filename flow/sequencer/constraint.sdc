current_design sequencer

set clk_name    clk
set clk_period  2.5
# a neighbouring register of the host: its output reaches our input 20% of
# the period after its clock edge at the latest, and our outputs must reach
# its input 20% of the period before the next edge; at the earliest the host's
# output changes right at its edge and its hold time is taken as zero
set clk_io_pct  0.2
set io_max      [expr {$clk_period * $clk_io_pct}]
set io_min      0.0

create_clock -name $clk_name -period $clk_period [get_ports clk]

# the host's drive and the control lines' load: a ctrl_driver's first stage
# (about 2.5 fF) or the decoder's gates, with the wire into the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n req wr}]
set_load 0.01 [all_outputs]

# 5% on-chip variation on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets against the mean clock arrival at the registers: '-clock clk'
# before the tree, with a reference pin once it is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival $clk_name]
set inputs  [get_ports {rst_n req wr}]
set outputs [all_outputs]
set_input_delay  {*}$outside -max $io_max $inputs
set_input_delay  {*}$outside -min $io_min $inputs
set_output_delay {*}$outside -max $io_max $outputs
set_output_delay {*}$outside -min $io_min $outputs
