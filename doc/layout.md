# Array layout

The array with its footers is drawn by `layout/array.tcl` in Magic from the
kit's device generators (`magic::gencell` for nfet_01v8 and pfet_01v8) and
joined in li1, metal1 and metal2 under the ordinary logic rules of sky130A.
`make layout` writes `build/layout/array.gds` with the other blocks and the macro, and none is ever committed.
`signoff/array.toml` checks it against `cells/array.spice`, `cells/row.spice`
and `cells/bitcell.spice` in DRC (Magic and KLayout), LVS and a
capacitance-only extraction, and simulates the leakage row on the extracted
netlist.

![left row end and four columns of rows 0 and 1](layout.png)

## Bitcell

The cell is 2.2 um wide and 5.7 um tall (12.54 um2). It is point-symmetric:
the half around q (pull-down, access device and pull-up) is drawn once and
drawn again with a half turn about the cell centre for qb, so q and qb see
the same wiring. The n-well runs through the middle of the cell with both
pull-ups, and the two NMOS bands lie above and below it.

| device | generator | w/l (um) | place |
|---|---|---|---|
| pull-down | nfet_01v8, poly contact towards the centre | 0.64/0.15 | outer band, left of centre |
| access | nfet_01v8, poly contact towards the centre | 0.42/0.15 | outer band, right of centre |
| pull-up | pfet_01v8, poly contact towards the centre | 0.42/0.5 | n-well band |

The cross-coupling is in li1. Each gate wire starts at the pull-down's poly
contact, runs straight over the pull-up's channel to the pull-up's poly
contact and ends on the other half's node wire beyond it. The two gate wires
cross the centre line at opposite sides of the cell, and each node wire stays
on its own side of the centre line, so no two wires meet.

Every horizontal track runs across the whole cell, so cells joined side by
side form the row's wires. The table gives the half around q, with positions
from the cell centre. The half around qb has each track at the opposite
position.

| track | layer | centre (um) | width (um) | contacts in the cell |
|---|---|---|---|---|
| vss rail with substrate tap | metal1 on a p-tap strip | -2.85 (row boundary) | 0.30 | none, drawn with the tiling and shared with the next row |
| vg strap | metal1 | -2.30 | 0.50 | pull-down source |
| wordline | metal1 | -1.23 | 0.29 | access gate |
| vdd | metal1 | -0.51 | 0.29 | pull-up source, n-well tap |
| fg | metal1 | 0 | 0.30 | none |

The bitline lands on a metal1 pad over the access drain and goes up in
metal2 at 0.55 um from the cell centre (bl on the side of q, blb on the side
of qb). Each cell has its own n-well tap under the vdd track.

## Tiling

Neighbouring columns are mirrored in x and neighbouring rows in y, so two
rows share the vss rail and substrate tap on their common boundary, and two
columns share the n-well and its taps. The bitlines are 0.26 um metal2 at a
pitch of 1.1 um, so every bitline runs the full height of the array (91.6 um)
with one neighbour on each side at a gap of 0.84 um. Grounded metal2 dummies
at the same pitch stand beside blb0 and blb15.

Substrate taps run along every row boundary and every cell has an n-well
tap, so no diffusion is more than about 3 um from a tap, well inside the
15 um of the kit's latch-up rules (LU.2, LU.3).

Each half of the cell has its own wordline track and vg strap, so a row has
two of each. At both row ends a metal2 jumper joins the two wordline tracks,
another joins the two vg straps, and the vdd tracks of every row meet a
metal2 spine. The vss rails meet a metal2 spine at the outer edge of each
row end.

## Footer

The footer is split between the two ends of the row. Each half is one
12 um finger of nfet_01v8, turned so that its gate runs along the row, with
a drain comb to one vg strap, a source comb to the vss rail and its poly
contact on the fg track. The right end is the left end turned by a half
turn, so the left half drains vg_t and the right half vg_b, and the jumpers
join the straps. LVS merges the two fingers into the schematic's 24 um
device.

The fingers are not split further. A finger under 7 um falls into a
different model bin of nfet_01v8 from the schematic's single 24 um device,
and that bin leaks far more when off (failure note "Narrow footer fingers
leaked nineteen times more"), so the drains are not shared. Each end has 12 um by 0.29 um of drain
diffusion, which is the schematic's drain area of 6.96 um2 for the row.

## Row pitch and isolated wells

The row pitch stays at 5.7 um. Isolated p-wells for reverse body bias of
idle rows were analysed and not drawn, because the mode loses power
(body-bias note). They would have needed an n-well wall of 1.52 um at every
boundary between two wells, and one sheet of deep n-well under the whole
array. With a well per row the array would grow from 6140 um2 to about
7660 um2 (+25 %), and with two mirrored rows sharing a well to about
6850 um2 (+12 %), before the deep n-well's margins and the switches,
drivers and timers beside each row.

## vg strap drop

Capacitance-only extraction shows no resistance, so the drop along vg while a
row reads is a hand estimate. It takes metal1 at 0.125 ohm per square and
via1 at 4.5 ohm a cut, the values of Magic's sky130A extraction rules.

| part | resistance |
|---|---|
| one vg strap, 35.2 um by 0.5 um (70 squares) | 8.8 ohm |
| jumper between the straps at one end (two cuts on each strap, 4.6 um of 0.65 um metal2) | 5.4 ohm |
| one footer half at the read rise, 95 mV at 0.8 mA | about 120 ohm |

The reading cells draw about 1.6 mA at ff_hot. In the worst case every
cell of the word reads through the pull-down on the same strap. Treating
that strap as a uniformly loaded line drained at one end by the nearer
footer half and at the other through the jumper, the far cell sees about
4 mV above the mean of the two footer drains. A checkerboard splits the
current between the straps, and the drop is then about 2 mV. A footer at
one end only would give about 7 mV on the same strap.

Each pull-down source reaches the strap through about 0.3 um of li1 and one
mcon, about 32 ohm (li1 at 12.8 ohm per square, mcon 9.3 ohm), which adds
about 3 mV at 0.1 mA. It is the same in every cell.

## Extracted figures

The capacitances are the sums of the wiring capacitors on each net in
`build/extracted/array.spice`, written by
`signoff extract signoff/array.toml array`. Junction capacitance is in the
device models and not counted here.

| quantity | extracted | schematic estimate |
|---|---|---|
| C(q), C(qb), columns 1 to 14 | 1.116 fF, 1.116 fF | |
| C(q), C(qb), columns 0 and 15 | 1.119 fF, 1.134 fF | |
| bitline wire, columns 1 to 14 | 21.2 fF | 14.4 fF of metal2 |
| bitline wire, blb0 and blb15 | 20.8 fF | 14.4 fF of metal2 |
| vg wire, one row | 39.7 fF | 6 fF |
| wordline wire, one row | 24.5 fF | |
| fg wire, one row | 12.5 fF | |

The access drains add their junctions (16 devices with a drain area of
0.1218 um2 each, as in the schematic) to each bitline. Of a bitline's wire
capacitance, 9.0 fF is to its two neighbouring bitlines, 3.6 fF to the vg
straps, 3.0 fF to the wordlines and 1.5 fF to the cell nodes. Of vg's
39.7 fF, 23.7 fF is to vss, mostly between the footer's drain and source
combs and between the vg straps and the vss rails, 3.1 fF to the wordline
and 1.7 fF to vdd.

The flat netlist keeps the schematic's names with `_` for the hierarchy
separator.

| net | name in `build/extracted/array.spice` |
|---|---|
| vg of row 10 | `xr10_vg` |
| q and qb of row 10, column 3 | `xr10_xc3_q`, `xr10_xc3_qb` |
| ports | `bl0`..`bl15`, `blb0`..`blb15`, `wl0`..`wl15`, `fg0`..`fg15`, `vdd`, `vss` |

The sign-off run (`signoff run signoff/array.toml -j 3`) gives these
figures.

| figure | value |
|---|---|
| array.area_um2 | 6140.2 um2 (66.85 um by 91.85 um over all layers, both row ends included) |
| area per bit | 24.0 um2 |
| array.wiring_fF | 1940.4 fF |
| devices matched by LVS | 1552 (parallel devices merged), 66 ports |

The leakage row on the extracted array at ff_hot gave a ratio of 0.185
(standby 3359 pA, every footer on 18132 pA, standby vg 0.304 V), against
0.185 (3350 pA) on the schematic at the same corner
(`signoff sim signoff/cahrel.toml leakage --corner ff_hot`).

## vg undershoot

When en falls at the end of an access, fg's fall couples through the
footer's gate-drain capacitance and pulls the row's vg below vss before
the row's leakage lifts it again. The access bench prints the least vg of
the row it read in the 2 ns after en falls (`vg_undershoot`). On the
extracted array it is -58 mV at tt and -52 mV at ff_hot
(`signoff sim signoff/cahrel.toml access --corner tt,ff_hot`), against
-73 mV at ss_cold on the first schematic. The pull-down sources then sit about
50 mV below their bodies, too little to forward-bias the junctions.

## Picture

`doc/layout.png` is drawn from `build/layout/array.gds` by
`$PYTHON_EXE layout/picture.py`, with the kit's KLayout layer colours. It
shows the left row end of rows 0 and 1 (vss spine, footer finger with its
combs, fg contact, vg jumper, vdd spine, wordline jumper) and the first four
columns.

## Planted fault

`tests/faults/vg_jumper_one_strap.patch` gives each vg jumper vias on only one
strap, so each row's vg falls apart into two nets. The `[[fault]]` entry in
`signoff/array.toml` expects LVS to fail, and it does.
