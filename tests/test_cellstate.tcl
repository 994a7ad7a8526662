# cell start states typed by scripts/cellstate.tcl

set nodesets $scratch/state.spice
lassign [run tclsh scripts/cellstate.tcl 16 xdut.xarray.xr hierarchical $nodesets xdut 3] code output
check cellstate_runs [expr {$code == 0}] $output
set text [read_text $nodesets]

check cellstate_cell_count [expr {[regexp -all -line {^\.nodeset v\(xdut\.xarray\.xr\d+\.xc\d+\.q\)} $text] == 256}]
check cellstate_cell_00 [string match "*v(xdut.xarray.xr0.xc0.q)={vdd*abs(0-inv)} v(xdut.xarray.xr0.xc0.qb)={vdd*(1-abs(0-inv))}*" $text]
check cellstate_cell_01 [string match "*v(xdut.xarray.xr0.xc1.q)={vdd*abs(1-inv)}*" $text]
check cellstate_cell_10 [string match "*v(xdut.xarray.xr1.xc0.q)={vdd*abs(1-inv)}*" $text]

# word 3: bit 0 is 1, so its latch starts at 0
check cellstate_latch_complement [string match "*v(xdut.xsense0.state)={vdd*(1-abs(1-inv))} v(xdut.xsense0.state_b)={vdd*abs(1-inv)}*" $text]

# an extracted array names cell 4 of row 2 xr2_xc4_q
lassign [run tclsh scripts/cellstate.tcl 16 xarray.xr flat $nodesets] code output
set text [read_text $nodesets]
check cellstate_flat [string match "*v(xarray.xr2_xc4_q)={vdd*abs(0-inv)} v(xarray.xr2_xc4_qb)={vdd*(1-abs(0-inv))}*" $text] $output
check cellstate_flat_count [expr {[regexp -all -line {^\.nodeset } $text] == 256}]

foreach arguments [list {} [list 17 xr hierarchical $nodesets] [list 16 XBAD hierarchical $nodesets] \
        [list 16 xr dotted $nodesets] [list 16 xa hierarchical $nodesets xdut 16]] {
    lassign [run tclsh scripts/cellstate.tcl {*}$arguments] code output
    check "cellstate_refuses {$arguments}" [expr {$code != 0}] $output
}
