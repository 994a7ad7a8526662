# Macro operating point lost at fs_cold with a 0.18 um sense amplifier tail

With the sense amplifier's tail drawn as two 1/0.18 um fingers, the access
bench's operating point of the whole macro at fs_cold failed dynamic gmin
stepping, true gmin stepping and source stepping, and converged only by the
transient fallback, which runcheck voids, so no access time was given. The
same deck converged by dynamic gmin stepping with the old sense amplifier
and the new write driver, and with the new sense amplifier and its old
1.5/0.15 um tail. The tail's drain floats in standby between the input pair,
whose gates are at vdd, and the off tail, and at fs_cold both currents are
far below a picoampere.

Fix: the tail fingers are 1/0.2 um, with which the same operating point
converges by dynamic gmin stepping as before. A single 1/0.18 um finger also
converged, but only by true gmin stepping, so the margin is thin and the
access bench at fs_cold is the case to rerun after any change to the tail.
