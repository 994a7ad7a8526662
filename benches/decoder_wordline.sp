decoder into the drawn array: wle to wordline from standby
.include ../build/include/state_array.spice

.param inv=0

vdd vdd 0 {vdd}
vhost vdd_host 0 {vdd}

* word 10 on the address; en, then wle one 2.5 ns clock later, as the
* sequencer drives them through standard cells
vaccess source_en 0 pwl(0 0 2n 0 2.1n {vdd})
vwordline source_wle 0 pwl(0 0 4.5n 0 4.6n {vdd})
xen source_en 0 0 vdd_host vdd_host en sky130_fd_sc_hd__buf_2
xwle source_wle 0 0 vdd_host vdd_host wle sky130_fd_sc_hd__buf_2
xaddress0 0 0 0 vdd_host vdd_host a0 sky130_fd_sc_hd__buf_2
xaddress1 vdd_host 0 0 vdd_host vdd_host a1 sky130_fd_sc_hd__buf_2
xaddress2 0 0 0 vdd_host vdd_host a2 sky130_fd_sc_hd__buf_2
xaddress3 vdd_host 0 0 vdd_host vdd_host a3 sky130_fd_sc_hd__buf_2

xdecoder a0 a1 a2 a3 en wle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ vdd 0 decoder

* the array with its bitlines held at vdd, as precharge holds them
vbitline bitline 0 {vdd}
xarray bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ vdd 0 array

.tran 10p 8n 0 20p

.control
save v(vdd) v(en) v(wle) v(wl10) v(fg10) v(wl9) v(wl11)
run
let half = v(vdd)[0] * 0.5
meas tran en_to_fg trig v(en) val=$&half rise=1 targ v(fg10) val=$&half rise=1
meas tran wle_to_wl trig v(wle) val=$&half rise=1 targ v(wl10) val=$&half rise=1
let en_to_fg_ns = en_to_fg * 1e9
let wle_to_wl_ns = wle_to_wl * 1e9

* the neighbours of the word stay low
let neighbour_mv = max(vecmax(abs(v(wl9))), vecmax(abs(v(wl11)))) * 1e3
echo "en_to_fg_ns = $&en_to_fg_ns"
echo "wle_to_wl_ns = $&wle_to_wl_ns"
echo "neighbour_mv = $&neighbour_mv"
.endc

.end
