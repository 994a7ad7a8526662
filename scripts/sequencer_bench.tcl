#!/usr/bin/env tclsh
# usage: tclsh scripts/sequencer_bench.tcl
#
# The sequencer's own benches in SIGNOFF_DIR: the self-checking Verilator
# bench around the model, whose parameter file comes from the block runs at
# the corner that signoff names, and the reset test in Icarus.

source [file join [file dirname [info script]] model_parameters.tcl]

namespace eval sequencer {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable seed 1
    variable seconds 600
}

proc sequencer::first_line {text} {
    return [lindex [split [string trim $text] \n] 0]
}

# the "name = count" lines of a log, for the names asked. Every such line
# must hold a count, and a simulator's error line voids the log.
proc sequencer::figures {log names} {
    if {![file readable $log]} {
        error "cannot read $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {%Error|%Fatal|^\s*(FATAL|ERROR)} $line]} {
            error "$log stops with '$line'"
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![string is digit -strict $value]} {
            error "unreadable line '$line' in $log"
        }
        if {[dict exists $result $name]} {
            error "$log prints $name twice"
        }
        dict set result $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$log prints no $name"
        }
    }
    return [dict filter $result script {name value} {expr {$name in $names}}]
}

# a run that checked no read or no write says nothing of the sequencer
proc sequencer::bench_figures {log} {
    set result [figures $log {failures accesses reads writes}]
    foreach name {accesses reads writes} {
        if {[dict get $result $name] == 0} {
            error "$log checked no $name"
        }
    }
    return $result
}

proc sequencer::reset_figures {log} {
    set result [figures $log {reset_unknowns samples}]
    if {[dict get $result samples] == 0} {
        error "$log sampled no output"
    }
    return $result
}

# runs a command with its output into log, under a time limit
proc sequencer::run {what log args} {
    variable seconds
    if {[catch {exec timeout $seconds {*}$args > $log 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $status == 124} {
            error "$what timed out after $seconds s (see $log)"
        }
        error "$what failed: [first_line $message] (see $log)"
    }
}

proc sequencer::build {folder} {
    variable root
    file mkdir $folder
    set objects [file join $folder verilator]
    file delete -force $objects
    run verilator [file join $folder build.log] verilator --binary --timing --sched-zero-delay -j 2 \
        --top-module sequencer_tb -Mdir $objects -o sequencer_tb \
        [file join $root rtl sequencer.sv] [file join $root model cahrel.sv] \
        [file join $root benches logic sequencer_tb.sv]
    set binary [file join $objects sequencer_tb]
    if {![file executable $binary]} {
        error "verilator left no $binary"
    }
    return $binary
}

proc sequencer::simulate {binary folder parameter_file} {
    variable seed
    set log [file join $folder sequencer.log]
    run "the sequencer bench" $log $binary +seed=$seed +parameters=[file normalize $parameter_file]
    return [bench_figures $log]
}

proc sequencer::reset_test {folder} {
    variable root
    file mkdir $folder
    set image [file join $folder reset.vvp]
    run iverilog [file join $folder reset_build.log] iverilog -g2012 -o $image \
        [file join $root rtl sequencer.sv] [file join $root benches logic reset_tb.sv]
    set log [file join $folder reset.log]
    run "the reset test" $log vvp -n $image
    return [reset_figures $log]
}

proc sequencer::bench {} {
    set folder [model::environment SIGNOFF_DIR]
    set parameter_file [file join $folder cahrel.parameters]
    if {[catch {model::write $parameter_file [model::parameters]} message]} {
        error "model_parameters failed: [first_line $message]"
    }

    set binary [build $folder]
    set bench [simulate $binary $folder $parameter_file]
    set reset [reset_test $folder]
    puts "failures = [dict get $bench failures]"
    puts "reset_unknowns = [dict get $reset reset_unknowns]"
}

if {[info exists argv0] && [file tail $argv0] eq "sequencer_bench.tcl"} {
    if {[catch {sequencer::bench} message]} {
        puts stderr "sequencer_bench: [sequencer::first_line $message]"
        exit 1
    }
}
