* deck of the case runcheck_direct.log: cells held by ties, no nodesets
bhold_r0_c0_q xr0.xc0.q 0 I = ({abs(0-inv)}) * ((time > 0) ? 0 : 1e-3 * (v(xr0.xc0.q) - v(vdd)))
.end
