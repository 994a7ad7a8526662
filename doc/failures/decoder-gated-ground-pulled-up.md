# The decoder's gated ground floated up and leaked through its junctions

The first decoder with cut rails drew 372 pA at ff_hot in standby against
its allocation of 150 pA. Its predecode NANDs, row NANDs and wle stage all
sank into one ground that an en footer cut in standby, and each predecode
NAND kept an en pfet to hold its output high. In the two predecode gates
that matched the address both nfets were on, so their en pfets pulled the
cut ground up to 1.64 V. Every n+ diffusion on that ground then leaked into
the substrate, about 1.9 pA for each 1 um device at ff_hot, and the rail
carried about 50 of them.

A second attempt took the fg and wordline drivers' n-wells from vdd instead
of the cut supply, to shorten its recharge. It drew 736 pA at ff_hot and
28 pA at tt, nearly all of it gate-induced drain leakage of the short pfets,
whose gates sit at vdd over drains at 0 V.

Fix: the predecode lines are NOR gates whose pfets and n-wells hang from the
cut supply, held low in standby by an nfet on en_n, so no predecode node
sits high. Only the row NANDs sink into a cut ground, and nothing pulls it
up, so it rests near 35 mV. The decoder draws 143 pA at ff_hot and 0.59 pA
at tt in the standby bench.
