# operating points from the transient fallback or from stepping in a deck
# with nodesets, and lost accesses; each case's deck is the .sp of its name

lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_direct.log] code output
check runcheck_direct_passes [expr {$code == 0}] $output
check runcheck_direct_counts_points [string match "op_points = 2" $output] $output

lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_fallback.log] code output
check runcheck_fallback_fails [expr {$code != 0}] $output
check runcheck_fallback_says_why [string match "*transient fallback*" $output] $output

lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_garbled.log] code output
check runcheck_garbled_fails [expr {$code != 0}] $output

lassign [run tclsh scripts/runcheck.tcl $scratch/no_such.log] code output
check runcheck_missing_fails [expr {$code != 0}] $output

# 48 of 48 in both patterns passes; 0 of 1 in the second case fails, though
# the first case of the same log saw its access
lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_access_full.log] code output
check runcheck_access_full_passes [expr {$code == 0}] $output
lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_access_lost.log] code output
check runcheck_access_lost_fails [expr {$code != 0}] $output
check runcheck_access_lost_says_why [string match "*lost access, the sequencer made 0 of 1*" $output] $output

foreach case {unpaired garbled} {
    lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_access_$case.log] code output
    check runcheck_access_${case}_fails [expr {$code != 0}] $output
}

# an operating point reached by gmin stepping lost the deck's nodesets
lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_stepping.log] code output
check runcheck_stepping_fails [expr {$code != 0}] $output
check runcheck_stepping_says_why [string match "*needed stepping*" $output] $output

# true gmin stepping, which ngspice names spice3 gmin stepping, drops them too
lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_spice3_stepping.log] code output
check runcheck_spice3_stepping_fails [expr {$code != 0}] $output

# the same stepping in a deck whose cells are held by ties keeps them
lassign [run tclsh scripts/runcheck.tcl tests/cases/runcheck_stepping_ties.log] code output
check runcheck_stepping_ties_passes [expr {$code == 0}] $output

# a log whose deck is missing cannot be judged
file copy -force tests/cases/runcheck_direct.log $scratch/runcheck_alone.log
lassign [run tclsh scripts/runcheck.tcl $scratch/runcheck_alone.log] code output
check runcheck_missing_deck_fails [expr {$code != 0}] $output
check runcheck_missing_deck_says_why [string match "*cannot read the deck*" $output] $output
