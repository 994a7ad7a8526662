# The periphery leaked a thousand times more than the array

The first macro drew every periphery pfet at 0.15 um. In standby the whole
macro drew 20.1 uA at ff_hot and 46.1 nA at tt (standby bench, each block on
its own supply), against the array's 3.36 nA and 6.96 pA, so the footers
saved under 0.1 % at the macro's pins. A 1 um pfet_01v8 at 0.15 um leaks
97.5 nA off with 1.98 V across it at ff, 100 C, and 7.6 pA at 0.25 um. The
decoder (9.2 uA), the control drivers' last stages (5.3 uA) and the sense
amplifiers' inverters, NOR gates and output inverters (5.1 uA) carried
nearly all of it.

Fix: every device that is off in standby with the supply across it is drawn
long, stacked or placed behind a sleep device, block by block against an
allocation of the array's own standby current (standby note). The standby
bench's macro_standby_ratio row fails if one pfet goes back to 0.15 um
(planted fault ctrl_pull_up_short).
