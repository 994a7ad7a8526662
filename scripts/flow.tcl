#!/usr/bin/env tclsh
# usage: tclsh scripts/flow.tcl          runs the sequencer through ORFS, then reads it
#        tclsh scripts/flow.tcl read DIR  reads a flow folder that an earlier run left
#
# Runs rtl/sequencer.sv through the stock OpenROAD-flow-scripts flow on
# sky130hd (flow/sequencer/config.mk) with WORK_HOME in $SIGNOFF_DIR, or in
# build/flow without it, and prints from the flow's own reports:
#   route_violations = N   detailed routing's last DRC count (5_2_route.json)
#   setup_slack_ns = X     worst setup and recovery slack of the slow and fast corners
#   hold_slack_ns = X      worst hold and removal slack of both corners
# The two slacks come from the section 'finish worst slack by corner' that
# flow/sequencer/final_corners.tcl adds to 6_finish.rpt. A failed flow, a
# missing report or a line that cannot be read exits 1 with one line on stderr.

set flow_corners {slow fast}

proc flow_read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a plain decimal number as OpenSTA and ORFS print them
proc flow_number {text} {
    return [regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]
}

# the final DRC count of detailed routing from its metrics JSON
proc flow_route_violations {path} {
    set text [flow_read $path]
    set key detailedroute__route__drc_errors
    set values [regexp -all -inline -- "\"$key\"\\s*:\\s*(\[^,\}\\s\]*)" $text]
    set count [expr {[llength $values] / 2}]
    if {$count == 0} {
        error "no $key in $path"
    }
    if {$count > 1} {
        error "$key printed $count times in $path"
    }
    set value [lindex $values 1]
    if {![regexp {^[0-9]+$} $value]} {
        error "unreadable value '$value' of $key in $path"
    }
    return [scan $value %d]
}

# {setup SLACK hold SLACK}: the least max and min slack over the corners named,
# each as printed, from the final report's section 'finish worst slack by corner'
proc flow_corner_slacks {path {corners {slow fast}}} {
    set lines [split [flow_read $path] \n]
    set start [lsearch -exact $lines "finish worst slack by corner"]
    if {$start < 0} {
        error "no section 'finish worst slack by corner' in $path"
    }
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set line [string trim $line]
        if {[string match ====* $line]} {
            break
        }
        if {$line eq "" || [string match ----* $line]} {
            continue
        }
        if {![regexp {^corner (\S+) worst slack (max|min) (\S+)$} $line -> corner side value]} {
            error "unreadable line '$line' in $path"
        }
        if {![flow_number $value]} {
            error "unreadable value '$value' in $path"
        }
        # OpenSTA gives a huge slack where no path is constrained
        if {abs($value) >= 1e3} {
            error "no constrained path: corner $corner worst slack $side $value in $path"
        }
        if {[dict exists $found $corner $side]} {
            error "corner $corner worst slack $side printed twice in $path"
        }
        dict set found $corner $side $value
    }
    set worst {}
    foreach corner $corners {
        foreach {side figure} {max setup min hold} {
            if {![dict exists $found $corner $side]} {
                error "no worst slack $side of corner $corner in $path"
            }
            set value [dict get $found $corner $side]
            if {![dict exists $worst $figure] || $value < [dict get $worst $figure]} {
                dict set worst $figure $value
            }
        }
    }
    return $worst
}

# the three lines of a flow folder (WORK_HOME)
proc flow_figures {work} {
    set base [list sky130hd sequencer base]
    set violations [flow_route_violations [file join $work logs {*}$base 5_2_route.json]]
    set slacks [flow_corner_slacks [file join $work reports {*}$base 6_finish.rpt] $::flow_corners]
    return [join [list \
        "route_violations = $violations" \
        "setup_slack_ns = [dict get $slacks setup]" \
        "hold_slack_ns = [dict get $slacks hold]"] \n]
}

proc flow_run {root work} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set makefile [file join $::env(FLOW_HOME) Makefile]
    if {![file readable $makefile]} {
        error "cannot read $makefile"
    }
    # a fresh run: only this design's folders, since $SIGNOFF_DIR is signoff's
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder sky130hd sequencer]
    }
    file mkdir $work
    set log [file join $work flow.log]
    set command [list env TMPDIR=/tmp make -f $makefile \
        DESIGN_CONFIG=[file join $root flow sequencer config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2]
    if {[catch {exec {*}$command >& $log} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        error "the flow failed (exit $status), see $log"
    }
}

proc flow_main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] == 0} {
        if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set work [file normalize $::env(SIGNOFF_DIR)]
        } else {
            set work [file join $root build flow]
        }
        flow_run $root $work
    } elseif {[llength $argv] == 2 && [lindex $argv 0] eq "read"} {
        set work [file normalize [lindex $argv 1]]
    } else {
        error "usage: tclsh scripts/flow.tcl \[read DIR\]"
    }
    puts [flow_figures $work]
}

# run only as a script; a test sources this file for its procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow_main $argv} message]} {
        puts stderr "flow: [string map {\n { }} $message]"
        exit 1
    }
    exit 0
}
