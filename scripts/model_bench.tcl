#!/usr/bin/env tclsh
# usage: tclsh scripts/model_bench.tcl
#
# The model against the transistors at the corner that signoff names: the
# block runs give the parameter file, the model runs the clocked and the
# early read, and the whole macro on the extracted array runs the same two
# reads. The early read raises se early_ns after wle, where the split has
# not saturated, since in the clocked read the clock makes up most of the
# wordline to data time.

source [file join [file dirname [info script]] model_parameters.tcl]

namespace eval model {
    variable period_ns 2.5
    variable early_ns 0.8
}

# the model's two reads, through Icarus
proc model::predict {parameter_file folder} {
    variable root
    variable period_ns
    variable early_ns
    file mkdir $folder
    set image [file join $folder model.vvp]
    set log [file join $folder model.log]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model cahrel.sv] [file join $root model read_tb.sv]} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +parameters=$parameter_file +period_ns=$period_ns +early_ns=$early_ns > $log 2>@1} message]} {
        error "the model failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^FATAL} $text]} {
        error "the model stopped (see $log)"
    }
    return [figures $log {model_clocked_access_ns model_early_access_ns model_standby_leakage_pa
        model_array_leakage_pa model_leakage_ratio model_macro_ratio model_vg_standby_v model_data_errors}]
}

# the worse of the two reads' errors, in percent of the transistors' time
proc model::access_error_pct {model_clocked model_early clocked early} {
    foreach value [list $model_clocked $model_early $clocked $early] {
        if {![number $value] || $value <= 0} {
            error "an access time of '$value' ns cannot be compared"
        }
    }
    set clocked_error [expr {abs($model_clocked - $clocked) / $clocked}]
    set early_error [expr {abs($model_early - $early) / $early}]
    return [expr {100.0 * max($clocked_error, $early_error)}]
}

proc model::bench {} {
    variable early_ns
    set folder [environment SIGNOFF_DIR]
    set parameter_file [file join $folder cahrel.parameters]
    write $parameter_file [parameters]

    set model [predict $parameter_file [file join $folder model]]
    if {[dict get $model model_data_errors] != 0} {
        error "the model read [dict get $model model_data_errors] wrong words"
    }

    set reads [simulate reads benches/model/reads.sp [dict create early ${early_ns}n] \
        {clocked_access_ns early_access_ns start_errors data_errors}]
    foreach name {start_errors data_errors} {
        if {[dict get $reads $name] != 0} {
            error "the transistor reads give $name = [dict get $reads $name]"
        }
    }

    set error [access_error_pct [dict get $model model_clocked_access_ns] [dict get $model model_early_access_ns] \
        [dict get $reads clocked_access_ns] [dict get $reads early_access_ns]]
    puts "access_error_pct = [format %.3f $error]"
    puts "model_access_ns = [dict get $model model_clocked_access_ns]"
    puts "model_early_access_ns = [dict get $model model_early_access_ns]"
    puts "transistor_access_ns = [dict get $reads clocked_access_ns]"
    puts "transistor_early_access_ns = [dict get $reads early_access_ns]"
    puts "model_standby_leakage_pa = [dict get $model model_standby_leakage_pa]"
    puts "model_array_leakage_pa = [dict get $model model_array_leakage_pa]"
    puts "model_leakage_ratio = [dict get $model model_leakage_ratio]"
    puts "model_macro_ratio = [dict get $model model_macro_ratio]"
    puts "model_vg_standby_v = [dict get $model model_vg_standby_v]"
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {[catch {model::bench} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
