Design review
=============

The plan was reviewed before any design work, again for the two cases
raised later about write data and retention timing (W1 and W2), and a third
time after the first macro landed, together with the plan for the layout,
the model and the flow (M1 to M6 and L1 to L5), and a fourth time after the
whole macro was run in standby, together with the plan for the later
stages (S1 to S6, with its minor findings as S7 to S9). Each row gives the failing
case, its severity, what was done and the test or run that covers it. Runs
are named by their configuration and bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - After an access a row's vg starts near 0 V and charges at about
       0.6 mV/us, so a macro bench that starts from an access never sees a
       gated row.
     - serious
     - The macro bench is two runs of one deck, each starting in standby from
       the operating point, checkerboard then inverse.
     - ``macro`` prints ``op_vg_row0`` to ``op_vg_row15`` after each
       operating point.
   * - R2
     - ngspice's default gmin across the 65 junctions of a vg net carries
       more current than the footer, so it sets the standby vg.
     - serious
     - gmin is 1e-17 in ``spice.options``, because at fs_cold 1e-15 still
       moved vg by 46 mV against 1e-16. No deck uses rshunt.
     - ``make footer-sweep`` repeats every point at a tenth of gmin and fails
       on a move of 10 mV or more.
   * - R3
     - At the operating point nothing drives the sense amplifier's output
       latch, so the wordline-to-q crossing can be at t = 0 or never.
     - minor
     - The access bench sets every latch to the complement of the word read.
     - ``access`` counts ``start_errors`` and prints no access time unless
       every q starts within 10 % of the complement's rail.
   * - R4
     - With a 0.15 um pull-up the off pfet carries most of the footer-on
       leakage, so the ratio cannot reach a third.
     - serious
     - The pull-up is 0.42/0.5 um. At ff_hot it carries 3.2 % of the
       footer-on leakage, mostly junction and gate-induced drain leakage.
       At fs_cold it carries 98.7 % of 1.8 pA, nearly all gate-induced, which
       falls by 250 times once vg lifts its drain, so the ratio there is 0.01.
     - ``make footer-sweep``, breakdown tables in the footer sizing note.
   * - R5
     - The kit's sf and fs are fast n with slow p and slow n with fast p, so
       the weakest retention and write case had no corner.
     - serious
     - The corners are fs_cold and sf_hot.
     - Every row at every corner of ``signoff/cahrel.toml``.
   * - R6
     - With bitlines high and wordlines low a zero start converges to q = qb,
       and a failed operating point falls back to a transient one.
     - serious
     - Every deck that starts from an operating point sets ``.nodeset`` on
       every cell and output latch, typed by ``scripts/cellstate.tcl``. The
       judge counts a cell whose split is under 0.8 of its own supply
       (vdd less the row's vg) as an error, because in standby at fs_cold the
       healthy split is only 1.12 V, which is 0.69 of vdd. KLU is not used,
       because with it the row's operating point needed gmin stepping and
       landed at q = qb.
     - ``op_split_min`` and ``op_errors`` in every such bench, and
       ``scripts/opcheck.tcl`` as each bench's post step, which voids a run
       whose log shows the transient fallback.
   * - R7
     - A 20 ns droop moves a floating vg only by coupling, and the return
       edge lifts vg above its settled level, a case never simulated.
     - serious
     - The retention bench has a second start settled at 1.46 V that takes
       only the return edge with bounce.
     - ``retention`` prints ``errors``, ``vg`` and ``split_min``. The
       worst-case threshold pattern deck is not built yet and is listed in
       ``signoff/pending``.
   * - R8
     - The whole run did not fit its CPU budget.
     - serious
     - The split is taken once a corner from the access bench, the offset
       bench holds the sense amplifier alone, and the macro bench has
       ``minutes = 45``. Every transient sets its own maximum step, because
       ngspice otherwise limits the step to the print step.
     - CPU times in the README.
   * - R9
     - Sixteen 0.15 um pull-ups push more current than a wide footer passes,
       so vg would climb near vdd.
     - serious
     - As R4. The footer sweep prints the pull-up current against its drain
       voltage at ff_hot and fs_cold.
     - ``make footer-sweep``.
   * - R10
     - The access-time and power budgets did not add up.
     - minor
     - Both budgets were restated in the plan.
     - ``access`` and ``power`` rows.
   * - W1
     - Write data may change on the clock edge where we and wle fall, while
       the wordline is still open, so the word just written is overwritten.
     - serious
     - d must be stable from we rising until en falls, one clock after we
       falls. The write driver also puts its we device next to the bitline.
     - ``macro`` and ``march_ends`` turn every data bit to its complement at
       the clock edge where en falls.
   * - W2
     - A disturbed cell hardly moves in the tens of nanoseconds before a
       wake, so a grounded row can restore a value that would be lost after
       a longer standby.
     - serious
     - After the last disturbance edge the row stays in standby for 1 ms
       before it wakes, at every corner and sample, with the clock held so
       that the step can grow.
     - ``retention`` and ``macro`` wake at 1 ms. ``retention`` prints the
       least cell split just before the wake.
   * - M1
     - In one whole sign-off run the retention bench at sf_hot lost its only
       access, so q kept its start value and the run read 16 errors, while
       19 reruns passed.
     - serious
     - d_cosim compares each output with a stored value that is never
       initialised and drops a change that equals it. The wrapper drives
       every output high until the first clock edge or the end of reset,
       which writes those values, and gates in ``sequencer_pins`` hold the
       pins low meanwhile. Every sequencer bench counts the wordline pulses
       it saw, prints no data figure when one is missing, and
       ``scripts/runcheck.tcl`` voids the run.
     - The failure note on d_cosim's first edge (40 runs of the retention
       case at sf_hot, identical), ``accesses`` and ``accesses_expected``
       in ``macro``, ``march_ends``, ``power`` and ``retention``, and the
       tests of ``runcheck.tcl``.
   * - M2
     - The state check after each operating point took the magnitude of the
       split, so a cell that settled the wrong way passed.
     - minor
     - ``benches/include/cell_check.spice`` signs the split by the pattern.
       A run whose operating point needed gmin or source stepping, which
       drops the nodesets, is void.
     - ``op_split_min`` and ``op_errors`` in every bench that starts from an
       operating point, and ``tests/test_checks.tcl``.
   * - M3
     - About 9,000 of the 11,800 committed lines were typed control code, a
       line per bit.
     - minor
     - The checks are control-language loops in ``benches/include``. The
       nodesets, host stimuli and clocks are typed into ``build/include`` by
       ``make`` and are not committed.
     - The committed size of ``benches/``.
   * - M4
     - The footer note said that the off pull-down sits at a negative
       gate-source voltage, and the balance on the floating vg was not shown.
     - minor
     - The note is corrected, and ``make footer-sweep`` prints the balance
       term by term. At ff_hot the footer's channel carries 20 % of what
       leaves vg, its drain junction 37 % and the pull-down source junctions
       43 %.
     - ``make footer-sweep`` and the leakage row on the extracted array.
   * - M5
     - vg undershoots when the footer turns off after an access, as fg's fall
       couples through the footer.
     - minor
     - Measured on the extracted array.
     - ``access`` prints ``vg_undershoot`` at every corner. The layout note
       gives the figure.
   * - M6
     - The whole run would not fit CI's 120 minutes on two cores.
     - serious
     - The retention bench takes its standby state from the first point of
       its transient, with no operating point of its own, and the march on
       the end words takes a 1 ns largest step. The macro benches check the
       standby state on a 2 ps transient, so that the long one saves only
       the nodes its checks read. The cells start from ties in place of
       nodesets (X5), which took most of each operating point of the whole
       macro.
     - The README's record of the whole run.
   * - L1
     - The model's agreement figure was mostly the clock.
     - serious
     - The model bench compares a clocked and an early read (se 0.8 ns
       after wle) of the whole macro on the extracted array with the
       model's, and prints the worse error.
     - model_agreement at every corner (worst 4.08 % at fs_cold in the
       whole run of commit c7f2df6) and ``tests/test_model.tcl`` (twice the
       sense delay fails; half the read current is a listed miss, X6).
   * - L2
     - The sequencer bench had no model parameters.
     - serious
     - The sequencer bench makes its own block runs at tt through
       ``scripts/model_parameters.tcl``, and the model stops when its
       parameter file is missing.
     - sequencer_bench at tt (0 failures in the whole run of commit
       c7f2df6) and ``tests/test_model.tcl`` (missing file).
   * - L3
     - A mirror-symmetric cross-coupled cell cannot be drawn.
     - serious
     - The cell is point-symmetric, the q half drawn again with a half turn.
     - LVS of ``signoff/array.toml``, and C(q) and C(qb) in the layout note
       (1.116 fF each away from the edge columns).
   * - L4
     - The plan's CPU budget left out the array's own configuration and the
       fault tail, and put the macro bench on the extracted array.
     - serious
     - The macro and power benches keep the schematic array
       (``array_schematic``), and the faults are aimed at the retention row
       and the array's LVS.
     - The README's record of the whole run.
   * - L5
     - The extracted array holds no row subcircuit.
     - serious
     - The retention bench keeps its schematic row (``row_schematic``) with
       its vg loads and takes its bitline and line loads from the extracted
       array. The model's read runs use the extracted array with row 10
       active, and its bitline capacitance is the charge that bl0 of the
       extracted array gives up over a 0.2 V step.
     - ``retention`` and ``model``.
   * - S1
     - The periphery sets the macro's standby current. With every input
       low, the first periphery drew 20.1 uA at ff_hot and 46.1 nA at tt
       at the macro's pins against the array's 3.36 nA and 6.96 pA: its
       pfets were drawn at 0.15 um, and the footers saved under 0.1 %.
     - serious
     - The decoder, control drivers, sense amplifiers and write drivers
       were redesigned for standby (standby note, the blocks): longer channels,
       stacks, and a header on the decoder's drivers with their n-wells on
       the cut rail. The periphery now leaks 1.58 nA at ff_hot and 3.9 pA
       at tt, under the array's own current at both.
     - ``standby`` at every corner and the row ``macro_standby_ratio``
       (0.2505 at ff_hot, at most 0.33333); the planted fault
       ``ctrl_pull_up_short`` fails that row.
   * - S2
     - Mending the pfets alone does not meet that budget: short nfets off
       with the supply across them leak about 4 nA at ff_hot, and at long
       channels a pfet's off current is mostly gate-induced drain leakage
       into its n-well, which a header on its source does not cut.
     - serious
     - Every device off with the supply across it, nfet or pfet, is listed
       by ``make standby-devices`` with its off current at ff_hot and tt,
       and each block has an allocation of the periphery's budget at both
       corners; the decoder's header-cut stages have their n-wells on the
       cut rail. The cold corners are reported. The goal of 0.2, which
       needs the periphery under about 0.34 nA at ff_hot, is missed after
       three recorded attempts and stays in the pending list at 0.2505.
     - The per-block figures of ``standby``, and the tables of ``make
       standby-devices`` (outside CI) in the standby note.
   * - S3
     - Reverse body bias of idle rows may cost more than it saves: the
       footer has already cut the subthreshold current, junctions and
       gate-induced leakage carry most of the rest, the p-well's junction
       to the deep n-well adds current, and an idle counter in the
       sequencer has no address and leaks more than the array.
     - serious
     - Confirmed. One row's operating points with its wells, switches,
       drivers and timer show a loss at every bias from 0 to 1.5 V in three
       arrangements: 3.06 nA over the array at ff_hot at best, against a
       needed saving of 0.84 nA, and 16.9 pA at tt. The deep n-well's
       junction to the substrate (123 to 194 pA a row) alone exceeds the
       largest cut in the cells' current (73 pA a row). The mode is out of
       reach and not built; it stays on the pending list.
     - ``make body-bias`` at commit 2491ef2 (outside CI), body-bias note.
   * - S4
     - The bias takes devices outside the kit's model ranges (VBS below
       -1.95 V on an access device, VGS above 1.95 V on a switch to a
       negative rail, an n+ diffusion on the bias rail in the substrate).
     - serious
     - Confirmed. At 1.98 V the access devices on the cells' 1 side sit at
       VBS = -1.98 V less the bias, so no bias keeps them inside the range;
       the first-cut switches and drivers see vdd plus the bias across gate
       and drain. A further reason the mode is not built.
     - The device-range table of ``make body-bias`` at ff_hot.
   * - S5
     - Per-row wells change the row pitch after the periphery would be
       drawn.
     - serious
     - The body-bias stage came before the drawn periphery. Since the mode
       is out of reach the array keeps its 5.7 um row pitch without walls
       (walls would have cost about 25 % of the array's area, or 12 % with
       wells shared by two rows), and the periphery is drawn at that pitch.
     - The body-bias note's well table; the order of the stages.
   * - S6
     - The run time does not add up: 273 CPU minutes and 37.4 minutes of
       wall time against 30, before the standby bench and the later
       stages.
     - serious
     - The standby bench takes its figures from an operating point and a
       short transient; the macro and power benches keep the schematic
       array; the runs were shortened, and the macro and march_ends benches
       run their transients with KLU from a standby state that the sparse
       solver found (``scripts/two_pass.tcl``). The whole run of commit
       7f648a9 took 24.8 minutes and 178 CPU minutes, its longest run 14.6.
       With the periphery drawn, the offset benches search from the
       operating point and the drawn blocks' configurations run beside the
       macro's; the runs of commits 5bcff8c and 513f872 took 197 and 203 CPU
       minutes and 26.8 and 28.0 minutes, the longest run 16.9 and 16.5
       (pending row cpu_budget).
     - The README's record of the whole run.
   * - S7
     - A sense amplifier pair split into 1 um fingers for a common
       centroid falls into another model bin.
     - minor
     - The pair and the cross-coupled nfets are drawn as single 2/0.3 um
       fingers, interdigitated with grounded dummies at both ends, so every
       device keeps the schematic's bin.
     - LVS in ``signoff/column.toml``, which compares sizes device by
       device after dropping the dummies.
   * - S8
     - A 20-seed sigma cannot show a systematic offset from the drawing.
     - minor
     - The column's row is the mean offset and three sigma about it, over
       20 seeds at every corner. It found a -50 mV mean in the first
       drawing (X9), which the column's redrawing removed.
     - ``column_offset`` in ``signoff/column.toml``.
   * - S9
     - A biased row's p-well must be back at 0 V within clock 0's budget,
       or the sequencer adds a clock.
     - minor
     - None in this macro: the mode is not built. The body-bias stage
       gives the wake time or the added clock.
     - The body-bias stage (not yet made).
   * - X1
     - The footer drawn as narrow fingers with shared drains falls into a
       leakier model bin than the schematic's 24 um device, which LVS cannot
       see once it merges the fingers.
     - serious
     - Each row end holds one 12 um finger.
     - The leakage row of ``signoff/array.toml`` and its failure note.
   * - X2
     - R4 expected a 0.15 um pull-up to raise the leakage ratio, but with
       it vg climbs near vdd, every cell loses its data and the ratio falls
       to 0.003, which the leakage row alone would pass.
     - serious
     - The leakage bench gives no ratio when a cell has lost its data, and
       the planted pull-up fault is aimed at the retention row.
     - The fault ``pull_up_min_length`` in ``signoff/cahrel.toml``. With
       nodesets its run at ss_cold needed gmin stepping and was void, so it
       was not caught; with the cells held by ties (X5) that run converges,
       and the retention row reads 32 errors there (``signoff run
       signoff/cahrel.toml --only faults``). A second circuit fault,
       ``footer_low_threshold`` (X4), is caught by the leakage row.
   * - X3
     - At fs_cold the operating point of the macro on the extracted array
       failed its first Newton solve, and gmin stepping then dropped the
       nodesets and landed every cell at q = qb, so the access and
       march_ends benches lost their standby state. The same circuit with
       its devices in the schematic's order converges directly. KLU, itl1,
       pivot tolerances and nodesets on vg and the lines did not help.
     - serious
     - The macro benches simulate signoff's extraction with its devices put
       in the schematic's order by ``scripts/order_netlist.tcl``
       (``extracted`` in ``signoff/cahrel.toml``), the same devices, nets and
       capacitors.
     - ``scripts/runcheck.tcl`` voids any run that needed stepping, and
       ``access`` and ``march_ends`` at every corner.
   * - X4
     - A footer drawn in the low-threshold nfet, a device a designer might
       pick for a stronger pull-down on vg in reads, leaks so much when off
       that standby vg stays low; the array then leaks nearly as much as
       with every footer on. LVS cannot object, since the schematic would
       name the same device.
     - serious
     - The footer is the standard nfet_01v8; the leakage row at ff_hot on
       the extracted array judges the ratio.
     - The fault ``footer_low_threshold`` in ``signoff/cahrel.toml``: with
       it the leakage bench at ff_hot gave a ratio of 0.843 against the
       row's 0.333 (``signoff sim signoff/cahrel.toml leakage --corner
       ff_hot`` on a patched copy).
   * - X5
     - Nodesets cost and failed. ngspice clears the whole matrix row of every
       nodeset node against every circuit node in each iteration that holds
       the nodesets: on the extracted macro, with two nodesets a cell, one
       operating point took about 80 s of CPU, most of the end-word march's
       operating-point time. And wherever the first Newton solve failed,
       gmin stepping dropped the nodesets, so the retention bench at the
       ff, 0 C crossing and the planted pull-up fault at ss_cold gave void
       runs.
     - serious
     - ``scripts/cellstate.tcl`` gives each cell node a behavioural source
       that ties the node that the pattern puts high to vdd through 1 mS at
       time 0 alone and is open afterwards. The tie is part of the circuit
       through every kind of stepping, so ``scripts/runcheck.tcl`` voids
       stepping only in a deck that still holds nodesets; the state check
       after each operating point still counts any cell off its pattern.
     - ``tests/test_cellstate.tcl`` and ``tests/test_runcheck.tcl``; the
       access bench gave the same access time and split at tt and fs_cold
       as with nodesets (2.7443 and 2.85408 ns), and the retention bench
       at the ff, 0 C crossing converges and holds.
   * - X6
     - The model's agreement could hide the read current. At every corner
       the sense amplifier's delay moves by under 40 ps between splits of
       5 % and 60 % of vdd, and the early read (se 0.8 ns after wle) finds
       the bitlines already split by more than that, so half the read
       current moves the modelled early read by a few picoseconds.
     - minor
     - None in the model: the latch is that insensitive. The read current
       is judged by the bitline_split row on the extracted array instead,
       and a factor of 2 in the sense delay fails the agreement figure.
     - ``tests/test_model.tcl``: twice the sense delay fails
       access_error_pct; half the read current is kept as a listed miss
       (1.65 % at tt).
   * - X7
     - Block runs of the model at fs_cold failed their operating points.
       The decoder on the extracted array, and the extracted array alone in
       standby, converged only by the transient fallback, which voids the
       run.
     - minor
     - The read run ties every row's vg to 0 V at time 0 (no figure of it
       depends on an idle row); the leakage and standby vg of the model come
       from one schematic row with its extracted loads, whose operating
       point converges at every corner.
     - The model bench at every corner, through ``scripts/runcheck.tcl``
       after each block run.
   * - X8
     - The Verilator bench has two states, so a word that the model reads
       as unknown shows as 0 there.
     - minor
     - Every address is written before the random phase; a read of a word
       written as 0000 that the model lost would pass, about one read in
       65536. The reset test runs in Icarus with four states.
     - The sequencer bench, and the fault ``sense_same_clock`` (14899
       failures).
   * - X9
     - The offset benches ramped the input over 120 se cycles, so each read
       followed 1.1 ns of se low with the tail partly recharged. Every read
       of the macro follows a standby. On the first drawn column the ramp
       gave a mean of +9.7 mV at tt while a read from the operating point
       gave -50.5 mV, from the drawing's unequal coupling to the tail's
       fall.
     - serious
     - Both offset benches search the offset in eight reads from the
       operating point (``benches/include/offset_search.spice``), and the
       column was redrawn with its halves coupled alike.
     - ``tests/test_offset_search.tcl``; ``column_offset`` and
       ``sa_offset_sigma``; failure note on the offset ramp.
   * - X10
     - The drawn column's latch wiring slows se to q at ss_cold from
       0.50 / 0.68 ns (reading 1 / 0, schematic) to 0.79 / 1.14 ns, over
       the 0.8 ns budget.
     - minor
     - Two redrawings brought it to 0.73 / 1.03 ns. The 0 read stays over
       the budget, set by the nor's stacked 0.28 um pfets pulling state_b
       up, while the access time keeps within 5 ns and its 4 ns stretch.
     - ``access_time`` on the extracted column; the pending row
       ``column_se_to_q``; failure note on the column's latch wiring.
   * - X11
     - The drawn control driver lifts se at the sixteen drawn columns with
       a 10 to 90 % edge of 0.57 ns at ss_cold, while the sense
       amplifier's own benches (offset, block) drive se from a standard
       cell with an edge of about 0.1 ns.
     - minor
     - None: the driver's long pull-ups keep its standby current low. The
       access, march_ends and model benches see the drawn edge, and the
       control driver's row holds each line settled within one clock.
     - ``ctrl_driver_edge`` in ``signoff/ctrl_driver.toml``.
   * - X12
     - The schematic's estimate of the decoder's predecode lines, 10.5 fF,
       was low: the drawn lines carry 20 to 28 fF, and wle_bus, which had
       no estimate, carries 84 fF. wle to wl at ss_cold went from 0.448 ns
       on the schematic to 0.528 ns on the drawn decoder.
     - minor
     - The decoder's schematic copy, which the macro, power and retention
       benches use, carries the drawn figures.
     - ``decoder_wordline`` in ``signoff/decoder.toml`` (0.6 ns budget).
   * - X13
     - The power figure named no pattern; its netlist lacks the drawn
       columns' wiring.
     - minor
     - The datasheet names the pattern, and that the drawn macro with
       every bit toggling exceeds 0.5 mW.
     - ``power``, one pattern.
