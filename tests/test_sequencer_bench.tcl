# the sequencer bench's log reading (scripts/sequencer_bench.tcl) on logs of
# the planted se fault and of a reset with busy left out, then the Verilator
# bench and the reset test on the real RTL

source scripts/sequencer_bench.tcl

# one figure of an answer, or - where it has none
proc sequencer_figure {answer name} {
    if {[lindex $answer 0] ne "error" && [dict exists $answer $name]} {
        return [dict get $answer $name]
    }
    return -
}

# known answers
set figures [answer sequencer::bench_figures tests/cases/sequencer_fault.log]
check sequencer_fault_failures [expr {[sequencer_figure $figures failures] eq "14899"}] $figures
check sequencer_fault_accesses [expr {[sequencer_figure $figures accesses] eq "10016"}] $figures
check sequencer_fault_reads [expr {[sequencer_figure $figures reads] eq "4957"}] $figures
check sequencer_fault_writes [expr {[sequencer_figure $figures writes] eq "5030"}] $figures

set figures [answer sequencer::reset_figures tests/cases/sequencer_reset.log]
check sequencer_reset_unknowns [expr {[sequencer_figure $figures reset_unknowns] eq "63"}] $figures

# inputs that must fail
set answer [answer sequencer::bench_figures $scratch/sequencer_no_such.log]
check sequencer_missing_log_fails [string match "error {cannot read *}" $answer] $answer
set answer [answer sequencer::reset_figures $scratch/sequencer_no_such.log]
check sequencer_missing_reset_log_fails [string match "error {cannot read *}" $answer] $answer
set answer [answer sequencer::bench_figures tests/cases/sequencer_garbled.log]
check sequencer_garbled_fails [string match "error {unreadable line 'failures = 14899 14899'*}" $answer] $answer
set answer [answer sequencer::reset_figures tests/cases/sequencer_reset_garbled.log]
check sequencer_reset_garbled_fails [string match "error {unreadable line 'reset_unknowns = sixty-three'*}" $answer] $answer
set answer [answer sequencer::bench_figures tests/cases/sequencer_truncated.log]
check sequencer_truncated_fails [string match "error {* prints no failures}" $answer] $answer
set answer [answer sequencer::bench_figures tests/cases/sequencer_fatal.log]
check sequencer_fatal_fails [string match "error {* stops with *%Fatal*}" $answer] $answer

# a run that checked nothing is no pass
set channel [open $scratch/sequencer_idle.log w]
puts $channel "accesses = 0\nreads = 0\nwrites = 0\nfailures = 0"
close $channel
set answer [answer sequencer::bench_figures $scratch/sequencer_idle.log]
check sequencer_idle_fails [string match "error {* checked no accesses}" $answer] $answer

set channel [open $scratch/sequencer_twice.log w]
puts $channel "accesses = 9\nreads = 4\nwrites = 5\nfailures = 0\nfailures = 2"
close $channel
set answer [answer sequencer::bench_figures $scratch/sequencer_twice.log]
check sequencer_twice_fails [string match "error {* prints failures twice}" $answer] $answer

# the real RTL against the model, about ten seconds of CPU for the build
set folder [file normalize $scratch/sequencer]
set binary [answer sequencer::build $folder]
check sequencer_bench_builds [file executable $binary] $binary
if {[file executable $binary]} {
    set figures [answer sequencer::simulate $binary $folder tests/cases/model_known.parameters]
    check sequencer_bench_passes [expr {[sequencer_figure $figures failures] eq "0"}] $figures
    check sequencer_bench_accesses [expr {[string is integer -strict [sequencer_figure $figures accesses]] && [sequencer_figure $figures accesses] >= 10000}] $figures

    set answer [answer sequencer::simulate $binary $folder $scratch/sequencer_no_such.parameters]
    check sequencer_bench_without_parameters_fails [string match "error {the sequencer bench failed*}" $answer] $answer
}

set figures [answer sequencer::reset_test $folder]
check sequencer_reset_test_passes [expr {[sequencer_figure $figures reset_unknowns] eq "0"}] $figures
