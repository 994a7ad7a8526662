#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl run OUT ?JOBS?
#        tclsh scripts/crossings.tcl table OUT ?LIMITS? ?CONFIG?
#
# run runs each bench of the plan once at each crossing through signoff sim, one core a case and JOBS
# cases at a time (3 unless given), then prints the table; table prints it
# from the runs that OUT/plan lists. A case that could not run, or a figure
# that cannot be read, makes either exit 1.

set config crossings/crossings.toml
set limits_file signoff/cahrel.limits.toml
set jobs 3
set samples 20

set crossings {ss_hot ff_cold ff_hot_low fs_hot sf_cold}
set wire_crossings {ss_cold_wire_high ss_cold_wire_low ff_hot_wire_high ff_hot_wire_low}
set benches {block_sense_amp block_write_driver block_precharge block_decoder block_ctrl_driver
    access leakage retention offset}
set wire_benches {access retention}

# figures read from each bench, and the value kept where a run prints several:
# worst (by the row that judges it), least, greatest, once (exactly one value)
# or sigma (over the mismatch samples)
set figures {
    block_sense_amp {se_to_q_one_ns once se_to_q_zero_ns once q_one_v once q_zero_v once}
    block_write_driver {write_one_ns once write_zero_ns once cell_one_v once cell_zero_v once}
    block_precharge {restore_ns once equal_ns once bl_v once}
    block_decoder {en_to_fg_ns once wle_to_wl_ns once unselected_wl_max_mv once unselected_fg_max_mv once}
    block_ctrl_driver {delay_rise_ns once delay_fall_ns once slew_rise_ps once slew_fall_ps once}
    access {t_access_ns worst split_v worst}
    leakage {ratio worst}
    retention {errors worst split_min least vg greatest}
    offset {offset_v sigma}
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# tables of a TOML file by their [[kind]] header, as dicts of the plain keys;
# strings lose their quotes, and arrays and inline tables stay as written
proc toml_tables {path kind} {
    set tables {}
    set current ""
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> header]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {[string match {\[\[*} $line] && $header eq $kind}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(.+?)\s*(#.*)?$} $line -> key value]} {
            error "$path: unreadable line '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# every value printed under a name, as signoff reads "name = number"
proc printed {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    return $values
}

proc numbers {values where} {
    if {[llength $values] == 0} {
        error "$where: no value printed"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$where: unreadable value '$value'"
        }
    }
    return $values
}

proc sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two or more samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

proc least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# rows of the limits file by figure, each {name min max stretch}
proc rows_by_figure {path} {
    set rows {}
    foreach table [toml_tables $path spec] {
        if {![dict exists $table figure]} {
            error "$path: a row without a figure"
        }
        set row [list [dict get $table name] \
            [expr {[dict exists $table min] ? [dict get $table min] : ""}] \
            [expr {[dict exists $table max] ? [dict get $table max] : ""}] \
            [expr {[dict exists $table stretch] && [dict get $table stretch] eq "true"}]]
        dict lappend rows [dict get $table figure] $row
    }
    return $rows
}

proc goal_min {path figure} {
    foreach table [toml_tables $path goal] {
        if {[dict exists $table figure] && [dict get $table figure] eq $figure && [dict exists $table min]} {
            return [dict get $table min]
        }
    }
    error "$path: no goal $figure with a least value"
}

proc within {value low high} {
    return [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}]
}

proc bound_text {low high} {
    set words {}
    if {$low ne ""} {
        lappend words "at least $low"
    }
    if {$high ne ""} {
        lappend words "at most $high"
    }
    return [join $words ", "]
}

# limit and status of a value against its binding and stretch rows
proc judge {rows value} {
    if {[llength $rows] == 0} {
        return [list "no row" "no row"]
    }
    set limits {}
    set binding_missed 0
    set stretch_missed 0
    foreach row $rows {
        lassign $row name low high stretch
        set text [bound_text $low $high]
        if {$stretch} {
            set text "stretch $text"
        }
        if {$text ni $limits} {
            lappend limits $text
        }
        if {![within $value $low $high]} {
            if {$stretch} {
                set stretch_missed 1
            } else {
                set binding_missed 1
            }
        }
    }
    if {$binding_missed} {
        set status missed
    } elseif {$stretch_missed} {
        set status "met, stretch missed"
    } else {
        set status met
    }
    return [list [join $limits "; "] $status]
}

# the worst of several values by the binding rows: the least against a
# least bound, otherwise the greatest
proc worst {rows values} {
    foreach row $rows {
        lassign $row name low high stretch
        if {!$stretch && $low ne "" && $high eq ""} {
            return [least $values]
        }
    }
    return [greatest $values]
}

proc run_folders {out bench crossing} {
    set folder [file join $out runs $bench $crossing spec $bench]
    return [lsort -dictionary [glob -nocomplain -types d -directory $folder $crossing $crossing\_sample_*]]
}

# one figure of one case, as {value netlist}
proc figure {out bench crossing name pick rows} {
    global samples
    set where "$bench at $crossing"
    set folders [run_folders $out $bench $crossing]
    if {[llength $folders] == 0} {
        error "$where: no run folder under [file join $out runs $bench $crossing]"
    }
    if {$pick eq "sigma"} {
        set sampled [lsearch -all -inline -glob $folders *_sample_*]
        if {[llength $sampled] != $samples} {
            error "$where: [llength $sampled] mismatch samples, not $samples"
        }
        set values {}
        foreach folder $sampled {
            set found [numbers [printed [read_file [file join $folder run.log]] $name] "$where, $name in [file tail $folder]"]
            lappend values [lindex $found 0]
        }
        return [sigma $values]
    }
    if {[llength $folders] != 1} {
        error "$where: [llength $folders] runs where one was expected"
    }
    set values [numbers [printed [read_file [file join [lindex $folders 0] run.log]] $name] "$where, $name"]
    switch -- $pick {
        once {
            if {[llength $values] != 1} {
                error "$where: $name printed [llength $values] times, not once"
            }
            return [lindex $values 0]
        }
        least {
            return [least $values]
        }
        greatest {
            return [greatest $values]
        }
        worst {
            return [worst $rows $values]
        }
    }
    error "unknown pick $pick"
}

# schematic unless the run's netlists hold a cell taken from a layout
proc netlist {out bench crossing} {
    set taken {}
    foreach path [glob -nocomplain -directory [file join $out runs $bench $crossing netlists] *.spice] {
        set name [file tail $path]
        if {![string match *.schematic.spice $name]} {
            lappend taken [lindex [split $name .] 0]
        }
    }
    if {[llength $taken] == 0} {
        return schematic
    }
    return "extracted [join [lsort $taken] {, }]"
}

# a case that signoff could not run, as a reason, or empty
proc case_fault {out bench crossing} {
    set base [file join $out runs $bench $crossing]
    if {![file readable $base.code]} {
        return "no exit code in $base.code"
    }
    set code [string trim [read_file $base.code]]
    set said [read_file $base.txt]
    if {$code eq "0"} {
        return ""
    }
    if {![string is integer -strict $code]} {
        return "unreadable exit code '$code'"
    }
    # signoff also exits 1 on a missed row, which the table reports itself
    if {[regexp -line {^row \S+, missed} $said] && ![regexp -line {^row \S+, not measured} $said]
            && ![regexp -line {runs? failed|; see } $said]} {
        return ""
    }
    set first [lindex [split [string trim $said] \n] 0]
    return "signoff sim exited $code: [string range $first 0 240]"
}

proc corner_words {config} {
    set words {}
    foreach table [toml_tables $config corner] {
        set text "[dict get $table process], [dict get $table vdd] V, [dict get $table temp] C"
        if {[dict exists $table params] && [regexp {wire\s*=\s*([0-9.]+)} [dict get $table params] -> wire]} {
            append text ", wire $wire"
        }
        dict set words [dict get $table name] $text
    }
    return $words
}

proc format_value {value} {
    return [format %.4g $value]
}

proc table {out limits config} {
    global figures
    set plan [read_file [file join $out plan]]
    set rows [rows_by_figure $limits]
    set goal [goal_min $limits split_over_offset_sigma]
    set conditions [corner_words $config]
    set lines {}
    lappend lines "| bench | crossing | conditions | figure | value | limit | status | netlist |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    set faults {}
    set misses 0
    set cases 0
    foreach {bench crossing} $plan {
        incr cases
        if {![dict exists $figures $bench]} {
            error "$out/plan: no figures are known for bench $bench"
        }
        set words [expr {[dict exists $conditions $crossing] ? [dict get $conditions $crossing] : "?"}]
        set judge_bench $bench
        set fault [case_fault $out $bench $crossing]
        if {$fault ne ""} {
            lappend faults "$bench at $crossing: $fault"
            lappend lines "| $bench | $crossing | $words | | | | could not run | |"
            continue
        }
        set kind [netlist $out $bench $crossing]
        foreach {name pick} [dict get $figures $bench] {
            set judging [expr {[dict exists $rows $judge_bench.$name] ? [dict get $rows $judge_bench.$name] : {}}]
            if {[catch {figure $out $bench $crossing $name $pick $judging} value]} {
                lappend faults $value
                lappend lines "| $bench | $crossing | $words | $name | | | could not read | $kind |"
                continue
            }
            lassign [judge $judging $value] limit status
            if {$status eq "missed"} {
                incr misses
            }
            set label [expr {$pick eq "sigma" ? "$name sigma" : $name}]
            lappend lines "| $bench | $crossing | $words | $label | [format_value $value] | $limit | $status | $kind |"
            dict set found $bench $crossing $name $value
        }
    }

    # split over offset sigma, where a crossing has both
    foreach bench {access} {
        foreach {planned crossing} $plan {
            if {$planned ne $bench || ![info exists found]
                    || ![dict exists $found $bench $crossing split_v] || ![dict exists $found offset $crossing offset_v]} {
                continue
            }
            set ratio [expr {[dict get $found $bench $crossing split_v] / [dict get $found offset $crossing offset_v]}]
            set status [expr {$ratio >= $goal ? "met" : "missed"}]
            if {$status eq "missed"} {
                incr misses
            }
            set words [expr {[dict exists $conditions $crossing] ? [dict get $conditions $crossing] : "?"}]
            lappend lines "| $bench, offset | $crossing | $words | split over offset sigma | [format_value $ratio] | at least $goal | $status | [netlist $out $bench $crossing] |"
        }
    }

    puts [join $lines \n]
    puts ""
    puts "cases = $cases"
    puts "missed = $misses"
    puts "could_not_run = [llength $faults]"
    foreach fault $faults {
        puts stderr "crossings: $fault"
    }
    return [expr {[llength $faults] == 0}]
}

proc start_case {bench crossing} {
    global config out running
    set base [file join $out runs $bench $crossing]
    file mkdir [file dirname $base]
    set extra [expr {$bench eq "offset" ? [list --samples $::samples] : [list --samples 0]}]
    set command [list signoff sim $config $bench --corner $crossing --out $base -j 1 {*}$extra]
    write_file $base.cmd "[join $command]\n"
    set channel [open "|[list {*}$command 2>@1]" r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $base [clock seconds] ""]
    fileevent $channel readable [list case_output $channel]
}

proc case_output {channel} {
    global running finished
    set entry [dict get $running $channel]
    lassign $entry base started text
    append text [read $channel]
    dict set running $channel [list $base $started $text]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        set code [expr {[string is integer -strict $status] ? $status : 1}]
    }
    write_file $base.txt $text
    write_file $base.code "$code\n"
    puts "[file join {*}[lrange [file split $base] end-1 end]]: exit $code, [expr {[clock seconds] - $started}] s"
    dict unset running $channel
    incr finished
}

proc run_all {} {
    global crossings wire_crossings benches wire_benches out jobs running finished
    set plan {}
    foreach crossing $crossings {
        foreach bench $benches {
            lappend plan $bench $crossing
        }
    }
    foreach crossing $wire_crossings {
        foreach bench $wire_benches {
            lappend plan $bench $crossing
        }
    }
    file delete -force [file join $out runs]
    write_file [file join $out plan] "[join [lmap {bench crossing} $plan {list $bench $crossing}] \n]\n"

    # offset's 20 samples go first, so the long cases do not form the tail
    set first {}
    set later {}
    foreach {bench crossing} $plan {
        if {$bench eq "offset"} {
            lappend first [list $bench $crossing]
        } else {
            lappend later [list $bench $crossing]
        }
    }
    set queue [concat $first $later]
    set running {}
    set finished 0
    set started [clock seconds]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            start_case {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait finished
    }
    puts "all cases: [expr {[clock seconds] - $started}] s"
}

set mode [lindex $argv 0]
if {$mode eq "run" && [llength $argv] >= 2 && [llength $argv] <= 3} {
    set out [lindex $argv 1]
    if {[llength $argv] == 3} {
        set jobs [lindex $argv 2]
        if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
            fail "JOBS must be 1, 2 or 3"
        }
    }
    if {[catch run_all message]} {
        fail $message
    }
    set result [catch {table $out $limits_file $config} passed]
} elseif {$mode eq "table" && [llength $argv] >= 2 && [llength $argv] <= 4} {
    lassign $argv - out limits_given config_given
    if {$limits_given ne ""} {
        set limits_file $limits_given
    }
    if {$config_given ne ""} {
        set config $config_given
    }
    set result [catch {table $out $limits_file $config} passed]
} else {
    fail "usage: tclsh scripts/crossings.tcl run OUT ?JOBS? | table OUT ?LIMITS? ?CONFIG?"
}
if {$result} {
    fail $passed
}
exit [expr {!$passed}]
