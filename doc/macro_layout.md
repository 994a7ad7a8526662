# Macro layout

The macro is assembled by `layout/macro.tcl` in Magic from the drawn blocks
in `build/layout/` (the array, the column, the control driver and the
decoder) and written to `build/layout/macro.gds` with its LEF abstract
`build/layout/macro.lef`. The blocks are placed by abutment and joined by
straight straps typed in the script, with a few dog-legs. Nothing is routed.
Both files are built by `make` after the blocks' own GDS files and are
never committed.

![the whole macro, drawn from build/layout/macro.gds by layout/picture.py](macro.png)

Every block is read with its generated devices flattened into it, and the
device cells that are left are renamed after each block. A pfet of the
column takes its n-well from the column, so a device cell read on its own
would bring its diffusion back as substrate tap. Two blocks also give
different devices the same cell name (nfet_1_0p15 in the column and the
decoder, for example). Each block in `macro.gds` is the same as its own GDS
on every layer.

## Floor plan

Coordinates are in um, with the origin at the lower left corner of the
array's cells, as in the array's own drawing.

The array lies at its own origin. The decoder stands on its left, with its
right edge on the array's left edge (x = -15.7), its rows at the array's
pitch and its predecoders below the rows, down to y = -66.0. The decoder's
vss rails continue the array's on every row boundary.

The sixteen columns form one row below the array, column c centred at
x = 2.2 (c + 0.5) and the odd columns mirrored in x, like the array's
columns. The top edge of the row is at y = -0.2, where each column's bl and
blb meet the array's bitlines end to end. The control lines pre_n, we and se
and the supply rails of the columns run across each column, so the row
joins them by abutment.

The three control drivers stand right of the columns, under the array's
right row end. Each is turned a quarter clockwise, so its out port lies on
its top edge, and each sits just below the control line it drives. The
pre_n and se drivers share lane a (x = 35.8 to 42.7). The we driver lies in
lane b (x = 42.8 to 49.7), because its line crosses lane a beside the pre_n
driver. The supply buses run below the columns.

No device lies below the array's left row end (15.7 um by 97.5 um) or below
the decoder's predecoders (32.4 um by 48 um), and the decoder's input
straps cross the second of these.

## Area

The outlines cover all layers, implants included, as the blocks lie in the
macro.

| block | count | outline (x, y) | size | area (um2) |
|---|---|---|---|---|
| array | 1 | -15.825 to 51.025, -0.325 to 91.525 | 66.85 by 91.85 | 6140.2 |
| column | 16 | 2.2 (c + 0.5) +/- 1.23, -97.665 to -0.2 | 2.46 by 97.465 | 239.8 each |
| row of columns | 1 | -0.13 to 35.33, -97.665 to -0.2 | 35.46 by 97.465 | 3456.1 |
| control driver | 3 | pre_n 35.775 to 42.665, -25.835 to -2.075 | 6.89 by 23.76 | 163.7 each |
| | | we 42.775 to 49.665, -35.235 to -11.475 | | |
| | | se 35.775 to 42.665, -72.335 to -48.575 | | |
| decoder | 1 | -48.095 to -15.575, -65.975 to 91.525 | 32.52 by 157.5 | 5121.9 |
| macro | | -48.095 to 51.03, -99.59 to 91.525 | 99.125 by 191.115 | 18944 |

The area per bit is 74.0 um2, against 24.0 um2 for the array alone. The
LEF rounds the size to 99.13 by 191.12 um. The blocks' outlines cover 80 %
of the macro, and the columns' height of 97.5 um sets most of what is left.

## Pins

Every pin is a labelled port on metal that reaches the outline, as the LEF
places it. Positions are the pin's centre along its edge in the macro's
coordinates. The bottom edge is at y = -99.59 and the right edge at
x = 51.03. The LEF's ORIGIN of 48.1 99.59 puts its lower left corner at
(-48.1, -99.59) in these coordinates.

| pin | layer | edge | position | width |
|---|---|---|---|---|
| d0, d2 .. d14 | metal3 | bottom | x = 2.2 c + 1.8 | 0.3 |
| d1, d3 .. d15 | metal3 | bottom | x = 2.2 c + 0.4 | 0.3 |
| q0, q2 .. q14 | metal3 | bottom | x = 2.2 c + 0.96 | 0.3 |
| q1, q3 .. q15 | metal3 | bottom | x = 2.2 c + 1.24 | 0.3 |
| a0 | metal2 | bottom | x = -46.77 | 0.3 |
| a1 | metal2 | bottom | x = -46.17 | 0.3 |
| a2 | metal2 | bottom | x = -44.97 | 0.3 |
| a3 | metal2 | bottom | x = -43.77 | 0.3 |
| wle | metal2 | bottom | x = -40.77 | 0.3 |
| en | metal2 | bottom | x = -38.37 | 0.3 |
| vss | metal2 | bottom | x = -3.0 | 0.6 |
| vdd | metal2 | bottom | x = -1.7 | 0.6 |
| pre_n | metal2 | right | y = -6.28 | 0.32 |
| we | metal2 | right | y = -15.68 | 0.32 |
| se | metal2 | right | y = -52.78 | 0.32 |

The pins follow the schematic's port order. q0 to q15 are outputs, vdd and
vss are inout with the uses power and ground, and every other pin is an
input. The LEF is written with Magic's `-hide` option, so each pin is given
by its metal in the macro's own cell, and all other metal lies under
obstructions that keep clear of the pins.

## Straps

The column gives d and q on metal3 landings and the control driver gives
in on a metal2 landing (column layout and control driver layout, Ports).

| strap | layer | from | to |
|---|---|---|---|
| wl of row r | metal3, 0.3 um | decoder output at x = -15.7, y = 5.7 (r + 0.5) + 1.0 (even r) or - 1.0 (odd r) | via2 on the array's wordline jumper at x = -1.02 |
| fg of row r | metal3, 0.3 um | decoder output at y = 5.7 (r + 0.5) | via1 and via2 at x = 0 on the fg line, between the grounded dummy and blb0 |
| pre_n and se lines | metal1 | right edge of column 15 (x = 35.2) | via1 over the driver's out, then metal2 down into the out port |
| we line | metal1, then metal2 | metal1 to a via1 at x = 35.6, metal2 across lane a | the we driver's out |
| pre_n, we and se pins | metal2 | the driver's in landing | right edge |
| d of column c | metal3, 0.3 um | landing 32.3 um below the column's top, down the column's centre to 82 um below the top, then 0.7 um aside | bottom edge |
| q of column c | metal3, 0.3 um | landing 0.14 um off the column's centre at xout_n | bottom edge |
| a0 to a3, en, wle | metal2 | decoder's bottom edge | bottom edge |

d runs down the centre of its column over the sense amplifier, so that both
halves of the pair see it alike. In the macro's extraction, d of a column
couples 0.30 fF to bl and 0.58 fF to blb, and 0.30 fF to set_n and 0.29 fF
to reset_n of its column, the column's own landing included.

The supplies are joined in metal as follows.

| net | strap | layer |
|---|---|---|
| vss | each column's vss track (every even column boundary) up to a via1 on the array's bottom rail (y = 0) and down to the vss bus | metal2 |
| vdd | each column's vdd track (every odd column boundary) down to the vdd bus | metal2 |
| vdd | the columns' first n-well tap rail (y = -0.9) on to the array's vdd spines at x = -1.7 and x = 36.9, and on over both lanes | metal1 |
| vdd | the array's left vdd spine continued down to the bottom edge, where it is the vdd pin | metal2, 0.6 um |
| vdd, vss | a spine over each lane's vdd rail (x = 39.22 and 46.22) and upper vss rail (x = 42.34 and 49.34), with via stacks 10 um and 15 um below each driver's top, from the tap rail (vdd) or the array's bottom rail (vss) down to the buses | metal3, 0.6 um |
| vss, vdd | buses below the columns at y = -98.29 (vss) and y = -99.29 (vdd), from the decoder's supply pins to lane b | metal1, 0.6 um |
| vss, vdd | the decoder's supply pins down to the buses, and a stub from the vss bus to the bottom edge at x = -3.0, where it is the vss pin | metal2 |

The decoder's own vss is also joined to the array's by the rails on every
row boundary.

## Checks

The macro was checked with `signoff run -j 2 signoff/macro.toml --only
drc,lvs,pex,lef`, which names the cell macro with its layout, its LEF and
its schematic (`cells/macro.spice` with the blocks' schematics). The
figures below are from that run with the present column, 97.5 um tall.

| check | result | time |
|---|---|---|
| drc | no violation in Magic's full rules or the kit's KLayout deck | 10.8 s |
| lvs | 2557 devices and 43 ports match | 16.5 s |
| pex | 4363 fF of wiring (macro.wiring_fF) | 16.4 s |
| lef | 43 pins, no metal outside a pin or obstruction, size 99.13 by 191.12 um | 1.0 s |
| all four in one run | SIGNOFF PARTIAL, 4 passed | 17.2 s (wall clock) |

With the earlier column (115.1 um tall) the same four checks passed with
2557 devices and 43 ports, 4763 fF of wiring and a LEF size of 99.13 by
208.75 um. The column's own checks belong to its drawing (column layout,
Checks).

With the earlier column, a layer-by-layer comparison in KLayout of each
block in `macro.gds` with its own GDS found no difference, and a metal-only
netlist of the macro, with no path through wells or substrate, put every
vdd label on one net and every vss label on another. Neither was repeated
with the present column.

The configuration's access bench was run on its own with the present
column (`signoff sim -j 2 signoff/macro.toml access --corner ss_cold`) and
gave an access time from standby of 3.89 ns (t_access_ns). The whole
configuration, with its planted fault (wordline straps that forget the
mirror of odd rows, which LVS finds as eight open wordlines), passed in the whole run recorded in the README. The antenna and density rules were not run. The decoder's own checks belong to its drawing
(decoder layout).

## Extracted figures

The figures are the sums of the wiring capacitors on each net of the
capacitance-only extraction above. The control lines include the sixteen
columns they cross.

| net | wiring (fF) |
|---|---|
| pre_n line, driver to columns | 37.1 |
| we line | 119.7 |
| se line | 108.8 |
| d of a column, pin to landing | 16.0 to 16.7 |
| q of a column, pin to latch | 2.2 |
| bl, blb of a column, array and column | 32.6 to 33.0 |

The se line carries two gate lines across every column and two shorter ones
inside it, joined by one centre track from the tail devices to the reset
devices. With the earlier column, which had six gate lines across it and
se on two tracks, the se line carried 197.8 fF.
