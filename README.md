# Cahrel

Cahrel is a 256-bit static RAM macro on SKY130, 16 words of 16 bits, for
register files and small buffers beside a processor or accelerator. In
standby the whole macro draws 4.94 nA at its pins at ff_hot (1.98 V, 100 C)
and 10.9 pA at tt, periphery included, a quarter of what it would draw with
every footer on at ff_hot (standby bench, every block extracted; the
standby note gives each block). Every idle row keeps
its data with its ground cut. One nfet_01v8 footer per row joins the row's
virtual ground (vg) to VSS, and only the addressed row's footer is on. An
idle row's vg floats up until the footer's off current equals the leakage
of its sixteen cells, which cuts the array's own standby leakage (cells and
bitlines, without the periphery) to under a fifth of its leakage with every
footer on (fast corner, 100 C, extracted array). The macro is transistor-level SPICE on nfet_01v8 and
pfet_01v8 only, for 1.62 to 1.98 V and 0 to 100 C. Every block is drawn in
Magic from the kit's device generators (`layout/array.tcl`,
`layout/column.tcl`, `layout/decoder.tcl`, `layout/ctrl_driver.tcl`), and
`layout/macro.tcl` assembles them by abutment into a macro of 99.13 by
191.12 um with its LEF abstract.

```
            a0..a3  en  wle            pre_n      we   d0..d15    se
               |     |   |               |         |      |        |
           +---v-----v---v---+   +-------v---------v------v--------v-------+
           | decoder         |   | ctrl_driver x3 (pre_n, we, se)          |
           |  predecode      |   | precharge, write_driver, sense_amp      |--> q0..q15
           |  row nand       |   |   one of each on every column, x16      |
           |  fg driver  fg0..15 +-----------------------------------------+
           |  wl driver  wl0..15 | array: 16 rows on bl0..15, blb0..15     |
           +-----------------+-->| row: 16 cells on vg, footer vg to vss  |
                                 +-----------------------------------------+
  clk 400 MHz --> sequencer (SystemVerilog) --> en wle pre_n we se
```

The datasheet (`doc/datasheet.md`) gives the macro's characteristics at
every corner, its area, the model and the sequencer.

## Results

Every figure below is from the whole `.ci/run` of commit 5bcff8c on a clean
clone, which ran `signoff run` on every configuration: SIGNOFF PASS for the
array, column, decoder, control driver and macro, and SIGNOFF OPEN for
`signoff/cahrel.toml`, with every row met and only the goal of
macro_standby_ratio open on the pending list. The leakage ratio at tt is
the exception noted below. The last column says which drawn blocks the
bench simulated as extracted netlists; every other block in it was a
schematic. The worst column is over the corners of the row, and for the
offset rows over 20 fixed-seed mismatch samples at each corner.

| row | limit | tt | worst | bench | extracted in the bench |
|---|---|---|---|---|---|
| function_typical: errors through standby, disturbance, wake, read, write and read back | 0 | 0 | tt only | macro | none (schematic copies) |
| function_corners: the same at every corner | 0 | 0 | 0 at every corner | macro | none (schematic copies) |
| march_all: checkerboard and inverse on all 16 words | 0 | 0 | 0 at every corner | macro | none (schematic copies) |
| march_ends: words 0, 7, 8 and 15 | 0 | 0 | 0 at every corner | march_ends | array, decoder, columns, control drivers |
| access_time: wordline to valid q, row from standby | 5 ns (stretch 4 ns) | 3.455 ns | 3.819 ns, ss_cold | access | array, decoder, columns, control drivers |
| bitline_split at se, signed | at least 0 V | 1.388 V | 1.257 V, fs_cold | access | array, decoder, columns, control drivers |
| sa_offset_sigma | at most 0.54 V | 14.5 mV | 17.2 mV, ff_hot | offset | none (sense amplifier alone) |
| split over offset sigma (goal) | at least 3 | 95.5 | 73.2 | access, offset | as in those benches |
| retention: errors after droop, bounce and 1 ms of standby | 0 | 0 | 0 at every corner | retention | none (schematic row with the array's extracted loads) |
| retention_mismatch: the same over 20 samples | 0 | 0 | 0 in all 100 samples | retention | none (schematic row with the array's extracted loads) |
| leakage_ratio at ff_hot (stretch 0.2) | at most 0.333 | 0.055 | 0.185, ff_hot | leakage | array |
| macro_standby_ratio: whole macro at its pins over the same with every footer on (goal 0.2) | at most 0.333 | 0.072 | 0.2505, ff_hot | standby | array, decoder, columns, control drivers |
| standby_lines: wordline, footer gate or bitline offset in standby | at most 10 mV | 0.14 nV | 0.21 uV, sf_hot | standby | array, decoder, columns, control drivers |
| power, reads and writes alternating at 50 MHz: words 3, 12, 5 and 10 written with checkerboard words and read back, d turned as en falls | at most 0.5 mW | 0.310 mW | tt only | power | none (schematic copies without the drawn columns' wiring) |
| model_agreement: model against two transistor reads, wordline to data | at most 15 % | 5.82 % | 6.31 %, ss_cold | model | all four in the reads and block runs, a schematic row for leakage |
| sequencer_bench: failed checks, 10,016 accesses | 0 | 0 | tt only | sequencer | model |
| sequencer_reset: outputs unknown after reset (Icarus) | 0 | 0 | tt only | sequencer | none |
| sequencer_route: routing violations, sky130hd | 0 | 0 | | flow | none |
| sequencer_setup_slack, slow and fast, 5 % derate | at least 0 ns | 0.227 ns | | flow | none |
| sequencer_hold_slack | at least 0 ns | 0.124 ns | | flow | none |
| array_leakage_ratio at ff_hot (`signoff/array.toml`) | at most 0.333 | | 0.185, ff_hot | leakage | array |
| column_offset: drawn sense amplifier's offset, mean and three sigma about it (`signoff/column.toml`) | within 1.62 V either way | -32.8 / +29.9 mV | -36.0 mV, ff_hot | offset | column |
| column_se_to_q, slower of a 1 and a 0 read (stretch, `signoff/column.toml`) | at most 0.8 ns | | 1.033 ns, ss_cold: missed, pending | sense | column |
| decoder_wordline: wle to the addressed wordline (`signoff/decoder.toml`) | at most 0.6 ns | | 0.528 ns, ss_cold | wordline | decoder, array |
| ctrl_driver_edge: control lines settled at sixteen columns (`signoff/ctrl_driver.toml`) | at most 2.5 ns | | 1.030 ns, ss_cold | edge | control drivers, columns |
| macro_access_time: access time from standby, whole macro (`signoff/macro.toml`) | at most 5 ns | | 3.892 ns, ss_cold | access | the whole macro as one cell, straps included |
| body-bias mode, net saving over the array with its bias pin, switches, drivers and timers (not built) | at least 0.84 nA at ff_hot | -16.9 pA | -3.06 nA, ff_hot: out of reach | `make body-bias` | schematic row |

The access, split, model and power figures moved when the periphery was
drawn. Against the run of commit 7f648a9, in which only the array was
extracted, the access time at ss_cold went from 3.296 to 3.819 ns and at tt
from 3.057 to 3.455 ns, the least split from 1.159 to 1.257 V (se reaches
the columns later), the worst model agreement from 4.08 % to 6.31 % and the
power from 0.294 to 0.310 mW (the decoder's schematic copy now carries the
drawn predecode and wle_bus wires). The drawn column's own wiring sets most
of the access time's rise (failure note on the column's latch wiring).

The body-bias row is the project's own, from `make body-bias` at commit
2491ef2 outside CI, and its limit is a quarter of the array's standby
current (section below).

The leakage row is set at ff_hot alone, and its tt figure is given for
comparison (`signoff sim signoff/cahrel.toml leakage --corner tt`). The
access, march_ends and leakage benches simulate signoff's
extraction of the drawn array with its devices put in the schematic's order
by `scripts/order_netlist.tcl`, because in Magic's order the operating
point of the macro at fs_cold fails its first Newton solve (design review,
X3). The same script moves every coupling under 0.1 fF between two signal
nets onto both nets as capacitance to vss, which keeps each net's total and
replaces 3,654 of the 7,206 extracted capacitors with 592 to vss. At
tt the access time moved by 1.3 ps, the bitline split by 3.7 mV and the
leakage ratio at ff_hot by less than 0.0001.

`signoff run signoff/array.toml` judges the drawn array alone: zero DRC
errors in Magic and KLayout, an LVS match of its 1552 devices and 66 ports,
and the leakage ratio at ff_hot on the extracted netlist (0.185). The
array measures 66.85 by 91.85 um, 6140 um2 with both row ends, which is
24.0 um2 a bit. The cell is 2.2 by 5.7 um under ordinary logic rules, and
the footers at the two row ends take about 47 % of the area. The layout note
(`doc/layout.md`) gives the extracted capacitances against the schematic's
estimates, the vg strap drop and the vg undershoot.

![left row end and four columns of rows 0 and 1](doc/layout.png)

## Standby at the macro's pins

The figures that a user pays for are the whole macro's, at its vdd and vss
pins with the periphery counted. The array's own figures (cells and
bitlines) are the leakage rows above. Standby current by block, every input
low, from the standby bench of the whole run of commit 5bcff8c, with every
block extracted, in pA. The columns are each drawn column's precharge,
sense amplifier and write driver together, on one supply pair:

| corner | array (cells, bitlines) | decoder | control drivers | columns | periphery | whole macro, at the pins | macro ratio |
|---|---|---|---|---|---|---|---|
| tt | 6.955 | 0.587 | 1.033 | 2.291 | 3.911 | 10.87 | 0.0721 |
| ss_cold | 0.672 | 0.0545 | 0.106 | 0.176 | 0.337 | 1.009 | 0.0260 |
| ff_hot | 3358.9 | 143.2 | 188.5 | 1247.5 | 1579.2 | 4938.1 | 0.2505 |
| fs_cold | 0.213 | 0.062 | 0.042 | 0.174 | 0.278 | 0.491 | 0.0170 |
| sf_hot | 4294.9 | 164.3 | 207.3 | 1377.4 | 1749.0 | 6043.9 | 0.2231 |

Extraction adds only capacitance, so these equal the figures of the
schematic periphery (commit 586f8e0), where the sense amplifiers took
1044.9 pA and the write drivers 202.5 pA at ff_hot.

The macro ratio is the whole macro in standby over the same macro with its
array at every footer on (a copy of the extracted array in the same deck),
the row `macro_standby_ratio` of the project's own, at most 0.33333 at
ff_hot. Its goal of 0.2 is not met and stays on the pending list with its
three recorded attempts. The first periphery, with every pfet at 0.15 um,
drew 20.1 uA at ff_hot and 46.1 nA at tt in the same bench. The standby
note (`doc/standby.md`) gives each block's allocation, the design of each
block for standby and every device off in standby with its current.

The redesign moved the macro's timing and power as follows (schematic
blocks; the access time on the extracted array):

| figure | bench | before (first periphery) | after |
|---|---|---|---|
| access time, wl to q, tt | access | 2.744 ns | 3.057 ns |
| access time, ss_cold | access | 2.843 ns | 3.296 ns |
| access time, fs_cold | access | 2.854 ns | 3.256 ns |
| bitline split at se, tt | access | 1.272 V | 1.277 V |
| power, reads and writes at 50 MHz, tt | power | 0.204 mW | 0.294 mW |
| decoder en to fg, tt / ss_cold | decoder | 0.305 / 0.441 ns | 0.872 / 1.279 ns |
| decoder wle to wl, tt / ss_cold | decoder | 0.151 / 0.236 ns | 0.272 / 0.448 ns |
| control driver rise / fall, ss_cold | ctrl_driver | 0.280 / 0.277 ns | 0.547 / 0.284 ns |
| control driver slew rise / fall, ss_cold | ctrl_driver | 137 / 88 ps | 383 / 86 ps |
| sense amplifier se to q, 1 / 0, tt | sense_amp | 0.296 / 0.358 ns | 0.393 / 0.512 ns |
| sense amplifier se to q, 1 / 0, ss_cold | sense_amp | 0.435 / 0.529 ns | 0.554 / 0.730 ns |
| write driver, bitline low, tt / ss_cold | write_driver | 0.203 / 0.296 ns | 0.316 / 0.452 ns |
| precharge restore, ss_cold | precharge | 1.056 ns | 1.056 ns |

The before figures are from the runs of the first periphery (commit
4955fc8's whole run for the access time and power; the block decks at
their corner); the after figures from `signoff sim` of the same benches on
the redesigned blocks. The power bench measures the whole macro only, so
the blocks' shares of the 44 % rise were not measured.

## Reverse body bias of idle rows

A second standby mode, reverse body bias of idle rows in p-wells isolated by
deep n-well (the Dynamic Vt SRAM paper), was analysed before anything was
drawn and is out of reach, so the macro has no such mode and no bias pin.
From operating points of one schematic row with its footer, its well
junctions, switches, drivers and idle timer (`make body-bias`, commit
2491ef2), the mode had to save at least 0.84 nA over the array at ff_hot, a
quarter of the array's standby current:

| arrangement | best net saving over the array, ff_hot | tt |
|---|---|---|
| a p-well per row, footer inside | -4.46 nA (loss), at 0 V of bias | -17.1 pA |
| a p-well per row, footers in the substrate | -3.29 nA | -16.9 pA |
| two rows sharing a p-well, footers in the substrate | -3.06 nA | -16.9 pA |

The deep n-well's junction to the substrate at vdd alone costs more than
any bias saves in the cells, because the footer has already cut the
channel current that the bias would cut and junctions carry the rest. The
access devices on each cell's 1 side also pass the kit's VBS range of
-1.95 V at every bias. The body-bias note (`doc/body_bias.md`) has the
analysis, and the array keeps its 5.7 um row pitch.

## Sign-off

The project needs the machine's sign-off command, `signoff`, besides
ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout,
the sky130A kit under `$PDK_ROOT` and OpenROAD-flow-scripts under
`$FLOW_HOME`. The last line of each `signoff run` is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

| configuration | kind | judges |
|---|---|---|
| `signoff/cahrel.toml` | models | every row of the locked limits at every corner, on the extracted leaf blocks (array, decoder, column, control driver) or on their schematic copies where the specification sets a row on the schematic |
| `signoff/array.toml` | analog | the drawn array: DRC, LVS, extraction and its leakage ratio |
| `signoff/column.toml` | analog | the drawn column: DRC, LVS, extraction and its sense amplifier's offset, mean and three sigma over 20 seeds at every corner |
| `signoff/decoder.toml` | analog | the drawn decoder: DRC, LVS, extraction and wle to wordline into the drawn array at ss_cold |
| `signoff/ctrl_driver.toml` | analog | the drawn control driver: DRC, LVS, extraction and its three lines settled at sixteen drawn columns at ss_cold |
| `signoff/macro.toml` | analog | the whole drawn macro: DRC, LVS, extraction, the LEF check, the access time from standby at ss_cold on its extraction, and a planted strap fault |

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make macro` | builds the sequencer library, the typed netlists and the layout, then runs the macro bench at tt |
| `make test` | builds everything, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

These targets run outside CI, and their results are kept in `doc/`:

| target | what it does | record |
|---|---|---|
| `make footer-sweep` | footer width sweep, leakage by device and the current balance on vg | `doc/footer_sizing.md` |
| `make crossings` | each block's shortest bench at the crossings that the five corners leave out, and the wire loads 15 % either side | `doc/crossings.md` |
| `make worst-pattern` | the gated-ground paper's worst threshold pattern at 3 sigma and beyond on one row | `doc/worst_pattern.md` |
| `make standby-devices` | every periphery device off in standby with the supply across it, with its current at ff_hot and tt, from an operating point of each block | `doc/standby.md` |
| `make body-bias` | one standby row in a p-well isolated by deep n-well against the p-well's reverse bias, with its switches, drivers and idle timer, beside today's row at ff_hot and tt | `doc/body_bias.md` |
| `make layout` | draws every block and the macro with its LEF into `build/layout` again | `doc/layout.md`, `doc/column_layout.md`, `doc/decoder_layout.md`, `doc/ctrl_driver_layout.md`, `doc/macro_layout.md` |
| `make plots` | the datasheet's plots from their own runs (needs Debian's gnuplot-nox) | `doc/plots/` |

## Macro ports

| port | direction | function |
|---|---|---|
| a0..a3 | input | word address, stable from en rising until en falls |
| d0..d15 | input | write data, stable from we rising until en falls |
| q0..q15 | output | read data, valid within one 2.5 ns clock after se rises at every corner, and held until the next read |
| en | input | access enable. High in an access, low in standby, so every footer is off in standby |
| wle | input | wordline enable |
| pre_n | input | precharge and equalise while low, which holds the bitlines at vdd in standby |
| we | input | write enable |
| se | input | sense enable |
| vdd, vss | supply | 1.62 to 1.98 V |

The LEF abstract (`build/layout/macro.lef`, written by `layout/macro.tcl`)
gives the macro as 99.13 by 191.12 um (ORIGIN 48.1 99.59) and places every
pin on the outline. Positions are the pin's centre from the macro's lower
left corner along its edge (c is the column, 0 to 15):

| pin | layer | edge | position (um) | width (um) |
|---|---|---|---|---|
| a0, a1, a2, a3 | metal2 | bottom | 1.33, 1.93, 3.13, 4.33 | 0.3 |
| wle, en | metal2 | bottom | 7.33, 9.73 | 0.3 |
| vss, vdd | metal2 | bottom | 45.1, 46.4 | 0.6 |
| d0, d2 .. d14 | metal3 | bottom | 49.9 + 2.2 c | 0.3 |
| d1, d3 .. d15 | metal3 | bottom | 48.5 + 2.2 c | 0.3 |
| q0, q2 .. q14 | metal3 | bottom | 49.06 + 2.2 c | 0.3 |
| q1, q3 .. q15 | metal3 | bottom | 49.34 + 2.2 c | 0.3 |
| se, we, pre_n | metal2 | right | 46.81, 83.91, 93.31 | 0.32 |

Every other metal lies under obstructions (Magic's `lef write -hide`), and
`signoff/macro.toml` checks the abstract against the layout.

Write data must stay until en falls, one clock after we falls, because the
wordline closes up to 0.3 ns after wle falls at ss_cold while the write
drivers still follow d. The macro, march_ends and power benches turn every
data bit to its complement at the clock edge where en falls.

## Access sequence

`rtl/sequencer.sv` takes req and wr on a rising edge of the 400 MHz clock,
and an access then runs eight clocks (one 50 MHz access). Every output comes
from a flip-flop, and the all-zero reset is standby.

| clock | read | write |
|---|---|---|
| 0 | en and pre_n rise, the addressed footer turns on | same |
| 1 | wle rises | wle and we rise |
| 2 | se rises | |
| 3 | wle falls | wle and we fall |
| 4 | se, en and pre_n fall, q is held by the latch | en and pre_n fall |
| 5 to 7 | standby, bitlines held high | same |

In the benches the sequencer runs through ngspice's d_cosim under Verilator
(`build/sequencer/sequencer_cosim.so`, made by `make`), with bridges of
100 ps edges and a sky130_fd_sc_hd__buf_2 on each output. Its clock is a
d_source event vector typed with the host stimulus by `scripts/stimulus.tcl`,
which starts only when the accesses do, so that ngspice can take long steps
through the 1 ms of standby. The d_cosim wrapper drives every output high
until the first clock edge or the end of reset, and gates in
`benches/include/sequencer_pins.spice` hold the pins low meanwhile, because
d_cosim drops a first change that matches its uninitialised stored value
(failure note on d_cosim's first edge). Every bench that uses the sequencer
must hold rst_n low from the start of the run.

## Design

| block | file | sizes |
|---|---|---|
| bitcell | `cells/bitcell.spice` | pull-down 0.64/0.15, access 0.42/0.15, pull-up 0.42/0.5 um |
| row | `cells/row.spice` | 16 cells on one vg, footer 24/0.15 um |
| array | `cells/array.spice` | 16 rows, drawn by `layout/array.tcl` |
| decoder | `cells/decoder.spice`, drawn by `layout/decoder.tcl` | NOR predecode with 6 um pfets and fg inverters of 1.5/5 um on a supply cut by a 24/0.3 um header, row NANDs of 1/0.2 um, a 6/20 um wle bus passed to the selected wordline by a 4/1 um pass gate |
| precharge | `cells/precharge.spice` | two 0.42 um pull-ups and a 0.42 um equaliser |
| sense_amp | `cells/sense_amp.spice` | StrongARM latch with 2/0.3 um inputs and two 1/0.2 um tail fingers, NOR SR latch, output inverter, with pfets off in standby at 2/0.28 um |
| write_driver | `cells/write_driver.spice` | cross-coupled pull-ups enabled by we, pull-downs of two 1/0.18 um we devices over a 1/0.15 um data device |
| column | `cells/column.spice` | one precharge, sense amplifier and write driver on a bitline pair, drawn by `layout/column.tcl` |
| ctrl_driver | `cells/ctrl_driver.spice` | four inverters up to 9/20 um, drawn by `layout/ctrl_driver.tcl` |
| macro | `cells/macro.spice` | instances of the drawn blocks, assembled by `layout/macro.tcl` (access, march_ends, standby, model) |
| macro_schematic | `cells/macro_schematic.spice`, `cells/array_schematic.spice`, `cells/decoder_schematic.spice`, `cells/ctrl_driver_schematic.spice` | the same on schematic copies of the array, decoder and control driver that carry their wire loads, with the column's three blocks, which carry no wiring of the drawn column and 8.1 fF estimates on its control lines (macro, power) |

The row, array and macro netlists and their schematic copies are typed by
`cells/gen/netlists.tcl`, the decoder and its copy by
`cells/gen/decoder.tcl`, and each is committed beside its generator. Once a
block was drawn its own wires left its netlist, since LVS refuses ideal
elements. The schematic copies (`array_schematic` with `row_schematic` and
`bitcell_schematic`, `decoder_schematic`, `ctrl_driver_schematic`) keep them
as cw_* capacitors at the values that extraction found, under names that
signoff's extraction never replaces. The column's three blocks in
`macro_schematic` carry no wiring of the drawn column: its control lines
carry 8.1 fF estimates, not the values that extraction found, and its
bitlines the array's wiring alone. The macro and power benches use these
copies, and the retention bench takes one `row_schematic` with its bitline
and line loads from the extracted array, with the decoder's and the drivers'
copies. The straps between the drawn blocks are in the whole macro's
extraction alone (`signoff/macro.toml`); `cells/macro.spice` joins the
blocks' pins directly. Every wire load is written `{C*wire}`, and the
crossings move the parameter wire by 15 %.

The pull-up is drawn long because a 0.42/0.15 um pfet_01v8 leaks about four
orders of magnitude more than a 0.5 um one at full drain voltage in this
kit. With a short pull-up the floating vg climbs near vdd and every cell
loses its data. The footer width is the narrowest in `make footer-sweep`
that keeps the read vg rise under 100 mV at ff_hot and sf_hot. It is drawn
as one 12 um finger at each row end, because fingers narrow enough to share
drains fall into a leakier model bin.

Every simulation runs with gmin of 1e-17 (`spice.options`), because at
fs_cold a gmin of 1e-15 set the floating vg. Every deck that starts from an
operating point holds each cell and each sense amplifier latch in its
pattern with a tie: a behavioural source, typed into `build/include` by
`scripts/cellstate.tcl`, that joins the node the pattern puts high to vdd
through 1 mS at time 0 alone and is open afterwards. Each deck takes its
standby state from the first point of its transient. `benches/include/cell_check.spice` prints the least cell
split signed by the pattern and counts a cell under 0.8 of its own supply
as an error. `benches/include/access_check.spice` checks each access of a
sequencer bench: its wordline must pulse, and a read must return the word.
A bench prints no data figure when an access is missing. The post step
`scripts/runcheck.tcl` voids a run whose operating point came from the
transient fallback, or from gmin or source stepping in a deck that still
holds nodesets, or that lost an access.
The real-number model (`model/cahrel.sv`) takes its parameters from block
runs at the corner, made by `scripts/model_parameters.tcl`: the extracted
decoder on the extracted array for the wordline time, the read current and
bitline capacitance of the extracted array with one extracted column, the
extracted se driver with sixteen extracted columns reading at three
splits, one schematic row's leakage with
its footer off and on, and the retention bench. The model bench
(`scripts/model_bench.tcl`) runs the model in Icarus through a clocked read
and an early read (se 0.8 ns after wle) and compares each with the same read
of the macro on the extracted blocks. The sequencer bench
(`scripts/sequencer_bench.tcl`) makes its own block runs at tt, runs the
self-checking bench around the sequencer and the model in Verilator
(`benches/logic/sequencer_tb.sv`) and the reset test in Icarus
(`benches/logic/reset_tb.sv`). `scripts/flow.tcl` takes the sequencer
through the stock OpenROAD flow (`flow/sequencer/`) and reads its reports.
`doc/design_review.rst` keeps the review of the plan and `doc/failures/`
the design failures met so far.

## Run time

Run time of each bench in the whole `.ci/run` of commit 5bcff8c on a clean
clone, from the time stamps of each run's deck or command and its log,
summed over its runs (single-threaded ngspice, signoff's start-up left
out). `make test` runs `signoff/cahrel.toml` on all eight cores and, beside
it, the five configurations of the drawn blocks one after another on two
cores each, so up to ten runs shared the 8-core machine while those ran;
nothing else ran on it:

| configuration | bench | what one run holds | runs | total | longest run |
|---|---|---|---|---|---|
| cahrel | macro | two patterns, each a standby check with the sparse solver, then with KLU a standby check, 1 ms of standby and 48 accesses | 5 | 82.9 min | 16.9 min |
| cahrel | retention | two patterns times two starts, each with 1 ms of standby | 105 | 62.3 min | 0.7 min |
| cahrel | march_ends | a standby check with the sparse solver, then with KLU a standby check and 16 accesses on the extracted blocks | 5 | 18.9 min | 4.0 min |
| cahrel | model | six block runs, the model and two reads on the extracted blocks | 5 | 12.6 min | 2.6 min |
| cahrel | access | one read from standby on the extracted blocks | 5 | 4.8 min | 1.1 min |
| cahrel | standby | the whole macro in standby, with a copy of the array at every footer on | 5 | 4.6 min | 1.0 min |
| column | offset | one mismatch sample of the extracted column, eight reads from the operating point | 100 | 4.2 min | 0.1 min |
| cahrel | power | a standby check and 8 accesses | 1 | 2.5 min | 2.5 min |
| macro | access | one read from standby on the whole extracted macro | 1 | 2.2 min | 2.2 min |
| cahrel | offset | one mismatch sample of the sense amplifier, eight reads from the operating point | 100 | 1.5 min | 0.02 min |
| cahrel | sequencer | block runs at tt, the Verilator bench and the reset test | 1 | 1.4 min | 1.4 min |
| cahrel | flow | the stock OpenROAD flow | 1 | 1.1 min | 1.1 min |
| decoder | wordline | one read's wordline from standby, decoder into the array | 1 | 0.6 min | 0.6 min |
| array | leakage | standby and every footer on, transients of the extracted array | 1 | 0.5 min | 0.5 min |
| ctrl_driver | edge | three drivers into sixteen columns, one pulse | 1 | 0.5 min | 0.5 min |
| cahrel | leakage | the same as the array's | 1 | 0.3 min | 0.3 min |
| column | sense | two reads of one column | 1 | under 0.1 min | under 0.1 min |

The whole `.ci/run` (commit 5bcff8c, clean clone, empty HOME) took 26.8
minutes of wall time and 197 CPU minutes (11522 s user and 308 s system)
on 8 cores, with SIGNOFF PASS for the array, column, decoder, control
driver and macro, and SIGNOFF OPEN for `signoff/cahrel.toml` (the goal of
macro_standby_ratio). The run of commit 513f872, whose benches are the
same, printed the same figures and took 28.0 minutes of wall time and 203
CPU minutes (11902 s user and 292 s system), its longest run 16.5 minutes
(retention 66.8, model 15.0 and standby 5.7 CPU minutes of it). So the
whole run sits at the 200 CPU minutes asked, over it in one of the two
runs, and its longest run, the macro bench at one corner, is over the
15 minutes or so asked, against 14.6 in the run of commit 7f648a9 (24.8
minutes and 178 CPU minutes), because the drawn blocks' configurations
share the machine with it. Both stand on the pending list (cpu_budget). The block layouts, their DRC, LVS and extraction and the
macro's LEF check take seconds each. The offset bench's search cut its
100 runs from 6.7 to 1.5 CPU minutes. The block decks run only under
`signoff sim`, since no row uses them.

The macro bench and march_ends run through `scripts/two_pass.tcl`. The
circuit of the whole macro has 14,681 equations, since each BSIM4 device of
the kit's models carries three body nodes of its own, and each device gets
its own model card, so one run holds about 2.2 GB. Its accesses are the
run: about 165 time points for each 20 ns access at 50 MHz, with 4.2 Newton
iterations a point. KLU factors that matrix about twice as fast as the
sparse solver, but its own operating point of the whole macro fails at
fs_cold and ss_cold (failure note on KLU). So each pattern runs twice. The
first pass finds the standby state with the sparse solver and writes it
with `wrnodev`. The second runs the whole deck with KLU, with every node
inside the macro held at that state for the operating point by `.ic` lines.
At ss_cold one pattern took 472 s this way against 907 s with the sparse
solver alone, with the same read margin, and the whole run printed the same
table as before. The two patterns of a corner run one after another,
because two runs of the whole macro a job ran the 23 GB machine out of
memory (failure note). Tried before, and not taken: Gear integration (more
time points), a Newton limit of 40 iterations a point (the same points, so
the rejections are the truncation error's), device bypass (about 16 % less
loading time, but a changed solution), and splitting the macro bench by
pattern, which would leave the locked rows march_all and function_* judging
half of the patterns.
