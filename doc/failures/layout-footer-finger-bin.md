# Narrow footer fingers leaked nineteen times more

The first drawn array split each footer half into two generator devices of
four 1.5 um fingers with shared drains. It passed DRC and LVS, but the
leakage row on the extracted array gave a ratio of 0.360 at ff_hot against
0.185 on the schematic, with the standby vg at 0.126 V instead of 0.305 V.

The extracted netlist holds each finger as its own 1.5 um device, and
nfet_01v8 is binned by width. A 1.5 um finger falls in the 1 to 3 um bin,
while the schematic's 24 um footer falls in the bin above 7 um. An operating
point at ff, 100 C, with 0.3 V on the drain and the gate at 0 V gave 373 pA
for sixteen 1.5 um devices, 83 pA for four of 6 um and 20 pA for two of
12 um, against 20 pA for one 24 um device. LVS merges the fingers and so
cannot see the difference.

Fix: each half of the footer is one 12 um finger, turned so that its gate
runs along the row end. The drains can then no longer be shared, and the
drain area equals the schematic's. The ratio on the extracted array is 0.185.
