# Retention lost at ff, 0 C with standby at the drooped supply

`make crossings` ran the retention bench at ff, 1.98 V, 0 C, a crossing that the five corners leave out. In the start that settles standby at 1.46 V, the operating point put the row's vg at 1.128 V and every cell settled with q equal to qb (split under 0.1 mV, 16 errors before the wake, 23 and 27 in all after it for the two patterns). From standby at 1.98 V the same row holds with vg at 0.750 V and a split of 1.230 V, and both ss at 100 C and fs at 100 C hold with vg near 20 mV.

Cause: at 0 C every subthreshold current falls, and with fast n and fast p the current that charges the 0 nodes (the off pull-ups, and the access devices from bitlines held at vdd) still outweighs the off footer's until vg stands within 0.33 V of a 1.46 V supply. That is below what the cross-coupled pair needs to stay bistable. The paper's section 4.2 gives the same trend, a lower temperature raising the saturated level of the 0 node. fs_cold, the corner meant to cover retention, has the fast p but a slow access device and a supply of 1.62 V before the droop, and it holds.

Proposed fix, not yet simulated: cap vg in standby. Either a diode-connected nfet_01v8 per row from vg to vss (gate and drain on vg), sized so that it conducts only once vg passes about 0.5 V, or a wider or lower-threshold footer. Both raise the standby leakage ratio at ff_hot, now 0.185 against the row's 1/3 and the stretch row's 0.2, so the size should come from `make footer-sweep` with ff at 0 C and 1.46 V added to its corners, and the crossing should be kept as a row (retention at ff, 0 C) once met.
