access sequencer through d_cosim, one read, one write and two resets

.include ../include/sequencer_pins.spice

vdd vdd 0 {vdd}
vss vss 0 0

* stimulus, clock edges at 1 ns + k x 2.5 ns
* req is high during the first reset, and high for two edges of the write
* so that the second sample must be ignored. The second reset falls late
* in clock 2 of a third read, with en, wle and se all high.
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
vrst rst_n_src 0 pwl(0 0 7.2n 0 7.25n {vdd} 60.45n {vdd} 60.5n 0 64.7n 0 64.75n {vdd})
vreq req_src 0 pwl(0 {vdd} 7.2n {vdd} 7.25n 0
+ 12.2n 0 12.25n {vdd} 14.7n {vdd} 14.75n 0
+ 32.2n 0 32.25n {vdd} 37.2n {vdd} 37.25n 0
+ 52.2n 0 52.25n {vdd} 54.7n {vdd} 54.75n 0)
vwr wr_src 0 pwl(0 0 32.2n 0 32.25n {vdd} 37.2n {vdd} 37.25n 0)

xdrv_clk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xdrv_rst rst_n_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdrv_req req_src vss vss vdd vdd req sky130_fd_sc_hd__buf_2
xdrv_wr wr_src vss vss vdd vdd wr sky130_fd_sc_hd__buf_2

* the harness takes its clock as an event
aclock [%vd(clk vss)] [clk_event] clock_to_logic
.model clock_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
xdut clk_event rst_n req wr en wle pre_n we se vdd vss sequencer_pins

* macro pin loads, about 100 fF each of gate and route
cload_en en vss 100f
cload_wle wle vss 100f
cload_pre_n pre_n vss 100f
cload_we we vss 100f
cload_se se vss 100f

* highest of the five outputs, for the reset checks
bany any 0 v=max(max(max(v(en), v(wle)), max(v(pre_n), v(we))), v(se))

.tran 10p 72n

* read taken at the edge near 13.5 ns
.meas tran clk_read when v(clk)={vdd/2} rise=1 td=13.2n
.meas tran en_rise when v(en)={vdd/2} rise=1 td=13.2n
.meas tran pre_n_rise when v(pre_n)={vdd/2} rise=1 td=13.2n
.meas tran wle_rise when v(wle)={vdd/2} rise=1 td=13.2n
.meas tran se_rise when v(se)={vdd/2} rise=1 td=13.2n
.meas tran wle_fall when v(wle)={vdd/2} fall=1 td=13.2n
.meas tran se_fall when v(se)={vdd/2} fall=1 td=13.2n
.meas tran en_fall when v(en)={vdd/2} fall=1 td=13.2n
.meas tran pre_n_fall when v(pre_n)={vdd/2} fall=1 td=13.2n
.meas tran read_we_max max v(we) from=13.2n to=33.2n

.meas tran t_en_ns param='(en_rise - clk_read)*1e9'
.meas tran t_pre_n_ns param='(pre_n_rise - clk_read)*1e9'
.meas tran t_wle_ns param='(wle_rise - clk_read)*1e9'
.meas tran t_se_ns param='(se_rise - clk_read)*1e9'
.meas tran t_wle_fall_ns param='(wle_fall - clk_read)*1e9'
.meas tran t_se_fall_ns param='(se_fall - clk_read)*1e9'
.meas tran t_en_fall_ns param='(en_fall - clk_read)*1e9'
.meas tran t_pre_n_fall_ns param='(pre_n_fall - clk_read)*1e9'
.meas tran t_se_minus_wle_ns param='(se_rise - wle_rise)*1e9'

* write taken at the edge near 33.5 ns
.meas tran clk_write when v(clk)={vdd/2} rise=1 td=33.2n
.meas tran write_en_rise when v(en)={vdd/2} rise=1 td=33.2n
.meas tran write_wle_rise when v(wle)={vdd/2} rise=1 td=33.2n
.meas tran write_we_rise when v(we)={vdd/2} rise=1 td=33.2n
.meas tran write_we_fall when v(we)={vdd/2} fall=1 td=33.2n
.meas tran write_wle_fall when v(wle)={vdd/2} fall=1 td=33.2n
.meas tran write_en_fall when v(en)={vdd/2} fall=1 td=33.2n
.meas tran write_se_max max v(se) from=33.2n to=53.2n

.meas tran t_write_en_ns param='(write_en_rise - clk_write)*1e9'
.meas tran t_write_wle_ns param='(write_wle_rise - clk_write)*1e9'
.meas tran t_write_we_ns param='(write_we_rise - clk_write)*1e9'
.meas tran t_write_we_fall_ns param='(write_we_fall - clk_write)*1e9'
.meas tran t_write_wle_fall_ns param='(write_wle_fall - clk_write)*1e9'
.meas tran t_write_en_fall_ns param='(write_en_fall - clk_write)*1e9'

* outputs low through the first reset and from 1.5 ns into the second
.meas tran cut_se find v(se) at=60.45n
.meas tran rst_fall when v(rst_n)={vdd/2} fall=1 td=60n
.meas tran any_fall when v(any)={vdd/2} fall=1 td=60n
.meas tran t_reset_ns param='(any_fall - rst_fall)*1e9'
.meas tran reset_first_max max v(any) from=0 to=13.5n
.meas tran reset_second_max max v(any) from=62n to=72n
.meas tran reset_max_v param='max(reset_first_max, reset_second_max)'
.meas tran reset_errors param='(reset_first_max > 0.1*vdd) + (reset_second_max > 0.1*vdd)'
* wle pulses of the read, the write and the read cut by the second reset
.meas tran wle_read find v(wle) at=19n
.meas tran wle_write find v(wle) at=39n
.meas tran wle_cut find v(wle) at=58.5n
.meas tran accesses param='(wle_read > vdd/2) + (wle_write > vdd/2) + (wle_cut > vdd/2)'
.meas tran accesses_expected param='3'
.meas tran sequence_errors param='(read_we_max > 0.1*vdd) + (write_se_max > 0.1*vdd) + (cut_se < 0.9*vdd)'

.end
