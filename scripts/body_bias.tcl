#!/usr/bin/env tclsh
# operating points of one standby row whose n-channel devices sit in a p-well
# isolated by deep n-well, against the p-well's reverse bias, at ff_hot and
# tt, beside the same row as drawn today; run from the project root as
# tclsh scripts/body_bias.tcl [OUT]

set bias_library [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.tech combined sky130.lib.spice]
set bias_corners {ff_hot {ff 1.98 100} tt {tt 1.8 27}}
set bias_biases {0 0.1 0.2 0.3 0.5 0.75 1.0 1.5}
set bias_gmin 1e-17
set bias_rows 16

# the kit's documented range of nfet_01v8 and pfet_01v8 (V)
set bias_range_limit 1.95

# wells of one row (um2, um), from the drawn cell (2.2 by 5.7 um, two
# n-channel bands of 1.81 um beside a 2.08 um n-well), the row ends of
# 15.7 um that hold the footer halves, a wall of 1.52 um wherever two wells
# meet and 1.03 um of deep n-well beyond every p-well
#   row_footer: each row its own well, footer inside it
#   row: each row its own well, footer outside it in the substrate
#   pair: two mirrored rows share one well, footers outside
set bias_attempts {
    row_footer {footer well   well_area 241.1 well_perimeter 273.6 deep_area 505.0 deep_perimeter 23.3}
    row        {footer sub    well_area 127.4 well_perimeter 148.0 deep_area 274.1 deep_perimeter 19.4}
    pair       {footer sub    well_area 127.4 well_perimeter 112.9 deep_area 245.7 deep_perimeter 17.8}
}

# the p-well of the switches and drivers at the bias rail
set bias_rail_well {area 10 perimeter 14}

proc bias_read {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc bias_write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# name = value lines of an ngspice log; a value that is not a number fails
proc bias_values {output} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "unreadable value '$value' of $name"
        }
        dict set found $name $value
    }
    return $found
}

proc bias_get {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name in the ngspice output"
    }
    return [dict get $found $name]
}

# power that the supplies deliver: pairs of supply voltage and the current
# that it sends into the circuit
proc bias_power {supplies} {
    set power 0.0
    foreach {voltage current} $supplies {
        set power [expr {$power + $voltage * $current}]
    }
    return $power
}

# an nfet's VGS, VDS and VBS from its instance figures, with the lower of
# drain and source as the source
proc bias_terminals {vgs vds vbs} {
    if {$vds < 0} {
        return [list [expr {$vgs - $vds}] [expr {-$vds}] [expr {$vbs - $vds}]]
    }
    return [list $vgs $vds $vbs]
}

# the largest excess of any of VGS, VDS and -VBS over the range limit, as
# {excess name quantity value}; 0 excess when every device is inside
proc bias_worst_excess {devices limit} {
    set worst [list 0.0 "" "" 0.0]
    foreach {name terminals} $devices {
        foreach quantity {vgs vds vbs} value $terminals {
            set size [expr {$quantity eq "vbs" ? -$value : $value}]
            set excess [expr {$size - $limit}]
            if {$excess > [lindex $worst 0]} {
                set worst [list $excess $name $quantity $value]
            }
        }
    }
    return $worst
}

# charge into a capacitance C(v) from 0 to each swept v, trapezoids on the
# sweep's points; pairs of v and C, v rising from 0
proc bias_charge {points} {
    set charge 0.0
    set previous {}
    set charges {}
    foreach {voltage capacitance} $points {
        if {$previous ne ""} {
            lassign $previous low low_capacitance
            if {$voltage <= $low} {
                error "bias points not rising at $voltage"
            }
            set charge [expr {$charge + 0.5 * ($capacitance + $low_capacitance) * ($voltage - $low)}]
        } elseif {$voltage != 0} {
            error "bias points do not start at 0"
        }
        lappend charges $voltage $charge
        set previous [list $voltage $capacitance]
    }
    return $charges
}

# seconds of idle time after which a cycle of entry and wake has paid for
# itself, or never when the mode saves nothing
proc bias_break_even {energy saving} {
    if {![string is double -strict $energy] || ![string is double -strict $saving] || $energy < 0} {
        error "break-even of '$energy' J against '$saving' W"
    }
    if {$saving <= 0} {
        return never
    }
    return [expr {$energy / $saving}]
}

proc bias_format {value} {
    if {$value eq "never"} {
        return never
    }
    return [format %.3e $value]
}

# the row with the bodies of its cells on pwell, its footer's body on
# footer_body, and a meter between the pull-down sources and vg
proc bias_row {path} {
    set text [bias_read $path]
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt row (.*) vdd vss$} $line -> ports]} {
            set line ".subckt row_well $ports vdd vss pwell footer_body"
            incr count
        } elseif {[regsub {^(xc\d+ .*) vdd vg vss bitcell$} $line {\1 vdd vg_cells pwell bitcell} line]} {
            incr count
        } elseif {[regsub {^(xfooter vg fg vss) vss } $line {\1 footer_body } line]} {
            incr count
        } elseif {$line eq ".ends row"} {
            set line "vmeter vg_cells vg 0\n.ends row_well"
            incr count
        }
        lappend lines $line
    }
    if {$count != 19} {
        error "$path is not the row of sixteen cells and a footer that this script rewrites"
    }
    return [join $lines \n]
}

proc bias_nfet {name drain gate source body width length} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * $width + 0.58}]
    return "$name $drain $gate $source $body sky130_fd_pr__nfet_01v8 w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc bias_pfet {name drain gate source body width length} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * $width + 0.58}]
    return "$name $drain $gate $source $body sky130_fd_pr__pfet_01v8 w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# the nfets that sit in the row's p-well, as instance paths
proc bias_well_devices {footer} {
    set devices {}
    for {set column 0} {$column < 16} {incr column} {
        foreach device {xpd_q xpd_qb xpg_q xpg_qb} {
            lappend devices xrow.xc$column.$device
        }
    }
    if {$footer eq "well"} {
        lappend devices xrow.xfooter
    }
    return $devices
}

proc bias_nfet_figure {path part} {
    return "@m.$path.msky130_fd_pr__nfet_01v8\[$part\]"
}

# every supply of the isolated row enters through a 0 V meter, so the pin
# currents are the meters' currents. The kit's pw2dn and ps2dn diodes carry a
# series resistance of 900e-12 ohm, whose conductance loses the anode current
# to rounding (a meter on a pw2dn anode at -0.5 V reads 0 A against 32 pA at
# its cathode), so each diode's anode sits on a node that a source holds and
# the bias pin's current is taken from the other meters.
proc bias_deck {folder corner attempt} {
    global bias_library bias_corners bias_attempts bias_gmin bias_biases bias_rail_well
    lassign [dict get $bias_corners $corner] process vdd temp
    set shape [dict get $bias_attempts $attempt]
    set footer [dict get $shape footer]
    set bitlines [string repeat {bitline } 32]
    set today_bitlines [string repeat {today_bitline } 32]
    set footer_body [expr {$footer eq "well" ? "pwell" : "sub"}]
    set lines [list "* isolated row at $corner, $attempt" ".lib $bias_library $process" ".temp $temp" \
        ".param vdd=$vdd bias=0" ".option gmin=$bias_gmin" \
        ".include [file normalize cells/bitcell.spice]" ".include [file normalize cells/row.spice]" \
        ".include [file normalize [file join $folder row_well.spice]]"]

    # today's row, its bodies on the substrate
    lappend lines "vtoday today_vdd 0 {vdd}" "vtoday_bitline today_bitline 0 {vdd}" \
        "xtoday ${today_bitlines}0 0 today_vdd 0 row"

    # supplies of the isolated row
    foreach {supply node value} {row row_vdd vdd bitline bitline vdd periphery periphery_vdd vdd timer timer_vdd vdd \
            well_deep well_deep vdd deep deep vdd bias rail -bias} {
        lappend lines "v$supply ${supply}_source 0 {$value}" "vm_$supply ${supply}_source $node 0"
    }
    lappend lines "vm_sub 0 sub 0"
    lappend lines "xrow ${bitlines}sub sub row_vdd sub pwell $footer_body row_well"

    # junctions of the wells; the deep n-well's share of one row
    lappend lines "xwell rail well_deep sky130_fd_pr__model__parasitic__diode_pw2dn area=[dict get $shape well_area] perim=[dict get $shape well_perimeter]" \
        "xrail_well rail well_deep sky130_fd_pr__model__parasitic__diode_pw2dn area=[dict get $bias_rail_well area] perim=[dict get $bias_rail_well perimeter]" \
        "xdeep sub deep sky130_fd_pr__model__parasitic__diode_ps2dn area=[dict get $shape deep_area] perim=[dict get $shape deep_perimeter]"

    # switches at the bias rail: sleep holds pwell on the rail in standby,
    # wake takes it to vss; both in the rail's own p-well
    lappend lines [bias_nfet xsleep pwell sleep rail rail 0.42 0.15] \
        [bias_nfet xwake wake_drain wake pwell rail 1 0.15] "vm_wake sub wake_drain 0"

    # drivers between vdd and the rail; idle is high once the timer has run
    # out. Long channels, because a 0.42/0.15 pfet_01v8 leaks 6.5 nA off at
    # ff_hot, twice the array.
    lappend lines [bias_pfet xwake_up wake idle periphery_vdd periphery_vdd 0.42 0.5] \
        [bias_nfet xwake_down wake_down_drain idle rail rail 0.42 0.5] "vm_wake_down wake wake_down_drain 0" \
        [bias_pfet xsleep_up sleep wake periphery_vdd periphery_vdd 0.42 0.5] \
        [bias_nfet xsleep_down sleep_down_drain wake rail rail 0.42 0.5] "vm_sleep_down sleep sleep_down_drain 0"

    # idle timer: the wordline charges timer through an nfet, an off nfet
    # discharges it, and a long inverter senses it. An off pfet as the
    # charger floated timer to the inverter's threshold at tt (41 nA); the
    # nfet charger's gate sits below its source, so the decay wins.
    lappend lines "vwl wl 0 0" \
        [bias_nfet xcharge timer_vdd wl timer sub 0.42 0.15] \
        [bias_nfet xdecay timer sub sub sub 0.42 0.15] \
        [bias_nfet xtimer_cap sub timer sub sub 2 2] \
        [bias_pfet xsense_up idle timer timer_vdd timer_vdd 0.42 1] \
        [bias_nfet xsense_down idle timer sub sub 0.42 1]

    # trip point of a cell inverter between vdd and the standby vg, its
    # nfet body on the bias rail
    lappend lines "vtrip_ground trip_ground 0 0" \
        "xtrip_up trip trip trip_vdd trip_vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "vtrip_vdd trip_vdd 0 {vdd}" \
        "xtrip_down trip trip trip_ground trip_body sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86" \
        "vtrip_body trip_body 0 {-bias}"

    for {set column 0} {$column < 16} {incr column} {
        set high [expr {$column % 2}]
        foreach row {xrow xtoday} {
            lappend lines ".nodeset v($row.xc$column.q)=[expr {$high ? "{vdd}" : 0}] v($row.xc$column.qb)=[expr {$high ? 0 : "{vdd}"}]"
        }
    }
    lappend lines ".nodeset v(timer)=0 v(idle)={vdd} v(wake)={-bias} v(sleep)={vdd}"

    lappend lines ".control" "set numdgt=10"
    set index 0
    foreach bias $bias_biases {
        lappend lines "alterparam bias=$bias" "reset" "op" {*}[bias_measure $index $footer] \
            "alter vtrip_ground dc=\$&v(xrow.vg)" "op" "echo \"trip_$index = \$&v(trip)\""
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# echo lines of one operating point, each name ending in the bias index
proc bias_measure {index footer} {
    set lines {}
    foreach supply {row bitline periphery timer well_deep deep sub} {
        lappend lines "echo \"i_${supply}_$index = \$&i(vm_$supply)\""
    }
    lappend lines "let today = -i(vtoday) - i(vtoday_bitline)" "echo \"today_$index = \$&today\"" \
        "echo \"vg_$index = \$&v(xrow.vg)\"" "echo \"well_$index = \$&v(pwell)\"" \
        "let split = v(xrow.xc1.q) - v(xrow.xc1.qb)" "echo \"split_$index = \$&split\""

    # body currents and capacitance of the devices in the row's p-well
    set body {}
    set capacitance {}
    foreach path [bias_well_devices $footer] {
        lappend body "[bias_nfet_figure $path ibd]+[bias_nfet_figure $path ibs]"
        lappend capacitance "[bias_nfet_figure $path cbb]+[bias_nfet_figure $path capbd]+[bias_nfet_figure $path capbs]"
    }
    lappend lines "let body = 0" "let well_capacitance = 0"
    foreach term $body part $capacitance {
        lappend lines "let body = body + $term" "let well_capacitance = well_capacitance + $part"
    }
    foreach path {xwake xwake_down xsleep_down} {
        lappend lines "let body = body - i(vm_[string range $path 1 end])"
    }
    lappend lines "let well_junction = @d.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn\[id\] + @d.xrail_well.dsky130_fd_pr__model__parasitic__diode_pw2dn\[id\]" \
        "let well_capacitance = well_capacitance + @d.xwell.dsky130_fd_pr__model__parasitic__diode_pw2dn\[cd\]" \
        "echo \"body_$index = \$&body\"" "echo \"well_junction_$index = \$&well_junction\"" \
        "echo \"well_capacitance_$index = \$&well_capacitance\""

    # leakage by device kind, cells 0 and 1 being the two halves of the
    # checkerboard
    foreach {kind devices} {pull_down {xpd_q xpd_qb} access {xpg_q xpg_qb}} {
        set channel {}
        set junction {}
        foreach column {0 1} {
            foreach device $devices {
                lappend channel "abs([bias_nfet_figure xrow.xc$column.$device id])"
                lappend junction "abs([bias_nfet_figure xrow.xc$column.$device ibd])+abs([bias_nfet_figure xrow.xc$column.$device ibs])"
            }
        }
        lappend lines "let ${kind}_channel = 8 * ([join $channel +])" "let ${kind}_junction = 8 * ([join $junction +])" \
            "echo \"${kind}_channel_$index = \$&${kind}_channel\"" "echo \"${kind}_junction_$index = \$&${kind}_junction\""
    }

    # current balance on vg
    set sources {}
    for {set column 0} {$column < 16} {incr column} {
        foreach device {xpd_q xpd_qb} {
            lappend sources "abs([bias_nfet_figure xrow.xc$column.$device ibs])"
        }
    }
    lappend lines "let source_junctions = [join $sources +]" \
        "let cells_in = i(v.xrow.vmeter) + source_junctions" \
        "let footer_channel = abs([bias_nfet_figure xrow.xfooter id])" \
        "let footer_junction = abs([bias_nfet_figure xrow.xfooter ibd])" \
        "echo \"cells_in_$index = \$&cells_in\"" "echo \"source_junctions_$index = \$&source_junctions\"" \
        "echo \"footer_channel_$index = \$&footer_channel\"" "echo \"footer_junction_$index = \$&footer_junction\""

    # terminal voltages against the range, and the gate charge of the switches
    foreach path [list {*}[bias_well_devices well] xsleep xwake xwake_down xsleep_down xdecay xsense_down] {
        set name [string map {. _} $path]
        foreach part {vgs vds vbs} {
            lappend lines "echo \"${part}_${name}_$index = \$&[bias_nfet_figure $path $part]\""
        }
    }
    lappend lines "let switch_gates = [bias_nfet_figure xsleep cgg]+[bias_nfet_figure xwake cgg]" \
        "echo \"switch_gates_$index = \$&switch_gates\"" \
        "let timer_capacitance = [bias_nfet_figure xtimer_cap cgg]+[bias_nfet_figure xsense_down cgg]+@m.xsense_up.msky130_fd_pr__pfet_01v8\[cgg\]" \
        "echo \"timer_capacitance_$index = \$&timer_capacitance\""
    return $lines
}

proc bias_run {folder name text} {
    set deck [file join $folder $name.sp]
    bias_write $deck $text
    set messages [file join $folder $name.err]
    if {[catch {exec ngspice -b $deck 2> $messages} output]} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    bias_write [file join $folder $name.log] $output
    set output "$output\n[bias_read $messages]"
    if {[regexp -line -nocase {Transient op|^Error|gmin stepping|source stepping|singular|timestep too small} $output]} {
        error "$deck: an error or a stepped operating point; see $folder/$name.log"
    }
    return [bias_values $output]
}

# figures of one bias point: powers in W, currents in A
proc bias_point {found index vdd bias} {
    foreach supply {row bitline periphery timer well_deep deep sub} {
        set $supply [bias_get $found i_${supply}_$index]
    }

    # the bias pin's current from the other meters; it must agree with the
    # body currents that the devices report
    set bias_pin [expr {-($row + $bitline + $periphery + $timer + $well_deep + $deep + $sub)}]
    set reported [expr {[bias_get $found body_$index] + [bias_get $found well_junction_$index]}]
    set point [dict create bias $bias vg [bias_get $found vg_$index] well [bias_get $found well_$index] \
        row [expr {$row + $bitline}] periphery $periphery timer $timer well_deep $well_deep deep $deep bias_pin $bias_pin \
        reported $reported today [expr {$vdd * [bias_get $found today_$index]}]]
    dict set point power [bias_power [list $vdd [expr {$row + $bitline + $periphery + $timer + $well_deep + $deep}] [expr {-$bias}] $bias_pin]]
    set trip [bias_get $found trip_$index]
    set vg [dict get $point vg]
    set high [expr {$vg + [bias_get $found split_$index]}]
    dict set point margin [expr {min($high - $trip, $trip - $vg)}]
    foreach name {well_capacitance switch_gates timer_capacitance pull_down_channel pull_down_junction \
            access_channel access_junction cells_in source_junctions footer_channel footer_junction} {
        dict set point $name [bias_get $found ${name}_$index]
    }
    set devices {}
    foreach path [list {*}[bias_well_devices well] xsleep xwake xwake_down xsleep_down xdecay xsense_down] {
        set name [string map {. _} $path]
        lappend devices $path [bias_terminals [bias_get $found vgs_${name}_$index] [bias_get $found vds_${name}_$index] \
            [bias_get $found vbs_${name}_$index]]
    }
    dict set point devices $devices
    return $point
}

proc bias_check_balance {point where} {
    set from_meters [dict get $point bias_pin]
    set reported [dict get $point reported]
    if {abs($from_meters - $reported) > 0.02 * max(abs($reported), 1e-13) + 5e-15} {
        error "$where: the bias pin carries [format %.3e $from_meters] A by the meters, [format %.3e $reported] A by the devices"
    }
}

proc bias_kind {path} {
    foreach {pattern kind} {*xpd_* pull-down *xpg_* access *xfooter footer xsleep "sleep switch" xwake "wake switch" \
            xwake_down "switch driver" xsleep_down "switch driver" xdecay "timer decay" xsense_down "timer sense"} {
        if {[string match $pattern $path]} {
            return $kind
        }
    }
    return $path
}

proc bias_report {corner attempt points} {
    global bias_rows bias_vdd_of
    set vdd [dict get $bias_vdd_of $corner]
    set today [dict get [lindex $points 0] today]
    set quarter [expr {$bias_rows * $today / 4}]
    puts "\n$corner, $attempt: today's row draws [format %.3e [expr {$today / $vdd}]] A in standby; a quarter of the array is [format %.3e [expr {$quarter / $vdd}]] A"
    puts [format "%-6s %-8s %-8s %-10s %-10s %-10s %-10s %-10s %-10s %-10s %-10s %-8s" \
        "bias" "vg" "margin" "cells" "drivers" "timer" "well-dnw" "dnw-sub" "bias pin" "total" "saving" "share"]
    foreach point $points {
        set total [expr {[dict get $point power] / $vdd}]
        set saving [expr {$bias_rows * ($today - [dict get $point power]) / $vdd}]
        puts [format "%-6s %-8.4f %-8.3f %-10.3e %-10.3e %-10.3e %-10.3e %-10.3e %-10.3e %-10.3e %-10.3e %-8.3f" \
            [dict get $point bias] [dict get $point vg] [dict get $point margin] [dict get $point row] \
            [dict get $point periphery] [dict get $point timer] [dict get $point well_deep] [dict get $point deep] [dict get $point bias_pin] \
            $total $saving [expr {$saving / ($quarter / $vdd)}]]
    }
}

proc bias_device_report {corner attempt points} {
    puts "\nleakage by device and the current balance on vg at $corner, $attempt, whole row (A)"
    puts [format "%-6s %-11s %-11s %-11s %-11s %-11s %-11s %-11s %-11s" bias "pd channel" "pd junction" \
        "acc channel" "acc junct." "vg in" "footer ch." "footer jn." "pd sources"]
    foreach point $points {
        puts [format "%-6s %-11.3e %-11.3e %-11.3e %-11.3e %-11.3e %-11.3e %-11.3e %-11.3e" [dict get $point bias] \
            [dict get $point pull_down_channel] [dict get $point pull_down_junction] [dict get $point access_channel] \
            [dict get $point access_junction] [dict get $point cells_in] [dict get $point footer_channel] \
            [dict get $point footer_junction] [dict get $point source_junctions]]
    }
}

proc bias_range_report {corner attempt points} {
    global bias_range_limit
    puts "\nterminal voltages against the kit's range of $bias_range_limit V at $corner, $attempt (most positive VGS and VDS, most negative VBS by kind)"
    puts [format "%-6s %-15s %-8s %-8s %-8s" bias kind vgs vds vbs]
    foreach point $points {
        set by_kind {}
        foreach {path terminals} [dict get $point devices] {
            set kind [bias_kind $path]
            lassign $terminals vgs vds vbs
            if {![dict exists $by_kind $kind]} {
                dict set by_kind $kind [list $vgs $vds $vbs]
            } else {
                lassign [dict get $by_kind $kind] top_vgs top_vds low_vbs
                dict set by_kind $kind [list [expr {max($vgs, $top_vgs)}] [expr {max($vds, $top_vds)}] [expr {min($vbs, $low_vbs)}]]
            }
        }
        foreach kind [dict keys $by_kind] {
            puts [format "%-6s %-15s %-8.3f %-8.3f %-8.3f" [dict get $point bias] $kind {*}[dict get $by_kind $kind]]
        }
        lassign [bias_worst_excess [dict get $point devices] $bias_range_limit] excess name quantity value
        if {$excess > 0} {
            puts [format "%-6s worst: %s %s %.3f V, %.3f V beyond the range" [dict get $point bias] $name $quantity $value $excess]
        } else {
            puts [format "%-6s every device inside the range" [dict get $point bias]]
        }
    }
}

# energy of one entry and wake: the well's charge from the bias pin at the
# bias, and the switch gates charged across vdd plus the bias; the timer's
# charge from vdd is spent on every access to the row instead
proc bias_energy_report {corner attempt points} {
    global bias_vdd_of bias_rows
    set vdd [dict get $bias_vdd_of $corner]
    set curve {}
    foreach point $points {
        lappend curve [dict get $point bias] [dict get $point well_capacitance]
    }
    set charges [bias_charge $curve]
    set today [dict get [lindex $points 0] today]
    puts "\nenergy of one entry and wake, and break-even, at $corner, $attempt (one row)"
    puts [format "%-6s %-11s %-11s %-11s %-11s %-11s %-11s %-11s" bias "well C (F)" "charge (C)" "well (J)" "switches (J)" "saving (W)" "break-even" "timer (J)"]
    foreach point $points {voltage charge} $charges {
        set bias [dict get $point bias]
        set well_energy [expr {$bias * $charge}]
        set switch_energy [expr {[dict get $point switch_gates] * pow($vdd + $bias, 2)}]
        set saving [expr {$today - [dict get $point power]}]
        set break_even [bias_break_even [expr {$well_energy + $switch_energy}] $saving]
        set timer [expr {[dict get $point timer_capacitance] * $vdd * $vdd}]
        puts [format "%-6s %-11.3e %-11.3e %-11.3e %-11.3e %-11.3e %-11s %-11.3e" $bias [dict get $point well_capacitance] \
            $charge $well_energy $switch_energy $saving [bias_format $break_even] $timer]
    }
}

proc bias_main {argv} {
    global bias_corners bias_attempts bias_biases bias_vdd_of bias_rows
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/body_bias"}]
    file mkdir $folder
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    bias_write [file join $folder row_well.spice] [bias_row cells/row.spice]
    set bias_vdd_of {}
    set best {}
    foreach corner [dict keys $bias_corners] {
        dict set bias_vdd_of $corner [lindex [dict get $bias_corners $corner] 1]
        foreach attempt [dict keys $bias_attempts] {
            set found [bias_run $folder ${corner}_$attempt [bias_deck $folder $corner $attempt]]
            set points {}
            set index 0
            foreach bias $bias_biases {
                set point [bias_point $found $index [dict get $bias_vdd_of $corner] $bias]
                bias_check_balance $point "$corner $attempt bias $bias"
                lappend points $point
                incr index
            }
            bias_report $corner $attempt $points
            if {$attempt eq "row_footer"} {
                bias_device_report $corner $attempt $points
            }
            if {$corner eq "ff_hot" && $attempt eq "row_footer"} {
                bias_range_report $corner $attempt $points
            }
            bias_energy_report $corner $attempt $points
            foreach point $points {
                set saving [expr {$bias_rows * ([dict get $point today] - [dict get $point power]) / [dict get $bias_vdd_of $corner]}]
                set quarter [expr {$bias_rows * [dict get $point today] / 4 / [dict get $bias_vdd_of $corner]}]
                if {![dict exists $best $corner] || $saving > [lindex [dict get $best $corner] 0]} {
                    dict set best $corner [list $saving $quarter $attempt [dict get $point bias]]
                }
            }
        }
    }
    puts ""
    foreach corner [dict keys $best] {
        lassign [dict get $best $corner] saving quarter attempt bias
        puts [format "best net saving at %s: %.3e A at vdd (%s, bias %s V) against a quarter of the array's standby current, %.3e A: %s" \
            $corner $saving $attempt $bias $quarter [expr {$saving >= $quarter ? "pays" : "out of reach"}]]
    }
}

# run only as a script; a test sources this file for its procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias_main $argv} message]} {
        puts stderr "body_bias: [string map {\n { }} $message]"
        exit 1
    }
    exit 0
}
