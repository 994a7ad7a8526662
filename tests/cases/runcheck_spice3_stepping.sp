* deck of the case runcheck_spice3_stepping.log: a cell started from a nodeset
.nodeset v(xr0.xc0.q)={vdd}
.end
