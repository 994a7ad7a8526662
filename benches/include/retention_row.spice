* the row, its decoder and sixteen columns, with the droop and bounce of
* the retention cases and the clock that wakes them
* start 0 holds standby at vdd from the operating point, then droops to 1.46 V
* for 20 ns; start 1 settles standby at 1.46 V and takes only the return edge.
* Ground bounces by 100 mV both ways in the droop and again on the return.
vdd vdd 0 PWL(0 {start > 0.5 ? 1.46 : vdd} 10n {start > 0.5 ? 1.46 : vdd} 11n 1.46 31n 1.46 32n {vdd})
vss vss 0 PWL(0 0 14n 0 15n 0.1 17n 0.1 18n 0 22n 0 23n -0.1 25n -0.1 26n 0 29n 0 30n 0.1 32n 0.1 33n 0)
vhost vdd_host 0 {vdd}

* the row wakes 1 ms after the last disturbance edge, when the clock starts
aclock [clk] clock_source
.model clock_source d_source(input_file="$ROOT/build/include/clock_retention.txt")

xdecoder a0 a1 a2 a3 en wle wl0 wl_idle1 wl_idle2 wl_idle3 wl_idle4 wl_idle5 wl_idle6 wl_idle7 wl_idle8 wl_idle9 wl_idle10 wl_idle11 wl_idle12 wl_idle13 wl_idle14 wl_idle15 fg0 fg_idle1 fg_idle2 fg_idle3 fg_idle4 fg_idle5 fg_idle6 fg_idle7 fg_idle8 fg_idle9 fg_idle10 fg_idle11 fg_idle12 fg_idle13 fg_idle14 fg_idle15 vdd vss decoder_schematic
xr0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 fg0 vdd vss row_schematic

* columns and their control lines
xpre_n_driver pre_n pre_n_column vdd vss ctrl_driver_schematic
xse_driver se se_column vdd vss ctrl_driver_schematic
xwe_driver we we_column vdd vss ctrl_driver_schematic
xprecharge0 pre_n_column bl0 blb0 vdd precharge
xsense0 se_column bl0 blb0 q0 vdd vss sense_amp
xwrite0 we_column d0 bl0 blb0 vdd vss write_driver
xprecharge1 pre_n_column bl1 blb1 vdd precharge
xsense1 se_column bl1 blb1 q1 vdd vss sense_amp
xwrite1 we_column d1 bl1 blb1 vdd vss write_driver
xprecharge2 pre_n_column bl2 blb2 vdd precharge
xsense2 se_column bl2 blb2 q2 vdd vss sense_amp
xwrite2 we_column d2 bl2 blb2 vdd vss write_driver
xprecharge3 pre_n_column bl3 blb3 vdd precharge
xsense3 se_column bl3 blb3 q3 vdd vss sense_amp
xwrite3 we_column d3 bl3 blb3 vdd vss write_driver
xprecharge4 pre_n_column bl4 blb4 vdd precharge
xsense4 se_column bl4 blb4 q4 vdd vss sense_amp
xwrite4 we_column d4 bl4 blb4 vdd vss write_driver
xprecharge5 pre_n_column bl5 blb5 vdd precharge
xsense5 se_column bl5 blb5 q5 vdd vss sense_amp
xwrite5 we_column d5 bl5 blb5 vdd vss write_driver
xprecharge6 pre_n_column bl6 blb6 vdd precharge
xsense6 se_column bl6 blb6 q6 vdd vss sense_amp
xwrite6 we_column d6 bl6 blb6 vdd vss write_driver
xprecharge7 pre_n_column bl7 blb7 vdd precharge
xsense7 se_column bl7 blb7 q7 vdd vss sense_amp
xwrite7 we_column d7 bl7 blb7 vdd vss write_driver
xprecharge8 pre_n_column bl8 blb8 vdd precharge
xsense8 se_column bl8 blb8 q8 vdd vss sense_amp
xwrite8 we_column d8 bl8 blb8 vdd vss write_driver
xprecharge9 pre_n_column bl9 blb9 vdd precharge
xsense9 se_column bl9 blb9 q9 vdd vss sense_amp
xwrite9 we_column d9 bl9 blb9 vdd vss write_driver
xprecharge10 pre_n_column bl10 blb10 vdd precharge
xsense10 se_column bl10 blb10 q10 vdd vss sense_amp
xwrite10 we_column d10 bl10 blb10 vdd vss write_driver
xprecharge11 pre_n_column bl11 blb11 vdd precharge
xsense11 se_column bl11 blb11 q11 vdd vss sense_amp
xwrite11 we_column d11 bl11 blb11 vdd vss write_driver
xprecharge12 pre_n_column bl12 blb12 vdd precharge
xsense12 se_column bl12 blb12 q12 vdd vss sense_amp
xwrite12 we_column d12 bl12 blb12 vdd vss write_driver
xprecharge13 pre_n_column bl13 blb13 vdd precharge
xsense13 se_column bl13 blb13 q13 vdd vss sense_amp
xwrite13 we_column d13 bl13 blb13 vdd vss write_driver
xprecharge14 pre_n_column bl14 blb14 vdd precharge
xsense14 se_column bl14 blb14 q14 vdd vss sense_amp
xwrite14 we_column d14 bl14 blb14 vdd vss write_driver
xprecharge15 pre_n_column bl15 blb15 vdd precharge
xsense15 se_column bl15 blb15 q15 vdd vss sense_amp
xwrite15 we_column d15 bl15 blb15 vdd vss write_driver

* bitlines: 21.2 fF of wiring in the extracted array, and 5 fF for the other 15 rows' access drains
cw_bl0 bl0 vss {26.2f*wire}
cw_blb0 blb0 vss {26.2f*wire}
cw_bl1 bl1 vss {26.2f*wire}
cw_blb1 blb1 vss {26.2f*wire}
cw_bl2 bl2 vss {26.2f*wire}
cw_blb2 blb2 vss {26.2f*wire}
cw_bl3 bl3 vss {26.2f*wire}
cw_blb3 blb3 vss {26.2f*wire}
cw_bl4 bl4 vss {26.2f*wire}
cw_blb4 blb4 vss {26.2f*wire}
cw_bl5 bl5 vss {26.2f*wire}
cw_blb5 blb5 vss {26.2f*wire}
cw_bl6 bl6 vss {26.2f*wire}
cw_blb6 blb6 vss {26.2f*wire}
cw_bl7 bl7 vss {26.2f*wire}
cw_blb7 blb7 vss {26.2f*wire}
cw_bl8 bl8 vss {26.2f*wire}
cw_blb8 blb8 vss {26.2f*wire}
cw_bl9 bl9 vss {26.2f*wire}
cw_blb9 blb9 vss {26.2f*wire}
cw_bl10 bl10 vss {26.2f*wire}
cw_blb10 blb10 vss {26.2f*wire}
cw_bl11 bl11 vss {26.2f*wire}
cw_blb11 blb11 vss {26.2f*wire}
cw_bl12 bl12 vss {26.2f*wire}
cw_blb12 blb12 vss {26.2f*wire}
cw_bl13 bl13 vss {26.2f*wire}
cw_blb13 blb13 vss {26.2f*wire}
cw_bl14 bl14 vss {26.2f*wire}
cw_blb14 blb14 vss {26.2f*wire}
cw_bl15 bl15 vss {26.2f*wire}
cw_blb15 blb15 vss {26.2f*wire}

* the other rows' wordlines and footer gates as extracted
cw_wl_idle1 wl_idle1 vss {24.5f*wire}
cw_fg_idle1 fg_idle1 vss {12.5f*wire}
cw_wl_idle2 wl_idle2 vss {24.5f*wire}
cw_fg_idle2 fg_idle2 vss {12.5f*wire}
cw_wl_idle3 wl_idle3 vss {24.5f*wire}
cw_fg_idle3 fg_idle3 vss {12.5f*wire}
cw_wl_idle4 wl_idle4 vss {24.5f*wire}
cw_fg_idle4 fg_idle4 vss {12.5f*wire}
cw_wl_idle5 wl_idle5 vss {24.5f*wire}
cw_fg_idle5 fg_idle5 vss {12.5f*wire}
cw_wl_idle6 wl_idle6 vss {24.5f*wire}
cw_fg_idle6 fg_idle6 vss {12.5f*wire}
cw_wl_idle7 wl_idle7 vss {24.5f*wire}
cw_fg_idle7 fg_idle7 vss {12.5f*wire}
cw_wl_idle8 wl_idle8 vss {24.5f*wire}
cw_fg_idle8 fg_idle8 vss {12.5f*wire}
cw_wl_idle9 wl_idle9 vss {24.5f*wire}
cw_fg_idle9 fg_idle9 vss {12.5f*wire}
cw_wl_idle10 wl_idle10 vss {24.5f*wire}
cw_fg_idle10 fg_idle10 vss {12.5f*wire}
cw_wl_idle11 wl_idle11 vss {24.5f*wire}
cw_fg_idle11 fg_idle11 vss {12.5f*wire}
cw_wl_idle12 wl_idle12 vss {24.5f*wire}
cw_fg_idle12 fg_idle12 vss {12.5f*wire}
cw_wl_idle13 wl_idle13 vss {24.5f*wire}
cw_fg_idle13 fg_idle13 vss {12.5f*wire}
cw_wl_idle14 wl_idle14 vss {24.5f*wire}
cw_fg_idle14 fg_idle14 vss {12.5f*wire}
cw_wl_idle15 wl_idle15 vss {24.5f*wire}
cw_fg_idle15 fg_idle15 vss {12.5f*wire}
cw_wl0 wl0 vss {24.5f*wire}
cw_fg0 fg0 vss {12.5f*wire}

* column control lines: 45 um of metal2 at 0.18 fF/um
cw_pre_n pre_n_column vss {8.1f*wire}
cw_se se_column vss {8.1f*wire}
cw_we we_column vss {8.1f*wire}
