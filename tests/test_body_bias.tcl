# the body-bias analysis's arithmetic and readers (scripts/body_bias.tcl) on
# known answers; no ngspice is run

source scripts/body_bias.tcl

proc near {value expected} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= 1e-9 * abs($expected) + 1e-30}]
}

# power: vdd sending 100 pA in, a -0.5 V pin taking 200 pA out, both orders
check bias_power_two_supplies [near [bias_power {1.98 1e-10 -0.5 -2e-10}] 2.98e-10]
check bias_power_order [near [bias_power {-0.5 -2e-10 1.98 1e-10}] 2.98e-10]
check bias_power_returned [near [bias_power {1.8 -1e-10}] -1.8e-10]

# the lower of drain and source is the source
check bias_terminals_forward [expr {[bias_terminals 1.0 1.5 -0.3] eq {1.0 1.5 -0.3}}]
set reversed [bias_terminals -0.5 -1.5 -1.8]
check bias_terminals_reversed [expr {[near [lindex $reversed 0] 1.0] && [near [lindex $reversed 1] 1.5] && [near [lindex $reversed 2] -0.3]}] $reversed

# the worst excess is the largest, whichever quantity and order
foreach order {{a b} {b a}} {
    set devices {}
    foreach name $order {
        lappend devices $name [dict get {a {1.0 1.0 -2.1} b {2.0 1.0 -1.0}} $name]
    }
    set worst [bias_worst_excess $devices 1.95]
    check bias_worst_[join $order _] [expr {[lindex $worst 1] eq "a" && [lindex $worst 2] eq "vbs" && [near [lindex $worst 0] 0.15]}] $worst
}
check bias_worst_inside [expr {[lindex [bias_worst_excess {a {1.0 1.0 -1.0}} 1.95] 0] == 0}]

# charge under a constant and a rising capacitance
check bias_charge_constant [near [lindex [bias_charge {0 1e-13 0.5 1e-13 1.0 1e-13}] end] 1e-13]
check bias_charge_rising [near [lindex [bias_charge {0 0 0.5 1e-13 1.0 2e-13}] end] 1e-13]
set answer [answer bias_charge {0.1 1e-13 0.5 1e-13}]
check bias_charge_offset_fails [string match "error {bias points do not start at 0}" $answer] $answer
set answer [answer bias_charge {0 1e-13 0.5 1e-13 0.3 1e-13}]
check bias_charge_falling_fails [string match "error {bias points not rising*}" $answer] $answer

# break-even
check bias_break_even_pays [near [bias_break_even 1e-13 1e-12] 0.1]
check bias_break_even_loses [expr {[bias_break_even 1e-13 -1e-12] eq "never"}]
check bias_break_even_zero [expr {[bias_break_even 1e-13 0] eq "never"}]
set answer [answer bias_break_even abc 1e-12]
check bias_break_even_garbled_fails [string match "error {break-even*}" $answer] $answer

# ngspice's name = value lines
set found [bias_values "i_row_0 = 1.5e-10\nnoise line\nvg_0 = 0.306"]
check bias_values_read [expr {[near [bias_get $found i_row_0] 1.5e-10] && [near [bias_get $found vg_0] 0.306]}] $found
set answer [answer bias_values "vg_0 = nan"]
check bias_values_nan_fails [string match "error {unreadable value 'nan'*}" $answer] $answer
set answer [answer bias_values "vg_0 = 1.2.3"]
check bias_values_garbled_fails [string match "error {unreadable value '1.2.3'*}" $answer] $answer
set answer [answer bias_get $found trip_0]
check bias_missing_figure_fails [string match "error {no figure trip_0*}" $answer] $answer

# the balance of the bias pin: meters against the devices' own currents
check bias_balance_agrees [expr {[answer bias_check_balance {bias_pin -2.00e-10 reported -2.01e-10} here] eq ""}]
set answer [answer bias_check_balance {bias_pin -2.0e-10 reported -1.0e-10} here]
check bias_balance_half_fails [string match "error {here: the bias pin carries*}" $answer] $answer
set answer [answer bias_check_balance {bias_pin 2.0e-10 reported -2.0e-10} here]
check bias_balance_sign_fails [string match "error {here: the bias pin carries*}" $answer] $answer

# the row rewritten with its bodies on pwell, and a row it cannot rewrite
set row [bias_row cells/row.spice]
check bias_row_bodies [expr {[regexp -all -line {vg_cells pwell bitcell$} $row] == 16 && [regexp -line {^xfooter vg fg vss footer_body } $row]}]
set channel [open $scratch/bias_row_no_footer.spice w]
puts $channel [regsub -line -all {^xfooter .*$} [read_text cells/row.spice] ""]
close $channel
set answer [answer bias_row $scratch/bias_row_no_footer.spice]
check bias_row_no_footer_fails [string match "error {*is not the row of sixteen cells*}" $answer] $answer
set answer [answer bias_row $scratch/bias_no_such_row.spice]
check bias_row_missing_fails [string match "error {cannot read *}" $answer] $answer
