#!/usr/bin/env tclsh
# usage: tclsh scripts/order_netlist.tcl IN OUT ?FOLD_BELOW?
#
# Writes the flat extracted array IN again as OUT with its devices in the
# schematic's order: row by row, the sixteen cells of a row in column order
# and then the row's footer, other devices after them in their own order.
# ngspice numbers the nets in the order that it meets them, and with Magic's
# order the operating point of the macro at fs_cold fails its first Newton
# solve.
#
# With FOLD_BELOW (farads), every coupling capacitor smaller than that
# between two nets other than vdd and vss is removed and its value added to
# each of its two nets as a capacitor to vss, one per net after the others.
# Each net keeps its total capacitance. Half of the extracted capacitors are
# couplings of a few aF, and each puts two entries into the circuit matrix,
# whose factorisation then took most of the run of the macro on the
# extracted array. Devices and larger capacitors are unchanged.

proc fail {message} {
    puts stderr "order_netlist: $message"
    exit 1
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh scripts/order_netlist.tcl IN OUT ?FOLD_BELOW?"
}
lassign $argv in out fold_below
if {$fold_below eq ""} {
    set fold_below 0
} elseif {![string is double -strict $fold_below] || $fold_below <= 0 || $fold_below > 1e-15} {
    fail "FOLD_BELOW is a capacitance in farads above 0 and at most 1e-15, not '$fold_below'"
}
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

# the capacitors of one subcircuit with the small couplings folded to vss
proc fold {capacitors fold_below} {
    set kept {}
    set added [dict create]
    foreach line $capacitors {
        lassign $line name a b value
        if {[llength $line] != 4 || ![string is double -strict $value]} {
            fail "capacitor without a plain value: $line"
        }
        if {$value < $fold_below && $a ni {vdd vss} && $b ni {vdd vss} && $a ne $b} {
            foreach net [list $a $b] {
                if {[dict exists $added $net]} {
                    dict set added $net [expr {[dict get $added $net] + $value}]
                } else {
                    dict set added $net $value
                }
            }
        } else {
            lappend kept $line
        }
    }
    set index 0
    dict for {net value} $added {
        lappend kept [format "Cfold%d %s vss %.6g" $index $net $value]
        incr index
    }
    return $kept
}

set result {}
set inside 0
set devices {}
set others {}
set capacitors {}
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
        if {$fold_below > 0} {
            lappend result {*}$others {*}[fold $capacitors $fold_below] $line
        } else {
            lappend result {*}$others {*}$capacitors $line
        }
        set devices {}
        set others {}
        set capacitors {}
        set inside 0
    } elseif {$inside && [regexp {^[Xx]} $line]} {
        set where [place $line]
        if {$where eq ""} {
            set where {1000000 0}
        }
        lappend devices [list [list {*}$where [incr index]] $line]
    } elseif {$inside && [regexp {^[Cc]} $line]} {
        lappend capacitors $line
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
