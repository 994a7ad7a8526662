# crossing table from run folders made here, against known answers

proc crossings_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one case of a run folder: signoff's exit code and words, and the run logs
# by folder name
proc crossings_case {out bench crossing code said logs} {
    set base [file join $out runs $bench $crossing]
    crossings_write $base.code "$code\n"
    crossings_write $base.txt $said
    crossings_write [file join $base netlists array.schematic.spice] ""
    foreach {folder text} $logs {
        crossings_write [file join $base spec $bench $folder run.log] $text
    }
}

# errors, split_min and vg of the four retention cases, in the order given
proc crossings_tree {out retention_order} {
    file delete -force $out
    crossings_write [file join $out plan] "block_precharge slow_hot\naccess slow_hot\nretention slow_hot\noffset slow_hot\naccess slow_wire\n"
    crossings_case $out block_precharge slow_hot 0 "block_precharge slow_hot: restore_ns=0.9673\n" \
        {slow_hot "t_restore           =  9.673e-10 targ=  2.0e-09 trig=  1.03e-09\nrestore_ns = 0.9673\nequal_ns = 0.8074\nbl_v = 1.62\n"}
    crossings_case $out access slow_hot 1 "access slow_hot: t_access_ns=5.2\nrow access_time, missed: 5.2 ns (at most 5) at slow_hot\nrow bitline_split, met: 0.9 V\n" \
        {slow_hot "start_errors = 0\nsplit_v = 0.9\nt_access_ns = 5.2\nop_points = 1\n"}
    crossings_case $out access slow_wire 0 "access slow_wire: t_access_ns=4.5\n" \
        {slow_wire "split_v = 1.4\nt_access_ns = 4.5\n"}
    set text ""
    foreach {errors split vg} $retention_order {
        append text "op_errors = 0\nerrors = $errors\nvg = $vg\nsplit_min = $split\n"
    }
    crossings_case $out retention slow_hot 0 "retention slow_hot: errors=0..2\n" [list slow_hot $text]
    set logs {}
    for {set sample 1} {$sample <= 20} {incr sample} {
        lappend logs slow_hot_sample_$sample "offset_v = [expr {0.001 * ($sample - 10.5)}]\n"
    }
    crossings_case $out offset slow_hot 0 "offset slow_hot mismatch: offset_v=-0.0095..0.0095\n" $logs
}

proc crossings_table {out} {
    return [run tclsh scripts/crossings.tcl table $out tests/cases/crossings_limits.toml tests/cases/crossings_config.toml]
}

proc crossings_row {output bench crossing figure} {
    foreach line [split $output \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $bench && [lindex $cells 1] eq $crossing && [lindex $cells 3] eq $figure} {
            return $cells
        }
    }
    return {}
}

# known answers, with the retention cases in both orders
foreach {order cases} {
    forward {0 1.2 0.02 2 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
    reverse {0 1.1 0.4 0 1.5 0.03 2 0.8 0.45 0 1.2 0.02}
} {
    set out [file join $scratch crossings_$order]
    crossings_tree $out $cases
    lassign [crossings_table $out] code output
    check crossings_${order}_passes [expr {$code == 0}] $output
    check crossings_${order}_errors_worst [expr {[lrange [crossings_row $output retention slow_hot errors] 4 6] eq {2 {at most 0} missed}}] $output
    check crossings_${order}_split_least [expr {[lindex [crossings_row $output retention slow_hot split_min] 4] eq "0.8"}] $output
    check crossings_${order}_vg_greatest [expr {[lindex [crossings_row $output retention slow_hot vg] 4] eq "0.45"}] $output
}

set out [file join $scratch crossings_forward]
lassign [crossings_table $out] code output
check crossings_access_missed [expr {[lrange [crossings_row $output access slow_hot t_access_ns] 4 6] eq {5.2 {at most 5.0; stretch at most 4.0} missed}}] $output
check crossings_stretch_missed [expr {[lindex [crossings_row $output access slow_wire t_access_ns] 6] eq "met, stretch missed"}] $output
check crossings_wire_conditions [expr {[lindex [crossings_row $output access slow_wire t_access_ns] 2] eq "ss, 1.62 V, 0 C, wire 1.15"}] $output
check crossings_split_met [expr {[lrange [crossings_row $output access slow_hot split_v] 4 6] eq {0.9 {at least 0} met}}] $output
check crossings_block_no_row [expr {[lrange [crossings_row $output block_precharge slow_hot restore_ns] 4 7] eq {0.9673 {no row} {no row} schematic}}] $output

# sample sigma of 0.5 mV steps about zero: sqrt(35) mV, not the population's 5.766
check crossings_offset_sigma [expr {[lrange [crossings_row $output offset slow_hot {offset_v sigma}] 4 6] eq {0.005916 {at most 0.54} met}}] $output
check crossings_split_over_sigma [expr {[lindex [crossings_row $output "access, offset" slow_hot "split over offset sigma"] 4] eq "152.1"}] $output
check crossings_miss_count [string match "*missed = 2*" $output] $output

# a layout-taken cell is named
crossings_write [file join $out runs access slow_hot netlists array.extracted.spice] ""
lassign [crossings_table $out] code output
check crossings_extracted_named [expr {[lindex [crossings_row $output access slow_hot t_access_ns] 7] eq "extracted array"}] $output

# inputs that must fail
set out [file join $scratch crossings_broken]
crossings_tree $out {0 1.2 0.02 0 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
file delete [file join $out runs retention slow_hot spec retention slow_hot run.log]
lassign [crossings_table $out] code output
check crossings_missing_log_fails [expr {$code != 0 && [string match "*cannot read*" $output]}] $output

crossings_tree $out {0 1.2 0.02 0 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
file copy -force tests/cases/crossings_garbled.log [file join $out runs access slow_hot spec access slow_hot run.log]
lassign [crossings_table $out] code output
check crossings_garbled_fails [expr {$code != 0 && [string match "*unreadable value '2.7Warning:'*" $output]}] $output

crossings_tree $out {0 1.2 0.02 0 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
crossings_write [file join $out runs access slow_hot.txt] "access slow_hot: ngspice: Error: x; see run.log\nrow access_time, not measured: 1 of 1 runs gave no value\n"
lassign [crossings_table $out] code output
check crossings_crash_fails [expr {$code != 0 && [string match "*could not run*" $output]}] $output

crossings_tree $out {0 1.2 0.02 0 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
file delete -force [file join $out runs offset slow_hot spec offset slow_hot_sample_20]
lassign [crossings_table $out] code output
check crossings_short_samples_fail [expr {$code != 0 && [string match "*19 mismatch samples*" $output]}] $output

crossings_tree $out {0 1.2 0.02 0 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
crossings_write [file join $out runs block_precharge slow_hot spec block_precharge slow_hot run.log] "restore_ns = 0.9\nrestore_ns = 1.1\nequal_ns = 0.8\nbl_v = 1.62\n"
lassign [crossings_table $out] code output
check crossings_twice_printed_fails [expr {$code != 0 && [string match "*printed 2 times*" $output]}] $output

crossings_tree $out {0 1.2 0.02 0 0.8 0.45 0 1.5 0.03 0 1.1 0.4}
crossings_write [file join $out runs retention slow_hot spec retention slow_hot run.log] "errors = 0\nvg = nan\nsplit_min = 1.2\n"
lassign [crossings_table $out] code output
check crossings_nan_fails [expr {$code != 0}] $output

file delete [file join $out plan]
lassign [crossings_table $out] code output
check crossings_missing_plan_fails [expr {$code != 0}] $output
