# the flow bench's report reading (scripts/flow.tcl) on hand-written excerpts
# of the final report and detailed routing's metrics; no flow is run

source scripts/flow.tcl

# known answers: setup is worst at slow and negative, hold worst at fast,
# with the corners in both orders
foreach order {slow_first fast_first} {
    set slacks [answer flow_corner_slacks tests/cases/flow_finish_$order.rpt]
    check flow_${order}_setup_worst [expr {[dict get $slacks setup] eq "-0.0412"}] $slacks
    check flow_${order}_hold_worst [expr {[dict get $slacks hold] eq "0.0870"}] $slacks
}

# the final count, not an iteration's
set count [answer flow_route_violations tests/cases/flow_route.json]
check flow_route_final_count [expr {$count eq "3"}] $count

# inputs that must fail
set answer [answer flow_corner_slacks $scratch/flow_no_such.rpt]
check flow_missing_report_fails [string match "error {cannot read *}" $answer] $answer
set answer [answer flow_route_violations $scratch/flow_no_such.json]
check flow_missing_json_fails [string match "error {cannot read *}" $answer] $answer
set answer [answer flow_corner_slacks tests/cases/flow_finish_garbled.rpt]
check flow_garbled_slack_fails [string match "error {unreadable line '*0.81\\\[WARNING*}" $answer] $answer
set channel [open $scratch/flow_nan.rpt w]
puts $channel "finish worst slack by corner\ncorner slow worst slack max nan\ncorner slow worst slack min 0.31"
close $channel
set answer [answer flow_corner_slacks $scratch/flow_nan.rpt]
check flow_nan_slack_fails [string match "error {unreadable value 'nan'*}" $answer] $answer
set answer [answer flow_route_violations tests/cases/flow_route_garbled.json]
check flow_garbled_count_fails [string match "error {unreadable value '\"N/A\"'*}" $answer] $answer
set answer [answer flow_route_violations tests/cases/flow_route_no_count.json]
check flow_no_count_fails [string match "error {no detailedroute__route__drc_errors in *}" $answer] $answer
set answer [answer flow_corner_slacks tests/cases/flow_finish_one_corner.rpt]
check flow_one_corner_fails [string match "error {no worst slack max of corner fast in *}" $answer] $answer
set answer [answer flow_corner_slacks tests/cases/flow_finish_stock.rpt]
check flow_no_section_fails [string match "error {no section *}" $answer] $answer

# the script's own lines, without the words that Tcl's exec adds on a non-zero exit
proc flow_said {output} {
    return [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
}

# the whole script on a flow folder laid out as ORFS leaves it
proc flow_tree {out report json} {
    file delete -force $out
    set base [list sky130hd sequencer base]
    file mkdir [file join $out reports {*}$base] [file join $out logs {*}$base]
    if {$report ne ""} {
        file copy $report [file join $out reports {*}$base 6_finish.rpt]
    }
    file copy $json [file join $out logs {*}$base 5_2_route.json]
}

set out [file join $scratch flow_tree]
flow_tree $out tests/cases/flow_finish_fast_first.rpt tests/cases/flow_route.json
lassign [run tclsh scripts/flow.tcl read $out] code output
check flow_read_passes [expr {$code == 0}] $output
check flow_read_prints_three_lines [expr {$output eq "route_violations = 3\nsetup_slack_ns = -0.0412\nhold_slack_ns = 0.0870"}] $output

flow_tree $out "" tests/cases/flow_route.json
lassign [run tclsh scripts/flow.tcl read $out] code output
set said [flow_said $output]
check flow_read_missing_fails [expr {$code != 0 && [llength $said] == 1 && [string match "flow: cannot read *6_finish.rpt" [lindex $said 0]]}] $output

flow_tree $out tests/cases/flow_finish_garbled.rpt tests/cases/flow_route.json
lassign [run tclsh scripts/flow.tcl read $out] code output
set said [flow_said $output]
check flow_read_garbled_fails [expr {$code != 0 && [llength $said] == 1 && [string match "flow: unreadable line *" [lindex $said 0]]}] $output

lassign [run tclsh scripts/flow.tcl read] code output
check flow_usage_fails [expr {$code != 0 && [string match "flow: usage*" $output]}] $output
