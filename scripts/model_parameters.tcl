#!/usr/bin/env tclsh
# usage: tclsh scripts/model_parameters.tcl PARAMETER_FILE
#
# Makes the block runs of the real-number model at the corner that signoff
# names in the environment (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
# SIGNOFF_VDD), each in a folder of its own under SIGNOFF_DIR, and writes
# the model's parameter file. The decks are the project's own; signoff's
# netlist stands in for every library cell that they include.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable library {array row bitcell decoder column precharge sense_amp write_driver ctrl_driver}

    # largest split of the sense runs, as a share of vdd
    variable splits {0.05 0.2 0.6}
}

# a plain decimal number; string is double takes nan and inf as well
proc model::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc model::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the lines of a deck with its includes put in place, apart from the
# library's cells, and $ROOT written out
proc model::inline {path} {
    variable root
    variable library
    set text [read_text $path]
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> target]} {
            set target [file normalize [file join [file dirname $path] $target]]
            set cell [file rootname [file tail $target]]
            if {[file dirname $target] eq [file join $root cells] && $cell in $library} {
                continue
            }
            lappend lines {*}[inline $target]
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return $lines
}

# a deck behind signoff's header and netlist; vdd is the corner's, and each
# name of overrides replaces that parameter's value in the deck
proc model::assemble {deck out overrides} {
    set lines [inline $deck]
    set body {}
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            regsub {\s+vdd=\S+} $line {} line
            dict for {name value} $overrides {
                if {[regsub "(\\s)$name=\\S+" $line "\\1$name=$value" line]} {
                    lappend found $name
                }
            }
            if {[regexp -nocase {^\s*\.param\s*$} $line]} {
                continue
            }
        }
        lappend body $line
    }
    foreach name [dict keys $overrides] {
        if {$name ni $found} {
            error "$deck has no parameter $name"
        }
    }
    set channel [open $out w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel [join $body \n]
    close $channel
}

# name = number lines of a log, for the names asked; a name printed more
# than once gives its last value, or its first with which = first
proc model::figures {log names {which last}} {
    set text [read_text $log]
    set result {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] == 0} {
            error "$log prints no $name"
        }
        set value [lindex $values [expr {$which eq "first" ? 1 : "end"}]]
        if {![number $value]} {
            error "$log prints $name as '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# one run of a deck in its own folder, checked as the sign-off benches are
# ngspice on run.sp in a folder, then runcheck on its log; gives runcheck's
# output
proc model::run {folder name} {
    variable root
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice failed on $name: $message (see $log)"
    }
    if {[catch {exec tclsh [file join $root scripts runcheck.tcl] $log} message]} {
        error "$name: $message"
    }
    return $message
}

proc model::simulate {run deck overrides names {which last}} {
    variable root
    set folder [file join [environment SIGNOFF_DIR] $run]
    file mkdir $folder
    assemble [file join $root $deck] [file join $folder run.sp] $overrides
    run $folder $run
    return [figures [file join $folder run.log] $names $which]
}

# the slower of two delays, each a positive number of ns
proc model::slower {first second} {
    foreach value [list $first $second] {
        if {![number $value] || $value <= 0} {
            error "a delay must be a positive number, not '$value'"
        }
    }
    return [expr {max($first, $second)}]
}

# every block run and the parameters that they give
proc model::parameters {} {
    variable splits
    set vdd [environment SIGNOFF_VDD]
    set parameters [dict create vdd_v $vdd]

    # wordline, read current and bitline capacitance on the extracted array
    set row [simulate row_read benches/model/row_read.sp {} {t_wl_ns i_read_ua c_bl_ff}]
    set parameters [dict merge $parameters $row]

    # column se driver and the latch at three splits, on that capacitance;
    # a read waits for its slowest column, so each split takes the slower of
    # a 1 read and a 0 read
    set overrides [dict create c_bl "[dict get $row c_bl_ff]f"]
    set names {t_se_ns}
    set index 0
    foreach share $splits {
        incr index
        dict set overrides split$index [format %.4g [expr {$share * $vdd}]]
        dict set parameters split_${index}_v [format %.4g [expr {$share * $vdd}]]
        lappend names t_sense_${index}_rise_ns t_sense_${index}_fall_ns
    }
    set sense [simulate sense benches/model/sense.sp $overrides $names]
    dict set parameters t_se_ns [dict get $sense t_se_ns]
    for {set index 1} {$index <= [llength $splits]} {incr index} {
        dict set parameters t_sense_${index}_ns [slower [dict get $sense t_sense_${index}_rise_ns] \
            [dict get $sense t_sense_${index}_fall_ns]]
    }

    # one row's leakage with its footer off and on, and its standby vg (the
    # standby case runs first, so its vg is the first printed); the row is
    # the schematic copy, because the extracted array's standby operating
    # point needs the transient fallback at fs_cold
    set leakage [simulate row_leakage benches/model/row_leakage.sp {} {standby_pa footers_on_pa op_vg_row0} first]
    dict set parameters leakage_on_pa [dict get $leakage footers_on_pa]
    dict set parameters leakage_off_pa [dict get $leakage standby_pa]
    dict set parameters vg_standby_v [dict get $leakage op_vg_row0]

    # the periphery's standby current, every block without the array
    set periphery [simulate periphery_standby benches/model/periphery_standby.sp {} {periphery_pa}]
    dict set parameters periphery_pa [dict get $periphery periphery_pa]

    # least cell split at full supply 1 ms after the disturbance; a read
    # error anywhere in the four cases counts as lost data
    dict set parameters retention_split_v [retention [simulate_retention]]
    return $parameters
}

proc model::simulate_retention {} {
    variable root
    simulate retention benches/retention.sp {} {errors split_min}
    return [file join [environment SIGNOFF_DIR] retention run.log]
}

# least split_min over the cases of a retention log, or 0 where a case
# read an error; every case must have printed both
proc model::retention {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^errors = (\S+)$} $text]
    set splits [regexp -all -inline -line {^split_min = (\S+)$} $text]
    if {[llength $errors] != 8 || [llength $splits] != 8} {
        error "$log does not hold four retention cases"
    }
    set least inf
    foreach {line value} $splits {
        if {![number $value]} {
            error "$log prints split_min as '$value'"
        }
        set least [expr {min($least, $value)}]
    }
    foreach {line value} $errors {
        if {![number $value]} {
            error "$log prints errors as '$value'"
        }
        if {$value > 0} {
            set least [expr {min($least, 0.0)}]
        }
    }
    return $least
}

proc model::write {path parameters} {
    set channel [open $path w]
    puts $channel "# cahrel model parameters, written by scripts/model_parameters.tcl"
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "model_parameters.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model_parameters.tcl PARAMETER_FILE"
        exit 2
    }
    if {[catch {model::write [lindex $argv 0] [model::parameters]} message]} {
        puts stderr "model_parameters: $message"
        exit 1
    }
}
