# Print step held the transient step at 10 ps

The first access bench took 134 s of CPU for 14 ns. ngspice takes the
smaller of the print step and a fiftieth of the run as its largest step, so
`tran 10p 14n` never stepped more than 10 ps, even while nothing moved, and
the 1 ms standby of the macro and retention benches would have needed
100 million points.

Fix: every transient gives its largest step. With 200 ps the access bench
took 1.4 s of transient time against 42 s, and its access time moved by
under 10 ps. The benches with 1 ms of standby use 10 us, with the clock held
through standby so that the step can grow.

Later the macro and retention benches went to 50 us. At 10 us the standby
took 123 of the retention case's 379 time points while nothing in the row
moved, and at 50 us it takes 45, with vg at the wake within 0.05 mV.
