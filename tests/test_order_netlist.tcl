# the extracted array in the schematic's device order

set ordered $scratch/ordered.spice
lassign [run tclsh scripts/order_netlist.tcl tests/cases/order_netlist_array.spice $ordered] code output
check order_netlist_runs [expr {$code == 0}] $output

# row 0's cells in column order, then its footer, then row 1, then the
# device that belongs to no row, then the capacitors
set names {}
foreach line [split [read_text $ordered] \n] {
    if {[regexp {^([XC]\w+) } $line -> name]} {
        lappend names $name
    }
}
check order_netlist_order [expr {$names eq {X5 X7 X3 X4 X6 X1 X0 X2 Cw0 Cw1}}] $names

# nothing gained or lost
set before [lsort [split [string trim [read_text tests/cases/order_netlist_array.spice]] \n]]
set after [lsort [split [string trim [read_text $ordered]] \n]]
check order_netlist_same_lines [expr {$before eq $after}]

foreach arguments [list {} [list tests/cases/order_netlist_garbled.spice $ordered] \
        [list $scratch/no_such.spice $ordered]] {
    lassign [run tclsh scripts/order_netlist.tcl {*}$arguments] code output
    check "order_netlist_refuses {$arguments}" [expr {$code != 0}] $output
}
