export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export CAHREL_ROOT    := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES   = $(CAHREL_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
# the platform's half-adder map put phase+1 on a chain of ha cells that the
# slow corner could not time; plain gates, as the stock gcd does
export ADDER_MAP_FILE :=
export SDC_FILE        = $(CAHREL_ROOT)/flow/sequencer/constraint.sdc
# ORFS takes the first "clk_period" of the SDC as ps for ABC; it is in ns here
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Two corners, each repaired by the flow and each in the final report.
# slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95,
# both as the PDK ships them (the corners asked for exist as such).
SKY130HD_LIB_DIR       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 50 ps beyond zero, so that routing and extraction keep it met
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# About ten flip-flops: a 45 um square die with a 35 um core, which still
# holds one met4 and one met5 strap of the platform's grid (pitch 27 um)
export DIE_AREA        = 0 0 45 45
export CORE_AREA       = 5 5 40 40
export PLACE_DENSITY   = 0.40

# buffer_ports otherwise picks clkdlybuf4s15_1, a delay cell, for every port:
# its 0.6 ns and the reset's slew at fanout 9 cost both setup and removal
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Port budgets follow the clock tree: the SDC gives its port delays against
# the registers' mean clock arrival (signoff's sdc.tcl), so timing is
# repaired once the tree is built and the SDC read again (cts_repair.tcl).
# SDC_FILE is unset by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC   = $(SDC_FILE)
export POST_CTS_TCL    = $(CAHREL_ROOT)/flow/sequencer/cts_repair.tcl

# each corner's worst setup and hold slack, added to the final report
export POST_FINAL_REPORT_TCL = $(CAHREL_ROOT)/flow/sequencer/final_corners.tcl
