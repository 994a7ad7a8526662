# Retention read as lost at ff, 0 C, where the operating point lost its nodesets

`make crossings` ran the retention bench at ff, 1.98 V, 0 C, a crossing that
the five corners leave out. In the start that settles standby at 1.46 V
every cell came out of the operating point with q equal to qb and vg at
1.128 V, which read as 16 errors before the wake and up to 27 after it.

The row had not lost its data. That operating point failed its first Newton
solve, and ngspice went on with dynamic gmin stepping, which does not keep
the nodesets, so every cell settled at the unstable point where q equals qb.
With the cells there, each passes a through current, and the footer balances
it only with vg near 1.13 V. The same row alone, with its bitlines at vdd and
its wordline and footer gate low, converges directly at ff, 0 C and 1.46 V
with vg at 0.507 V and a split of 0.952 V, the whole of vdd less vg, and a DC
sweep of vdd from 1.98 V to 1.40 V stays on that branch. The forced-vg
balance of that row crosses once on the holding branch, at 0.507 V, where
the footer's channel carries 94 % of the current that the off pull-downs
bring in. Runs of the row with its precharge, bitline loads, write drivers
and the bench's own droop and bounce for 1 us converged directly and held
(least split 0.9 V).

Fix: `scripts/runcheck.tcl` now voids a run whose log shows gmin or source
stepping, as it already did for the transient fallback, so a lost nodeset
can no longer read as lost data. The bench's operating point at this
crossing still fell back, with KLU, noopiter, source stepping in place of
gmin stepping, itl1 of 500 and reltol of 1e-4 alike.

Second fix: the benches no longer start their cells from nodesets. Each
cell node has a behavioural current source that, at time 0 alone, ties the
node that the pattern puts high to vdd through 1 mS, and is open at every
later time (`scripts/cellstate.tcl`). The tie is part of the circuit, so it
holds the cells through gmin stepping too, and runcheck now voids stepping
only in a deck that still holds nodesets. With the ties the retention bench
at ff, 0 C converges in all four cases, with vg at 0.507 V in the operating
point of the start at 1.46 V, as the row alone gave, and reads 0 errors
with a least split of 1.230 V before the wake (`signoff sim
crossings/crossings.toml retention --corner ff_cold --samples 0`).
