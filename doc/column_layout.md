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
| height | 97.5 um |
| area at the pitch | 214.4 um2 |
| column.area_um2 (sign-off, over all layers) | 239.8 um2 (2.46 um by 97.465 um) |
| devices | 46, and 4 dummies that LVS drops |

The sign-off area is wider than the pitch because the supply vias are
centred on the cell edges (see Tracks). The column is taller than the array
(91.6 um).

## Ports

Positions are from the column centre and the top edge, with bl on the right
as in column 0 of the array.

| port | layer | place |
|---|---|---|
| bl | metal2, 0.26 um | x = +0.55, enters at the top edge |
| blb | metal2, 0.26 um | x = -0.55, enters at the top edge |
| pre_n | metal1 line across the cell | gate of xpu_blb, 1.6 um down |
| we | metal1 line across the cell | gate of xinv_we_p, 10.9 um down |
| se | metal1 line across the cell | gate of xtail_a, 48.1 um down |
| vdd | metal1 rail over each n-tap, metal2 spine at the right edge | |
| vss | metal1 rail over each p-tap, metal2 spine at the left edge | |
| d | metal3 landing | over the gate stub of xdata_blb, 32.3 um down, x = +0.14 |
| q | metal3 landing | at the drain contact of xout_n, 95.1 um down, x = -0.14 |

The control lines and supply rails run across the full width, so sixteen
columns abut into one row. d and q are per column and stay inside the cell.
se has one line across the cell. Its other gate lines (xtail_b and the two
bands of reset devices) end inside the cell and are joined to it in metal2.

## Placement

The precharge, write driver and input stage of the amplifier have one
device to a band, stacked down the centre of the column with the gate
running along the column and the poly contact above the channel. From the
reset devices on, mirrored pairs stand side by side in one band, the device
of the reset half on the left. The kit's geometry allows two devices side
by side at the 2.2 um pitch when l is at most 0.25 um, or when they share
their middle diffusion. The inverter pfets (2/0.28 um) share their vdd
diffusion with both poly contacts above the channel, which keeps the
contacts 0.24 um apart. Every other pair stands apart, 0.27 um between the
diffusions, because the 0.15 um pairs that share a source would bring a
poly contact within 0.21 um of the other device's poly.

| group | bands, from the top | top (um) |
|---|---|---|
| precharge and write pull-ups (pfet) | xpu_blb, xpu_bl, xeq, xup_blb, xup_bl, xup_enable, xinv_we_p, xinv_d_p | 1.45 |
| write driver (nfet) | xinv_we_na, xinv_we_nb, xinv_d_na, xinv_d_nb, xpass_bl_a, xpass_bl_b, xdata_bl, xpass_blb_a, xpass_blb_b, xdata_blb | 16.73 |
| sense amplifier (nfet) | dummy, xin_bl, xin_blb, dummy, xtail_a, xtail_b, dummy, xn_set, xn_reset, tap, dummy | 35.43 |
| sense amplifier (pfet) | xrst_blb and xrst_bl, xrst_reset and xrst_set, xp_reset and xp_set, xinv_reset_p and xinv_set_p (sharing vdd) | 64.13 |
| latch (nfet) | xinv_reset_n and xinv_set_n, xnor_reset_n1 and xnor_set_n1, xnor_set_n2b and xnor_set_n2a, xnor_reset_n2b and xnor_reset_n2a | 73.61 |
| latch (pfet) | xnor_reset_p1 and xnor_set_p1, xnor_set_p2, xnor_reset_p2, xout_p | 80.97 |
| output (nfet) | xout_n | 94.39 |

Each group of one device type is held within 15 um of a tap of its own
kind, as Magic's latch-up checks (LU.2, LU.3) require. The groups down to
the latch start with a tap strip and repeat it every 24 um at most, which
puts a p-tap between xn_reset and the last dummy. The pfet latch group and
the output group take their tap below their last band instead, so that no
latch net runs past a tap strip on its way to the output inverter. The
pfet groups lie in an n-well that spans the full width and is shared with
the neighbouring columns.

Two devices of a stack that share their middle node stand side by side with
that node joined in metal1 between them, so set_feedback and
reset_feedback have no track. The reset devices of the bitline side
(xrst_blb, xrst_bl) and the pfets of the nor latch's first stage
(xnor_reset_p1, xnor_set_p1) are turned by a half turn, so that the li
tracks arriving from above reach their outer drain contacts before the
poly contacts. xp_set is turned so that the two cross-coupled gates of its
band leave at opposite ends, and xnor_set_p1 is set 0.46 um lower than its
partner so that the gate stubs to CL and CR clear each other.

## Tracks

Every terminal is taken by a horizontal metal1 stub to one or more vertical
tracks. A track carries several nets, one after another down the column.
The script places the segments and stops with an error if two nets on one
track, or on C0 and CL or CR, come closer than the layer's spacing.

| track | layer and width | x (um) | nets, from the top |
|---|---|---|---|
| vss | metal2, 0.28 um | -1.1 to -0.82 | vss |
| L55 | metal2, 0.26 um, latch nets 0.14 um | -0.55 | blb, se, reset_n, state_b |
| LL | li, 0.17 um | -0.7 | d, drain_blb, reset_stack |
| CL | metal2, 0.14 um | -0.28 to -0.14 | write driver nets, reset, q |
| C0 | metal2, 0.14 um | -0.07 to 0.07 | tail, se |
| CR | metal2, 0.14 um | 0.14 to 0.28 | write driver nets, set |
| RL | li, 0.17 um | +0.7 | source, d_b, drain_bl, set_stack |
| R55 | metal2, 0.26 um, latch nets 0.14 um | +0.55 | bl, se, set_n, state |
| vdd | metal2, 0.28 um | 0.82 to 1.1 | vdd |

C0 lies between CL and CR and is used only where they are free: tail from
the input pair to the tail devices, and se from xtail_b to the second band
of reset devices. set_n and reset_n take a 0.14 um line centred on the
track. state and state_b take a 0.14 um line on the track's inner edge
(0.42 to 0.56 um from the centre), away from the supply spine. Their via
pads stay 0.26 um wide. state_b runs on the left beside reset, and state on
the right beside set, so that each latch net lies next to one that moves
the same way during a read.

The supply vias are centred on the cell edge, where they coincide with the
mirrored neighbour's. A via1 anywhere between the bitline and the edge would
lie closer than 0.17 um to the neighbour's (via.2), because a via pad must
stay 0.14 um from the 0.26 um bitline. The stubs and rails that reach these
vias overhang the pitch by 0.13 um on each side.

Where a device's two terminals leave on the same side, or a terminal crosses
to the far side, the two stubs are drawn at different heights. A device
0.84 um or wider has both heights beside its channel. A narrower one, or one
with a staggered stub, reaches the lower height through li drawn on below
its diffusion. A stub that lands on both CL and CR staggers its two
contacts by 0.46 um, because side by side their via1 pads would be only
0.04 um apart. Where L55 and R55 have no via nearby, the contacts on CL and
CR are moved out to x = -0.25 and +0.25 (CLo and CRo), so that both can be
reached at one height. Contacts on L55 and R55 are never staggered.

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
| 10 | dummy (below a p-tap) | vss | vss |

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
set_n on R55 and reset_n on L55, and se on L55 and R55 between the tail
devices. tail runs on the centre track from the input pair to the tail
devices, so it faces both drains alike. bl and blb reach the gates of
xin_bl and xin_blb by stubs of equal length on opposite sides, and both
bitlines end at the same depth, at the gate of xin_blb. In the first band
of reset devices both drain tracks end in the li over the outer drain
contacts, and the vdd line of that band is drawn over both of them.

Every vss stub of the dummies and the tail devices runs to the vss spine on
the left and so crosses LL. These stubs are drawn on across RL to
x = +0.83, which gives drain_bl the same coupling to vss as drain_blb.
Without them drain_blb carried 0.14 fF more wiring than drain_bl, which
moved the nominal offset at tt by about 5 mV.

## Extracted figures

The capacitances are the sums of the wiring capacitors on each net of
signoff's capacitance-only extraction of the drawing
(`signoff extract signoff/column.toml column`). Junction and gate
capacitance are in the device models and are not counted, so the schematic
has none of this wiring. The previous drawing is the one with every latch
device in a band of its own.

| net pair | this drawing (fF) | previous drawing (fF) |
|---|---|---|
| set_n, reset_n | 6.75, 6.62 | 9.78, 9.55 |
| drain_bl, drain_blb | 4.31, 4.33 | 4.90, 5.04 |
| set, reset | 3.93, 3.78 | 5.46, 5.43 |
| state_b, state | 6.52, 4.74 | 6.65, 6.17 |
| q | 1.50 | 1.93 |
| tail | 3.11 | 3.86 |
| se | 5.91 | 10.82 |
| column.wiring_fF (all nets) | 92.5 | 113.2 |

The largest couplings of the amplifier's nets in this drawing are:

| net | main couplings (fF) |
|---|---|
| set_n | vdd 3.11, se 1.06, vss 0.76, reset_n 0.65, set 0.50, drain_bl 0.49 |
| reset_n | vss 2.99, se 1.05, vdd 0.73, set_n 0.65, reset 0.58, drain_blb 0.46 |
| drain_bl | vss 2.25, set_n 0.49, drain_blb 0.43, tail 0.36, vdd 0.32 |
| drain_blb | vss 2.56, reset_n 0.46, drain_bl 0.43, tail 0.33, vdd 0.15 |
| set | reset 1.06, state 0.86, vdd 0.67, vss 0.59, set_n 0.50 |
| reset | set 1.06, vss 0.79, state_b 0.74, reset_n 0.58, vdd 0.37 |
| state_b | vss 2.75, state 0.85, reset 0.74, vdd 0.69, q 0.60, reset_stack 0.36 |
| state | vdd 1.61, set 0.86, state_b 0.85, vss 0.80 |
| se | vss 1.83, vdd 1.17, set_n 1.06, reset_n 1.05, tail 0.48 |

se couples to set_n and reset_n within 0.01 fF of each other, and the two
drains differ by 0.02 fF in all. What is left between the two halves is
mostly the supply spine beside each latch node (vdd beside set_n, vss
beside reset_n), which leaves set_n 0.13 fF (2 %) above reset_n. The vss
figures include the capacitance to the substrate.

In the macro (macro layout, Extracted figures) the se line carries 108.8 fF
with the sixteen columns, or 6.8 fF a column, against 197.8 fF with the
previous drawing.

## Timing and offset

The offset is the `offset` bench of `signoff/column.toml` (first read from
standby, se through a buf_2, bitlines through 2 kohm with 25 fF), run with
`signoff sim signoff/column.toml offset --corner tt` over its 20 seeded
samples and with `--samples 0` for the nominal, on the extracted column and
with `--schematic`. se to q is the `sense` bench of the same configuration
(0.9 V split, se through a buf_2, 10 fF on q), run with `signoff sim` at
ss_cold on the extracted column and with `--schematic`; its stretch row
holds the slower read to the plan's 0.8 ns and is missed. The edge of the control
lines is the `edge` bench of `signoff/ctrl_driver.toml` at ss_cold, with
the three drawn drivers into sixteen extracted columns.

| figure | this drawing, extracted | schematic | previous drawing, extracted |
|---|---|---|---|
| offset at tt, mean over 20 samples | -1.4 mV | -0.6 mV | -7.1 mV |
| offset at tt, sigma over 20 samples | 10.5 mV | 16.1 mV | 14.0 mV |
| offset at tt, nominal (no mismatch) | -1.5 mV | -0.5 mV | -7.5 mV |
| se to q at ss_cold, reading a 1 | 0.73 ns | 0.50 ns | 0.81 ns |
| se to q at ss_cold, reading a 0 | 1.03 ns | 0.68 ns | 1.12 ns |
| control lines at the columns, edge_ns | 0.57 ns | | 0.85 ns |
| control lines at the columns, settle_ns | 1.03 ns | | 1.33 ns |

Reading a 1 is inside the macro's 0.8 ns budget on the extracted column.
Reading a 0 is not. That read ends with state_b pulled up through the two
stacked pfets of the nor latch, and state_b is the latch net that runs
farthest, from xnor_set_n1 down to xout_n. The se to q deck of the
extracted run was rerun in ngspice with wiring capacitors taken out of its
netlist: without those of state_b, reading a 0 took 0.85 ns, and without
those of set, reset, state and state_b, 0.77 ns. The output
inverter stays at the foot of the column because q needs free metal2 for
its metal3 landing, which the latch tracks leave only below the first nor
stage's pfets.

## Checks

`signoff run signoff/column.toml` passed on the drawing (SIGNOFF PASS): DRC
in Magic and KLayout, LVS (46 devices and 9 ports match), the
capacitance-only extraction, and the column_offset row at tt, ss_cold,
ff_hot, fs_cold and sf_hot, whose worst value is -36.0 mV (the mean less
three sigma, at ff_hot), against -55.2 mV with the previous drawing. The
whole run recorded in the README gave the same figures, with the mean and
sigma at each corner:

| corner | mean | sigma | mean less and plus three sigma |
|---|---|---|---|
| tt | -1.45 mV | 10.46 mV | -32.8 / 29.9 mV |
| ss_cold | -1.05 mV | 9.22 mV | -28.7 / 26.6 mV |
| ff_hot | -1.10 mV | 11.63 mV | -36.0 / 33.8 mV |
| fs_cold | -1.65 mV | 9.35 mV | -29.7 / 26.4 mV |
| sf_hot | -0.80 mV | 11.71 mV | -35.9 / 34.3 mV |

The row's limit, 1.62 V either way, is the largest split that the lowest
supply allows. The column's stretch row, se to q, gave 1.033 ns at ss_cold
in that run.
