#!/usr/bin/env tclsh
# usage: tclsh scripts/order_netlist.tcl IN OUT
#
# Writes the flat extracted array IN again as OUT with its devices in the
# schematic's order: row by row, the sixteen cells of a row in column order
# and then the row's footer, other devices after them in their own order.
# The devices, nets and capacitors are unchanged. ngspice numbers the nets
# in the order that it meets them, and with Magic's order the operating
# point of the macro at fs_cold fails its first Newton solve.

proc fail {message} {
    puts stderr "order_netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/order_netlist.tcl IN OUT"
}
lassign $argv in out
if {[catch {open $in r} channel]} {
    fail "cannot read $in"
}
set lines [split [read -nonewline $channel] \n]
close $channel

# a device's place: its row and column, the row's footer after the cells
proc place {line} {
    set nodes [lrange $line 1 4]
    if {[regexp {\mxr(\d+)_xc(\d+)_} $nodes -> row column]} {
        return [list $row $column]
    }
    if {[regexp {\mxr(\d+)_vg\M} $nodes -> row]} {
        return [list $row 16]
    }
    return {}
}

proc compare {a b} {
    foreach x $a y $b {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

set result {}
set inside 0
set devices {}
set others {}
set subcircuits 0
set index 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        set inside 1
        incr subcircuits
        lappend result $line
    } elseif {[regexp -nocase {^\.ends} $line]} {
        if {!$inside} {
            fail "$in: .ends without .subckt"
        }
        foreach entry [lsort -index 0 -command compare $devices] {
            lappend result [lindex $entry 1]
        }
        lappend result {*}$others $line
        set devices {}
        set others {}
        set inside 0
    } elseif {$inside && [regexp {^[Xx]} $line]} {
        set where [place $line]
        if {$where eq ""} {
            set where {1000000 0}
        }
        lappend devices [list [list {*}$where [incr index]] $line]
    } elseif {$inside} {
        lappend others $line
    } else {
        lappend result $line
    }
}
if {$inside || $subcircuits == 0} {
    fail "$in holds no complete subcircuit"
}
if {$index == 0} {
    fail "$in holds no device"
}

file mkdir [file dirname $out]
set channel [open $out w]
puts $channel [join $result \n]
close $channel
