cosim_dir := build/sequencer
cosim_lib := $(cosim_dir)/sequencer_cosim.so
rtl := rtl/sequencer.sv rtl/sequencer_cosim.sv
generated := build/include

netlists := cells/row.spice cells/array.spice cells/array_schematic.spice cells/macro.spice \
	cells/macro_supplies.spice cells/macro_periphery.spice cells/macro_schematic.spice \
	cells/ctrl_driver_schematic.spice cells/decoder.spice cells/decoder_schematic.spice
states := $(generated)/state_macro_schematic.spice $(generated)/state_macro.spice \
	$(generated)/state_access.spice $(generated)/state_array.spice $(generated)/state_row.spice \
	$(generated)/state_row_cells.spice $(generated)/state_periphery.spice $(generated)/state_macro_whole.spice
stimuli := $(foreach bench,macro march_ends power retention,$(generated)/stimulus_$(bench).spice)
blocks_drawn := array column ctrl_driver decoder
layouts := $(foreach block,$(blocks_drawn),build/layout/$(block).gds)
extracted := build/extracted/array_ordered.spice
magic := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
configurations := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists unit-tests test footer-sweep body-bias standby-devices macro clean crossings worst-pattern layout plots

all: $(cosim_lib) netlists $(layouts) build/layout/macro.gds $(extracted)

netlists: $(netlists) $(states) $(stimuli)

# vlnggen names the library after the first .v argument and ignores .sv,
# so the wrapper is linked into the build folder under that suffix
$(cosim_lib): $(rtl)
	rm -rf $(cosim_dir)
	mkdir -p $(cosim_dir)
	ln -s ../../rtl/sequencer_cosim.sv $(cosim_dir)/sequencer_cosim.v
	cd $(cosim_dir) && ngspice vlnggen -- --top-module sequencer_cosim --build-jobs 2 \
		sequencer_cosim.v ../../rtl/sequencer.sv
	test -f $@

# typed netlists
cells/row.spice cells/array.spice cells/array_schematic.spice cells/macro.spice cells/macro_supplies.spice \
		cells/macro_periphery.spice cells/macro_schematic.spice cells/ctrl_driver_schematic.spice &: \
		cells/gen/netlists.tcl cells/bitcell.spice cells/ctrl_driver.spice
	tclsh $<
cells/decoder.spice cells/decoder_schematic.spice &: cells/gen/decoder.tcl
	tclsh $<

# start states of the benches: the schematic macro, the macro on the
# extracted array (latches set for word 0, or for word 10 in the access
# bench), the macro extracted whole, the array alone and one row, with and
# without its column latches, and the column latches of the periphery alone
$(generated)/state_macro_schematic.spice: scripts/cellstate.tcl
	tclsh $< 16 xmacro.xarray.xr hierarchical $@ xmacro 0
$(generated)/state_macro.spice: scripts/cellstate.tcl
	tclsh $< 16 xmacro.xarray.xr flat $@ xmacro 0
$(generated)/state_access.spice: scripts/cellstate.tcl
	tclsh $< 16 xmacro.xarray.xr flat $@ xmacro 10
$(generated)/state_macro_whole.spice: scripts/cellstate.tcl
	tclsh $< 16 xmacro.xarray_xr whole $@ xmacro 10
$(generated)/state_array.spice: scripts/cellstate.tcl
	tclsh $< 16 xarray.xr flat $@
$(generated)/state_row.spice: scripts/cellstate.tcl
	tclsh $< 1 xr hierarchical $@ top 0
$(generated)/state_row_cells.spice: scripts/cellstate.tcl
	tclsh $< 1 xr hierarchical $@
$(generated)/state_periphery.spice: scripts/cellstate.tcl
	tclsh $< 0 xr flat $@ xperiphery 10

# host stimulus and clock of the sequencer benches; the clock starts at
# start_BENCH ns, and each deck's first_edge is that start plus four clocks
start_macro := 1000000
start_march_ends := 5
start_power := 5
start_retention := 1000000
$(generated)/stimulus_%.spice $(generated)/clock_%.txt: scripts/stimulus.tcl
	tclsh $< $* $(start_$*) $(generated)/stimulus_$*.spice $(generated)/clock_$*.txt

unit-tests: netlists
	tclsh tests/run.tcl

# The sign-off of every configuration, then the open items.
# signoff/cahrel.toml leaves cores idle in its last long runs, so the drawn
# blocks' configurations run beside it on two cores, one after another;
# each one's report is printed whole once all have finished.
big := signoff/cahrel.toml
small := $(filter-out $(big),$(configurations))
reports := build/reports
test: all unit-tests
	rm -rf $(reports); mkdir -p $(reports); \
	signoff run $(big) > $(reports)/cahrel.log 2>&1 & big_run=$$!; \
	status=0; for configuration in $(small); do \
		signoff run -j 2 $$configuration > $(reports)/$$(basename $$configuration .toml).log 2>&1 || status=1; done; \
	wait $$big_run || status=1; \
	for configuration in $(configurations); do cat $(reports)/$$(basename $$configuration .toml).log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the drawn blocks, into build/layout; make layout draws them all again
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	$(magic) $<
layout:
	for block in $(blocks_drawn) macro; do $(magic) layout/$$block.tcl || exit 1; done

# the macro from the drawn blocks, with its LEF
build/layout/macro.gds build/layout/macro.lef &: layout/macro.tcl layout/draw.tcl $(layouts)
	$(magic) layout/macro.tcl

# the extracted array in the schematic's device order, which the macro benches
# simulate (signoff/cahrel.toml names it); couplings under 0.1 fF go to vss,
# which keeps each net's capacitance and cuts the solver's time by more than half
build/extracted/array.spice: build/layout/array.gds cells/array.spice cells/row.spice cells/bitcell.spice signoff/array.toml
	signoff extract signoff/array.toml array
$(extracted): build/extracted/array.spice scripts/order_netlist.tcl
	tclsh scripts/order_netlist.tcl $< $@ 1e-16

footer-sweep:
	tclsh scripts/footer_sweep.tcl

# one standby row in a p-well isolated by deep n-well against the p-well's
# bias, beside today's row, at ff_hot and tt, outside CI
body-bias:
	tclsh scripts/body_bias.tcl build/body_bias

# the periphery devices off in standby with the supply across them, outside CI
standby-devices:
	tclsh scripts/standby_devices.tcl scripts/standby_blocks.txt build/standby_devices

# the datasheet's plots into doc/plots, outside CI; they need gnuplot, which
# Debian packages as gnuplot-nox
plots: all
	tclsh scripts/plots.tcl

clean:
	rm -rf build

# the main job: the whole macro at the typical corner
macro: all
	signoff sim signoff/cahrel.toml macro --corner tt -j 1

# each block's shortest bench at the crossings that the corners leave out,
# outside CI
crossings: all
	tclsh scripts/crossings.tcl run build/crossings

# the gated-ground paper's worst threshold pattern on one row, outside CI:
# the delvto and sigma checks at tt, the pattern at 3 sigma, then larger
# multiples until the row fails
worst-pattern: all
	signoff sim crossings/worst_pattern.toml worst_delvto --corner tt --out build/worst_pattern/delvto -j 1
	signoff sim crossings/worst_pattern.toml worst_draws --corner tt --out build/worst_pattern/draws -j 2
	signoff sim crossings/worst_pattern.toml worst_pattern --corner fs_cold,sf_hot --samples 0 \
		--out build/worst_pattern/three_sigma -j 2
	signoff sim crossings/worst_pattern.toml worst_pattern --corner fs_cold,sf_hot --samples 0 \
		--at scale=4,5,5.5,5.75,6,6.5,7,8 --out build/worst_pattern/search -j 3
