# Control driver layout

The control driver (`cells/ctrl_driver.spice`) is drawn by
`layout/ctrl_driver.tcl` in Magic as the cell `ctrl_driver`, from the kit's
nfet_01v8 and pfet_01v8 generators joined in li1, metal1 and metal2.
`build/layout/ctrl_driver.gds` is written by the script and is never
committed. Every schematic device is one generated finger with the
schematic's w and l, so the long devices and the split fingers keep their
model bins.

## Floor plan

The cell is 23.51 um by 6.64 um as drawn (156.1 um2), and 163.7 um2 over all
layers with the implants. It holds two tiers that share the n-well and its
tap in the middle. The lower tier contains the first three stages, the upper
tier the output stage, drawn as the lower tier given a half turn about the
n-well tap. Every device is turned so that its gate runs along the tier, with
the source towards the supply tap beside it.

| tier | y of the gates (um) | stages | fingers |
|---|---|---|---|
| lower, nfets | 0.86 | 1 to 3 | xn1, xn2, xn3a to xn3c |
| lower, pfets | 2.21 | 1 to 3 | xp1, xp2a, xp2b, xp3 |
| upper, pfets | 4.03 | 4 | xp4a to xp4h |
| upper, nfets | 5.38 | 4 | xn4a, xn4b |

Neighbouring fingers of a stage share one poly contact. Each stage input is
a gate column of li1 from the nfet gates to the pfet gates, with a metal1
bar on which the previous stage's drain rails end. The lower tier runs left
to right (in, n1, n2 at x = 4.08, 7.26 and 13.08 um) and ends on n3 at
x = 22.26 um, where a metal2 strap takes n3 up to the output stage's gate
column. The output stage runs right to left, so out ends at the left edge.

## Ports

| port | layer | place |
|---|---|---|
| in | metal2 | landing over the gate column at x = 4.08 um, y = 1.51 um |
| out | metal2 | 0.32 um track at y = 4.73 um, leaving at the left edge (x = 0) |
| vdd | metal1 | middle rail over the n-well tap, y = 3.12 um |
| vss | metal1 | rails over the substrate taps at y = 0 and y = 6.24 um |

The two vss rails are joined by a metal2 strap at the right edge, so vss is
one net in metal. The out track can be continued in metal2 along a row of
2.2 um column slices, with the cell mirrored in x where the slices lie to
its right.

## Taps

Substrate taps run the full width along both vss rails and the n-well tap
runs along the vdd rail, so no diffusion is more than about 1.5 um from a
tap, well inside the 15 um of the latch-up rules (LU.2, LU.3).

## Checks

`signoff/ctrl_driver.toml` judges the drawing against
`cells/ctrl_driver.spice`: DRC in Magic and KLayout, LVS (19 devices and 4
ports), the capacitance-only extraction, and one row on the driver alone.
Its bench (`benches/ctrl_driver_edge.sp`) drives the three extracted
drivers from standard cells into sixteen extracted columns, as in the
macro, and takes each line from the driver's input at 50 % to 10 % and
90 % of its swing at the columns. The row holds the slowest line and edge
to one 2.5 ns clock at ss_cold, since the sequencer's next phase needs the
line settled. The whole run recorded in the README (`signoff run
signoff/ctrl_driver.toml`, extracted driver and columns) gave at ss_cold a
slowest 10 to 90 % edge of 0.569 ns (edge_ns) and the slowest line
settled 1.030 ns after the driver's input (settle_ns, the row's figure).
With the first drawing of the column (`signoff sim` at commit 5d11038) the
rising edges were 0.176 ns on pre_n, 0.574 ns on se and 0.565 ns on we, and
every falling edge was under 0.12 ns.

The rising edges are slow because the output stage's eight pull-up fingers
are 0.3 um long, which keeps their standby current low while out is low.
The schematic driver into its 150 fF estimate rose in 383 ps at ss_cold
(block bench), and the sixteen drawn columns load se and we more. The
benches of the sense amplifier alone (offset and block) drive se from a
standard cell with an edge of about 0.1 ns, so they do not see this edge;
the access, march_ends and model benches do.

The macro's access, march_ends, standby and model benches simulate the
extracted driver, and the macro, power and retention benches a schematic
copy under the name ctrl_driver_schematic (`cells/ctrl_driver_schematic.spice`,
typed by `cells/gen/netlists.tcl`).

## Extracted capacitance

The figures are the sums of the wiring capacitors on each net in the
extracted netlist. Junction capacitance is in the device models and is not
counted here.

| net | wiring capacitance (fF) |
|---|---|
| in | 0.96 |
| n1 | 2.27 |
| n2 | 3.28 |
| n3 | 7.19 |
| out | 7.37 |
| whole cell | 28.33 |

n3 carries the metal2 strap between the tiers and the gates of all ten
output fingers. About 3.4 fF of it is to vdd and 2.7 fF to vss.
