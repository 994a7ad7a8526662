decoder block bench

.param wire=1
vsup vdd 0 {vdd}

* address 5 with en low and a wle pulse, then reads of 5 and 10 in 2.5 ns clocks
vsrc_a0 src_a0 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
vsrc_a1 src_a1 0 pwl(0 0 18n 0 18.1n {vdd})
vsrc_a2 src_a2 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
vsrc_a3 src_a3 0 pwl(0 0 18n 0 18.1n {vdd})
vsrc_en src_en 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
vsrc_wle src_wle 0 pwl(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0
+ 8.5n 0 8.6n {vdd} 13.5n {vdd} 13.6n 0 23.5n 0 23.6n {vdd} 28.5n {vdd} 28.6n 0)

xbuf_a0 src_a0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbuf_a1 src_a1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbuf_a2 src_a2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xbuf_a3 src_a3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbuf_en src_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_wle src_wle 0 0 vdd vdd wle sky130_fd_sc_hd__buf_2

* wle runs the height of the decoder
cw_wle wle 0 9f $ 75 um at 0.12 fF/um

xdut a0 a1 a2 a3 en wle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ vdd 0 decoder

* wordline loads, 32 access gates as one device and the wire across the row
xaccess0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl0 wl0 0 9f $ 75 um at 0.12 fF/um
xaccess1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl1 wl1 0 9f $ 75 um at 0.12 fF/um
xaccess2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl2 wl2 0 9f $ 75 um at 0.12 fF/um
xaccess3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl3 wl3 0 9f $ 75 um at 0.12 fF/um
xaccess4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl4 wl4 0 9f $ 75 um at 0.12 fF/um
xaccess5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl5 wl5 0 9f $ 75 um at 0.12 fF/um
xaccess6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl6 wl6 0 9f $ 75 um at 0.12 fF/um
xaccess7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl7 wl7 0 9f $ 75 um at 0.12 fF/um
xaccess8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl8 wl8 0 9f $ 75 um at 0.12 fF/um
xaccess9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl9 wl9 0 9f $ 75 um at 0.12 fF/um
xaccess10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl10 wl10 0 9f $ 75 um at 0.12 fF/um
xaccess11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl11 wl11 0 9f $ 75 um at 0.12 fF/um
xaccess12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl12 wl12 0 9f $ 75 um at 0.12 fF/um
xaccess13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl13 wl13 0 9f $ 75 um at 0.12 fF/um
xaccess14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl14 wl14 0 9f $ 75 um at 0.12 fF/um
xaccess15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl15 wl15 0 9f $ 75 um at 0.12 fF/um

* footer gates and the short run to the footer
xfooter0 0 fg0 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg0 fg0 0 1.2f $ 10 um at 0.12 fF/um
xfooter1 0 fg1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg1 fg1 0 1.2f $ 10 um at 0.12 fF/um
xfooter2 0 fg2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg2 fg2 0 1.2f $ 10 um at 0.12 fF/um
xfooter3 0 fg3 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg3 fg3 0 1.2f $ 10 um at 0.12 fF/um
xfooter4 0 fg4 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg4 fg4 0 1.2f $ 10 um at 0.12 fF/um
xfooter5 0 fg5 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg5 fg5 0 1.2f $ 10 um at 0.12 fF/um
xfooter6 0 fg6 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg6 fg6 0 1.2f $ 10 um at 0.12 fF/um
xfooter7 0 fg7 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg7 fg7 0 1.2f $ 10 um at 0.12 fF/um
xfooter8 0 fg8 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg8 fg8 0 1.2f $ 10 um at 0.12 fF/um
xfooter9 0 fg9 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg9 fg9 0 1.2f $ 10 um at 0.12 fF/um
xfooter10 0 fg10 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg10 fg10 0 1.2f $ 10 um at 0.12 fF/um
xfooter11 0 fg11 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg11 fg11 0 1.2f $ 10 um at 0.12 fF/um
xfooter12 0 fg12 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg12 fg12 0 1.2f $ 10 um at 0.12 fF/um
xfooter13 0 fg13 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg13 fg13 0 1.2f $ 10 um at 0.12 fF/um
xfooter14 0 fg14 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg14 fg14 0 1.2f $ 10 um at 0.12 fF/um
xfooter15 0 fg15 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_fg15 fg15 0 1.2f $ 10 um at 0.12 fF/um

.tran 5p 34n

.control
save v(vdd) v(en) v(wle) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(fg0) v(fg1) v(fg2) v(fg3) v(fg4) v(fg5) v(fg6) v(fg7)
+ v(fg8) v(fg9) v(fg10) v(fg11) v(fg12) v(fg13) v(fg14) v(fg15)
run

let half = v(vdd)[0] * 0.5
let high = v(vdd)[0] * 0.9

* selected rows, en to fg at 90% and wle to wl at 50%
meas tran en_fg5 trig v(en) val=$&half rise=1 targ v(fg5) val=$&high rise=1
meas tran en_fg10 trig v(en) val=$&half rise=2 targ v(fg10) val=$&high rise=1
meas tran wle_wl5 trig v(wle) val=$&half rise=2 targ v(wl5) val=$&half rise=1
meas tran wle_wl10 trig v(wle) val=$&half rise=3 targ v(wl10) val=$&half rise=1
let en_to_fg_ns = max(en_fg5, en_fg10) * 1e9
let wle_to_wl_ns = max(wle_wl5, wle_wl10) * 1e9

* rows 5 and 10 are idle outside their own access, every other row always
meas tran idle_wl5_before max v(wl5) from=0 to=6n
meas tran idle_wl5_after max v(wl5) from=17n to=34n
meas tran idle_fg5_before max v(fg5) from=0 to=6n
meas tran idle_fg5_after max v(fg5) from=17n to=34n
meas tran idle_wl10 max v(wl10) from=0 to=21n
meas tran idle_fg10 max v(fg10) from=0 to=21n
let wl_peak = max(max(idle_wl5_before, idle_wl5_after), idle_wl10)
let fg_peak = max(max(idle_fg5_before, idle_fg5_after), idle_fg10)
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let wl_peak = max(wl_peak, vecmax(v(wl$row)))
  let fg_peak = max(fg_peak, vecmax(v(fg$row)))
end
let unselected_wl_max_mv = wl_peak * 1e3
let unselected_fg_max_mv = fg_peak * 1e3

print en_to_fg_ns wle_to_wl_ns unselected_wl_max_mv unselected_fg_max_mv
.endc

.end
