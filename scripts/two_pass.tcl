#!/usr/bin/env tclsh
# usage: tclsh scripts/two_pass.tcl DECK INSTANCE SETTING...
#
# Runs a sequencer bench deck at the corner that signoff names, once for
# each SETTING (name=value[,name=value...], parameters of the deck), in two
# passes. The first finds the standby state with ngspice's sparse solver and
# writes it to start.ic; the second runs the whole deck with KLU from that
# state, every node inside INSTANCE held at its value for the operating
# point. KLU runs the macro's transients about twice as fast, but its own
# operating point of the whole macro fails at fs_cold and ss_cold. The
# figures of each second pass are printed as its log gives them. The passes
# run one after another, since a run of the whole macro holds over 2 GB and
# two at once for each of eight jobs ran the machine out of memory.

source [file join [file dirname [info script]] model_parameters.tcl]

namespace eval pass {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# name=value pairs of one setting, as a dict
proc pass::setting {text} {
    set found {}
    foreach pair [split $text ,] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
            error "unreadable setting '$text'"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        error "empty setting"
    }
    return $found
}

# the .ic lines of a start file for the nodes inside an instance; a node that
# a source drives may have no diagonal term, which KLU cannot add for an .ic
proc pass::start_lines {path instance} {
    set lines {}
    foreach line [split [model::read_text $path] \n] {
        if {[regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} {
            if {![model::number $value]} {
                error "$path holds v($node) as '$value'"
            }
            if {[string match -nocase "$instance.*" $node]} {
                lappend lines $line
            }
        } elseif {$line ne "" && ![string match {\**} $line]} {
            error "unreadable line in $path: $line"
        }
    }
    if {[llength $lines] == 0} {
        error "$path holds no node of $instance"
    }
    return $lines
}

# a run folder with the deck assembled for one setting and pass
proc pass::prepare {deck folder text first} {
    file mkdir $folder
    model::assemble $deck [file join $folder run.sp] [dict merge [setting $text] [list first $first]]
    return $folder
}

# the name = number lines of a log, in order
proc pass::figure_lines {text} {
    return [regexp -all -inline -line {^\w+ = \S+$} $text]
}

proc pass::main {argv} {
    variable root
    if {[llength $argv] < 3} {
        error "usage: tclsh scripts/two_pass.tcl DECK INSTANCE SETTING..."
    }
    set settings [lassign $argv deck instance]
    set deck [file join $root $deck]
    set base [model::environment SIGNOFF_DIR]

    # first passes, one after the other
    set index 0
    foreach text $settings {
        set folder [prepare $deck [file join $base start_$index] $text 1]
        file delete [file join $folder start.ic]
        model::run $folder start_$index
        incr index
    }

    # second passes
    set checked {}
    set index 0
    foreach text $settings {
        set folder [prepare $deck [file join $base run_$index] $text 0]
        set start [start_lines [file join $base start_$index start.ic] $instance]
        set channel [open [file join $folder run.sp] a]
        puts $channel ".option klu"
        puts $channel [join $start \n]
        close $channel
        lappend checked [model::run $folder run_$index]
        incr index
    }

    set index 0
    foreach text $settings result $checked {
        puts "* $text"
        puts [join [figure_lines [model::read_text [file join $base run_$index run.log]]] \n]
        puts $result
        incr index
    }
}

# run only as a script; a test sources this file for its procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pass::main $argv} message]} {
        puts stderr "two_pass: [string map {\n { }} $message]"
        exit 1
    }
    exit 0
}
