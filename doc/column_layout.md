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
| height | 115.1 um |
| area at the pitch | 253.2 um2 |
| column.area_um2 (sign-off, over all layers) | 283.1 um2 (2.46 um by 115.1 um) |
| devices | 46, and 4 dummies that LVS drops |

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
| se | six metal1 lines across the cell, joined inside it | gates of xtail_a (labelled, 48.4 um from the top), xtail_b and the four reset devices |
| vdd | metal1 rail over each n-tap, metal2 spine at the right edge | |
| vss | metal1 rail over each p-tap, metal2 spine at the left edge | |
| d | metal3 landing | over the gate stub of xdata_blb, 32.3 um from the top |
| q | metal3 landing | at the drain contact of xout_p, 101.3 um from the top |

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

| group | devices, from the top | first band from the top (um) |
|---|---|---|
| precharge and write pull-ups (pfet) | xpu_blb, xpu_bl, xeq, xup_blb, xup_bl, xup_enable, xinv_we_p, xinv_d_p | 1.2 |
| write driver (nfet) | xinv_we_na, xinv_we_nb, xinv_d_na, xinv_d_nb, xpass_bl_a, xpass_bl_b, xdata_bl, xpass_blb_a, xpass_blb_b, xdata_blb | 16.5 |
| sense amplifier (nfet) | dummy, xin_bl, xin_blb, dummy, xtail_a, xtail_b, dummy, xn_set, xn_reset, dummy | 35.2 |
| sense amplifier (pfet) | xrst_bl, xrst_blb, xrst_set, xrst_reset, xp_set, xp_reset, xinv_set_p, xinv_reset_p | 65.0 |
| latch and output (nfet) | xinv_set_n, xinv_reset_n, xnor_set_n1, xnor_reset_n1, xnor_set_n2a, xnor_set_n2b, xnor_reset_n2a, xnor_reset_n2b, xout_n | 83.2 |
| latch and output (pfet) | xout_p, xnor_set_p2, xnor_reset_p2, xnor_set_p1, xnor_reset_p1 | 99.3 |

The tail devices lie between the input pair and the cross-coupled nfets,
so tail ends above the cross-coupled nfets and never runs beside set_n or
reset_n. The output pfet is the first band of its group, next to xout_n,
and the two stacked pfets of each latch half follow it.

## Tracks

Every terminal is taken by a horizontal metal1 stub to one of eight vertical
tracks. A track carries several nets, one after another down the column.
The script places the segments and stops with an error if two nets on one
track come closer than the layer's spacing.

| track | layer and width | x (um) | nets |
|---|---|---|---|
| vss | metal2, 0.28 um | -1.1 to -0.82 | vss |
| L55 | metal2, 0.26 um | -0.55 | blb, se, reset_n, state |
| LL | li1, 0.17 um | -0.7 | d, drain_blb, reset |
| CL | metal2, 0.14 um | -0.28 to -0.14 | write driver nets, tail, se, q, reset_stack |
| CR | metal2, 0.14 um | 0.14 to 0.28 | write driver nets, tail, se, reset_feedback, set_stack |
| RL | li1, 0.17 um | +0.7 | source, d_b, drain_bl, set |
| R55 | metal2, 0.26 um | +0.55 | bl, se, set_n, state_b |
| vdd | metal2, 0.28 um | 0.82 to 1.1 | vdd |

The supply vias are centred on the cell edge, where they coincide with the
mirrored neighbour's. A via1 anywhere between the bitline and the edge would
lie closer than 0.17 um to the neighbour's (via.2), because a via pad must
stay 0.14 um from the 0.26 um bitline. The stubs and rails that reach these
vias overhang the pitch by 0.13 um on each side.

Where a device's two terminals leave on the same side, or a terminal crosses
to the far side, the two stubs are drawn at different heights. A device
0.84 um or wider has both heights beside its channel. A narrower one, or one
with a staggered stub, reaches the lower height through li1 drawn on below
its diffusion. A stub that lands on both CL and CR staggers its two
contacts by 0.46 um, because side by side their via1 pads would be only
0.04 um apart. Contacts on L55 and R55 are never staggered.

## Matching

The input pair and the cross-coupled nfets are interdigitated along the
column with dummies at both ends. The 2/0.3 um devices and dummies lie at a
pitch of 2.82 um, and the two tail devices take the place of one band
between the pairs:

| band | device | gate | source and drain |
|---|---|---|---|
| 1 | dummy | vss | vss |
| 2 | xin_bl | bl | tail, drain_bl |
| 3 | xin_blb | blb | drain_blb, tail |
| 4 | dummy | vss | vss |
| 5, 6 | xtail_a, xtail_b (1/0.2 um) | se | tail, vss |
| 7 | dummy | vss | vss |
| 8 | xn_set | reset_n | drain_bl, set_n |
| 9 | xn_reset | set_n | reset_n, drain_blb |
| 10 | dummy | vss | vss |

Each active 2 um device has one dummy and one device of its pair as
neighbours. The dummies have gate, source and drain on vss, so LVS drops
them as shorted devices. The arrangement is not common-centroid: the two
devices of a pair are 2.82 um apart along the column, so a gradient along
the column appears as offset. The devices are not split into fingers. At
l = 0.3 um the kit bins nfet_01v8 as 1.0 to 1.26 um and 2.0 to 3.0 um
wide, so two 1 um fingers would not simulate as the schematic's 2 um
device, and a common-centroid quad of 2 um fingers does not fit the 2.2 um
pitch.

The two halves are wired as mirror images, and each net of a mirrored pair
is given exactly the same length of track as its partner, the shorter one
being drawn on to the other's ends: drain_bl on RL and drain_blb on LL,
set_n on R55 and reset_n on L55, tail on CL and CR from the input pair to
the tail devices, and se on CL and CR from xtail_b to xrst_reset. Between
the two tail devices, where the bitlines have ended and the latch nodes
have not begun, se joins the gate lines of xtail_a and xtail_b on both L55
and R55. The tail devices take their drains on opposite sides, so that
tail faces drain_bl at one and drain_blb at the other. bl and blb reach
the gates of xin_bl and xin_blb by stubs of equal length on opposite sides,
and both bitlines end at the same depth, at the gate of xin_blb.

## Extracted figures

The capacitances are the sums of the wiring capacitors on each net of
signoff's capacitance-only extraction of the drawing, from the run of
`signoff run signoff/column.toml` in Checks. Junction and gate capacitance
are in the device models and are not counted, so the schematic has none of
this wiring. Couplings under 0.1 fF are left out.

| net | wiring (fF) | main couplings (fF) |
|---|---|---|
| set_n | 9.78 | vdd 4.84, se 2.19, reset_n 0.97, vss 0.78, drain_bl 0.54, set 0.30, drain_blb 0.12 |
| reset_n | 9.55 | vss 4.44, se 2.23, set_n 0.97, vdd 0.94, drain_blb 0.51, reset 0.26, drain_bl 0.13 |
| drain_bl | 4.90 | vss 2.27, set_n 0.54, vdd 0.53, drain_blb 0.46, se 0.42, tail 0.39, bl 0.14, reset_n 0.13 |
| drain_blb | 5.04 | vss 2.74, reset_n 0.51, drain_bl 0.46, se 0.45, tail 0.35, vdd 0.29, set_n 0.12, blb 0.11 |
| set | 5.46 | vss 2.13, vdd 1.47, state_b 0.65, reset 0.32, set_n 0.30, reset_stack 0.19 |
| reset | 5.43 | vss 2.71, vdd 0.85, state 0.56, set 0.32, set_stack 0.29, reset_n 0.26, q 0.15, reset_stack 0.11, state_b 0.10 |
| state | 6.17 | vss 3.05, q 0.67, reset 0.56, state_b 0.56, set_feedback 0.40, set_stack 0.30, vdd 0.26, reset_feedback 0.17, reset_stack 0.15 |
| state_b | 6.65 | vdd 2.72, vss 0.98, set 0.65, state 0.56, q 0.48, set_stack 0.40, reset_feedback 0.39, set_feedback 0.28, reset 0.10 |
| q | 1.93 | state 0.67, state_b 0.48, vss 0.31, vdd 0.24, reset 0.15 |
| tail | 3.86 | vss 1.31, se 0.79, vdd 0.43, drain_bl 0.39, drain_blb 0.35, blb 0.34, bl 0.25 |
| bl | 11.41 | vdd 5.43, we 2.39, blb 0.79, vss 0.75 |
| blb | 11.35 | vss 5.65, we_b 1.01, bl 0.79, pre_n 0.55 |

se couples to set_n and reset_n within 0.04 fF of each other, and tail to
drain_bl and drain_blb within 0.04 fF. What is left between the two halves
is mostly the supply spine beside each latch node (vdd beside set_n, vss
beside reset_n), which leaves set_n 0.23 fF (2.4 %) above reset_n, and the
vss spine beside drain_blb. The column's own wiring is 113.2 fF
(column.wiring_fF).

The offset is the `offset` bench of `signoff/column.toml` (first read from
standby, se through a buf_2, bitlines through 2 kohm with 25 fF), run with
`signoff sim signoff/column.toml offset --corner tt` over its 20 seeded
samples and with `--samples 0` for the nominal, on the extracted column and
with `--schematic`. se to q is a one-column bench outside sign-off (0.9 V
split, se through a buf_2, 10 fF on q), run with `signoff sim` at ss_cold on
the extracted column and with `--schematic`.

| figure | extracted | schematic |
|---|---|---|
| offset at tt, mean over 20 samples | -7.1 mV | -0.6 mV |
| offset at tt, sigma over 20 samples | 14.0 mV | 16.1 mV |
| offset at tt, nominal (no mismatch) | -7.5 mV | -0.5 mV |
| se to q at ss_cold, reading a 1 | 0.81 ns | 0.50 ns |
| se to q at ss_cold, reading a 0 | 1.12 ns | 0.68 ns |

Reading a 0 takes longer than the macro's 0.8 ns budget on the extracted
column. The latch nets (set, reset, state, state_b) still run through most
of their two groups, because each of the 14 latch and output devices has a
band of its own.

## Checks

`signoff run signoff/column.toml` passed on the drawing (SIGNOFF PASS): DRC
in Magic and KLayout, LVS (46 devices and 9 ports match), the
capacitance-only extraction, and the column_offset row at tt, ss_cold,
ff_hot, fs_cold and sf_hot, whose worst value is -55.2 mV (the mean less
three sigma, at ff_hot).
