#!/usr/bin/env tclsh
# runs every tests/test_*.tcl from the project root and closes on one count line

set passed 0
set failed 0
set misses {}
set listed {}

proc check {name condition {detail ""}} {
    global passed failed misses
    if {$condition} {
        incr passed
    } else {
        incr failed
        lappend misses "$name $detail"
    }
}

# a case known to fail, kept and printed as a listed miss that does not
# fail the run; once it passes it counts as passed and says so
proc listed_miss {name condition reason} {
    global passed listed
    if {$condition} {
        incr passed
        puts "listed miss now passes: $name"
    } else {
        lappend listed "$name ($reason)"
    }
}

# a proc's answer, or {error MESSAGE}
proc answer {args} {
    if {[catch {uplevel 1 $args} result]} {
        return [list error $result]
    }
    return $result
}

# runs a command, returning {exit_code output}
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] end]
    if {![string is integer -strict $status]} {
        set status 1
    }
    return [list $status $output]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join build tests]
file delete -force $scratch
file mkdir $scratch

foreach file [lsort [glob tests/test_*.tcl]] {
    source $file
}

foreach miss $listed {
    puts "listed miss: $miss"
}
foreach miss $misses {
    puts "failed: $miss"
}
puts "$passed passed, $failed failed, [llength $listed] listed misses"
exit [expr {$failed > 0}]
