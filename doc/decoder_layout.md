# Row decoder layout

The row decoder (`cells/decoder.spice`) is drawn by `layout/decoder.tcl` in
Magic as the cell `decoder` and written to `build/layout/decoder.gds`, which
is never committed. Every schematic device is one finger of the kit's
nfet_01v8 or pfet_01v8 generator with exactly the schematic's w and l, so each
device stays in the model bin its size was chosen for. The six headers, the
three enable nfets and the two wle_n nfets are separate fingers, as in the
schematic. The fingers are turned so that the gate runs along the row, and
they are joined in li1, metal1, metal2 and metal3.

## Floor plan

The decoder is drawn in the array's y coordinates, with its right edge at
x = 0, and is placed against the array's left edge. Above y = 0 each row r
has a slice 5.7 um tall centred at y = (r + 0.5) × 5.7 um. Odd rows are
mirrored in y as in the array, so neighbouring slices share a vss rail.
Below y = 0, thirteen bands 5.05 um tall hold the predecoders, the address
and enable complements, the gated rails and the wle bus driver.

Slices and bands are built from the same tiers. The table gives them from
the centre of an even row's slice, or from 2.85 um above a band's lower vss
rail.

| tier | y (um) | contents |
|---|---|---|
| vss rail | -2.85 | metal1, 0.3 um, on a p-tap strip across the full width |
| nfets | -1.7 | sources to the rail by metal1 sheets |
| gate tracks | -1.07, -0.67, -0.27 | metal1 from the vertical lines to the gate columns |
| pfets | +0.45 | in an n-well on the net of their body |
| n-well tap | +1.45 | tap strip along each n-well under a metal1 strap |

Each stage is a li1 gate column from the nfet's poly contact to the pfet's,
with its fingers to the right of the column. The drains of a stage are joined
by metal1 strips along the two tiers, which end on a metal1 bar at the next
stage's gate column, as in the control driver (Control driver layout, Floor
plan).

### Row slice

| stage | gate column x (um) | nfet | pfet and its n-well |
|---|---|---|---|
| nand, high input | -20.57 | xsel{r}b_n2, 1/0.2 | xsel{r}b_p2, 1/0.15, vdd |
| nand, low input | -18.39 | xsel{r}b_n1, 1/0.2 | xsel{r}b_p1, 1/0.15, vdd |
| footer driver | -15.12 | xfg{r}_n, 1.5/0.15 | xfg{r}_p, 5/0.15, vdd_gated |
| pass nfet | -8.94 | xwl{r}_n, 2/0.15 | |
| wordline driver | -5.85 | xwl{r}_hold, 1.5/0.15 | xwl{r}_p, 4/0.15, wle_bus |

The two nand nfets share their outer metal1 strip, which is sel{r}b_s1, and
the high input's nfet reaches vss_select through a via on its inner strip.
sel{r}b is the bar at the footer driver's column, and it reaches the
wordline driver's column in li1 along the third gate track, passing under
the metal1 bar of fg at the pass nfet's column. fg leaves that bar through a
via stack on metal3 at the row's centre. wl is joined by a bar at
x = -0.67 um and leaves on metal3 1.0 um above the centre (below it in odd
rows). wle_bus is taken from the pass nfet's source and from a metal1 plate
joined to the pass pfet's source and its n-well tap.

Each slice has three n-wells (vdd, vdd_gated and wle_bus), each with its
own tap. The generator draws its own n-well 0.5 um past both ends of a pfet
finger, and the stages are spaced so that wells of different nets stay
1.27 um apart.

### Bands below the rows

| band | y (um) | contents |
|---|---|---|
| 1 | -5.05 to 0 | predecode nor, low3 |
| 2 | -10.1 to -5.05 | high3 |
| 3 | -15.15 to -10.1 | low2 |
| 4 | -20.2 to -15.15 | low1 |
| 5 | -25.25 to -20.2 | low0 |
| 6 | -30.3 to -25.25 | high2 |
| 7 | -35.35 to -30.3 | high1 |
| 8 | -40.4 to -35.35 | high0 |
| 9 | -45.45 to -40.4 | four headers, 4/0.3 |
| 10 | -50.5 to -45.45 | enable complement (three nfets and the pfet), sink, two headers |
| 11 | -55.55 to -50.5 | wle complement, wle bus driver (6/0.15 and 20/0.15) |
| 12 | -60.6 to -55.55 | a0 and a1 complements |
| 13 | -65.65 to -60.6 | a2 and a3 complements |

A predecode nor has its two 6/0.15 pfets in series in one vdd_gated n-well
and its three 1/0.15 nfets below them. Its output bar rises through a via
stack to a metal3 strap that carries the line to its vertical lane. The nors
are stacked so that the lines reaching the highest rows start nearest to
the rows. In an address complement the stacked 0.42/0.18 nfets cross over
from one finger's drain to the other's source, and the output is joined in
metal2, so that the next stage's input track passes below it on metal1. The
20 um bus pfet does not fit to the right of the lines, so band 11 starts
under them, and the wle complement's pfet reaches the vdd line by a metal3
strap.

### Vertical lines

Every vertical line is on metal2. The predecode lines alternate with lines
that end below the rows, so that over the rows they lie 1.2 um apart.

| line | width (um) | x (um) | runs from | to |
|---|---|---|---|---|
| vss spine | 0.6 | -31.97 to -31.37 | bottom edge | top rail |
| a0, a1, a2, a3 | 0.3 | -31.07, -30.47, -29.27, -28.07 | bottom edge | band 1 |
| a0b, a1b, a2b, a3b | 0.3 | -26.87, -25.67, -24.47, -23.27 | bands 12 and 13 | band 1 |
| en_n | 0.3 | -22.07 | band 10 | band 1 |
| low0, low1, low2, low3 | 0.14 | -25.07, -26.27, -27.47, -29.87 | their nor | rows 12, 13, 14, 15 |
| high0, high1, high2, high3 | 0.14 | -21.47, -22.67, -23.87, -28.67 | their nor | rows 3, 7, 11, 15 |
| wle | 0.3 | -25.07, below low0 | bottom edge | band 11 |
| en | 0.3 | -22.67, below high1 | bottom edge | band 10 |
| vss_select | 0.3 | -19.795 | band 10 | top rail |
| vdd | 0.3 | -17.59 | bottom edge | top rail |
| vdd_gated | 0.3 | -12.87 | band 11 | top rail |
| wle_bus | 0.3 | -8.21 | band 11 | top rail |

## Ports

| port | layer | position |
|---|---|---|
| wl{r} | metal3, 0.3 um tall | ends at x = 0, centred at y = (r + 0.5) × 5.7 + 1.0 for even r and (r + 0.5) × 5.7 - 1.0 for odd r |
| fg{r} | metal3, 0.3 um tall | ends at x = 0, centred at y = (r + 0.5) × 5.7 |
| a0, a1, a2, a3 | metal2, 0.3 um | x = -31.07, -30.47, -29.27, -28.07, at the bottom edge |
| wle | metal2, 0.3 um | x = -25.07, at the bottom edge |
| en | metal2, 0.3 um | x = -22.67, at the bottom edge |
| vdd | metal2, 0.3 um | x = -17.59, from the bottom edge to the top rail |
| vss | metal2 spine, 0.6 um | x = -31.97 to -31.37, from the bottom edge to the top rail |

The bottom edge is at y = -65.85 um. Each input and supply is labelled on
the lowest 0.3 um of its line, and each output on the last 0.3 um before
x = 0. The vss spine meets every rail through a via, and the seventeen
rails on the row boundaries (y = k × 5.7 um, k = 0 to 16) run to x = 0,
where the array's rails continue them.

Everything else keeps at least 0.5 um from the right edge. On the row
boundaries the p-tap strip and the metal1 rail reach x = 0, while the tap
contacts end 0.26 um and the li1 0.16 um short of it, so that the li1 stays
0.18 um from the array's, which begins 0.02 um inside the array's edge.
The rails between the bands stop 0.7 um short of the edge, because the p
implant that Magic writes extends 0.125 um past each tap strip.

## Taps

Every nfet tier lies 1.15 um above a vss rail with its p-tap strip, so no
nfet diffusion is more than about 1.4 um from a p-tap. Every n-well has its
own tap strip along its full length, 1 um above the pfet gates. Both are
well inside the 15 um of the latch-up rules (LU.2, LU.3).

## Size

| figure | value |
|---|---|
| outline as drawn | 32.27 um by 157.25 um (x from -32.27 to 0, y from -65.85 to 91.4), 5074.5 um2 |
| decoder.area_um2 (sign-off, over all layers) | 5121.9 um2 (32.52 um by 157.5 um) |
| row slice | 32.27 um by 5.7 um, 183.9 um2 |
| bands below the rows | 32.27 um by 65.85 um, 2125.0 um2 |
| area per row | 320.1 um2 (decoder.area_um2 over 16 rows) |
| devices | 212 |

The sign-off area is larger than the drawn outline because the implants
extend 0.125 um past the tap strips.

## Extracted capacitance

The figures are the sums of the wiring capacitors on each net of signoff's
capacitance-only extraction of the drawing (see Checks), which keeps the
schematic's net names. Junction and gate capacitance are in the device
models and are not counted here.

| net | extracted wiring (fF) | first schematic estimate | main couplings (fF) |
|---|---|---|---|
| wl0 | 2.92 | driver sized for 32 access gates and 24.5 fF of wordline wire in the array | wle_bus 1.28, vss 1.10, fg0 0.27, sel0b 0.24 |
| wl15 | 2.92 | as wl0 | wle_bus 1.28, vss 1.10, fg15 0.27, sel15b 0.24 |
| fg0 | 4.03 | driver sized for the 24 um footer and 12.5 fF of fg wire in the array | vss 1.38, vdd_gated 1.08, sel0b 0.75, wle_bus 0.35 |
| fg15 | 4.04 | as fg0 | vss 1.49, vdd_gated 1.06, sel15b 0.75, wle_bus 0.35 |
| wle_bus | 83.89 | none on the bus (10.5 fF on wle at the macro) | vss 42.51, the sixteen wordlines 20.93, vdd_gated 7.12, the fg lines 5.62, the row selects 4.57 |
| wle | 3.59 | part of the 10.5 fF on wle at the macro | vss 1.15, a2b 0.91, a1b 0.51, wle_n 0.40 |
| low0 | 27.02 | 10.5 | vss 8.29, high2 3.74, low1 3.20 |
| low1 | 27.56 | 10.5 | vss 8.85, low2 3.51, low0 3.20 |
| low2 | 27.47 | 10.5 | vss 9.47, high3 4.73, low1 3.51 |
| low3 | 27.57 | 10.5 | vss 13.46, high3 4.99 |
| high0 | 19.86 | 10.5 | vss 6.52, en_n 3.49, vss_select 2.09 |
| high1 | 22.96 | 10.5 | vss 7.07, en_n 2.88, high2 2.24 |
| high2 | 25.19 | 10.5 | vss 8.04, low0 3.74, high1 2.24 |
| high3 | 26.97 | 10.5 | vss 9.95, low3 4.99, low2 4.73 |
| whole cell (decoder.wiring_fF) | 672.5 | | |

The wordline and fg figures are the decoder's share only and add to the
array's 24.5 fF and 12.5 fF (Array layout, Extracted figures).

The predecode lines carry 1.9 to 2.6 times the first schematic estimate,
which took 70 um of metal2 at 0.15 fF/um. Each line runs 59 to 97 um from its nor
to the last row it feeds, and its net also holds a metal3 strap of 17 to
26 um from the nor, the nor's own strips and four metal1 tracks to the nand
gates. That estimate was low by 9 to 17 fF a line, and the schematic copy
now takes 28 fF (see Checks).

wle_bus had no wire estimate in the schematic. Half of its 83.9 fF is to
vss, from its 145 um metal2 line and from the sources, plates and taps of
the sixteen pass devices, and a quarter is to the wordlines beside those
plates. The n-well junctions are not in the
extracted netlist. The wle_bus wells cover 160 um2, about 15 fF at zero bias
from the kit's n-well diode, and the vdd_gated wells 474 um2, about 44 fF.

## Checks

`signoff/decoder.toml` judges the drawing against `cells/decoder.spice`:
DRC in Magic and KLayout, LVS (212 devices, 101 nets and 40 ports), the
capacitance-only extraction, and one row on the decoder alone. Its bench
(`benches/decoder_wordline.sp`) drives the extracted decoder from standard
cells into the extracted array (also listed there, with its own checks),
with every cell tied to its pattern and the bitlines at vdd, and reads word
10 from standby: en, then wle one 2.5 ns clock later. The row holds wle to
the wordline at 50 % to the 0.6 ns of the macro's budget at ss_cold.
`signoff sim signoff/decoder.toml wordline --corner ss_cold` at commit
5d11038 gave:

| figure | extracted decoder into the drawn array | schematic decoder into estimated loads (block bench) |
|---|---|---|
| wle to wl | 0.528 ns | 0.448 ns |
| en to fg | 1.652 ns | 1.279 ns |
| largest level on the neighbouring wordlines | 10.3 mV | |

The whole run recorded in the README gave the same wle to wl time. The
extra time follows the drawn wires above, mostly wle_bus (84 fF, none
in the schematic) and the predecode lines (20 to 28 fF against 10.5 fF).

`cells/decoder.spice` holds the devices alone, as drawn. The macro, power
and retention benches simulate the schematic copy decoder_schematic
(`cells/decoder_schematic.spice`, typed by `cells/gen/decoder.tcl`), whose
estimated loads are now the drawn figures: 28 fF on each predecode line and
84 fF on wle_bus.

Not run: a DRC of the decoder abutted to the array as a pair alone. The
macro's DRC covers that abutment (macro layout note).
