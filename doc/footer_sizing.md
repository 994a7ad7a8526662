# Footer sizing

Each row of sixteen cells shares one virtual ground (vg) and one nfet_01v8
footer. With the footer off, vg floats to where the current that the cells
push into it equals what leaves it through the footer and the junctions on
vg. The off pull-down of each cell has its gate on the low node, which sits
at vg, so its gate-source voltage stays near zero. Its leakage falls because
the raised source adds body effect and lowers its drain-source voltage. The
off access device has its source on that low node and its gate on the
grounded wordline, so it does sit at a negative gate-source voltage of
about vg.

The table below was printed by `make footer-sweep` (`scripts/footer_sweep.tcl`,
operating points and one transient of the schematic row in ngspice with
gmin at 1e-17, each point repeated at 1e-18). The row holds the checkerboard,
its bitlines are held at vdd and its wordline is low.

## Leakage by device

The first two tables split the row's leakage by device and mechanism with the
footer on and off. Channel is the BSIM4 drain current, junction the drain
junction current, and gate-induced the gate-induced drain leakage. The
pull-up is 0.42/0.5 um, because a 0.42/0.15 um pfet_01v8 leaks some four
orders of magnitude more in this kit at full drain voltage.

At ff_hot the pull-ups carry 3.2 % of the footer-on leakage, well under the
budget of 30 %, and most of it is junction and gate-induced drain leakage.
At fs_cold the whole row leaks only 1.8 pA with the footer on, and 98.7 % of
it is gate-induced drain leakage of the off pull-ups. That share misses the
budget, but it does not bind the ratio, because that current depends on the
pull-up's drain-gate voltage. It falls from 1.77 pA to 9.5 fA once vg lifts
the drain, as the pull-up current against its drain voltage shows, so the
ratio at fs_cold is 0.008.

## Current balance on vg

The balance table of `make footer-sweep` measures what the cells bring into
vg with a 0 V source between their pull-down sources and vg, and splits what
leaves into the footer's channel, the footer's drain junction and the source
junctions of the 32 pull-downs. At ff_hot the footer's channel carries only
a fifth of it. The rest goes to the substrate through junctions, 37 % through
the footer's drain diffusion alone, so the drawn footer's drain area sets a
large part of the standby level at the hot corners. The drawn footer could
not halve that diffusion by sharing drains between fingers, because fingers
narrow enough to share fall into a leakier model bin (layout note), so each
row end holds one 12 um finger with the schematic's drain area, and the
extracted array floats vg to 0.304 V at ff_hot against 0.306 V here. At fs_cold the footer's channel carries 87 %.

At tt, 1.8 V and 100 C (tt_hot in the sweep) the same junctions decide the
ratio. The pull-downs bring 82.9 pA into vg, and the footer's drain junction
(30.4 pA) and the pull-down source junctions (35.7 pA) take 80 % of it to
the substrate, against 16.8 pA through the footer's channel. Those junctions
need no vg to conduct, so vg stops at 0.071 V, where the pull-downs' channel
current is still 85.8 pA against 131.8 pA with the footer on. The drain
junctions held at vdd (pull-ups 16.0 pA, pull-downs 21.8 pA, access devices
16.4 pA) do not depend on vg at all. The row then leaks 185.1 pA in standby
against 276.4 pA with its footer on, a ratio of 0.67. At ff_hot the
pull-downs' channel current with the footer on is 4.6 times larger
(609 pA) against junctions of nearly the same size, so vg must rise to
0.306 V before the footer and the junctions take it, and the ratio is 0.18.

## Width sweep

The width sweep gives, against the footer width, the standby vg at both gmin
values, the footer's off current, the trip point of the cell's inverter
between vdd and the standby vg, the hold margin, the leakage ratio (standby
over footer on) and the largest vg rise while all sixteen cells read onto
25 fF bitlines with the footer on. The hold margin here is the smaller
distance from either stored level to that trip point, which is an upper bound
on the hold static noise margin.

The sweep is not monotonic in width, because the kit's nfet_01v8 model is
binned by width and its off current per micron differs between bins (the 4 um
footer leaks more than the 8 um one).

## Choice

The footer is 24 um, the narrowest width in the sweep whose read vg rise is
under the 100 mV budget at both ff_hot (95 mV) and sf_hot (85 mV). At
ff_hot it gives a standby vg of 0.31 V and a leakage ratio of 0.184 for the
row, under the specification's third and the stretch row's fifth. At
fs_cold the standby vg is 0.48 V, which leaves 1.14 V across the cell. A
16 um footer gave a lower ratio (0.169) but a read vg rise of 138 mV.

## Output of make footer-sweep

```
leakage by device at ff_hot, whole row with its 24 um footer (A)
device     on channel   on junction  on gidl      off channel  off junction off gidl     mechanism
pull_up    2.970e-12    1.604e-11    1.741e-11    2.855e-12    1.604e-11    2.393e-12    gate-induced
pull_down  6.090e-10    2.177e-11    0.000e+00    1.172e-10    2.177e-11    0.000e+00    channel
access     4.197e-10    1.638e-11    0.000e+00    1.125e-13    1.638e-11    0.000e+00    channel
footer     1.065e-09                                           1.982e-11   
row supply 1.136e-09 A with the footer on, 2.095e-10 A off (vg 0.306 V); pull-up share of the on leakage 3.2 %
pull-up current at ff_hot against its drain voltage (A): 0.0 V: 2.276e-12, 0.2 V: 1.502e-12, 0.4 V: 1.250e-12, 0.6 V: 1.185e-12, 0.8 V: 1.170e-12, 1.0 V: 1.165e-12, 1.2 V: 1.160e-12

current balance on the standby vg at ff_hot (vg 0.306 V), whole row (A)
term                                 current      share
in: pull-down channels               1.004e-10   
out: footer channel                  1.982e-11    19.7 %
out: footer drain junction           3.709e-11    36.9 %
out: pull-down source junctions      4.352e-11    43.3 %

leakage by device at fs_cold, whole row with its 24 um footer (A)
device     on channel   on junction  on gidl      off channel  off junction off gidl     mechanism
pull_up    1.328e-15    4.780e-16    1.766e-12    1.232e-15    4.018e-16    9.491e-15    gate-induced
pull_down  1.958e-14    6.086e-16    0.000e+00    4.647e-16    6.086e-16    0.000e+00    channel
access     1.673e-15    5.221e-16    0.000e+00    8.535e-24    5.221e-16    0.000e+00    channel
footer     1.789e-12                                           9.585e-15   
row supply 1.792e-12 A with the footer on, 1.469e-14 A off (vg 0.477 V); pull-up share of the on leakage 98.7 %
pull-up current at fs_cold against its drain voltage (A): 0.0 V: 1.105e-13, 0.2 V: 1.841e-14, 0.4 V: 1.880e-15, 0.6 V: 1.721e-16, 0.8 V: 9.541e-17, 1.0 V: 8.999e-17, 1.2 V: 8.500e-17

current balance on the standby vg at fs_cold (vg 0.476 V), whole row (A)
term                                 current      share
in: pull-down channels               1.098e-14   
out: footer channel                  9.570e-15    87.1 %
out: footer drain junction           6.004e-16    5.5 %
out: pull-down source junctions      8.511e-16    7.7 %

leakage by device at tt_hot, whole row with its 24 um footer (A)
device     on channel   on junction  on gidl      off channel  off junction off gidl     mechanism
pull_up    1.952e-12    1.604e-11    6.525e-12    1.936e-12    1.604e-11    4.006e-12    junction
pull_down  1.318e-10    2.177e-11    0.000e+00    8.580e-11    2.177e-11    0.000e+00    channel
access     4.898e-11    1.638e-11    0.000e+00    6.388e-12    1.638e-11    0.000e+00    channel
footer     2.053e-10                                           1.678e-11   
row supply 2.764e-10 A with the footer on, 1.851e-10 A off (vg 0.071 V); pull-up share of the on leakage 8.9 %
pull-up current at tt_hot against its drain voltage (A): 0.0 V: 1.532e-12, 0.2 V: 1.215e-12, 0.4 V: 1.133e-12, 0.6 V: 1.117e-12, 0.8 V: 1.113e-12, 1.0 V: 1.110e-12, 1.2 V: 1.106e-12

current balance on the standby vg at tt_hot (vg 0.071 V), whole row (A)
term                                 current      share
in: pull-down channels               8.289e-11   
out: footer channel                  1.678e-11    20.2 %
out: footer drain junction           3.042e-11    36.7 %
out: pull-down source junctions      3.569e-11    43.1 %

footer width sweep at fs_cold (gmin 1e-17, then 1e-18)
w (um)   vg (V)    vg tenth    footer (A)  trip (V)    hold margin  ratio     read vg rise (V)
1        0.6047    0.6145      1.165e-15   1.150       0.470        0.0041    0.4150
2        0.4995    0.5004      7.008e-15   1.078       0.542        0.0072    0.3017
4        0.4151    0.4150      2.384e-14   1.018       0.602        0.0188    0.1946
8        0.5411    0.5435      3.305e-15   1.107       0.513        0.0046    0.1111
12       0.5156    0.5174      4.943e-15   1.090       0.530        0.0053    0.0781
16       0.4979    0.4994      6.515e-15   1.077       0.543        0.0073    0.0601
24       0.4766    0.4769      9.584e-15   1.062       0.558        0.0082    0.0412
32       0.4599    0.4605      1.250e-14   1.050       0.570        0.0097    0.0313

footer width sweep at ff_hot (gmin 1e-17, then 1e-18)
w (um)   vg (V)    vg tenth    footer (A)  trip (V)    hold margin  ratio     read vg rise (V)
1        0.3906    0.3906      1.456e-11   1.054       0.663        0.1488    0.8112
2        0.3360    0.3359      3.705e-11   1.012       0.676        0.1700    0.6188
4        0.2745    0.2745      7.103e-11   0.963       0.688        0.2025    0.4012
8        0.3802    0.3802      7.902e-12   1.046       0.666        0.1524    0.2523
12       0.3580    0.3580      1.122e-11   1.029       0.671        0.1607    0.1785
16       0.3386    0.3386      1.428e-11   1.014       0.675        0.1688    0.1378
24       0.3061    0.3061      1.982e-11   0.988       0.682        0.1844    0.0946
32       0.2793    0.2793      2.472e-11   0.966       0.687        0.1994    0.0720

footer width sweep at sf_hot (gmin 1e-17, then 1e-18)
w (um)   vg (V)    vg tenth    footer (A)  trip (V)    hold margin  ratio     read vg rise (V)
1        0.4648    0.4648      1.340e-11   1.050       0.585        0.1060    0.8395
2        0.4076    0.4076      3.615e-11   1.008       0.600        0.1213    0.6351
4        0.3319    0.3319      7.813e-11   0.951       0.619        0.1498    0.3970
8        0.3976    0.3976      3.195e-11   1.001       0.603        0.1245    0.2317
12       0.3641    0.3641      4.456e-11   0.975       0.611        0.1363    0.1620
16       0.3369    0.3369      5.620e-11   0.955       0.618        0.1475    0.1244
24       0.2942    0.2942      7.732e-11   0.921       0.627        0.1686    0.0848
32       0.2619    0.2619      9.645e-11   0.896       0.634        0.1883    0.0643

footer width sweep at tt (gmin 1e-17, then 1e-18)
w (um)   vg (V)    vg tenth    footer (A)  trip (V)    hold margin  ratio     read vg rise (V)
1        0.5489    0.5491      5.675e-14   1.105       0.556        0.0180    0.6161
2        0.4438    0.4438      2.100e-13   1.030       0.586        0.0346    0.4553
4        0.3492    0.3492      5.368e-13   0.963       0.614        0.0707    0.2887
8        0.4871    0.4872      1.221e-13   1.060       0.573        0.0256    0.1668
12       0.4556    0.4556      1.747e-13   1.038       0.582        0.0319    0.1167
16       0.4321    0.4321      2.241e-13   1.021       0.589        0.0379    0.0897
24       0.3980    0.3980      3.164e-13   0.997       0.599        0.0486    0.0612
32       0.3727    0.3727      4.021e-13   0.979       0.607        0.0587    0.0465

vg moved by less than 10 mV at a tenth of gmin at every point
```
