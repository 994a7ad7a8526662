* delvto on the kit's inner device against the same shift of the gate

* the cell's pull-down and pull-up, drains at the supply
vdn nfet_drain 0 {vdd}
vgn nfet_gate 0 0
xnfet nfet_drain nfet_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
vdp pfet_drain 0 0
vgp pfet_gate 0 {vdd}
vsp pfet_source 0 {vdd}
xpfet pfet_drain pfet_gate pfet_source pfet_source sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
* the sweeps step 5 mV, so a 100 mV shift is 20 points. Errors are taken
* from 0.35 V to 1.4 V of gate drive, since below that the pfet's drain
* junction and gate-induced leakage, which no threshold moves, outweigh its
* channel current.
set nfet = m.xnfet.msky130_fd_pr__nfet_01v8
set pfet = m.xpfet.msky130_fd_pr__pfet_01v8
let shift = 0.1
let shift_mv = shift * 1e3
echo "shift_mv = $&shift_mv"

dc vgn 0 1.8 0.005
let nfet_nominal = -i(vdn)
let nfet_base = @{$nfet}[delvto]
alter @{$nfet}[delvto] = nfet_base + shift
dc vgn 0 1.8 0.005
let nfet_shifted = -i(vdn)
let nfet_error_pct = vecmax(abs(nfet_shifted[90,300] / dc1.nfet_nominal[70,280] - 1)) * 100
let nfet_ratio_at_0v5 = nfet_shifted[100] / dc1.nfet_nominal[100]
echo "nfet_error_pct = $&nfet_error_pct"
echo "nfet_ratio_at_0v5 = $&nfet_ratio_at_0v5"

* the pfet gate falls from vdd, so point k is k * 5 mV of source-gate drive;
* a negative delvto raises its threshold magnitude
dc vgp 1.8 0 -0.005
let pfet_nominal = i(vdp)
let pfet_base = @{$pfet}[delvto]
alter @{$pfet}[delvto] = pfet_base - shift
dc vgp 1.8 0 -0.005
let pfet_shifted = i(vdp)
let pfet_error_pct = vecmax(abs(pfet_shifted[90,300] / dc3.pfet_nominal[70,280] - 1)) * 100
let pfet_ratio_at_0v5 = pfet_shifted[100] / dc3.pfet_nominal[100]
echo "pfet_error_pct = $&pfet_error_pct"
echo "pfet_ratio_at_0v5 = $&pfet_ratio_at_0v5"
.endc
.end
