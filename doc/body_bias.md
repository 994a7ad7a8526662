# Reverse body bias of idle rows

The Dynamic Vt SRAM paper (sections 2, 3.1 to 3.3 and Table 1) puts the
n-channel devices of each line in a p-well isolated by deep n-well, takes an
idle line's p-well below ground from an RC timer restarted by the line's own
accesses, and reports 72 % of the leakage saved for 15.5 % more cell area.
Its cell has no gated ground. In Cahrel the footer has already cut an idle
row's channel current, so the same mode was first analysed on one row from
operating points, with its wells, switches, drivers and timer counted,
before anything was drawn. It does not pay at any bias, in any of the three
arrangements tried, at ff_hot or at tt, and no bias keeps every device
inside the kit's model range. The mode is not built, and the array keeps
its drawn 5.7 um row pitch, which the drawn periphery will follow.

The figures below are from `make body-bias` (`scripts/body_bias.tcl`) at
commit 2491ef2, on the schematic row with its drawn footer, bitlines held
at vdd, wordline low, the checkerboard stored and gmin at 1e-17. A second
run of the same commit printed the same figures. Nothing here comes from an
extracted layout, since the wells are not drawn.

## The circuit analysed

The deck holds today's row with every body on the substrate and, beside it,
the isolated row with its cells' bodies on its own p-well (pwell) and the
circuits that one row of the mode needs.

| part | devices (w/l in um) | standby state |
|---|---|---|
| sleep switch, pwell to the bias rail | nfet 0.42/0.15 in the rail's own p-well | on, gate at vdd |
| wake switch, pwell to vss | nfet 1/0.15 in the rail's own p-well | off, gate at the rail |
| two switch drivers between vdd and the rail | pfet 0.42/0.5 and nfet 0.42/0.5 each | static |
| idle timer | nfet 0.42/0.15 charger gated by wl, nfet 0.42/0.15 decay, nfet 2/2 as capacitor, inverter 0.42/1 | timed out, node at 75 mV |
| p-well to deep n-well | the kit's pw2dn diode, anode on the rail | reverse biased by vdd plus the bias |
| deep n-well to substrate | the kit's ps2dn diode, one row's share | reverse biased by vdd |

The drivers are long because a 0.42/0.15 pfet leaks 6.5 nA off at ff_hot.
The timer's charger is an nfet so that its gate sits below its source once
the node decays. A pfet charger floated the node to the sense inverter's
threshold at tt (failure note "Body-bias periphery leaked more than the
row"). The pw2dn diode's anode is on the rail rather than on pwell, which
differ only by the sleep switch's drop.

## Wells

The drawn cell has two n-channel bands of 1.81 um beside a 2.08 um n-well,
and neighbouring rows share the band on their common boundary. A p-well per
row needs an n-well wall of 1.52 um at every row boundary, and deep n-well
1.03 um beyond every p-well. The deep n-well must be one sheet under the
whole array, because its own rules (width 3 um, spacing 6.3 um) leave no
room for a strip per row at this pitch. The deep n-well joins the pull-ups'
n-wells, so it sits at vdd.

| arrangement | p-well of one row | deep n-well, one row's share | array area with the walls |
|---|---|---|---|
| row_footer: a well per row with its footer | 241.1 um2, 273.6 um | 505.0 um2, 23.3 um | about 7660 um2 (+25 %) |
| row: a well per row, footers in the substrate | 127.4 um2, 148.0 um | 274.1 um2, 19.4 um | about 7660 um2 (+25 %) |
| pair: two mirrored rows share a well, footers in the substrate | 127.4 um2, 112.9 um | 245.7 um2, 17.8 um | about 6850 um2 (+12 %) |

The areas take today's 66.85 by 91.85 um array and add the walls to its
height, without the deep n-well's margins or the switches, drivers and
timers beside each row.

## Net saving

Each row of the tables is one operating point of the isolated row. Its
power is the sum over the vdd pins and the bias pin of voltage times
current, given here as a current at vdd. The saving is sixteen rows of
today's power less the isolated row's, so a negative saving is a loss. The
mode had to save at least a quarter of the array's standby current, 0.838 nA
at ff_hot and 1.78 pA at tt (today's row times sixteen).

At ff_hot, one row, currents in pA:

| arrangement | bias (V) | cells | drivers | timer | p-well to deep n-well | deep n-well to substrate | bias pin | total at vdd | saving, 16 rows |
|---|---|---|---|---|---|---|---|---|---|
| today's row | | 209.5 | | | | | | 209.5 | 0 |
| row_footer | 0 | 209.5 | 12.5 | 39.1 | 33.5 | 193.6 | -235.7 | 488.3 | -4460 |
| row_footer | 0.5 | 190.4 | 23.2 | 39.1 | 33.5 | 193.6 | -303.1 | 556.3 | -5550 |
| row | 0.5 | 184.6 | 23.2 | 39.1 | 18.6 | 135.1 | -213.9 | 454.6 | -3922 |
| row | 1.5 | 136.1 | 206.3 | 39.1 | 18.6 | 135.1 | -435.4 | 865.1 | -10490 |
| pair | 0 | 209.5 | 12.5 | 39.1 | 16.5 | 122.9 | -181.6 | 400.6 | -3057 |
| pair | 0.5 | 184.6 | 23.2 | 39.1 | 16.5 | 122.9 | -211.8 | 439.7 | -3684 |

The best arrangement at ff_hot loses 3.06 nA over the array (pair, at 0 V
of bias, where the mode is only its overhead), against the 0.84 nA that it
had to save. The deep n-well's junction to the substrate alone, 123 pA a
row with the smallest well, is larger than the largest cut that any bias
makes in the cells' current (73 pA, the row arrangement at 1.5 V, which is
far outside the device range). The bias cuts so little because junctions
floor an idle row's current. With the bias on, the pull-down source
junctions (43.5 pA) and the footer's drain junction (37.1 pA) keep drawing
the same current out of vg, so the pull-downs must still bring about 80 pA
into it, and vg falls until they do (0.306 V to 0.038 V at 0.5 V of bias)
rather than the current falling. Every n+ junction of the cells drains
into the p-well (pull-downs 87.1 pA and access devices 65.5 pA, both sides
of every device), so with the bias on it flows to the bias pin and costs
vdd plus the bias rather than vdd.

At tt, one row, currents in pA:

| arrangement | bias (V) | cells | drivers | timer | deep n-well to substrate | bias pin | total at vdd | saving, 16 rows |
|---|---|---|---|---|---|---|---|---|
| today's row | | 0.446 | | | | | 0.446 | 0 |
| row_footer | 0.1 | 0.297 | 0.879 | 0.514 | 0.032 | -1.056 | 1.785 | -21.4 |
| row_footer | 0.5 | 0.152 | 6.006 | 0.514 | 0.032 | -6.218 | 8.435 | -127.8 |
| pair | 0 | 0.446 | 0.519 | 0.514 | 0.019 | -0.627 | 1.499 | -16.9 |

At tt the bias does work on the cells, as in the paper. With the footer in
the row's well, 0.5 V cuts the cells' current from 0.446 to 0.152 pA, a
saving of 4.7 pA over the array, more than the quarter asked. But the two
switch drivers and the timer of one row leak more than the whole row, so
the mode loses 17 pA over the array at best.

## Device range

The kit documents nfet_01v8 for VGS and VDS up to 1.95 V and VBS down to
-1.95 V. At 1.98 V the access device on each cell's 1 side already sits at
VBS = -1.98 V with its body at 0 V, so every bias takes it further out, by
the bias plus 30 mV. At ff_hot and 0.5 V of bias (row_footer):

| device | VGS | VDS | VBS |
|---|---|---|---|
| pull-down | 1.942 | 1.942 | -0.538 |
| access | -0.038 | 1.942 | -2.480 |
| footer | 0.000 | 0.038 | -0.500 |
| sleep switch | 2.480 | 0.000 | 0.000 |
| wake switch | 0.000 | 0.500 | 0.000 |
| switch drivers | 2.480 | 2.480 | 0.000 |

The switches and drivers of this first cut swing between the rail and vdd,
so they see vdd plus the bias. A driver inside the range needs a rail at
the bias plus 1.95 V at most, which the macro does not have. At tt, 1.8 V,
a bias up to 0.15 V would keep the access devices inside, where the mode
loses 21 pA at 0.1 V.

## Hold margin

The bias strengthens the hold margin (the nearer distance from either
stored level to the trip point of a cell inverter between vdd and vg, whose
nfet body is biased): 0.682 V at 0 V and 0.772 V at 0.5 V of bias at
ff_hot, row_footer. Retention is not what limits the mode.

## Energy and break-even

One entry and wake charges the p-well from the bias pin and the two switch
gates across vdd plus the bias. With the row_footer well at ff_hot and
0.5 V, that is 42.2 fJ for the well (161.6 fF at 0.5 V, 84.3 fC) and 5.0 fJ
for the switches. The timer spends 57 fJ on each access to the row
instead. Since the mode saves no power at any point, it never breaks even
and has no entry time. The timer's period was not simulated.

## Measurement

The kit's pw2dn and ps2dn diodes carry a series resistance written as
900e-12 ohm. With it, the current at a diode's anode is lost to rounding
unless the anode sits at 0 V: a 0 V meter on a pw2dn anode at -0.5 V read
0 A against 32 pA at its cathode, and one on pwell read microamps that grew
with the bias (failure note "Kit well diodes lose their anode current").
So every supply of the isolated row enters through a 0 V meter, no kit
diode's anode sits on a floating node, the bias pin's current is the
negative sum of the other meters, and each point fails unless that sum
agrees within 2 % with the sum of the devices' own body, drain and diode
currents. ngspice's default six digits lost 45 fA in that sum at tt, so the
deck prints ten.

## Output of make body-bias

Commit 2491ef2, schematic row. Each run also leaves its decks and logs in
`build/body_bias`.

```
tclsh scripts/body_bias.tcl build/body_bias

ff_hot, row_footer: today's row draws 2.095e-10 A in standby; a quarter of the array is 8.380e-10 A
bias   vg       margin   cells      drivers    timer      well-dnw   dnw-sub    bias pin   total      saving     share   
0      0.3061   0.682    2.095e-10  1.252e-11  3.914e-11  3.352e-11  1.936e-10  -2.357e-10 4.883e-10  -4.460e-09 -5.323  
0.1    0.2475   0.702    1.997e-10  1.345e-11  3.914e-11  3.352e-11  1.936e-10  -2.795e-10 4.935e-10  -4.544e-09 -5.422  
0.2    0.1847   0.723    1.948e-10  1.479e-11  3.914e-11  3.352e-11  1.936e-10  -2.865e-10 5.048e-10  -4.724e-09 -5.638  
0.3    0.1248   0.742    1.924e-10  1.672e-11  3.914e-11  3.352e-11  1.936e-10  -2.912e-10 5.194e-10  -4.959e-09 -5.918  
0.5    0.0377   0.772    1.904e-10  2.318e-11  3.914e-11  3.352e-11  1.936e-10  -3.031e-10 5.563e-10  -5.550e-09 -6.623  
0.75   -0.0182  0.799    1.895e-10  3.906e-11  3.914e-11  3.352e-11  1.936e-10  -3.266e-10 6.185e-10  -6.544e-09 -7.809  
1.0    -0.0469  0.818    1.890e-10  6.925e-11  3.914e-11  3.352e-11  1.936e-10  -3.657e-10 7.092e-10  -7.995e-09 -9.541  
1.5    -0.0781  0.843    1.889e-10  2.063e-10  3.914e-11  3.352e-11  1.936e-10  -5.245e-10 1.059e-09  -1.359e-08 -16.216 

leakage by device and the current balance on vg at ff_hot, row_footer, whole row (A)
bias   pd channel  pd junction acc channel acc junct.  vg in       footer ch.  footer jn.  pd sources 
0      1.339e-10   8.705e-11   1.125e-13   6.553e-11   1.004e-10   1.982e-11   3.709e-11   4.352e-11  
0.1    1.210e-10   8.707e-11   3.464e-13   6.553e-11   9.059e-11   9.946e-12   3.711e-11   4.353e-11  
0.2    1.104e-10   8.708e-11   1.203e-12   6.554e-11   8.571e-11   5.054e-12   3.711e-11   4.354e-11  
0.3    9.724e-11   8.709e-11   3.899e-12   6.554e-11   8.327e-11   2.609e-12   3.712e-11   4.354e-11  
0.5    8.131e-11   8.709e-11   1.822e-11   6.554e-11   8.131e-11   6.484e-13   3.712e-11   4.354e-11  
0.75   8.037e-11   8.709e-11   3.806e-11   6.554e-11   8.037e-11   2.899e-13   3.712e-11   4.354e-11  
1.0    7.995e-11   8.709e-11   4.682e-11   6.554e-11   7.995e-11   7.079e-13   3.712e-11   4.354e-11  
1.5    7.982e-11   8.709e-11   5.342e-11   6.554e-11   7.982e-11   8.400e-13   3.712e-11   4.354e-11  

terminal voltages against the kit's range of 1.95 V at ff_hot, row_footer (most positive VGS and VDS, most negative VBS by kind)
bias   kind            vgs      vds      vbs     
0      pull-down       1.674    1.674    -0.306  
0      access          -0.306   1.674    -1.980  
0      footer          -0.000   0.306    0.000   
0      sleep switch    1.980    0.000    -0.000  
0      wake switch     0.000    0.000    0.000   
0      switch driver   1.980    1.980    -0.000  
0      timer decay     -0.000   0.075    -0.000  
0      timer sense     0.075    1.980    -0.000  
0      worst: xrow.xc0.xpg_qb vbs -1.980 V, 0.030 V beyond the range
0.1    pull-down       1.733    1.733    -0.347  
0.1    access          -0.247   1.733    -2.080  
0.1    footer          0.000    0.247    -0.100  
0.1    sleep switch    2.080    0.000    -0.000  
0.1    wake switch     -0.000   0.100    -0.000  
0.1    switch driver   2.080    2.080    -0.000  
0.1    timer decay     -0.000   0.075    -0.000  
0.1    timer sense     0.075    1.980    -0.000  
0.1    worst: xrow.xc0.xpg_qb vbs -2.080 V, 0.130 V beyond the range
0.2    pull-down       1.795    1.795    -0.385  
0.2    access          -0.185   1.795    -2.180  
0.2    footer          0.000    0.185    -0.200  
0.2    sleep switch    2.180    0.000    -0.000  
0.2    wake switch     -0.000   0.200    -0.000  
0.2    switch driver   2.180    2.180    -0.000  
0.2    timer decay     -0.000   0.075    -0.000  
0.2    timer sense     0.075    1.980    -0.000  
0.2    worst: xrow.xc0.xpg_qb vbs -2.180 V, 0.230 V beyond the range
0.3    pull-down       1.855    1.855    -0.425  
0.3    access          -0.125   1.855    -2.280  
0.3    footer          0.000    0.125    -0.300  
0.3    sleep switch    2.280    0.000    -0.000  
0.3    wake switch     -0.000   0.300    -0.000  
0.3    switch driver   2.280    2.280    -0.000  
0.3    timer decay     -0.000   0.075    -0.000  
0.3    timer sense     0.075    1.980    -0.000  
0.3    worst: xrow.xc0.xpg_qb vbs -2.280 V, 0.330 V beyond the range
0.5    pull-down       1.942    1.942    -0.538  
0.5    access          -0.038   1.942    -2.480  
0.5    footer          0.000    0.038    -0.500  
0.5    sleep switch    2.480    0.000    -0.000  
0.5    wake switch     -0.000   0.500    -0.000  
0.5    switch driver   2.480    2.480    -0.000  
0.5    timer decay     -0.000   0.075    -0.000  
0.5    timer sense     0.075    1.980    -0.000  
0.5    worst: xrow.xc0.xpg_qb vbs -2.480 V, 0.530 V beyond the range
0.75   pull-down       1.998    1.998    -0.732  
0.75   access          0.018    1.998    -2.730  
0.75   footer          0.018    0.018    -0.732  
0.75   sleep switch    2.730    0.000    -0.000  
0.75   wake switch     -0.000   0.750    -0.000  
0.75   switch driver   2.730    2.730    -0.000  
0.75   timer decay     -0.000   0.075    -0.000  
0.75   timer sense     0.075    1.980    -0.000  
0.75   worst: xrow.xc0.xpg_qb vbs -2.730 V, 0.780 V beyond the range
1.0    pull-down       2.027    2.027    -0.953  
1.0    access          0.047    2.027    -2.980  
1.0    footer          0.047    0.047    -0.953  
1.0    sleep switch    2.980    0.000    -0.000  
1.0    wake switch     -0.000   1.000    -0.000  
1.0    switch driver   2.980    2.980    -0.000  
1.0    timer decay     -0.000   0.075    -0.000  
1.0    timer sense     0.075    1.980    -0.000  
1.0    worst: xrow.xc0.xpg_qb vbs -2.980 V, 1.030 V beyond the range
1.5    pull-down       2.058    2.058    -1.422  
1.5    access          0.078    2.058    -3.480  
1.5    footer          0.078    0.078    -1.422  
1.5    sleep switch    3.480    0.000    -0.000  
1.5    wake switch     0.000    1.500    -0.000  
1.5    switch driver   3.480    3.480    -0.000  
1.5    timer decay     -0.000   0.075    -0.000  
1.5    timer sense     0.075    1.980    -0.000  
1.5    worst: xrow.xc0.xpg_qb vbs -3.480 V, 1.530 V beyond the range

energy of one entry and wake, and break-even, at ff_hot, row_footer (one row)
bias   well C (F)  charge (C)  well (J)    switches (J) saving (W)  break-even  timer (J)  
0      1.764e-13   0.000e+00   0.000e+00   3.205e-15   -5.520e-10  never       5.707e-14  
0.1    1.730e-13   1.747e-14   1.747e-15   3.517e-15   -5.623e-10  never       5.707e-14  
0.2    1.699e-13   3.461e-14   6.923e-15   3.867e-15   -5.846e-10  never       5.707e-14  
0.3    1.671e-13   5.146e-14   1.544e-14   4.235e-15   -6.137e-10  never       5.707e-14  
0.5    1.616e-13   8.433e-14   4.216e-14   5.020e-15   -6.868e-10  never       5.707e-14  
0.75   1.551e-13   1.239e-13   9.294e-14   6.096e-15   -8.098e-10  never       5.707e-14  
1.0    1.495e-13   1.620e-13   1.620e-13   7.278e-15   -9.894e-10  never       5.707e-14  
1.5    1.403e-13   2.345e-13   3.517e-13   9.959e-15   -1.682e-09  never       5.707e-14  

ff_hot, row: today's row draws 2.095e-10 A in standby; a quarter of the array is 8.380e-10 A
bias   vg       margin   cells      drivers    timer      well-dnw   dnw-sub    bias pin   total      saving     share   
0      0.3061   0.682    2.095e-10  1.252e-11  3.914e-11  1.863e-11  1.351e-10  -1.837e-10 4.149e-10  -3.286e-09 -3.922  
0.1    0.2357   0.704    2.062e-10  1.345e-11  3.914e-11  1.863e-11  1.351e-10  -1.937e-10 4.223e-10  -3.405e-09 -4.063  
0.2    0.1700   0.725    2.028e-10  1.479e-11  3.914e-11  1.863e-11  1.351e-10  -1.977e-10 4.304e-10  -3.535e-09 -4.218  
0.3    0.1141   0.743    1.986e-10  1.672e-11  3.914e-11  1.863e-11  1.351e-10  -2.021e-10 4.388e-10  -3.669e-09 -4.378  
0.5    0.0452   0.771    1.846e-10  2.318e-11  3.914e-11  1.863e-11  1.351e-10  -2.139e-10 4.546e-10  -3.922e-09 -4.680  
0.75   0.0108   0.794    1.636e-10  3.906e-11  3.914e-11  1.863e-11  1.351e-10  -2.375e-10 4.854e-10  -4.415e-09 -5.269  
1.0    -0.0023  0.810    1.499e-10  6.925e-11  3.914e-11  1.863e-11  1.351e-10  -2.765e-10 5.517e-10  -5.475e-09 -6.533  
1.5    -0.0120  0.830    1.361e-10  2.063e-10  3.914e-11  1.863e-11  1.351e-10  -4.354e-10 8.651e-10  -1.049e-08 -12.518 

energy of one entry and wake, and break-even, at ff_hot, row (one row)
bias   well C (F)  charge (C)  well (J)    switches (J) saving (W)  break-even  timer (J)  
0      9.522e-14   0.000e+00   0.000e+00   3.205e-15   -4.067e-10  never       5.707e-14  
0.1    9.391e-14   9.457e-15   9.457e-16   3.517e-15   -4.213e-10  never       5.707e-14  
0.2    9.264e-14   1.878e-14   3.757e-15   3.867e-15   -4.374e-10  never       5.707e-14  
0.3    9.133e-14   2.798e-14   8.395e-15   4.235e-15   -4.540e-10  never       5.707e-14  
0.5    8.857e-14   4.597e-14   2.299e-14   5.020e-15   -4.854e-10  never       5.707e-14  
0.75   8.521e-14   6.769e-14   5.077e-14   6.096e-15   -5.464e-10  never       5.707e-14  
1.0    8.224e-14   8.862e-14   8.862e-14   7.278e-15   -6.775e-10  never       5.707e-14  
1.5    7.741e-14   1.285e-13   1.928e-13   9.959e-15   -1.298e-09  never       5.707e-14  

ff_hot, pair: today's row draws 2.095e-10 A in standby; a quarter of the array is 8.380e-10 A
bias   vg       margin   cells      drivers    timer      well-dnw   dnw-sub    bias pin   total      saving     share   
0      0.3061   0.682    2.095e-10  1.252e-11  3.914e-11  1.647e-11  1.229e-10  -1.816e-10 4.006e-10  -3.057e-09 -3.648  
0.1    0.2357   0.704    2.062e-10  1.345e-11  3.914e-11  1.647e-11  1.229e-10  -1.915e-10 4.078e-10  -3.174e-09 -3.787  
0.2    0.1700   0.725    2.028e-10  1.479e-11  3.914e-11  1.647e-11  1.229e-10  -1.955e-10 4.159e-10  -3.302e-09 -3.940  
0.3    0.1141   0.743    1.986e-10  1.672e-11  3.914e-11  1.647e-11  1.229e-10  -1.999e-10 4.241e-10  -3.434e-09 -4.098  
0.5    0.0452   0.771    1.846e-10  2.318e-11  3.914e-11  1.647e-11  1.229e-10  -2.118e-10 4.397e-10  -3.684e-09 -4.396  
0.75   0.0108   0.794    1.636e-10  3.906e-11  3.914e-11  1.647e-11  1.229e-10  -2.353e-10 4.703e-10  -4.173e-09 -4.980  
1.0    -0.0023  0.810    1.499e-10  6.925e-11  3.914e-11  1.647e-11  1.229e-10  -2.744e-10 5.362e-10  -5.228e-09 -6.239  
1.5    -0.0120  0.830    1.361e-10  2.063e-10  3.914e-11  1.647e-11  1.229e-10  -4.332e-10 8.492e-10  -1.023e-08 -12.213 

energy of one entry and wake, and break-even, at ff_hot, pair (one row)
bias   well C (F)  charge (C)  well (J)    switches (J) saving (W)  break-even  timer (J)  
0      8.795e-14   0.000e+00   0.000e+00   3.205e-15   -3.783e-10  never       5.707e-14  
0.1    8.671e-14   8.733e-15   8.733e-16   3.517e-15   -3.927e-10  never       5.707e-14  
0.2    8.550e-14   1.734e-14   3.469e-15   3.867e-15   -4.086e-10  never       5.707e-14  
0.3    8.426e-14   2.583e-14   7.749e-15   4.235e-15   -4.250e-10  never       5.707e-14  
0.5    8.161e-14   4.242e-14   2.121e-14   5.020e-15   -4.559e-10  never       5.707e-14  
0.75   7.838e-14   6.242e-14   4.681e-14   6.096e-15   -5.164e-10  never       5.707e-14  
1.0    7.554e-14   8.166e-14   8.166e-14   7.278e-15   -6.469e-10  never       5.707e-14  
1.5    7.092e-14   1.183e-13   1.774e-13   9.959e-15   -1.267e-09  never       5.707e-14  

tt, row_footer: today's row draws 4.458e-13 A in standby; a quarter of the array is 1.783e-12 A
bias   vg       margin   cells      drivers    timer      well-dnw   dnw-sub    bias pin   total      saving     share   
0      0.3980   0.599    4.457e-13  5.185e-13  5.141e-13  3.728e-15  3.215e-14  -6.516e-13 1.514e-12  -1.709e-11 -9.585  
0.1    0.4364   0.596    2.967e-13  8.792e-13  5.141e-13  3.730e-15  3.215e-14  -1.056e-12 1.785e-12  -2.142e-11 -12.011 
0.2    0.4650   0.595    2.240e-13  1.477e-12  5.141e-13  3.732e-15  3.215e-14  -1.664e-12 2.436e-12  -3.185e-11 -17.857 
0.3    0.4849   0.596    1.842e-13  2.426e-12  5.141e-13  3.734e-15  3.215e-14  -2.619e-12 3.597e-12  -5.041e-11 -28.269 
0.5    0.5064   0.601    1.519e-13  6.006e-12  5.141e-13  3.738e-15  3.215e-14  -6.218e-12 8.435e-12  -1.278e-10 -71.681 
0.75   0.5152   0.611    1.370e-13  1.599e-11  5.141e-13  3.743e-15  3.215e-14  -1.623e-11 2.344e-11  -3.679e-10 -206.297
1.0    0.5174   0.620    1.324e-13  3.690e-11  5.141e-13  3.748e-15  3.215e-14  -3.716e-11 5.823e-11  -9.245e-10 -518.410
1.5    0.5176   0.634    1.311e-13  1.426e-10  5.141e-13  3.758e-15  3.215e-14  -1.430e-10 2.625e-10  -4.192e-09 -2350.661

leakage by device and the current balance on vg at tt, row_footer, whole row (A)
bias   pd channel  pd junction acc channel acc junct.  vg in       footer ch.  footer jn.  pd sources 
0      3.673e-13   5.544e-14   3.870e-19   4.229e-14   3.674e-13   3.163e-13   2.343e-14   2.761e-14  
0.1    2.189e-13   5.553e-14   5.618e-20   4.236e-14   2.190e-13   1.680e-13   2.343e-14   2.765e-14  
0.2    1.451e-13   5.560e-14   1.245e-20   4.243e-14   1.452e-13   9.408e-14   2.343e-14   2.769e-14  
0.3    1.061e-13   5.568e-14   3.986e-21   4.250e-14   1.063e-13   5.510e-14   2.343e-14   2.773e-14  
0.5    7.229e-14   5.582e-14   8.955e-22   4.263e-14   7.241e-14   2.116e-14   2.344e-14   2.780e-14  
0.75   5.891e-14   5.598e-14   3.210e-22   4.279e-14   5.897e-14   7.681e-15   2.344e-14   2.789e-14  
1.0    5.461e-14   5.614e-14   1.741e-22   4.295e-14   5.472e-14   3.321e-15   2.344e-14   2.797e-14  
1.5    5.239e-14   5.646e-14   9.057e-23   4.327e-14   5.255e-14   9.430e-16   2.345e-14   2.813e-14  

energy of one entry and wake, and break-even, at tt, row_footer (one row)
bias   well C (F)  charge (C)  well (J)    switches (J) saving (W)  break-even  timer (J)  
0      2.133e-13   0.000e+00   0.000e+00   2.639e-15   -1.923e-12  never       4.176e-14  
0.1    2.079e-13   2.106e-14   2.106e-15   2.939e-15   -2.410e-12  never       4.176e-14  
0.2    2.033e-13   4.163e-14   8.325e-15   3.261e-15   -3.583e-12  never       4.176e-14  
0.3    1.992e-13   6.175e-14   1.853e-14   3.599e-15   -5.672e-12  never       4.176e-14  
0.5    1.923e-13   1.009e-13   5.045e-14   4.325e-15   -1.438e-11  never       4.176e-14  
0.75   1.851e-13   1.481e-13   1.110e-13   5.327e-15   -4.139e-11  never       4.176e-14  
1.0    1.790e-13   1.936e-13   1.936e-13   6.433e-15   -1.040e-10  never       4.176e-14  
1.5    1.691e-13   2.806e-13   4.209e-13   8.961e-15   -4.716e-10  never       4.176e-14  

tt, row: today's row draws 4.457e-13 A in standby; a quarter of the array is 1.783e-12 A
bias   vg       margin   cells      drivers    timer      well-dnw   dnw-sub    bias pin   total      saving     share   
0      0.3979   0.599    4.458e-13  5.185e-13  5.141e-13  2.078e-15  2.093e-14  -6.267e-13 1.501e-12  -1.689e-11 -9.474  
0.1    0.3850   0.611    4.369e-13  8.792e-13  5.141e-13  2.080e-15  2.093e-14  -1.009e-12 1.909e-12  -2.342e-11 -13.134 
0.2    0.3769   0.621    4.335e-13  1.477e-12  5.141e-13  2.082e-15  2.093e-14  -1.616e-12 2.627e-12  -3.491e-11 -19.579 
0.3    0.3717   0.630    4.291e-13  2.426e-12  5.141e-13  2.084e-15  2.093e-14  -2.571e-12 3.821e-12  -5.400e-11 -30.286 
0.5    0.3662   0.644    4.254e-13  6.006e-12  5.141e-13  2.088e-15  2.093e-14  -6.167e-12 8.682e-12  -1.318e-10 -73.913 
0.75   0.3633   0.658    4.248e-13  1.599e-11  5.141e-13  2.093e-15  2.093e-14  -1.618e-11 2.369e-11  -3.720e-10 -208.634
1.0    0.3620   0.669    4.233e-13  3.690e-11  5.141e-13  2.098e-15  2.093e-14  -3.711e-11 5.848e-11  -9.285e-10 -520.789
1.5    0.3610   0.685    4.211e-13  1.426e-10  5.141e-13  2.108e-15  2.093e-14  -1.429e-10 2.627e-10  -4.196e-09 -2353.335

energy of one entry and wake, and break-even, at tt, row (one row)
bias   well C (F)  charge (C)  well (J)    switches (J) saving (W)  break-even  timer (J)  
0      1.151e-13   0.000e+00   0.000e+00   2.639e-15   -1.900e-12  never       4.176e-14  
0.1    1.130e-13   1.140e-14   1.140e-15   2.939e-15   -2.634e-12  never       4.176e-14  
0.2    1.109e-13   2.260e-14   4.520e-15   3.261e-15   -3.927e-12  never       4.176e-14  
0.3    1.090e-13   3.360e-14   1.008e-14   3.599e-15   -6.075e-12  never       4.176e-14  
0.5    1.056e-13   5.507e-14   2.753e-14   4.325e-15   -1.483e-11  never       4.176e-14  
0.75   1.019e-13   8.101e-14   6.076e-14   5.327e-15   -4.185e-11  never       4.176e-14  
1.0    9.876e-14   1.061e-13   1.061e-13   6.433e-15   -1.045e-10  never       4.176e-14  
1.5    9.351e-14   1.542e-13   2.313e-13   8.961e-15   -4.720e-10  never       4.176e-14  

tt, pair: today's row draws 4.457e-13 A in standby; a quarter of the array is 1.783e-12 A
bias   vg       margin   cells      drivers    timer      well-dnw   dnw-sub    bias pin   total      saving     share   
0      0.3979   0.599    4.458e-13  5.185e-13  5.141e-13  1.916e-15  1.897e-14  -6.265e-13 1.499e-12  -1.686e-11 -9.455  
0.1    0.3850   0.611    4.369e-13  8.792e-13  5.141e-13  1.918e-15  1.897e-14  -1.009e-12 1.907e-12  -2.338e-11 -13.115 
0.2    0.3769   0.621    4.335e-13  1.477e-12  5.141e-13  1.920e-15  1.897e-14  -1.616e-12 2.625e-12  -3.487e-11 -19.560 
0.3    0.3717   0.630    4.291e-13  2.426e-12  5.141e-13  1.922e-15  1.897e-14  -2.570e-12 3.818e-12  -5.396e-11 -30.267 
0.5    0.3662   0.644    4.254e-13  6.006e-12  5.141e-13  1.926e-15  1.897e-14  -6.167e-12 8.680e-12  -1.317e-10 -73.893 
0.75   0.3633   0.658    4.248e-13  1.599e-11  5.141e-13  1.931e-15  1.897e-14  -1.618e-11 2.369e-11  -3.719e-10 -208.615
1.0    0.3620   0.669    4.233e-13  3.690e-11  5.141e-13  1.936e-15  1.897e-14  -3.711e-11 5.848e-11  -9.285e-10 -520.769
1.5    0.3610   0.685    4.211e-13  1.426e-10  5.141e-13  1.946e-15  1.897e-14  -1.429e-10 2.627e-10  -4.196e-09 -2353.315

energy of one entry and wake, and break-even, at tt, pair (one row)
bias   well C (F)  charge (C)  well (J)    switches (J) saving (W)  break-even  timer (J)  
0      1.058e-13   0.000e+00   0.000e+00   2.639e-15   -1.897e-12  never       4.176e-14  
0.1    1.037e-13   1.048e-14   1.048e-15   2.939e-15   -2.631e-12  never       4.176e-14  
0.2    1.018e-13   2.075e-14   4.151e-15   3.261e-15   -3.923e-12  never       4.176e-14  
0.3    1.000e-13   3.084e-14   9.253e-15   3.599e-15   -6.071e-12  never       4.176e-14  
0.5    9.673e-14   5.052e-14   2.526e-14   4.325e-15   -1.482e-11  never       4.176e-14  
0.75   9.322e-14   7.426e-14   5.570e-14   5.327e-15   -4.184e-11  never       4.176e-14  
1.0    9.020e-14   9.719e-14   9.719e-14   6.433e-15   -1.045e-10  never       4.176e-14  
1.5    8.522e-14   1.410e-13   2.116e-13   8.961e-15   -4.720e-10  never       4.176e-14  

best net saving at ff_hot: -3.057e-09 A at vdd (pair, bias 0 V) against a quarter of the array's standby current, 8.380e-10 A: out of reach
best net saving at tt: -1.686e-11 A at vdd (pair, bias 0 V) against a quarter of the array's standby current, 1.783e-12 A: out of reach
```
