# the offset search of the offset benches (benches/include/offset_search.spice)
# on a behavioural comparator of known threshold, in ngspice

proc offset_search {name threshold {changes {}}} {
    set text [read_text tests/cases/offset_search.sp]
    set text [string map [list threshold=0.023 threshold=$threshold ../../benches [file normalize benches]] $text]
    set text [string map $changes $text]
    set deck [file join $::scratch offset_search_$name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [run ngspice -b $deck] code output
    if {[regexp -line {^offset_v = (\S+)$} $output -> value]} {
        return $value
    }
    return none
}

# within the 1 mV step of the search, either sign
set found [offset_search positive 0.023]
check offset_search_positive [expr {$found ne "none" && abs($found - 0.023) < 0.001}] $found
set found [offset_search negative -0.037]
check offset_search_negative [expr {$found ne "none" && abs($found + 0.037) < 0.001}] $found

# outside the bracket at either end, or with no output to read, nothing is printed
check offset_search_above_range [expr {[offset_search above 0.2] eq "none"}]
check offset_search_below_range [expr {[offset_search below -0.2] eq "none"}]
check offset_search_no_output [expr {[offset_search no_output 0.023 {"decide q 0" "decide out 0" "cq q" "cq out"}] eq "none"}]
