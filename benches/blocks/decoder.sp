decoder block bench

.param wire=1 word=5 droop=0
.param bit0={word - 2*floor(word/2)} bit1={floor(word/2) - 2*floor(word/4)}
.param bit2={floor(word/4) - 2*floor(word/8)} bit3={floor(word/8)}

* the block on supplies of its own; droop 1 takes it from vdd down to 1.46 V
* and back with 100 mV of ground bounce both ways, as the retention cases do,
* and droop 2 starts at 1.46 V and takes only the return edge
vdd vdd 0 PWL(0 {droop > 1.5 ? 1.46 : vdd} 10n {droop > 1.5 ? 1.46 : vdd}
+ 11n {droop > 0.5 ? 1.46 : vdd} 31n {droop > 0.5 ? 1.46 : vdd} 32n {vdd})
vss vss 0 PWL(0 0 14n 0 15n {droop > 0.5 ? 0.1 : 0} 17n {droop > 0.5 ? 0.1 : 0} 18n 0
+ 22n 0 23n {droop > 0.5 ? -0.1 : 0} 25n {droop > 0.5 ? -0.1 : 0} 26n 0
+ 29n 0 30n {droop > 0.5 ? 0.1 : 0} 32n {droop > 0.5 ? 0.1 : 0} 33n 0)
vhost vdd_host 0 {vdd}

* word on the address until 18 ns, then word 10; accesses on 2.5 ns clocks,
* the first straight from standby, and a wle pulse with en low between them
vsrc_a0 src_a0 0 pwl(0 {vdd*bit0} 18n {vdd*bit0} 18.1n 0)
vsrc_a1 src_a1 0 pwl(0 {vdd*bit1} 18n {vdd*bit1} 18.1n {vdd})
vsrc_a2 src_a2 0 pwl(0 {vdd*bit2} 18n {vdd*bit2} 18.1n 0)
vsrc_a3 src_a3 0 pwl(0 {vdd*bit3} 18n {vdd*bit3} 18.1n {vdd})
vsrc_en src_en 0 pwl(0 0 2n 0 2.1n {droop > 0.5 ? 0 : vdd} 12n {droop > 0.5 ? 0 : vdd} 12.1n 0
+ 21n 0 21.1n {droop > 0.5 ? 0 : vdd} 31n {droop > 0.5 ? 0 : vdd} 31.1n 0)
vsrc_wle src_wle 0 pwl(0 0 4.5n 0 4.6n {droop > 0.5 ? 0 : vdd} 9.5n {droop > 0.5 ? 0 : vdd} 9.6n 0
+ 14n 0 14.1n {droop > 0.5 ? 0 : vdd} 16.5n {droop > 0.5 ? 0 : vdd} 16.6n 0
+ 23.5n 0 23.6n {droop > 0.5 ? 0 : vdd} 28.5n {droop > 0.5 ? 0 : vdd} 28.6n 0)

xbuf_a0 src_a0 0 0 vdd_host vdd_host a0 sky130_fd_sc_hd__buf_2
xbuf_a1 src_a1 0 0 vdd_host vdd_host a1 sky130_fd_sc_hd__buf_2
xbuf_a2 src_a2 0 0 vdd_host vdd_host a2 sky130_fd_sc_hd__buf_2
xbuf_a3 src_a3 0 0 vdd_host vdd_host a3 sky130_fd_sc_hd__buf_2
xbuf_en src_en 0 0 vdd_host vdd_host en sky130_fd_sc_hd__buf_2
xbuf_wle src_wle 0 0 vdd_host vdd_host wle sky130_fd_sc_hd__buf_2

* wle runs the height of the decoder, 70 um of metal2 as in the macro
cw_wle wle vss {10.5f*wire}

xdut a0 a1 a2 a3 en wle
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ vdd vss decoder

* wordline loads: 32 access gates as one device, and the wiring that the
* extracted array gives each wordline
xaccess0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl0 wl0 vss {24.5f*wire}
xaccess1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl1 wl1 vss {24.5f*wire}
xaccess2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl2 wl2 vss {24.5f*wire}
xaccess3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl3 wl3 vss {24.5f*wire}
xaccess4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl4 wl4 vss {24.5f*wire}
xaccess5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl5 wl5 vss {24.5f*wire}
xaccess6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl6 wl6 vss {24.5f*wire}
xaccess7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl7 wl7 vss {24.5f*wire}
xaccess8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl8 wl8 vss {24.5f*wire}
xaccess9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl9 wl9 vss {24.5f*wire}
xaccess10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl10 wl10 vss {24.5f*wire}
xaccess11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl11 wl11 vss {24.5f*wire}
xaccess12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl12 wl12 vss {24.5f*wire}
xaccess13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl13 wl13 vss {24.5f*wire}
xaccess14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl14 wl14 vss {24.5f*wire}
xaccess15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
cw_wl15 wl15 vss {24.5f*wire}

* footer gates: two 12 um fingers a row, as drawn, and the extracted wiring
xfooter0a vss fg0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter0b vss fg0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg0 fg0 vss {12.5f*wire}
xfooter1a vss fg1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter1b vss fg1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg1 fg1 vss {12.5f*wire}
xfooter2a vss fg2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter2b vss fg2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg2 fg2 vss {12.5f*wire}
xfooter3a vss fg3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter3b vss fg3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg3 fg3 vss {12.5f*wire}
xfooter4a vss fg4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter4b vss fg4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg4 fg4 vss {12.5f*wire}
xfooter5a vss fg5 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter5b vss fg5 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg5 fg5 vss {12.5f*wire}
xfooter6a vss fg6 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter6b vss fg6 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg6 fg6 vss {12.5f*wire}
xfooter7a vss fg7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter7b vss fg7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg7 fg7 vss {12.5f*wire}
xfooter8a vss fg8 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter8b vss fg8 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg8 fg8 vss {12.5f*wire}
xfooter9a vss fg9 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter9b vss fg9 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg9 fg9 vss {12.5f*wire}
xfooter10a vss fg10 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter10b vss fg10 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg10 fg10 vss {12.5f*wire}
xfooter11a vss fg11 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter11b vss fg11 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg11 fg11 vss {12.5f*wire}
xfooter12a vss fg12 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter12b vss fg12 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg12 fg12 vss {12.5f*wire}
xfooter13a vss fg13 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter13b vss fg13 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg13 fg13 vss {12.5f*wire}
xfooter14a vss fg14 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter14b vss fg14 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg14 fg14 vss {12.5f*wire}
xfooter15a vss fg15 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfooter15b vss fg15 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_fg15 fg15 vss {12.5f*wire}

.control
set rows = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

* standby current of the block for four words, each from its own operating
* point, averaged before anything moves; figures kept across runs are made
* before the first run, so that they live in the const plot
let standby_max = 0
let standby_word0_pa = 0
let standby_word5_pa = 0
let standby_word10_pa = 0
let standby_word15_pa = 0
let droop_wl_peak = -1
let droop_fg_peak = -1
foreach word 0 5 10 15
  alterparam word=$word
  reset
  save vdd#branch
  tran 10p 1.9n
  meas tran standby avg i(vdd) from=0.2n to=1.9n
  let standby_word{$word}_pa = -standby * 1e12
  let standby_max = max(standby_max, -standby)
  destroy all
end
let standby_pa = standby_max * 1e12

* droop and bounce with en and wle low: each line against the block's vss
foreach droop 1 2
  alterparam word=5
  alterparam droop=$droop
  reset
  save v(vss) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
  + v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
  + v(fg0) v(fg1) v(fg2) v(fg3) v(fg4) v(fg5) v(fg6) v(fg7)
  + v(fg8) v(fg9) v(fg10) v(fg11) v(fg12) v(fg13) v(fg14) v(fg15)
  tran 10p 36n 0 100p
  foreach row $rows
    let droop_wl_peak = max(droop_wl_peak, vecmax(v(wl$row) - v(vss)))
    let droop_fg_peak = max(droop_fg_peak, vecmax(v(fg$row) - v(vss)))
  end
  destroy all
end
let droop_wl_max_mv = droop_wl_peak * 1e3
let droop_fg_max_mv = droop_fg_peak * 1e3

* the two accesses
alterparam word=5
alterparam droop=0
reset
save v(vdd) v(en) v(wle) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(fg0) v(fg1) v(fg2) v(fg3) v(fg4) v(fg5) v(fg6) v(fg7)
+ v(fg8) v(fg9) v(fg10) v(fg11) v(fg12) v(fg13) v(fg14) v(fg15)
tran 5p 34n

let half = v(vdd)[0] * 0.5
let high = v(vdd)[0] * 0.9
let low = v(vdd)[0] * 0.1

* selected rows, en to fg at 90% and wle to wl at 50%, the first from standby
meas tran en_fg5 trig v(en) val=$&half rise=1 targ v(fg5) val=$&high rise=1
meas tran en_fg10 trig v(en) val=$&half rise=2 targ v(fg10) val=$&high rise=1
meas tran wle_wl5 trig v(wle) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran wle_wl10 trig v(wle) val=$&half rise=3 targ v(wl10) val=$&half rise=1
let en_to_fg_ns = max(en_fg5, en_fg10) * 1e9
let wle_to_wl_ns = max(wle_wl5, wle_wl10) * 1e9

* and back down to 10%
meas tran wl5_off trig v(wle) val=$&half fall=1 targ v(wl5) val=$&low fall=1
meas tran wl10_off trig v(wle) val=$&half fall=3 targ v(wl10) val=$&low fall=1
meas tran fg5_off trig v(en) val=$&half fall=1 targ v(fg5) val=$&low fall=1
meas tran fg10_off trig v(en) val=$&half fall=2 targ v(fg10) val=$&low fall=1
let wle_to_wl_off_ns = max(wl5_off, wl10_off) * 1e9
let en_to_fg_off_ns = max(fg5_off, fg10_off) * 1e9

* a selected wordline stays low until wle rises
meas tran early_wl5 max v(wl5) from=2n to=4.5n
meas tran early_wl10 max v(wl10) from=21n to=23.5n
let early_wl_max_mv = max(early_wl5, early_wl10) * 1e3

* rows 5 and 10 are idle outside their own access, every other row always
meas tran idle_wl5_before max v(wl5) from=0 to=2n
meas tran idle_wl5_after max v(wl5) from=11n to=34n
meas tran idle_fg5_before max v(fg5) from=0 to=2n
meas tran idle_fg5_after max v(fg5) from=13.5n to=34n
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

print en_to_fg_ns wle_to_wl_ns en_to_fg_off_ns wle_to_wl_off_ns
print early_wl_max_mv unselected_wl_max_mv unselected_fg_max_mv
print droop_wl_max_mv droop_fg_max_mv
print standby_word0_pa standby_word5_pa standby_word10_pa standby_word15_pa standby_pa
.endc

.end
