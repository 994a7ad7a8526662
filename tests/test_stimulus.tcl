# host stimulus and clock typed by scripts/stimulus.tcl

set stimulus $scratch/stimulus.spice
set clock $scratch/clock.txt
lassign [run tclsh scripts/stimulus.tcl march_ends 5 $stimulus $clock] code output
check stimulus_runs [expr {$code == 0}] $output
set text [read_text $stimulus]

# first access: its clock edge is 4 clocks after the clock starts, and the
# host moves half a clock before it, so req rises at 13.75 ns
check stimulus_request_edge [regexp {vrequest req 0 PWL\(0 0 13\.750n 0 13\.850n \{vdd\} 16\.250n \{vdd\} 16\.350n 0 } $text] [string range $text 0 400]

# the first access writes word 0 with the flipped pattern: bit 0 is 1, and
# the data turns to its complement as en falls, 4 clocks after the edge
check stimulus_data_then_complement [regexp {vdata0 host_d0 0 PWL\(0 0 13\.750n 0 13\.850n \{vdd\*abs\(1-inv\)\} 25\.000n \{vdd\*abs\(1-inv\)\} 25\.100n \{vdd\*abs\(0-inv\)\} } $text]
check stimulus_data_bit1 [regexp {vdata1 host_d1 0 PWL\(0 0 13\.750n 0 13\.850n \{vdd\*abs\(0-inv\)\}} $text]

# a3 rises for word 8, the third access
check stimulus_address_bit3 [regexp {vaddress3 host_a3 0 PWL\(0 0 53\.750n 0 53\.850n \{vdd\}} $text]

# clock edges every 2.5 ns from 5 ns, high for half a period
set edges [read_text $clock]
check stimulus_clock_first [regexp {\n0 0s\n5\.0000e-9 1s\n6\.2500e-9 0s\n7\.5000e-9 1s\n} $edges] [string range $edges 0 200]
check stimulus_clock_count [expr {[regexp -all -line {^\S+ 1s$} $edges] == 135}]

foreach arguments [list {} [list nokit 5 $stimulus $clock] [list macro soon $stimulus $clock] [list macro 5 $stimulus]] {
    lassign [run tclsh scripts/stimulus.tcl {*}$arguments] code output
    check "stimulus_refuses {$arguments}" [expr {$code != 0}] $output
}
