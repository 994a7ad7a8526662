# Column layout

One column of the periphery below the array (precharge, sense amplifier and
write driver) is drawn by `layout/column.tcl` in Magic as the cell `column`
and written to `build/layout/column.gds`. The devices come from the kit's
nfet_01v8 and pfet_01v8 generators, each a single finger of exactly the size
in `cells/precharge.spice`, `cells/sense_amp.spice` and
`cells/write_driver.spice`, and are joined by straight li1, metal1 and
metal2 wires. `cells/column.spice` instantiates the three subcircuits
unchanged and is the schematic that LVS compares with the drawing.

## Size

| figure | value |
|---|---|
| column pitch | 2.2 um, one column, mirrored in x like the array's columns |
| height | 112.3 um |
| area at the pitch | 247.0 um2 |
| column.area_um2 (sign-off, over all layers) | 276.2 um2 (2.46 um by 112.3 um) |
| devices | 46, and 3 dummies that LVS drops |

The sign-off area is wider than the pitch because the supply vias are
centred on the cell edges (see Tracks). The column is taller than the array
(91.6 um).

## Ports

Positions are from the column centre, with bl on the right as in column 0
of the array.

| port | layer | place |
|---|---|---|
| bl | metal2, 0.26 um | x = +0.55, enters at the top edge |
| blb | metal2, 0.26 um | x = -0.55, enters at the top edge |
| pre_n | metal1 line across the cell | gate of xpu_blb, 1.6 um from the top |
| we | metal1 line across the cell | gate of xinv_we_p, 10.9 um from the top |
| se | two metal1 lines across the cell, joined inside it | gates of xtail_a and xtail_b, 56.9 and 59.1 um from the top |
| vdd | metal1 rail over each n-tap, metal2 spine at the right edge | |
| vss | metal1 rail over each p-tap, metal2 spine at the left edge | |
| d | metal1 | gate contact of xinv_d_p, 12.5 um from the top |
| q | metal1 | drain contact of xout_n, 93.6 um from the top |

The control lines and supply rails run across the full width, so sixteen
columns abut into one row. d and q are per column and stay inside the cell.

## Placement

The devices are stacked down the centre of the column, one to a band, with
the gate running along the column and the poly contact above the channel.
The two tail devices are turned by a half turn, so that their gate contacts
face down. Each group of one device type starts with a tap strip, and taps
are repeated every 24 um at most and at the end of a long group, so Magic's
latch-up checks (LU.2, LU.3) pass. The pfet groups lie in an n-well that
spans the full width and is shared with the neighbouring columns.

| group | devices, from the top | from the top (um) |
|---|---|---|
| precharge and write pull-ups (pfet) | xpu_blb, xpu_bl, xeq, xup_blb, xup_bl, xup_enable, xinv_we_p, xinv_d_p | 0 to 15.5 |
| write driver (nfet) | xinv_we_na, xinv_we_nb, xinv_d_na, xinv_d_nb, xpass_bl_a, xpass_bl_b, xdata_bl, xpass_blb_a, xpass_blb_b, xdata_blb | 15.5 to 35.2 |
| sense amplifier (nfet) | dummy, xin_bl, xin_blb, dummy, xn_set, xn_reset, dummy, xtail_a, xtail_b | 35.2 to 61.2 |
| sense amplifier (pfet) | xrst_bl, xrst_blb, xrst_set, xrst_reset, xp_set, xp_reset, xinv_set_p, xinv_reset_p | 61.2 to 79.4 |
| latch and output (nfet) | xinv_set_n, xinv_reset_n, xnor_set_n1, xnor_set_n2a, xnor_set_n2b, xnor_reset_n1, xnor_reset_n2a, xnor_reset_n2b, xout_n | 79.4 to 95.5 |
| latch and output (pfet) | xnor_set_p1, xnor_set_p2, xnor_reset_p1, xnor_reset_p2, xout_p | 95.5 to 112.3 |

## Tracks

Every terminal is taken by a horizontal metal1 stub to one of eight vertical
tracks. A track carries several nets, one after another down the column.
The script places the segments and stops with an error if two nets on one
track come closer than the layer's spacing.

| track | layer and width | x (um) | nets |
|---|---|---|---|
| vss | metal2, 0.28 um | -1.1 to -0.82 | vss |
| L55 | metal2, 0.26 um | -0.55 | blb, then reset_n, then state |
| LL | li1, 0.17 um | -0.7 | d, drain_blb, reset |
| CL | metal2, 0.14 um | -0.28 to -0.14 | local nets, tail, se |
| CR | metal2, 0.14 um | 0.14 to 0.28 | local nets, we, tail, se |
| RL | li1, 0.17 um | +0.7 | source, d_b, drain_bl, set |
| R55 | metal2, 0.26 um | +0.55 | bl, then set_n, then state_b |
| vdd | metal2, 0.28 um | 0.82 to 1.1 | vdd |

The supply vias are centred on the cell edge, where they coincide with the
mirrored neighbour's. A via1 anywhere between the bitline and the edge would
lie closer than 0.17 um to the neighbour's (via.2), because a via pad must
stay 0.14 um from the 0.26 um bitline. The stubs and rails that reach these
vias overhang the pitch by 0.13 um on each side. A Magic DRC run (full
rules) on one column between two mirrored copies, outside sign-off, found no
errors.

Where a device's two terminals leave on the same side, or a terminal crosses
to the far side, the two stubs are drawn at different heights. A device
0.84 um or wider has both heights beside its channel. A narrower one, or one
with a staggered stub, reaches the lower height through li1 drawn on below
its diffusion. Where a net lands on
two tracks at once (tail at xtail_a, se at xtail_b and xrst_reset), the two
contacts are staggered by 0.46 um, because side by side their via1 pads
would be only 0.04 um apart.

## Matching

The input pair and the cross-coupled nfets are interdigitated along the
column with dummies at both ends, all 2/0.3 um at a pitch of 2.82 um:

| band | device | gate | source and drain |
|---|---|---|---|
| 1 | dummy | vss | vss |
| 2 | xin_bl | bl | tail, drain_bl |
| 3 | xin_blb | blb | drain_blb, tail |
| 4 | dummy | vss | vss |
| 5 | xn_set | reset_n | drain_bl, set_n |
| 6 | xn_reset | set_n | reset_n, drain_blb |
| 7 | dummy | vss | vss |

Each active device has one dummy and one device of its pair as neighbours.
The dummies have gate, source and drain on vss, so LVS drops them as shorted
devices. The arrangement is not common-centroid: the two devices of a pair
are 2.82 um apart along the column, so a gradient along the column appears
as offset.

The devices are not split into fingers. At l = 0.3 um the kit bins
nfet_01v8 as 1.0 to 1.26 um and 2.0 to 3.0 um wide, so two 1 um fingers
would not simulate as the schematic's 2 um device. A common-centroid quad of
2 um fingers does not fit the 2.2 um pitch.

The two halves are wired as mirror images. bl and blb reach the gates of
xin_bl and xin_blb by stubs of equal length on opposite sides, and both
bitlines end at the same depth, at the gate of xin_blb. drain_bl runs on RL
and drain_blb on LL, set_n on R55 and reset_n on L55. tail runs on both CL
and CR, joined at xtail_a.

## Extracted capacitance

The figures are the sums of the wiring capacitors on each net of signoff's
capacitance-only extraction of the drawing (see Checks). Junction and gate
capacitance are in the device models and are not counted here. Couplings
under 0.1 fF are left out.

| net | wiring (fF) | main couplings (fF) |
|---|---|---|
| set_n | 10.38 | vdd 5.17, vss 0.79, tail 1.34, se 1.20, reset_n 0.91, drain_bl 0.56, set 0.26, drain_blb 0.12 |
| reset_n | 10.68 | vss 5.08, vdd 1.01, tail 1.23, se 1.44, set_n 0.91, drain_blb 0.55, reset 0.26, drain_bl 0.13 |
| drain_bl | 4.25 | vss 1.84, vdd 0.43, set_n 0.56, tail 0.52, drain_blb 0.42, se 0.19, bl 0.14, reset_n 0.13 |
| drain_blb | 4.24 | vss 2.29, vdd 0.33, reset_n 0.55, drain_bl 0.42, tail 0.25, se 0.20, set_n 0.12 |
| bl | 11.29 | vdd 5.43, we 2.39, blb 0.80, vss 0.75 |
| blb | 11.31 | vss 5.67, we_b 1.01, bl 0.80, pre_n 0.55 |

set_n and reset_n differ by 0.30 fF (2.9 %), and drain_bl and drain_blb by
0.01 fF. Most of the latch difference is from se, which reaches CL at the
gate of xtail_a, one band above its contact on CR, so reset_n on L55 runs
beside se for longer. Each latch node sees one supply spine, vdd beside
set_n and vss beside reset_n.

The bitlines differ in what lies beside them rather than in total. CR
carries we past bl through the write driver, and CL carries we_b past blb,
so a write couples the two in opposite directions.

## Checks

The drawing was checked with `signoff run` on a configuration of kind analog
that named the cell with its layout and `cells/column.spice`: DRC in Magic
and KLayout, LVS and the capacitance-only extraction passed (SIGNOFF PASS,
area 276.2 um2 over all layers). That configuration is not kept, because
signoff passes a cell only with a binding row measured by a bench, and the
column's row (the extracted sense amplifier's mean offset plus three sigma
over 20 fixed seeds at every corner, with its bitline loads) needs an
offset bench on the extracted column that is not written yet. The column
is not yet in the macro's benches, which still simulate the schematic
column with estimated loads (pending list).
