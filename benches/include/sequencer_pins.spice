* access sequencer through d_cosim, buffered onto the macro pins
.subckt sequencer_pins clk rst_n req wr en wle pre_n we se vdd vss

* clk is an event node. A clock made in the analog domain puts four
* breakpoints a period into the whole macro's transient, while the logic
* needs only its edges.

* pins into logic
ain [%vd(rst_n vss) %vd(req vss) %vd(wr vss)] [rst_n_d req_d wr_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* verilated rtl
* delay stands in for the clock-to-output time of a flop, because d_cosim
* otherwise holds every output change for 1 ns. The 100 ps is split as
* 99 ps here and 1 ps in the hold gates below.
alogic [clk rst_n_d req_d wr_d] [en_c wle_c pre_n_c we_c se_c] sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/sequencer/sequencer_cosim.so" delay=99p

* outputs held low in reset
* d_cosim never initialises the last output values it compares against, and
* drops a change that matches one. The wrapper drives every output high from
* the start of the run to the first clock edge or the end of reset, and
* release, which is rst_n 200 ps late and so after any reset response of the
* logic, keeps that pulse off the pins without moving reset timing.
ahold [%vd(rst_n vss)] [release] to_release
.model to_release adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p
ahold_en [en_c release] en_d hold_gate
ahold_wle [wle_c release] wle_d hold_gate
ahold_pre_n [pre_n_c release] pre_n_d hold_gate
ahold_we [we_c release] we_d hold_gate
ahold_se [se_c release] se_d hold_gate
.model hold_gate d_and rise_delay=1p fall_delay=1p

* logic onto pins
aout [en_d wle_d pre_n_d we_d se_d] [%vd(en_a vss) %vd(wle_a vss) %vd(pre_n_a vss) %vd(we_a vss) %vd(se_a vss)] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
xbuf_en en_a vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_wle wle_a vss vss vdd vdd wle sky130_fd_sc_hd__buf_2
xbuf_pre_n pre_n_a vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2
xbuf_we we_a vss vss vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_se se_a vss vss vdd vdd se sky130_fd_sc_hd__buf_2
.ends sequencer_pins
