# the control line measure of the control driver's bench
# (benches/include/line_settle.spice) on straight ramps of known timing

proc line_settle {name {changes {}}} {
    set text [string map [list ../../benches [file normalize benches]] [read_text tests/cases/line_settle.sp]]
    set deck [file join $::scratch line_settle_$name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [string map $changes $text]
    close $channel
    lassign [run ngspice -b $deck] code output
    set figures {}
    foreach name {edge_ns settle_ns} {
        if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc near {figures name value} {
    return [expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) < 0.005}]
}

# the slowest edge is se's fall, and the latest line is se's fall too
lassign [line_settle se_fall] figures output
check line_settle_edge [near $figures edge_ns 0.8] $figures
check line_settle_settle [near $figures settle_ns 1.05] $figures

# the slowest edge moved to pre_n's rise (0.8 of 1.5 ns) and the latest
# line to its 90 % at 2.55 ns, 1.5 ns after its input
lassign [line_settle pre_n_rise {"1.2n 0 1.7n" "1.2n 0 2.7n" "5.4n 0)\nvse_column" "5.4n 0)\nvse_column" "5.2n {vdd} 6.2n 0" "5.2n {vdd} 5.3n 0"}] figures output
check line_settle_edge_other_line [near $figures edge_ns 1.2] $figures
check line_settle_settle_other_line [near $figures settle_ns 1.5] $figures

# a line that never rises leaves its measures failed
lassign [line_settle flat_line {"1.2n 0 1.4n {vdd} 5.2n {vdd} 5.3n 0" "1.2n 0 1.4n 0 5.2n 0 5.3n 0"}] figures output
check line_settle_flat_line_fails [regexp {failed} $output] $figures
