* seeded draws of the kit's threshold mismatch for the row's device sizes

* one device of each size, ten of those, and ten of the tens
.subckt four
xpd 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpg 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu 0 0 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfooter 0 0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends four
.subckt ten
x0 four
x1 four
x2 four
x3 four
x4 four
x5 four
x6 four
x7 four
x8 four
x9 four
.ends ten
x0 ten
x1 ten
x2 ten
x3 ten
x4 ten
x5 ten
x6 ten
x7 ten
x8 ten
x9 ten

* the same sigma from the kit's matching constants, as in the worst-pattern deck
.csparam formula_pd = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor/sqrt(0.64*0.15)*(0.008*8/0.15+0.992)*(0.035*7/0.64+0.965)*(0.001*56/(0.64*0.15)+0.999)}
.csparam formula_pg = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor/sqrt(0.42*0.15)*(0.008*8/0.15+0.992)*(0.035*7/0.42+0.965)*(0.001*56/(0.42*0.15)+0.999)}
.csparam formula_pu = {sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor/sqrt(0.42*0.5)}
.csparam formula_footer = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor/sqrt(24*0.15)*(0.008*8/0.15+0.992)*(0.035*7/24+0.965)*(0.001*56/(24*0.15)+0.999)}

.control
op
foreach kind pd pg pu footer
  strcmp other $kind pu
  if $other = 0
    set model = pfet
  else
    set model = nfet
  end
  let sum = 0
  let squares = 0
  foreach outer 0 1 2 3 4 5 6 7 8 9
    foreach inner 0 1 2 3 4 5 6 7 8 9
      set device = m.x{$outer}.x{$inner}.x{$kind}.msky130_fd_pr__{$model}_01v8
      let draw = @{$device}[delvto]
      let sum = sum + draw
      let squares = squares + draw * draw
    end
  end
  let sigma = sqrt((squares - sum * sum / 100) / 99) * 1e3
  let formula = formula_{$kind} * 1e3
  echo "sigma_{$kind}_mv = $&sigma"
  echo "formula_{$kind}_mv = $&formula"
end
.endc
.end
