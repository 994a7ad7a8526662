line settle measure on straight ramps

* inputs cross 50 % at 1.05 ns rising and 5.05 ns falling. The lines ramp
* linearly, so 10 to 90 % is 0.8 of each ramp: pre_n_column rises over
* 1.2 to 1.7 ns and falls over 5.2 to 5.4 ns, se_column rises over 1.3 to
* 1.5 ns and falls over 5.2 to 6.2 ns, and we_column rises over 1.2 to
* 1.4 ns and falls over 5.2 to 5.3 ns
.param vdd=1.8
vsup vdd 0 {vdd}
vpre_n pre_n 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vse se 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vwe we 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
vpre_n_column pre_n_column 0 pwl(0 0 1.2n 0 1.7n {vdd} 5.2n {vdd} 5.4n 0)
vse_column se_column 0 pwl(0 0 1.3n 0 1.5n {vdd} 5.2n {vdd} 6.2n 0)
vwe_column we_column 0 pwl(0 0 1.2n 0 1.4n {vdd} 5.2n {vdd} 5.3n 0)

.tran 1p 8n 0 5p

.include ../../benches/include/line_settle.spice

.end
