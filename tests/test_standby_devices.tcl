# standby device list on one inverter: input low leaves the short nfet off
# with the supply across it (85 pA at ff_hot, 0.24 pA at tt for 1 um),
# input high the long pfet (2.6 pA and 0.07 pA)

proc standby_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "inverter"} {
            dict set rows [lindex $words 1],[lindex $words 2] [lrange $words 3 end]
        }
    }
    return $rows
}

proc standby_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set standby_out [file join $scratch standby_devices]
lassign [run tclsh scripts/standby_devices.tcl tests/cases/standby_inverter.txt $standby_out] code output
check standby_devices_runs [expr {$code == 0}] $output
set rows [standby_rows $output]

set low [expr {[dict exists $rows input_low,xn] ? [dict get $rows input_low,xn] : {}}]
check standby_devices_low_input_nfet [expr {[llength $low] == 6 && [lindex $low 0] eq "nfet" \
    && [lindex $low 4] > 60 && [lindex $low 4] < 120 && [lindex $low 5] > 0.15 && [lindex $low 5] < 0.4}] $low
check standby_devices_low_input_no_pfet [expr {![dict exists $rows input_low,xp]}]

set high [expr {[dict exists $rows input_high,xp] ? [dict get $rows input_high,xp] : {}}]
check standby_devices_high_input_pfet [expr {[llength $high] == 6 && [lindex $high 0] eq "pfet" \
    && [lindex $high 4] > 1.8 && [lindex $high 4] < 3.7 && [lindex $high 5] > 0.04 && [lindex $high 5] < 0.11}] $high
check standby_devices_high_input_no_nfet [expr {![dict exists $rows input_high,xn]}]

# the listed sum is the whole supply current of a plain inverter
foreach case {input_low input_high} {
    set listed_sum [dict get $rows $case,listed]
    set supply [dict get $rows $case,supply]
    check standby_devices_sum_$case [expr {abs([lindex $listed_sum 0] - [lindex $supply 0]) < 0.05 * [lindex $supply 0]}] "$listed_sum / $supply"
}

# garbled plans and cells fail
set garbled [file join $scratch standby_garbled.txt]
foreach {name text} {
    level "inverter input_low tests/cases/standby_inverter.spice inverter in=1\n"
    port "inverter input_low tests/cases/standby_inverter.spice inverter input=0\n"
    short "inverter input_low tests/cases/standby_inverter.spice\n"
    empty "# nothing\n"
    cell_file "inverter input_low tests/cases/missing.spice inverter in=0\n"
    cell "inverter input_low tests/cases/standby_inverter.spice buffer in=0\n"
    line "inverter input_low tests/cases/standby_inverter.spice resistive in=0\n"
} {
    standby_write $garbled $text
    lassign [run tclsh scripts/standby_devices.tcl $garbled $standby_out] code output
    check standby_devices_fails_$name [expr {$code != 0 && [string match *standby_devices:* $output]}] $output
}
check standby_devices_fails_missing_plan [expr {[lindex [run tclsh scripts/standby_devices.tcl tests/cases/none.txt $standby_out] 0] != 0}]
