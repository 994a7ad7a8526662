* deck of the case runcheck_stepping_ties.log: the same log, with the cells held by ties
bhold_r0_c0_q xr0.xc0.q 0 I = ({abs(0-inv)}) * ((time > 0) ? 0 : 1e-3 * (v(xr0.xc0.q) - v(vdd)))
* a comment that names .nodeset is no nodeset
.end
