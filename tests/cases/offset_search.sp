offset search on a comparator of known offset

* the comparator reads bl - blb against threshold when se rises and holds
* it in a capacitor, so q is high after the edge where the input exceeds it
.param vdd=1.8 threshold=0.023 diff=0 start=-0.128 steps=8 common=1.7

vsup vdd 0 {vdd}
vse se 0 pwl(0 0 1n 0 1.1n {vdd})
vbl bl_src 0 {common+diff/2}
vblb blb_src 0 {common-diff/2}
rbl bl_src bl 2k
rblb blb_src blb 2k
cbl bl 0 25f
cblb blb 0 25f

bdecide q 0 I = (v(se) > {vdd/2} && v(bl) - v(blb) > {threshold}) ? -1e-3 * ({vdd} - v(q)) : 1e-3 * v(q)
cq q 0 10f

.tran 10p 3n 0 10p

.include ../../benches/include/offset_search.spice

.end
