# the control-language checks of benches/include on known levels

set cell_check [file normalize benches/include/cell_check.spice]
set access_check [file normalize benches/include/access_check.spice]

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# one row with vg at 0.3 V, so 0.8 of its 1.5 V rail is 1.2 V. Column 3
# (bit 1) splits by 0.2 V, column 9 by 1.1 V, column 12 (bit 0) by 1.3 V,
# which passes though it is under 0.8 of vdd, and column 5 (bit 1) holds
# the wrong state at full split
proc row_deck {path inv {vg xr0.vg}} {
    global cell_check
    set lines [list "* cell check on known levels" "vdd vdd 0 1.8" "vvg $vg 0 0.3"]
    set levels {3 {0.9 0.7} 5 {0.3 1.8} 9 {1.4 0.3} 12 {0.3 1.6}}
    for {set column 0} {$column < 16} {incr column} {
        if {[dict exists $levels $column]} {
            lassign [dict get $levels $column] q qb
        } elseif {$column % 2} {
            lassign {1.8 0.3} q qb
        } else {
            lassign {0.3 1.8} q qb
        }
        lappend lines "vq$column xr0.xc$column.q 0 $q" "vqb$column xr0.xc$column.qb 0 $qb"
    }
    lappend lines ".control" "set rows = ( 0 )" "set prefix = xr" "set sep = ." "set inv = $inv" \
        "tran 1n 2n" ".include $cell_check" ".endc" ".end"
    write_deck $path $lines
}

row_deck $scratch/cells.sp 0
lassign [run ngspice -b $scratch/cells.sp] code output
check cell_check_runs [expr {$code == 0}] $output
check cell_check_wrong_state_is_least [regexp -line {^op_split_min = -1\.5$} $output] $output
check cell_check_errors [regexp -line {^op_errors = 3$} $output] $output
check cell_check_vg [regexp -line {^op_vg_row0 = 0\.3$} $output] $output

# the inverse pattern turns every cell but column 5 into an error
row_deck $scratch/cells_inverse.sp 1
lassign [run ngspice -b $scratch/cells_inverse.sp] code output
check cell_check_inverse_errors [regexp -line {^op_errors = 15$} $output] $output

# a row whose vg is missing is an ngspice error, which voids a run
row_deck $scratch/cells_missing.sp 0 xr1.vg
lassign [run ngspice -b $scratch/cells_missing.sp] code output
check cell_check_missing_node [regexp -line {^Error: } $output] $output

# three accesses from an edge at 10 ns with 2.5 ns clocks: a write and a
# read of word 5, whose wordline pulses, then a read of word 7 (the same
# bits) whose wordline never rises. q0 sits at 0.5 V where both words want
# 1, and q2 is high only from 38 to 40 ns, around the first read's sample,
# and at 0.2 V before and after.
proc access_deck {path flip} {
    global access_check
    set lines [list "* access check on known levels" "vdd vdd 0 1.8" \
        "vwl5 wl5 0 PWL(0 0 12.9n 0 13n 1.8 17.4n 1.8 17.5n 0 32.9n 0 33n 1.8 37.4n 1.8 37.5n 0)" \
        "vwl7 wl7 0 0" "vq0 q0 0 0.5" "vq2 q2 0 PWL(0 0.2 37.9n 0.2 38n 1.8 39.9n 1.8 40n 0.2)"]
    for {set column 1} {$column < 16} {incr column} {
        if {$column != 2} {
            lappend lines "vq$column q$column 0 [expr {$column % 2 ? 0 : 1.8}]"
        }
    }
    lappend lines ".control" "set inv = 0" "set wordline = wl" "let period = 2.5n" "let first_edge = 10n" \
        "tran 0.1n 80n" "let since = time - first_edge" "setscale since" "let vhalf = 0.9" \
        "let read_margin_min = 1.8" "let accesses = 0" "let read_errors = 0" "set flip = $flip"
    foreach {access word read} {0 5 0 1 5 1 2 7 1} {
        lappend lines "set access = $access" "set word = $word" "set read = $read" ".include $access_check"
    }
    lappend lines {echo "accesses = $&accesses"} {echo "read_errors = $&read_errors"} \
        {echo "read_margin_min = $&read_margin_min"} ".endc" ".end"
    write_deck $path $lines
}

# q0 fails both reads by 0.4 V, and q2 the second by 0.7 V
access_deck $scratch/access.sp 0
lassign [run ngspice -b $scratch/access.sp] code output
check access_check_runs [expr {$code == 0}] $output
check access_check_counts_pulses [regexp -line {^accesses = 2$} $output] $output
check access_check_errors [regexp -line {^read_errors = 3$} $output] $output
check access_check_margin [regexp -line {^read_margin_min = -0\.7$} $output] $output

# the flipped pattern fails every bit but q0 in the first read, and every
# bit but q0 and q2 in the second
access_deck $scratch/access_flipped.sp 1
lassign [run ngspice -b $scratch/access_flipped.sp] code output
check access_check_flipped_errors [regexp -line {^read_errors = 29$} $output] $output
check access_check_flipped_margin [regexp -line {^read_margin_min = -0\.9$} $output] $output
