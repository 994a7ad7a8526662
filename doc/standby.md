# Standby note: the whole macro's current at its pins

In standby every input of the macro is low: en, wle, we and se low, pre_n
low so that the bitlines are held at vdd, and the address and data wherever
the host left them. Every footer is off, every wordline and footer gate is
held low by a device that is on, and the sense amplifiers' latches hold the
last read. The user pays for the whole macro's current at its one vdd and
one vss pin, so the periphery is designed to leak less than the array.

Two figures are kept apart throughout. The array's figure is the current of
its cells and bitlines (the specification's leakage row, judged by the
leakage bench). The macro's figure is the current at its pins with the
periphery counted, judged by the standby bench's row `macro_standby_ratio`:
the whole macro in standby over the same macro with its array's current
replaced by that of a copy of the array with every footer on.

## The standby bench

`benches/standby.sp` puts the whole macro in standby on the extracted array,
with the decoder, the control drivers, the sense amplifiers and the write
drivers each on a vss of its own, takes an operating point and a 20 ns
transient, and averages each current from 10 to 20 ns. A second copy of the
extracted array, with every footer on, bitlines high and wordlines low,
gives the denominator of the ratio. It also prints the current drawn from
the supply, the cells' least split and the droop of every wordline, footer
gate and bitline.

Standby current by block, from `signoff sim signoff/cahrel.toml standby`
at each corner, commit 586f8e0 (schematic periphery, extracted array), in
pA:

| corner | array (cells, bitlines) | decoder | control drivers | sense amplifiers | write drivers | periphery | whole macro | array with every footer on | macro ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.955 | 0.587 | 1.033 | 1.568 | 0.723 | 3.911 | 10.87 | 146.7 | 0.0721 |
| ss_cold | 0.672 | 0.0546 | 0.106 | 0.0727 | 0.1035 | 0.337 | 1.009 | 38.54 | 0.0260 |
| ff_hot | 3358.9 | 143.2 | 188.5 | 1044.9 | 202.5 | 1579.2 | 4938.1 | 18131 | 0.2505 |
| fs_cold | 0.213 | 0.062 | 0.042 | 0.043 | 0.131 | 0.278 | 0.491 | 28.66 | 0.0170 |
| sf_hot | 4294.9 | 164.3 | 207.3 | 1143.1 | 234.3 | 1749.0 | 6043.9 | 25347 | 0.2231 |

The row `macro_standby_ratio` is at most 0.33333 at ff_hot and is met at
0.2505. Its goal of 0.2 is not met (pending list, with the attempts below).
The first periphery, with every pfet at 0.15 um, drew 20.1 uA at ff_hot and
46.1 nA at tt (same bench, before the redesign; failure note on the
periphery's standby), so the footers saved under 0.1 % at the pins.

## Allocations

Each block has an allocation of the periphery's budget, which is at most
the array's own standby current at ff_hot (3.36 nA) and at tt (6.96 pA).
The cold corners are reported above and not budgeted.

| block | ff_hot allocation | ff_hot | tt allocation | tt |
|---|---|---|---|---|
| decoder | 150 pA | 143.2 pA | 1.5 pA | 0.587 pA |
| control drivers (three) | 250 pA | 188.5 pA | 1.5 pA | 1.033 pA |
| sense amplifiers (sixteen) | 2000 pA | 1044.9 pA | 2.5 pA | 1.568 pA |
| write drivers (sixteen) | 300 pA | 202.5 pA | 1.0 pA | 0.723 pA |
| periphery | 2700 pA | 1579.2 pA | 6.5 pA | 3.911 pA |

A first split gave the sense amplifiers 300 pA at ff_hot. The redesigned
amplifier leaks 66 pA each there, about 1.05 nA for sixteen, and a narrower
one that leaked less per micrometre leaked more in its width bin and missed
its se to q budget, so the split was drawn again with the sense amplifiers'
share raised and the sum still under the array's current.

## The blocks

Devices that are on in standby stay at l = 0.15 um for speed. Each device
that is off with the supply across it is drawn long, stacked or put behind
a header of its own, with the reason beside it in its cell file.

- Decoder (`cells/decoder.spice`). The predecode NOR gates' series pfets
  and the footer-gate drivers' pull-ups sit on vdd_gated, which six 4/0.3 um
  header fingers cut while en is low; the n-wells of those stages are on
  vdd_gated, so their gate-induced drain current is cut with it. The row
  NANDs' pull-down stacks sit on vss_select, cut by a 1/0.2 um sink. The
  wle bus is driven from vdd_gated and passed to the selected wordline by a
  4 um pass gate, and every wordline and footer gate is held low in standby
  by a hold device that is on. The address and enable inverters' off
  devices are long (0.18 um stacks, 0.3 um pfets, 0.2 um nfets).
- Control drivers (`cells/ctrl_driver.spice`). In standby the input and
  output are low. The off devices of the second stage (pull-up), third
  stage (pull-down) and output stage (pull-up) are fingers of 2/0.3 um
  pfet or 1/0.2 um nfet, the widths at which the kit's off current per
  micrometre is lowest; the output's pull-up is eight such fingers.
- Sense amplifier (`cells/sense_amp.spice`). se is low and both bitlines
  high. The tail is two 1/0.2 um fingers; the set and reset buffers' and the
  output inverter's pfets and the NOR latch's pull-ups are 2/0.28 um; the
  NOR latch's feedback pull-downs are stacks of two 0.42/0.18 um devices and
  its input pull-downs 1/0.18 um. The latch keeps q through standby on the
  supply, so one side of each latch stage is always off.
- Write driver (`cells/write_driver.spice`). we is low. The we devices on
  each bitline are stacks of two 1/0.18 um fingers over the data device,
  which stays short since the one that is off sits under an off stack; the
  complement inverters' off nfets are 0.42/0.18 um.
- Precharge (`cells/precharge.spice`) is on in standby, holding the
  bitlines at vdd, and has no device off with the supply across it.

No wordline, footer gate or bitline floats: the standby bench prints their
largest droop, at most 0.0002 mV at every corner in the run above, and the
access, macro and march_ends benches start each first access from
standby.

## Devices off in standby

`make standby-devices` (outside CI) takes an operating point of each block
alone, with its inputs at their standby levels and each latch in the state
named, at ff_hot (1.98 V, 100 C) and tt (1.8 V, 27 C), and lists every
device that is off with more than half the supply across its drain and
source, with its drain current. The last two lines of each case are the sum
of the listed devices and the block's current from its supply. Run at
commit 586f8e0, in pA:

| block | case | device | type | w/l (um) | vds (V, ff_hot) | ff_hot | tt |
|---|---|---|---|---|---|---|---|
| decoder | address 0 | xa0b_n1 .. xa3b_n1 (4) | nfet | 0.42/0.18 | 1.93 | 4.25 each | 0.00207 each |
| decoder | both | xen_n_n1 .. n3 (3) | nfet | 1/0.2 | 1.98 | 5.64 each | 0.0186 each |
| decoder | both | xheader1 .. 6 (6) | pfet | 4/0.3 | 1.98 | 5.86 each | 0.0483 each |
| decoder | both | xsel0b_n1 .. xsel15b_n1 (16) | nfet | 1/0.2 | 1.96 | 4.53 each | 0.00478 each |
| decoder | both | xwle_n_n1, n2 (2) | nfet | 1/0.2 | 1.98 | 5.64 each | 0.0186 each |
| decoder | address 15 | xa0b_p .. xa3b_p (4) | pfet | 1/0.3 | 1.98 | 2.57 each | 0.0697 each |
| decoder | address 0 | listed / supply | | | | 153 / 138 | 0.468 / 0.456 |
| decoder | address 15 | listed / supply | | | | 146 / 134 | 0.738 / 0.730 |
| control driver | input low | xn1 | nfet | 1/0.2 | 1.98 | 5.64 | 0.0186 |
| control driver | input low | xp2a, xp2b | pfet | 2/0.3 | 1.98 | 3.63 each | 0.027 each |
| control driver | input low | xn3a .. c (3) | nfet | 1/0.2 | 1.98 | 5.64 each | 0.0186 each |
| control driver | input low | xp4a .. h (8) | pfet | 2/0.3 | 1.98 | 3.63 each | 0.027 each |
| control driver | input low | listed / supply | | | | 58.8 / 58.9 | 0.344 / 0.345 |
| precharge | bitlines | none listed / supply | | | | 0 / 0.0000538 | 0 / 0.000136 |
| sense amplifier | both | xtail_a, xtail_b | nfet | 1/0.2 | 1.65 | 5.01 each | 0.016 each |
| sense amplifier | both | xinv_set_p, xinv_reset_p | pfet | 2/0.28 | 1.98 | 4.29 each | 0.00818 each |
| sense amplifier | holds 0 | xnor_set_n1 | nfet | 1/0.18 | 1.98 | 9.33 | 0.0121 |
| sense amplifier | holds 0 | xnor_set_n2a | nfet | 0.42/0.18 | 1.93 | 4.25 | 0.00207 |
| sense amplifier | holds 0 | xnor_reset_p2, xout_p | pfet | 2/0.28 | 1.98 | 4.29 each | 0.00818 each |
| sense amplifier | holds 1 | xnor_set_p2 | pfet | 2/0.28 | 1.98 | 4.29 | 0.00818 |
| sense amplifier | holds 1 | xnor_reset_n1, xout_n | nfet | 1/0.18 | 1.98 | 9.33 each | 0.0121 each |
| sense amplifier | holds 1 | xnor_reset_n2a | nfet | 0.42/0.18 | 1.93 | 4.25 | 0.00207 |
| sense amplifier | holds 0 | listed / supply | | | | 40.8 / 67.6 | 0.0789 / 0.0958 |
| sense amplifier | holds 1 | listed / supply | | | | 45.8 / 72.7 | 0.0828 / 0.100 |
| write driver | data 0 | xinv_d_na, xinv_we_na | nfet | 0.42/0.18 | 1.93 | 4.25 each | 0.00207 each |
| write driver | both | xpass_bl_a, xpass_blb_a | nfet | 1/0.18 | 1.95 | 5.68 to 5.72 each | 0.00465 to 0.00471 each |
| write driver | data 0 | listed / supply | | | | 19.9 / 16.5 | 0.0135 / 0.0111 |
| write driver | data 1 | listed / supply | | | | 18.2 / 15.5 | 0.0811 / 0.0791 |

The listing counts each device's drain current alone; the supply line is
the block's whole current from its supply, which also holds the devices
with less than half the supply across them and the junction and gate
currents, so the two differ (most for the sense amplifier). Summed over the
macro (one decoder, three control drivers, sixteen sense amplifiers and
sixteen write drivers) the supply figures give about 1.7 nA at ff_hot, near
the standby bench's 1.58 nA with the macro's own node voltages.

In these tables every off device leaks between about 2.6 and 9.3 pA at
ff_hot, at every length drawn from 0.18 to 0.3 um. The datasheet's leakage
by device at tt, 100 C (`make footer-sweep`) finds the cells' drain
junctions and the pull-ups' junction and gate-induced current carrying a
large share at 100 C; the periphery's devices were not split that way.

## The goal of 0.2

A ratio of 0.2 at ff_hot needs the periphery under about 0.34 nA there. The
decoder and the three control drivers alone take 332 pA, which would leave
8 pA for sixteen sense amplifiers and sixteen write drivers together, while
each of them has four or more devices off with the supply across them at
about 4 pA each, and the sense amplifier's latch must hold q on the supply.
Three attempts are recorded:

1. The first periphery, every pfet at 0.15 um: ratio near 1, 20.1 uA at the
   pins at ff_hot.
2. The periphery redesigned for standby as above: 0.2505 (commit 586f8e0).
3. Sense amplifiers on narrower off devices: 119.6 pA an amplifier at
   ff_hot against 66.0, since the 0.5 um nfet bin leaks more per device,
   and se to q at ss_cold 0.827 ns over its 0.8 ns budget (failure note on
   the narrow sense amplifier).

The goal stays in the pending list with its best figure, 0.2505. Reaching
it needs a different periphery, for example a header that cuts the sense
amplifiers' and write drivers' supply in standby with q kept by a retention
latch of its own, which is not built.

## Timing before and after

Block decks (`signoff sim signoff/cahrel.toml BENCH`), schematic, before
(first periphery) and after the redesign:

| block deck | figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|
| decoder | en to fg | 0.305 ns | 0.872 ns | 0.441 ns | 1.279 ns |
| decoder | wle to wl | 0.151 ns | 0.272 ns | 0.236 ns | 0.448 ns |
| control driver | rise / fall | not recorded | 0.373 / 0.208 ns | 0.280 / 0.277 ns | 0.547 / 0.284 ns |
| control driver | slew rise / fall | not recorded | not recorded | 137 / 88 ps | 383 / 86 ps |
| sense amplifier | se to q, 1 / 0 | 0.296 / 0.358 ns | 0.393 / 0.512 ns | 0.435 / 0.529 ns | 0.554 / 0.730 ns |
| write driver | bitline low, bl / blb | 0.203 ns | 0.316 / 0.322 ns | 0.296 ns | 0.452 / 0.457 ns |
| precharge | restore | not recorded | not recorded | 1.056 ns | 1.056 ns |

The access time from standby on the extracted array went from 2.744 to
3.057 ns at tt, 2.843 to 3.296 ns at ss_cold and 2.854 to 3.256 ns at
fs_cold (access bench), inside the specification's 5 ns and its stretch of
4 ns.
