# Model block runs lost their operating points at fs_cold

The model bench's first block runs passed at tt, ss_cold, ff_hot and sf_hot,
and were void at fs_cold: the decoder driving the extracted array, with its
bitlines held at vdd, reached its operating point only by ngspice's
transient fallback after dynamic gmin, true gmin and source stepping had
failed, and so did the extracted array alone in standby (the leakage bench's
deck, which CI runs at ff_hot only). The decoder alone and the array alone
with its wordlines and footers held by sources both converge there, and
neither more gmin steps nor more source steps helped.

The idle rows' floating vg nets are the hard part of that solve: with gmin
at 1e-17 each is set by picoamperes of subthreshold and junction current at
0 C. Holding every vg at 0 V with a tie at time 0 let dynamic gmin stepping
converge at once.

Fix: the read run ties every row's vg to 0 V at time 0, since none of its
figures (wordline time, read current, bitline capacitance) depends on an idle
row, and the row addressed for the read has its footer on from the first
nanosecond. The model's standby leakage and vg come from one schematic row
with the extracted loads (`benches/model/row_leakage.sp`), whose standby
operating point converges at every corner, as the retention bench's does.
At ff_hot the row gives a leakage ratio of 0.1848 against 0.1853 for the
extracted array (model bench and leakage bench at ff_hot).
