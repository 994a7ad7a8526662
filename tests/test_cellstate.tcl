# cell start states typed by scripts/cellstate.tcl

set states $scratch/state.spice
lassign [run tclsh scripts/cellstate.tcl 16 xdut.xarray.xr hierarchical $states xdut 3] code output
check cellstate_runs [expr {$code == 0}] $output
set text [read_text $states]

# two ties a cell, each the high side of its pattern, tied to vdd at time 0 alone
check cellstate_cell_count [expr {[regexp -all -line {^bhold_xdut_xarray_xr\d+_xc\d+_q xdut\.xarray\.xr\d+\.xc\d+\.q 0 } $text] == 256}]
check cellstate_cell_b_count [expr {[regexp -all -line {^bhold_xdut_xarray_xr\d+_xc\d+_qb xdut\.xarray\.xr\d+\.xc\d+\.qb 0 } $text] == 256}]
check cellstate_cell_00 [string match "*\nbhold_xdut_xarray_xr0_xc0_q xdut.xarray.xr0.xc0.q 0 I = ({abs(0-inv)}) * ((time > 0) ? 0 : 1e-3 * (v(xdut.xarray.xr0.xc0.q) - v(vdd)))\n*" $text]
check cellstate_cell_00_b [string match "*\nbhold_xdut_xarray_xr0_xc0_qb xdut.xarray.xr0.xc0.qb 0 I = ({1-abs(0-inv)}) *" $text]
check cellstate_cell_01 [string match "*\nbhold_xdut_xarray_xr0_xc1_q xdut.xarray.xr0.xc1.q 0 I = ({abs(1-inv)}) *" $text]
check cellstate_cell_10 [string match "*\nbhold_xdut_xarray_xr1_xc0_q xdut.xarray.xr1.xc0.q 0 I = ({abs(1-inv)}) *" $text]
check cellstate_no_nodeset [expr {[string first ".nodeset" $text] < 0}]

# word 3: bit 0 is 1, so its latch starts at 0 and state_b is the high side
check cellstate_latch_complement [string match "*\nbhold_xdut_xsense0_state xdut.xsense0.state 0 I = ({1-abs(1-inv)}) *" $text]
check cellstate_latch_complement_b [string match "*\nbhold_xdut_xsense0_state_b xdut.xsense0.state_b 0 I = ({abs(1-inv)}) *" $text]

# an extracted array names cell 4 of row 2 xr2_xc4_q
lassign [run tclsh scripts/cellstate.tcl 16 xarray.xr flat $states] code output
set text [read_text $states]
check cellstate_flat [string match "*\nbhold_xarray_xr2_xc4_q xarray.xr2_xc4_q 0 I = ({abs(0-inv)}) * ((time > 0) ? 0 : 1e-3 * (v(xarray.xr2_xc4_q) - v(vdd)))\n*" $text] $output
check cellstate_flat_count [expr {[regexp -all -line {^bhold_} $text] == 512}]

# a drawn macro's extracted columns: word 3 puts bit 1 at 0, so its latch
# starts at 1
lassign [run tclsh scripts/cellstate.tcl 16 xmacro.xarray.xr flat $states xmacro 3] code output
set text [read_text $states]
check cellstate_flat_latch [string match "*\nbhold_xmacro_xcolumn1_xsense_state xmacro.xcolumn1.xsense_state 0 I = ({1-abs(0-inv)}) *" $text] $output
check cellstate_flat_latch_count [expr {[regexp -all -line {^bhold_xmacro_xcolumn\d+_xsense_state(_b)? } $text] == 32}]

# a macro extracted whole
lassign [run tclsh scripts/cellstate.tcl 16 xmacro.xarray_xr whole $states xmacro 3] code output
set text [read_text $states]
check cellstate_whole_cell [string match "*\nbhold_xmacro_xarray_xr2_xc4_q xmacro.xarray_xr2_xc4_q 0 *" $text] $output
check cellstate_whole_latch [string match "*\nbhold_xmacro_xcolumn1_xsense_state xmacro.xcolumn1_xsense_state 0 I = ({1-abs(0-inv)}) *" $text] $output

# latches alone, for a deck without an array
lassign [run tclsh scripts/cellstate.tcl 0 xr hierarchical $states xperiphery 10] code output
set text [read_text $states]
check cellstate_latches_alone [expr {$code == 0 && [regexp -all -line {^bhold_} $text] == 32 && [regexp -all -line {^bhold_xperiphery_xsense\d+_state(_b)? } $text] == 32}] $output

foreach arguments [list {} [list 17 xr hierarchical $states] [list 0 xr hierarchical $states] [list 16 XBAD hierarchical $states] \
        [list 16 xr dotted $states] [list 16 xa hierarchical $states xdut 16]] {
    lassign [run tclsh scripts/cellstate.tcl {*}$arguments] code output
    check "cellstate_refuses {$arguments}" [expr {$code != 0}] $output
}
