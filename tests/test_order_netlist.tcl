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

# couplings under 0.1 fF folded to vss, every net's capacitance kept
proc capacitance {path} {
    set total [dict create]
    set count 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^C\w+ (\S+) (\S+) (\S+)$} $line -> a b value]} {
            incr count
            foreach net [list $a $b] {
                set sum $value
                if {[dict exists $total $net]} {
                    set sum [expr {$sum + [dict get $total $net]}]
                }
                dict set total $net $sum
            }
        }
    }
    return [list $count $total]
}

set folded $scratch/folded.spice
lassign [run tclsh scripts/order_netlist.tcl tests/cases/order_netlist_couplings.spice $folded 1e-16] code output
check order_netlist_folds [expr {$code == 0}] $output
set text [read_text $folded]
lassign [capacitance tests/cases/order_netlist_couplings.spice] count_before before
lassign [capacitance $folded] count_after after
set kept 1
dict for {net value} $before {
    if {$net ni {vdd vss} && (![dict exists $after $net] || abs([dict get $after $net] - $value) > 1e-6 * $value)} {
        set kept 0
    }
}
check order_netlist_fold_keeps_nets $kept $after
foreach name {Cw1 Cw2 Cw6} {
    check "order_netlist_fold_drops $name" [expr {![regexp -line "^$name " $text]}]
}
foreach name {Cw0 Cw3 Cw4 Cw5 Cw7} {
    check "order_netlist_fold_keeps $name" [regexp -line "^$name " $text]
}
check order_netlist_fold_to_vss [expr {[regexp -all -line {^Cfold\d+ \S+ vss \S+$} $text] == 5}] $text
check order_netlist_fold_devices_first [regexp {X2[^C]*Cw0} $text]

foreach threshold {0 -1e-16 1e-12 small} {
    lassign [run tclsh scripts/order_netlist.tcl tests/cases/order_netlist_couplings.spice $folded $threshold] code output
    check "order_netlist_refuses_fold $threshold" [expr {$code != 0}] $output
}
