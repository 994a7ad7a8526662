# Sense amplifier too slow once its standby leakage was cut

The first sense amplifier with long devices for standby had one 1/0.18 um
tail finger, every pull-down of the NOR latch as a stack of two 0.42/0.18 um
nfets, the NOR pull-ups at 2/0.28 um over a 1.26/0.15 um pfet, and a stacked
output nfet. It drew about 55 pA in standby at ff_hot, but se to q at
ss_cold was 0.884 ns for a rising q and 1.051 ns for a falling q, against
the 0.8 ns budget (block deck). The latch stacks cost about 0.2 ns, and the
slow pull-up of the low NOR output, which sets the falling q, cost most of
the rest.

Fix: only the feedback pull-down of each NOR gate stays a stack, since it is
off the set and reset path, and the set and reset pull-downs are single
1/0.18 um nfets. The short pull-up in series with the long one is 2 um
wide, the output nfet is a single 1/0.18 um device, and the tail has two
1/0.18 um fingers. se to q at ss_cold is then 0.550 ns and 0.726 ns, for
about 64 pA a sense amplifier in standby at ff_hot.
