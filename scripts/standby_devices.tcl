#!/usr/bin/env tclsh
# every periphery device that is off in standby with more than half the
# supply across it, with its leakage at ff_hot and tt, from an operating
# point of each block with its inputs at their standby levels; run from the
# project root as tclsh scripts/standby_devices.tcl PLAN [OUT]

set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set corners {ff_hot {ff 1.98 100} tt {tt 1.8 27}}
set gmin 1e-17

proc fail {message} {
    puts stderr "standby_devices: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ports and devices of one subcircuit; a device is {name type drain gate
# source body width length}
proc read_cell {path cell} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [list $ports $devices]
        }
        if {[string match x* [lindex $words 0]] && [regexp {^sky130_fd_pr__([np])fet_01v8$} [lindex $words 5] -> type]} {
            if {![regexp {(?:^| )w=([0-9.e+-]+)} $line -> width] || ![regexp {(?:^| )l=([0-9.e+-]+)} $line -> length]} {
                fail "no w or l on $line"
            }
            lappend devices [list [lindex $words 0] ${type}fet {*}[lrange $words 1 4] $width $length]
        } elseif {[string match c* [lindex $words 0]]} {
            continue
        } else {
            fail "unread line in $cell: $line"
        }
    }
    fail "no subcircuit $cell in $path"
}

# a plan line: block case cell_file cell, then port=level and @node=level,
# where a level is 0 or vdd and an unnamed port is left to the circuit
proc read_plan {path} {
    set plan {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            fail "short plan line: $line"
        }
        set levels {}
        set holds {}
        foreach word [lrange $words 4 end] {
            if {![regexp {^(@?)(\w+)=(0|vdd)$} $word -> held node level]} {
                fail "bad level $word in: $line"
            }
            if {$held eq "@"} {
                dict set holds $node $level
            } else {
                dict set levels $node $level
            }
        }
        lappend plan [list {*}[lrange $words 0 3] $levels $holds]
    }
    if {[llength $plan] == 0} {
        fail "empty plan $path"
    }
    return $plan
}

# top-level net of a node of the block
proc net {node ports levels} {
    if {$node eq "vdd"} {
        return vdd
    }
    if {$node eq "vss" || $node eq "0"} {
        return 0
    }
    if {$node in $ports} {
        if {[dict exists $levels $node]} {
            return [expr {[dict get $levels $node] eq "vdd" ? "vdd" : "0"}]
        }
        return port_$node
    }
    return xblock.$node
}

proc deck {corner cell_file cell ports devices levels holds} {
    global library corners gmin
    lassign [dict get $corners $corner] process vdd temp
    set connections {}
    foreach port $ports {
        lappend connections [net $port $ports $levels]
    }
    set lines [list "* standby devices at $corner" ".lib $library $process" ".temp $temp" \
        ".option gmin=$gmin" ".param wire=1" ".include [file normalize $cell_file]" "vsupply vdd 0 $vdd" \
        "xblock [join $connections] $cell"]
    foreach {node level} $holds {
        lappend lines ".nodeset v([net $node $ports $levels])=[expr {$level eq "vdd" ? $vdd : 0}]"
    }
    lappend lines ".control" "op" "echo \"supply = \$&i(vsupply)\""
    foreach device $devices {
        lassign $device name type drain gate source
        foreach {terminal node} [list d $drain g $gate s $source] {
            set point [net $node $ports $levels]
            set value [expr {$point eq "0" ? "0" : "\$&v($point)"}]
            lappend lines "echo \"${name}_v$terminal = $value\""
        }
        foreach part {id igidl igisl ibd ibs} {
            lappend lines "echo \"${name}_$part = \$&@m.xblock.$name.msky130_fd_pr__${type}_01v8\[$part\]\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc run_deck {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        fail "ngspice failed on $path: [string range $output end-400 end]"
    }
    set channel [open [file rootname $path].log w]
    puts $channel $output
    close $channel
    if {[regexp -line {Transient op|^Error} $output]} {
        fail "$path: an error or a transient operating point"
    }
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            fail "unparsed value $name = $value in $path"
        }
        dict set found $name $value
    }
    if {![dict exists $found supply]} {
        fail "no operating point in $path: [string range $output end-400 end]"
    }
    return $found
}

# off: the gate within 0.1 V of the source side (the lower terminal of an
# nfet, the upper of a pfet); across: more than half the supply between
# drain and source
proc off_across {type vd vg vs vdd} {
    set low [expr {min($vd, $vs)}]
    set high [expr {max($vd, $vs)}]
    if {$type eq "nfet"} {
        set off [expr {$vg - $low < 0.1}]
    } else {
        set off [expr {$high - $vg < 0.1}]
    }
    return [expr {$off && $high - $low > $vdd / 2}]
}

proc value {found key} {
    if {![dict exists $found $key]} {
        fail "no $key in the run"
    }
    return [dict get $found $key]
}

if {$argc < 1} {
    fail "usage: standby_devices.tcl PLAN \[OUT\]"
}
set plan [read_plan [lindex $argv 0]]
set out [expr {$argc > 1 ? [lindex $argv 1] : "build/standby_devices"}]
file mkdir $out

puts "devices off in standby with more than half the supply across them (pA)"
puts [format "%-14s %-12s %-14s %-5s %-6s %-5s %-7s %10s %10s" block case device type w l vds ff_hot tt]
foreach entry $plan {
    lassign $entry block case cell_file cell levels holds
    lassign [read_cell $cell_file $cell] ports devices
    foreach port [dict keys $levels] {
        if {$port ni $ports} {
            fail "$cell has no port $port"
        }
    }
    set listed {}
    foreach corner [dict keys $corners] {
        set vdd [lindex [dict get $corners $corner] 1]
        set found [run_deck [file join $out ${block}_${case}_$corner.sp] [deck $corner $cell_file $cell $ports $devices $levels $holds]]
        set supply($corner) [expr {abs([value $found supply])}]
        set sum($corner) 0
        foreach device $devices {
            lassign $device name type
            set vd [value $found ${name}_vd]
            set vg [value $found ${name}_vg]
            set vs [value $found ${name}_vs]
            set leakage 0
            foreach part {id igidl igisl ibd ibs} {
                set leakage [expr {$leakage + abs([value $found ${name}_$part])}]
            }
            if {[off_across $type $vd $vg $vs $vdd]} {
                dict set listed $name $corner [list [expr {abs($vd - $vs)}] $leakage]
                set sum($corner) [expr {$sum($corner) + $leakage}]
            }
        }
    }
    foreach device $devices {
        lassign $device name type drain gate source body width length
        if {![dict exists $listed $name]} {
            continue
        }
        set row [list $block $case $name $type $width $length]
        set first [lindex [dict get $listed $name] 1]
        lappend row [format %.2f [lindex $first 0]]
        foreach corner [dict keys $corners] {
            if {[dict exists $listed $name $corner]} {
                lappend row [format %.3g [expr {1e12 * [lindex [dict get $listed $name $corner] 1]}]]
            } else {
                lappend row -
            }
        }
        puts [format "%-14s %-12s %-14s %-5s %-6s %-5s %-7s %10s %10s" {*}$row]
    }
    puts [format "%-14s %-12s %-14s %-26s %10.3g %10.3g" $block $case "listed" "" [expr {1e12 * $sum(ff_hot)}] [expr {1e12 * $sum(tt)}]]
    puts [format "%-14s %-12s %-14s %-26s %10.3g %10.3g" $block $case "supply" "" [expr {1e12 * $supply(ff_hot)}] [expr {1e12 * $supply(tt)}]]
}
