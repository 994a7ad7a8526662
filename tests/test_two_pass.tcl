# the two-pass bench's readers (scripts/two_pass.tcl) on a start file written
# by hand in the form of ngspice's wrnodev; no ngspice is run

source scripts/two_pass.tcl

check two_pass_setting_one [expr {[pass::setting inv=1] eq {inv 1}}]
check two_pass_setting_two [expr {[pass::setting inv=0,wire=1.15] eq {inv 0 wire 1.15}}]
set found [answer pass::setting inv]
check two_pass_setting_garbled_fails [string match "error {unreadable setting 'inv'}" $found] $found
set found [answer pass::setting ""]
check two_pass_setting_empty_fails [string match "error {empty setting}" $found] $found

# only the nodes inside the instance, in order, and not a longer name that
# merely starts with it
set lines [pass::start_lines tests/cases/two_pass_start.ic xmacro]
check two_pass_start_instance [expr {$lines eq [list {.ic v(xmacro.xarray.xr0.xc0.q) = 0.398957} \
    {.ic v(xmacro.xarray.xr1.xc0.q) = 1.62} {.ic v(xmacro.wl3) = -2.5e-05}]}] $lines
set found [answer pass::start_lines tests/cases/two_pass_start.ic xother]
check two_pass_start_no_node_fails [string match "error {*holds no node of xother}" $found] $found
set found [answer pass::start_lines $scratch/two_pass_no_such.ic xmacro]
check two_pass_start_missing_fails [string match "error {cannot read *}" $found] $found
set channel [open $scratch/two_pass_nan.ic w]
puts $channel ".ic v(xmacro.wl0) = nan"
close $channel
set found [answer pass::start_lines $scratch/two_pass_nan.ic xmacro]
check two_pass_start_nan_fails [string match "error {*holds v(xmacro.wl0) as 'nan'}" $found] $found
set channel [open $scratch/two_pass_garbled.ic w]
puts $channel ".ic v(xmacro.wl0) = 0\nv(xmacro.wl1) 0.5"
close $channel
set found [answer pass::start_lines $scratch/two_pass_garbled.ic xmacro]
check two_pass_start_garbled_fails [string match "error {unreadable line *}" $found] $found

# figure lines as the benches echo them
set text "Doing analysis at TEMP = 0.000000\nerrors = 0\nwordline_level       =  1.62e+00\nread_margin_min = 0.809994\naccesses = 48"
check two_pass_figures [expr {[pass::figure_lines $text] eq [list {errors = 0} {read_margin_min = 0.809994} {accesses = 48}]}] [pass::figure_lines $text]
