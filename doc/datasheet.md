# Cahrel datasheet

Cahrel is a 256-bit static RAM macro on SKY130, 16 words of 16 bits, for
register files and small buffers beside a processor or accelerator. In
standby the whole macro draws 4.94 nA at its pins at the fast corner, 1.98 V
and 100 C, and 10.9 pA at tt, periphery included: 0.2505 of what it would
draw with every footer on at the fast corner (standby bench of the whole
run of commit 5bcff8c, every block extracted; section on standby by
block). Each idle row keeps its data with its ground cut. One nfet_01v8
footer per row joins the row's virtual ground (vg) to VSS, and only the
addressed row's footer is on during an access. An idle row's vg floats up
to where the footer's off current equals the leakage of its sixteen cells,
which cuts the array's own standby leakage (cells and bitlines) to under a
fifth of its leakage with every footer on at the fast corner and 100 C. The
macro uses nfet_01v8 and pfet_01v8 only,
runs from 1.62 to 1.98 V and 0 to 100 C, and is controlled by a
SystemVerilog sequencer clocked at 400 MHz, one access every eight clocks
(50 MHz).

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
  clk 400 MHz --> sequencer --> en wle pre_n we se
```

## Pins

| pin | direction | function |
|---|---|---|
| a0..a3 | input | word address, stable from en rising until en falls |
| d0..d15 | input | write data, stable from we rising until en falls |
| q0..q15 | output | read data, valid within one 2.5 ns clock after se rises at every corner, and held until the next read |
| en | input | access enable, high in an access; low in standby, which turns every footer off |
| wle | input | wordline enable |
| pre_n | input | precharge and equalise while low, which holds the bitlines at vdd in standby |
| we | input | write enable |
| se | input | sense enable |
| vdd, vss | supply | 1.62 to 1.98 V |

The LEF abstract gives the macro as 99.13 by 191.12 um and places every
pin on its outline, from the lower left corner along the edge (c is the
column):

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

The sequencer (`rtl/sequencer.sv`) has the pins clk, rst_n (asynchronous,
active low, resets to standby), req and wr, and drives en, wle, pre_n, we
and se from flip-flops.

## Access sequence

The sequencer takes req and wr on a rising clock edge (clock 0). A request
in clock 7 starts the next access back to back, and a request in clocks 0
to 6 is ignored.

| clock | read | write |
|---|---|---|
| 0 | en and pre_n rise, the addressed footer turns on | same |
| 1 | wle rises | wle and we rise |
| 2 | se rises | |
| 3 | wle falls | wle and we fall |
| 4 | se, en and pre_n fall, q is held by the latch | en and pre_n fall |
| 5 to 7 | standby, bitlines held high | same |

## Electrical characteristics

Every figure in this section is from the whole `.ci/run` of commit
5bcff8c on a clean clone (`signoff run signoff/cahrel.toml`). The corners
are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ff_hot (ff, 1.98 V,
100 C), fs_cold (slow n, fast p, 1.62 V, 0 C) and sf_hot (fast n, slow p,
1.98 V, 100 C).

| corner | access time, wl to q | split at se | offset sigma | split over sigma | least cell split 1 ms after the disturbance, at full supply | standby vg before the wake | model agreement |
|---|---|---|---|---|---|---|---|
| tt | 3.455 ns | 1.388 V | 14.54 mV | 95.5 | 1.402 V | 0.398 V | 5.82 % |
| ss_cold | 3.819 ns | 1.259 V | 12.92 mV | 97.5 | 1.221 V | 0.399 V | 6.31 % |
| ff_hot | 3.229 ns | 1.508 V | 17.18 mV | 87.8 | 1.673 V | 0.305 V | 3.68 % |
| fs_cold | 3.687 ns | 1.257 V | 12.64 mV | 99.5 | 1.143 V | 0.476 V | 5.56 % |
| sf_hot | 3.306 ns | 1.513 V | 17.10 mV | 88.5 | 1.685 V | 0.294 V | 3.69 % |

The access time runs from the read row's wordline to the slowest q, for a
row that starts in standby (access bench, with the drawn array, decoder,
columns and control drivers extracted). The split is the least signed
bitline split at se in the same read, and the offset sigma is that of 20
fixed-seed mismatch samples of the sense amplifier with its bitline loads,
each the input at which one read from standby flips (offset bench,
schematic). The drawn column's own offset, mean and three sigma about it,
lies within -36.0 and +34.3 mV at every corner (`signoff/column.toml`), and
the whole extracted macro reads from standby in 3.892 ns at ss_cold
(`signoff/macro.toml`). The least cell split and the vg
come from one schematic row with the extracted bitline loads, taken at full
supply five clocks before the wake, 1 ms after a supply droop to 1.46 V with
100 mV ground bounce (retention bench), over both patterns and both starts;
during the droop and bounce the split is lower. Every function, march
and retention run read 0 errors at every corner, in all 100 mismatch samples
of the retention bench too.

Leakage with the bitlines high and every wordline low, one schematic row
with its extracted loads times sixteen (model bench's block run):

| corner | standby, every footer off | every footer on | ratio | standby vg |
|---|---|---|---|---|
| tt | 7.12 pA | 146.8 pA | 0.0485 | 0.398 V |
| ss_cold | 0.7101 pA | 38.58 pA | 0.0184 | 0.399 V |
| ff_hot | 3351 pA | 1.813e+04 pA | 0.1848 | 0.305 V |
| fs_cold | 0.2424 pA | 28.67 pA | 0.0085 | 0.476 V |
| sf_hot | 4273 pA | 2.535e+04 pA | 0.1686 | 0.294 V |

On the extracted array at ff_hot the leakage bench gives a ratio of 0.1853
(limit 0.333, stretch 0.2). Supply power with reads and writes alternating
at 50 MHz at tt is 0.310 mW (power bench on the schematic macro,
`macro_schematic`, limit 0.5 mW) for one pattern: words 3, 12, 5 and 10 each
written with its checkerboard word and read back, every d pin turned to its
complement as en falls, averaged over the eight accesses. The power bench's
netlist carries none of the drawn columns' wiring (the column control lines
carry 8.1 fF estimates and the bitlines the array's wiring alone), so the
drawn macro draws more for the same pattern, and with every data, cell and q
bit toggling on each access it exceeds the 0.5 mW limit.

## Standby by block

The whole macro's standby current at its pins, every input low, from the
standby bench of the same run, with every block extracted, in pA. The array
column is the cells and bitlines alone, the array's own figure; each
column is one drawn column's precharge, sense amplifier and write driver;
the whole macro column is the macro's figure at its vdd and vss pins. The
macro ratio is the whole macro over the same macro with its array at every
footer on (row macro_standby_ratio, at most 0.33333 at ff_hot; goal 0.2,
not met).

| corner | array | decoder | control drivers | columns | whole macro | macro ratio |
|---|---|---|---|---|---|---|
| tt | 6.955 | 0.587 | 1.033 | 2.291 | 10.87 | 0.0721 |
| ss_cold | 0.672 | 0.0545 | 0.106 | 0.176 | 1.009 | 0.0260 |
| ff_hot | 3358.9 | 143.2 | 188.5 | 1247.5 | 4938.1 | 0.2505 |
| fs_cold | 0.213 | 0.062 | 0.042 | 0.174 | 0.491 | 0.0170 |
| sf_hot | 4294.9 | 164.3 | 207.3 | 1377.4 | 6043.9 | 0.2231 |

The periphery leaks less than the array at every corner but fs_cold, where
both are under 0.5 pA. The standby note lists every periphery device off in
standby with the supply across it, with its current at ff_hot and tt, and
each block's allocation.

## Real-number model

`model/cahrel.sv` is a real-number SystemVerilog model of the macro with its
pins. It reads its parameters at time 0 from the file named by
`+parameters=FILE` and stops when the file is missing, garbled or short. The
parameters come from block runs at the corner (`scripts/model_parameters.tcl`):

| parameter | block run |
|---|---|
| t_wl, wle to wl | the drawn decoder driving the drawn array, both extracted |
| i_read, the weakest cell's read current | the extracted array with row 10 reading, bitlines held at vdd |
| c_bl | charge on bl0 of the extracted array with one extracted column |
| t_se, se pin to the columns | the extracted control driver with 16 extracted columns |
| t_sense at 5, 20 and 60 % of vdd | extracted columns at three splits on c_bl, the slower of a 1 read and a 0 read |
| leakage per row with the footer off and on, standby vg | one schematic row with its extracted loads |
| least cell split after the disturbance | the retention bench |

The wordline to data time is

    t_access = (t_se_pin - t_wle_pin - t_wl) + t_se + t_sense(split)
    split    = min(vdd, i_read (t_se_pin - t_wle_pin - t_wl + t_se) / c_bl)

with t_sense interpolated in the logarithm of the split. The model bench
compares two reads of the macro on the extracted blocks with the
model's: the clocked read (se one clock after wle) and an early read (se
0.8 ns after wle, about 0.6 ns after the wordline). access_error_pct is the
worse of the two errors. A read returns the word written as we fell, or
unknown when the least cell split after the disturbance is not positive.

Model against transistors, wordline to data time (model bench, same run):

| corner | model, clocked | transistors, clocked | model, early | transistors, early | access_error_pct |
|---|---|---|---|---|---|
| tt | 3.335 ns | 3.455 ns | 1.635 ns | 1.736 ns | 5.82 % |
| ss_cold | 3.674 ns | 3.819 ns | 1.974 ns | 2.106 ns | 6.31 % |
| ff_hot | 3.159 ns | 3.229 ns | 1.459 ns | 1.515 ns | 3.68 % |
| fs_cold | 3.544 ns | 3.687 ns | 1.844 ns | 1.953 ns | 5.56 % |
| sf_hot | 3.240 ns | 3.306 ns | 1.540 ns | 1.599 ns | 3.69 % |

The model reads 3.7 to 6.3 % fast on the drawn blocks, against 1.3 to
4.1 % in the run of commit 7f648a9 with the array alone drawn, although its
block runs take the drawn decoder, columns and driver. Where the extra
0.07 to 0.15 ns of the transistor reads arises was not traced.

The latch's delay changes by about 50 ps between splits of 5 % and 60 % of
vdd at tt, so a factor of 2 in the read current moves the modelled access time by
under 1 % (a listed miss of the model's tests), while a factor of 2 in the
sense delay fails the agreement row. The read current is judged by the
bitline_split row instead.

## Sequencer

Figures of the same run, sequencer and flow benches:

| figure | limit | value |
|---|---|---|
| failed checks of the Verilator bench | 0 | 0 |
| outputs unknown after reset (Icarus) | 0 | 0 |
| routing violations | 0 | 0 |
| worst setup slack, slow and fast | at least 0 ns | 0.227 ns |
| worst hold slack, slow and fast | at least 0 ns | 0.124 ns |

The Verilator bench runs 10,016 accesses from seed 1 around the sequencer
and the model (parameters from its own block runs at tt), with back-to-back
accesses, requests while busy and a reset in the middle of an access every
200 accesses, and checks every output on every clock and every word read.
The reset test in Icarus drives every input unknown during reset.
The flow is the stock OpenROAD flow on sky130hd with a 2.5 ns clock, a 5 %
derate, and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, on a 45 by 45 um die.

## Area

Every block is drawn, and `layout/macro.tcl` assembles them by abutment.
The areas are signoff's (`signoff/macro.toml` and each block's own
configuration, over all layers with implants), from the drawn layouts of
the whole run recorded in the README.

| block | count | size | area |
|---|---|---|---|
| array with its 16 footers and taps | 1 | 66.85 by 91.85 um | 6140 um2 |
| column (precharge, sense amplifier, write driver) | 16 | 2.2 um pitch, 97.5 um tall | 239.8 um2 each, 3456 um2 as a row |
| decoder with its predecoders | 1 | 32.52 by 157.5 um | 5122 um2 |
| control driver | 3 | 6.89 by 23.76 um | 163.7 um2 each |
| macro without the sequencer | 1 | 99.13 by 191.12 um | 18944 um2, 74.0 um2 a bit |
| sequencer | | | 2025 um2 die (the flow's die area) |

The array takes 24.0 um2 a bit, with a cell of 2.2 by 5.7 um under ordinary
logic rules. The blocks cover 80 % of the macro's outline. The rest lies
below the decoder's predecoders and the array's left row end, beside the
column row, which sets the macro's height.

![the whole macro](macro.png)

![left row end and four columns of rows 0 and 1](layout.png)

## Footer sizing

The footer width is the narrowest of `make footer-sweep` whose read vg rise
stays under 100 mV at ff_hot and sf_hot. At 24 um the row's standby vg is
0.31 V at ff_hot and 0.48 V at fs_cold, and its leakage ratio 0.184 at
ff_hot (schematic row, `doc/footer_sizing.md`).

![leakage ratio and read vg rise against footer width, ff_hot](plots/footer_sweep.png)

The curve is from `make plots`, which runs `scripts/footer_sweep.tcl` again
(schematic row, ff_hot). The ratio is not monotonic in width because the
kit's nfet_01v8 model is binned by width. At 24 um the read vg rise is
94.6 mV.

## Waveforms and temperature

![read of word 10 from standby at tt](plots/access.png)

A read of word 10 from standby at tt on the extracted array (access bench,
`make plots`): wl10 crosses half of vdd at 4.926 ns, se reaches the columns
2.38 ns later, and q0 follows 2.744 ns after the wordline, with a least
split of 1.272 V at se. The plot was made on the first periphery and has
not been made again since the periphery was redesigned for standby and
drawn. The access bench of the whole run of commit 5bcff8c, with the drawn
blocks extracted, gives 3.455 ns and 1.388 V at tt.

![array leakage against temperature at tt](plots/leakage_temperature.png)

| temperature | standby, every footer off | every footer on | ratio |
|---|---|---|---|
| 0 C | 2.80 pA | 110.5 pA | 0.025 |
| 25 C | 7.18 pA | 142.1 pA | 0.051 |
| 50 C | 51.4 pA | 313 pA | 0.164 |
| 75 C | 423 pA | 1090 pA | 0.388 |
| 100 C | 2966 pA | 4424 pA | 0.670 |

The array's leakage at tt against temperature (leakage bench on the
extracted array, `make plots`) shows that the ratio, which the specification
sets at the fast corner and 100 C, is much worse at tt above about 60 C.
The crossings at ss and fs, 100 C show the same (0.945 and
0.964), and their note traces it to the leakage that the footer does not
gate, chiefly the junctions of the drains held at vdd and at the bitlines,
while vg floats only a little. At tt, 1.8 V and 100 C, `make footer-sweep`
(one schematic row with its extracted loads) gives the current balance on
vg and the leakage by device:

| term at tt, 100 C, one row | current | share |
|---|---|---|
| into vg: pull-down channels | 82.9 pA | |
| out: footer channel | 16.8 pA | 20.2 % |
| out: footer drain junction | 30.4 pA | 36.7 % |
| out: pull-down source junctions | 35.7 pA | 43.1 % |

| device, one row, tt, 100 C | footer on | footer off (vg 0.071 V) |
|---|---|---|
| pull-downs, channel | 131.8 pA | 85.8 pA |
| pull-downs, drain junction | 21.8 pA | 21.8 pA |
| access devices, channel | 49.0 pA | 6.4 pA |
| access devices, drain junction | 16.4 pA | 16.4 pA |
| pull-ups, junction and gate-induced | 24.5 pA | 22.0 pA |
| row supply | 276.4 pA | 185.1 pA |

The junctions on vg (the footer's drain and the pull-downs' sources) carry
80 % of what the cells bring into vg to the substrate without any vg across
them, so vg stops at 0.071 V and the pull-downs' channel current falls by
only a third. The drain junctions at vdd do not depend on vg at all. The
row's ratio is 0.67 here, matching the array's 0.670 above.
The absolute standby current at tt, 100 C (3.0 nA) is still below that of
ff_hot (3.35 nA from the model bench's row).

## Corners beyond the sign-off set

The worst threshold pattern of the gated-ground paper (DRG-Cache, section
4.4) at 3 sigma, on one schematic row through the disturbance and 1 ms of
standby, keeps every bit at fs_cold and sf_hot. The row first loses data at
5.75 sigma at fs_cold and at 6.5 sigma at sf_hot (`make worst-pattern`,
`doc/worst_pattern.md`).

The crossings of process, supply and temperature that the five corners leave
out, and the wire loads at 15 % either side, were run once with each block's
shortest bench (`make crossings`, `doc/crossings.md`). Every block works at
every crossing, the access time on the extracted array stays between 2.66
and 2.89 ns, and retention holds. These crossings were run on the first
periphery, before its redesign for standby, and not run again since. The leakage ratio, which the specification
sets at ff_hot alone, is 0.945 at ss, 100 C and 0.964 at fs, 100 C, where
the footer gates little of a much smaller standby current.

## Reverse body bias

The macro has one standby mode, the gated ground, and no bias pin. Reverse
body bias of idle rows in p-wells isolated by deep n-well was analysed on
one schematic row and does not pay (`make body-bias`, commit 2491ef2,
`doc/body_bias.md`). Over the array at ff_hot its best arrangement (two
rows sharing a p-well, footers in the substrate) loses 3.06 nA against the
0.84 nA that it had to save, and at tt it loses 16.9 pA. The deep n-well's
junction to the substrate costs more than the bias saves in the cells, and
no bias keeps the access devices inside the kit's VBS range of -1.95 V at
1.98 V. It therefore has no entry, wake or break-even time.

## Not characterised

- Noise: ngspice's devices are silent in transient, and no .noise estimate
  of the sense amplifier was made.
- The straps between the drawn blocks are in the whole macro's extraction
  alone, which gives only the access time from standby at ss_cold; the
  other benches join the extracted blocks' pins directly.
- Wire resistance of every block (capacitance-only extraction), and the
  n-well junctions, which Magic's extraction leaves out.
- The vg strap's resistance (capacitance-only extraction); the layout note
  gives a hand estimate of its drop.
- Retention over more than 1 ms of standby, and under disturbances other
  than the specified droop and ground bounce.
- Mismatch beyond 20 fixed seeds a corner, apart from the worst-pattern run.
