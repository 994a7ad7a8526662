* cahrel model run: wordline time and read current of row 10, capacitance of bitline 0
.include ../../build/include/state_array.spice

.param vdd=1.8 inv=0 wire=1 step=0.2

vdd vdd 0 {vdd}

* en, then wle one clock later, through the host's standard cells; word 10
vaccess host_en 0 PWL(0 0 1n 0 1.1n {vdd})
vwordline host_wle 0 PWL(0 0 3.5n 0 3.6n {vdd} 8.5n {vdd} 8.6n 0)
xen host_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xwle host_wle 0 0 vdd vdd wle sky130_fd_sc_hd__buf_2
xaddress0 0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xaddress1 vdd 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xaddress2 0 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xaddress3 vdd 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
cw_wle wle 0 {10.5f*wire}

xdecoder a0 a1 a2 a3 en wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 vdd 0 decoder
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 vdd 0 array

* bitlines held at vdd as precharge holds them, each through its own source;
* bl0 steps down once the wordline is off, for its capacitance
vbl0 bl0 0 PWL(0 {vdd} 12n {vdd} 12.2n {vdd-step})
vblb0 blb0 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vbl2 bl2 0 {vdd}
vblb2 blb2 0 {vdd}
vbl3 bl3 0 {vdd}
vblb3 blb3 0 {vdd}
vbl4 bl4 0 {vdd}
vblb4 blb4 0 {vdd}
vbl5 bl5 0 {vdd}
vblb5 blb5 0 {vdd}
vbl6 bl6 0 {vdd}
vblb6 blb6 0 {vdd}
vbl7 bl7 0 {vdd}
vblb7 blb7 0 {vdd}
vbl8 bl8 0 {vdd}
vblb8 blb8 0 {vdd}
vbl9 bl9 0 {vdd}
vblb9 blb9 0 {vdd}
vbl10 bl10 0 {vdd}
vblb10 blb10 0 {vdd}
vbl11 bl11 0 {vdd}
vblb11 blb11 0 {vdd}
vbl12 bl12 0 {vdd}
vblb12 blb12 0 {vdd}
vbl13 bl13 0 {vdd}
vblb13 blb13 0 {vdd}
vbl14 bl14 0 {vdd}
vblb14 blb14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb15 blb15 0 {vdd}

* column 0, drawn, all off, so that c_bl holds its bitline wire too
xcolumn0 vdd 0 0 0 bl0 blb0 q0 vdd 0 column
cq0 q0 0 5f

* every vg starts at 0 V: with the decoder on the array the operating point
* at fs_cold fails every kind of stepping while the idle rows float, and no
* figure of this run depends on an idle row
bhold_vg0 xarray.xr0_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr0_vg)
bhold_vg1 xarray.xr1_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr1_vg)
bhold_vg2 xarray.xr2_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr2_vg)
bhold_vg3 xarray.xr3_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr3_vg)
bhold_vg4 xarray.xr4_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr4_vg)
bhold_vg5 xarray.xr5_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr5_vg)
bhold_vg6 xarray.xr6_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr6_vg)
bhold_vg7 xarray.xr7_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr7_vg)
bhold_vg8 xarray.xr8_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr8_vg)
bhold_vg9 xarray.xr9_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr9_vg)
bhold_vg10 xarray.xr10_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr10_vg)
bhold_vg11 xarray.xr11_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr11_vg)
bhold_vg12 xarray.xr12_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr12_vg)
bhold_vg13 xarray.xr13_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr13_vg)
bhold_vg14 xarray.xr14_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr14_vg)
bhold_vg15 xarray.xr15_vg 0 I = (time > 0) ? 0 : 1e-3 * v(xarray.xr15_vg)

.control
save v(vdd) v(wle) v(wl10) v(bl0) vbl0#branch vblb0#branch vbl1#branch vblb1#branch vbl2#branch vblb2#branch vbl3#branch vblb3#branch vbl4#branch vblb4#branch vbl5#branch vblb5#branch vbl6#branch vblb6#branch vbl7#branch vblb7#branch vbl8#branch vblb8#branch vbl9#branch vblb9#branch vbl10#branch vblb10#branch vbl11#branch vblb11#branch vbl12#branch vblb12#branch vbl13#branch vblb13#branch vbl14#branch vblb14#branch vbl15#branch vblb15#branch
tran 10p 14n 0 100p
let vhalf = v(vdd)[0] / 2
meas tran t_wle when v(wle)=vhalf rise=1
meas tran t_wordline when v(wl10)=vhalf rise=1
let t_wl_ns = (t_wordline - t_wle) * 1e9

* the weakest cell of the row, from the bitline that its low node pulls
let i_read_ua = 1e6
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if ($column + 10) % 2 = 0
    meas tran current find i(vbl$column) at=8n
  else
    meas tran current find i(vblb$column) at=8n
  end
  if -current * 1e6 < i_read_ua
    let i_read_ua = -current * 1e6
  end
end

* charge that bl0 gives up as its source steps down
meas tran charge integ i(vbl0) from=11.9n to=13.9n
meas tran before find v(bl0) at=11.9n
meas tran after find v(bl0) at=13.9n
let c_bl_ff = abs(charge / (before - after)) * 1e15
echo "t_wl_ns = $&t_wl_ns"
echo "i_read_ua = $&i_read_ua"
echo "c_bl_ff = $&c_bl_ff"
.endc
.end
