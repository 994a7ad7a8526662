#!/usr/bin/env tclsh
# usage: tclsh scripts/runcheck.tcl [LOG]
#
# Voids a run whose operating point came from ngspice's transient fallback,
# or from gmin or source stepping in a deck that holds nodesets, since none
# of these keeps the nodesets and a regenerative cell lands where the
# stepping left it. The benches hold their cells with ties that are part of
# the circuit through every kind of stepping (scripts/cellstate.tcl), so
# stepping alone voids only a deck that still starts a node from a nodeset.
# It also voids a run of a sequencer bench that saw fewer wordline pulses
# than its schedule holds, so that a lost access never reads as a data
# error. LOG defaults to run.log in $SIGNOFF_DIR, and the deck is the file
# of the same name ending in .sp beside it.

proc fail {message} {
    puts stderr "runcheck: $message"
    exit 1
}

if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/runcheck.tcl \[LOG\]"
}
if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "no log named and SIGNOFF_DIR is not set"
}
if {![file readable $log]} {
    fail "cannot read $log"
}

set channel [open $log r]
set text [read $channel]
close $channel

# a standalone op, or the one that opens a transient
set points [expr {[regexp -all -line {^No\. of Data Rows : 1$} $text] + [regexp -all -line {^Initial Transient Solution$} $text]}]
if {$points == 0} {
    fail "$log holds no operating point"
}
if {[regexp -line {Transient op (started|finished)} $text]} {
    fail "$log: an operating point converged only by the transient fallback, so the run is void"
}
set deck "[file rootname $log].sp"
if {![file readable $deck]} {
    fail "cannot read the deck $deck"
}
set channel [open $deck r]
set deck_text [read $channel]
close $channel
set nodesets [regexp -line -nocase {^\s*\.nodeset\s} $deck_text]
if {$nodesets && [regexp -line -nocase {^Note: Starting (\w+ )?(gmin|source) stepping} $text line]} {
    fail "$log: an operating point needed stepping ($line), which drops the nodesets of $deck, so the run is void"
}

# every accesses line must be followed by its expected count
set seen [regexp -all -inline -line {^accesses\s*=\s*(\S+)$} $text]
set expected [regexp -all -inline -line {^accesses_expected\s*=\s*(\S+)$} $text]
if {[llength $seen] != [llength $expected]} {
    fail "$log: [expr {[llength $seen] / 2}] access counts against [expr {[llength $expected] / 2}] expected counts"
}
foreach {- count} $seen {- wanted} $expected {
    if {![string is double -strict $count] || ![string is double -strict $wanted]} {
        fail "$log: unreadable access count '$count' of '$wanted'"
    }
    if {$count < $wanted} {
        fail "$log: lost access, the sequencer made [expr {int($count)}] of [expr {int($wanted)}], so the run is void"
    }
}

puts "op_points = $points"
