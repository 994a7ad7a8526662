# Reverse body bias of idle rows cost more than it saved

The mode of the Dynamic Vt SRAM paper was analysed on one standby row with
its p-well isolated by deep n-well, its sleep and wake switches, their
drivers and an idle timer (`make body-bias`, commit 2491ef2, schematic row).
At ff_hot it lost 3.06 nA over the array at best, against a saving of at
least 0.84 nA (a quarter of the array's standby current) that it had to
make. At tt it lost 17 pA at best. The bias also takes the access devices
on each cell's 1 side to VBS = -1.98 V less the bias, beyond the kit's
-1.95 V at every bias.

Three arrangements were tried, each with the bias swept from 0 to 1.5 V: a
p-well per row holding the footer, a p-well per row with the footer in the
substrate, and two mirrored rows sharing a p-well with the footers in the
substrate. Their best figures at ff_hot were -4.46 nA, -3.29 nA and
-3.06 nA, all at 0 V of bias, where the mode is only its overhead.

Cause: the footer has already cut the channel current that the paper's bias
cuts. What is left at ff_hot is mostly junction current, which the bias
does not cut: with the bias on, vg falls instead until the pull-downs
again bring in what the junctions on vg take out. The isolation adds the
deep n-well's junction to the substrate at vdd (123 to 194 pA a row,
depending on the arrangement), which alone is larger than the largest cut
that any bias makes in the cells' current (73 pA a row, at 1.5 V). At tt,
where the bias does cut the cells' current by two thirds, the switch
drivers and the timer of one row leak more than the row itself.

Fix: none in this macro. The mode is recorded as out of reach on the
pending list with these figures, the array keeps its 5.7 um row pitch and
no walls, and the body-bias note keeps the analysis.
