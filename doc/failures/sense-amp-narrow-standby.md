# Narrower sense amplifier devices leaked more, and were too slow

To bring the macro's standby ratio at ff_hot toward its goal of 0.2, which
needs the periphery under about 0.34 nA, the sense amplifier's devices that
are off in standby were drawn narrower: the set and reset inverters' pfets,
the NOR latch's pull-ups and the output pfet from 2 um to 1 um at the same
lengths, and the NOR latch's set and reset pull-downs and the output nfet
from 1 um to 0.5 um. In the sense amplifier's block deck the standby
current at ff_hot rose from 66.0 pA to 119.6 pA, because 0.5 um nfet_01v8
falls in a leakier width bin of the kit, and se to q at ss_cold rose from
0.554/0.730 ns to 0.659/0.827 ns (rising/falling q), over the 0.8 ns budget
(`signoff sim signoff/cahrel.toml block_sense_amp` at ss_cold and ff_hot, on
a copy of the project with the narrower devices).

Fix: none; the sense amplifier keeps its 2 um pfets and 1 um nfets. This was
the third attempt at the goal (standby note), which stays unmet with its
best figure.
