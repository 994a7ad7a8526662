#!/usr/bin/env tclsh
# usage: tclsh scripts/footer_sweep.tcl [WIDTHS]
#
# Operating points of one floating row against its footer width, run from the
# project root with ngspice and the kit's models. Fails where a tenth of gmin
# moves the standby vg by 10 mV or more.

set widths [expr {[llength $argv] ? [lindex $argv 0] : {1 2 4 8 12 16 24 32}}]
set gmin 1e-17
set folder build/footer_sweep
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set corners {
    ff_hot  {ff 1.98 100}
    fs_cold {fs 1.62 0}
    sf_hot  {sf 1.98 100}
    tt      {tt 1.8 27}
    tt_hot  {tt 1.8 100}
}

proc fail {message} {
    puts stderr "footer_sweep: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# the row with its footer width as a parameter, whose default is the drawn one
proc sweep_row {} {
    global chosen
    set text [read_text cells/row.spice]
    if {![regexp -line {^xfooter vg fg vss vss sky130_fd_pr__nfet_01v8 w=([0-9.]+) } $text -> chosen]} {
        fail "cells/row.spice has no footer line to sweep"
    }
    if {![regsub -line {^xfooter vg fg vss vss sky130_fd_pr__nfet_01v8 .*$} $text \
            {xfooter vg fg vss vss sky130_fd_pr__nfet_01v8 w={footer_w} l=0.15 ad={footer_w*0.29} as={footer_w*0.29} pd={2*footer_w+0.58} ps={2*footer_w+0.58}} text]} {
        fail "cells/row.spice has no footer line to sweep"
    }
    return $text
}

proc header {corner} {
    global library corners gmin chosen
    lassign [dict get $corners $corner] process vdd temp
    return "* footer sweep at $corner\n.lib $library $process\n.temp $temp\n.param vdd=$vdd footer_w=$chosen fg=0\n.option gmin=$gmin"
}

# the row's bitlines at vdd and its wordline low, cells in the checkerboard
proc row_circuit {} {
    set lines [list ".include [file normalize cells/bitcell.spice]" ".include [file normalize build/footer_sweep/row.spice]"]
    lappend lines "vdd vdd 0 {vdd}" "vrow row_vdd 0 {vdd}" "vbitline bitline 0 {vdd}" "vfooter fg 0 {fg*vdd}"
    lappend lines "xrow [string repeat {bitline } 32]0 fg row_vdd 0 row"
    for {set column 0} {$column < 16} {incr column} {
        set bit [expr {$column % 2}]
        lappend lines ".nodeset v(xrow.xc$column.q)=[expr {$bit ? "{vdd}" : 0}] v(xrow.xc$column.qb)=[expr {$bit ? 0 : "{vdd}"}]"
    }
    return $lines
}

proc run_deck {name text} {
    global folder
    set deck [file join $folder $name.sp]
    write_text $deck $text
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        fail "ngspice failed on $deck: [string range $output end-400 end]"
    }
    write_text [file join $folder $name.log] $output
    if {[regexp -line {Transient op|^Error} $output]} {
        fail "$deck: an error or a transient operating point; see $folder/$name.log"
    }
    return $output
}

proc values {output} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

# off devices of a cell whose q holds 0: pull-up xpu_q, pull-down xpd_qb,
# access xpg_q; the other half of the row holds the mirror image
proc breakdown {corner} {
    set lines [list [header $corner] {*}[row_circuit] ".control"]
    foreach footer {1 0} {
        lappend lines "alterparam fg=$footer" "reset" "op"
        foreach {kind device model} {pull_up xpu_q pfet pull_down xpd_qb nfet access xpg_q nfet} {
            set other [dict get {xpu_q xpu_qb xpd_qb xpd_q xpg_q xpg_qb} $device]
            foreach part {id ibd igidl} {
                lappend lines "let ${kind}_$part = 8 * (abs(@m.xrow.xc0.$device.msky130_fd_pr__${model}_01v8\[$part\]) + abs(@m.xrow.xc1.$other.msky130_fd_pr__${model}_01v8\[$part\]))"
                lappend lines "echo \"${kind}_${part}_$footer = \$&${kind}_$part\""
            }
        }
        lappend lines "let footer_id = abs(@m.xrow.xfooter.msky130_fd_pr__nfet_01v8\[id\])" "echo \"footer_id_$footer = \$&footer_id\""
        lappend lines "let supply = -i(vrow) - i(vbitline)" "echo \"supply_$footer = \$&supply\"" "echo \"vg_$footer = \$&v(xrow.vg)\""
    }
    lappend lines ".endc" ".end"
    set found [values [run_deck breakdown_$corner [join $lines \n]]]
    puts "\nleakage by device at $corner, whole row with its $::chosen um footer (A)"
    puts [format "%-10s %-12s %-12s %-12s %-12s %-12s %-12s %s" device "on channel" "on junction" "on gidl" "off channel" "off junction" "off gidl" mechanism]
    foreach kind {pull_up pull_down access} {
        set row {}
        set largest ""
        foreach footer {1 0} {
            foreach part {id ibd igidl} {
                set value [dict get $found ${kind}_${part}_$footer]
                lappend row [format %.3e $value]
                if {$footer == 1 && ($largest eq "" || $value > [lindex $largest 1])} {
                    set largest [list $part $value]
                }
            }
        }
        set mechanism [dict get {id channel ibd junction igidl gate-induced} [lindex $largest 0]]
        puts [format "%-10s %-12s %-12s %-12s %-12s %-12s %-12s %s" $kind {*}$row $mechanism]
    }
    puts [format "%-10s %-12.3e %-38s %-12.3e" footer [dict get $found footer_id_1] "" [dict get $found footer_id_0]]
    set on [dict get $found supply_1]
    set share [expr {([dict get $found pull_up_id_1] + [dict get $found pull_up_ibd_1] + [dict get $found pull_up_igidl_1]) / $on}]
    puts [format "row supply %.3e A with the footer on, %.3e A off (vg %.3f V); pull-up share of the on leakage %.1f %%" \
        $on [dict get $found supply_0] [dict get $found vg_0] [expr {100 * $share}]]
}

# currents on the floating vg of the standby row, whole row: what the cells
# bring in, measured by a 0 V source between their sources and vg, and what
# leaves through the footer's channel, the footer's drain junction and the
# pull-down source junctions. ngspice's id of a pull-down is not its
# source current, so the inflow is taken from the meter.
proc balance {corner} {
    global folder
    set row [string map {" vdd vg vss bitcell" " vdd vg_cells vss bitcell" ".ends row" "vmeter vg_cells vg 0\n.ends row"} [sweep_row]]
    write_text [file join $folder row_meter.spice] $row
    set lines [list [header $corner] {*}[string map {row.spice row_meter.spice} [row_circuit]] ".control" "op"]
    lappend lines "let junctions = 0"
    for {set column 0} {$column < 16} {incr column} {
        foreach device {xpd_q xpd_qb} {
            lappend lines "let junctions = junctions + abs(@m.xrow.xc$column.$device.msky130_fd_pr__nfet_01v8\[ibs\])"
        }
    }
    lappend lines "let footer_channel = abs(@m.xrow.xfooter.msky130_fd_pr__nfet_01v8\[id\])" \
        "let footer_junction = abs(@m.xrow.xfooter.msky130_fd_pr__nfet_01v8\[ibd\])" \
        "let cells = i(v.xrow.vmeter) + junctions"
    foreach name {cells footer_channel footer_junction junctions} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "echo \"vg = \$&v(xrow.vg)\"" ".endc" ".end"
    set found [values [run_deck balance_$corner [join $lines \n]]]
    set in [dict get $found cells]
    puts [format "\ncurrent balance on the standby vg at %s (vg %.3f V), whole row (A)" $corner [dict get $found vg]]
    puts [format "%-36s %-12s %s" term current "share"]
    puts [format "%-36s %-12.3e" "in: pull-down channels" $in]
    set out 0
    foreach {label key} {"out: footer channel" footer_channel "out: footer drain junction" footer_junction \
            "out: pull-down source junctions" junctions} {
        set value [dict get $found $key]
        set out [expr {$out + $value}]
        puts [format "%-36s %-12.3e %.1f %%" $label $value [expr {100 * $value / $in}]]
    }
    if {abs($in - $out) > 0.01 * $in} {
        fail "the currents on vg at $corner do not balance: [format %.3e $in] in, [format %.3e $out] out"
    }
}

# the cell's pull-up with gate and source at vdd, against its drain voltage
proc pull_up_curve {corner} {
    lassign [dict get $::corners $corner] process vdd temp
    set lines [list [header $corner] "vdd vdd 0 {vdd}" "vdrain drain 0 0"]
    lappend lines "xpu drain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" ".control"
    foreach drain {0 0.2 0.4 0.6 0.8 1.0 1.2} {
        lappend lines "alter vdrain dc=$drain" "op" "let current = abs(i(vdrain))" "echo \"drain_[string map {. p} $drain] = \$&current\""
    }
    lappend lines ".endc" ".end"
    set found [values [run_deck pull_up_$corner [join $lines \n]]]
    set row {}
    foreach drain {0 0.2 0.4 0.6 0.8 1.0 1.2} {
        lappend row "[format %.1f $drain] V: [format %.3e [dict get $found drain_[string map {. p} $drain]]]"
    }
    puts "pull-up current at $corner against its drain voltage (A): [join $row {, }]"
}

# per width: standby vg at gmin and a tenth of it, footer current, the
# trip margin of a standby cell, the leakage ratio and the read vg rise
proc width_sweep {corner} {
    global widths gmin
    lassign [dict get $::corners $corner] process vdd temp
    set lines [list [header $corner] {*}[row_circuit]]
    lappend lines "* trip point of the cell's inverter between vdd and a fixed vg" \
        "vtrip_ground trip_ground 0 0" \
        "xtrip_up trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xtrip_down trip trip trip_ground 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86" \
        "* read: sixteen cells on 25 fF bitlines with the footer on" \
        ".include [file normalize cells/bitcell.spice]" \
        "vread_wl read_wl 0 PWL(0 0 1n 0 1.1n {vdd})" "vread_fg read_fg 0 {vdd}"
    set bitlines {}
    for {set column 0} {$column < 16} {incr column} {
        lappend lines "cread_bl$column read_bl$column 0 25f" "cread_blb$column read_blb$column 0 25f" \
            ".ic v(read_bl$column)={vdd} v(read_blb$column)={vdd}" \
            ".nodeset v(xread.xc$column.q)=[expr {$column % 2 ? "{vdd}" : 0}] v(xread.xc$column.qb)=[expr {$column % 2 ? 0 : "{vdd}"}]"
        lappend bitlines read_bl$column
    }
    set bars {}
    for {set column 0} {$column < 16} {incr column} { lappend bars read_blb$column }
    lappend lines "xread [join $bitlines { }] [join $bars { }] read_wl read_fg vdd 0 row" ".control"
    foreach width $widths {
        lappend lines "alterparam footer_w=$width" "reset" "alterparam fg=1" "reset" "op" \
            "let on = -i(vrow) - i(vbitline)" "echo \"on_$width = \$&on\"" \
            "alterparam fg=0" "reset" "op" \
            "let standby = -i(vrow) - i(vbitline)" "echo \"standby_$width = \$&standby\"" \
            "echo \"vg_$width = \$&v(xrow.vg)\"" \
            "let footer = abs(@m.xrow.xfooter.msky130_fd_pr__nfet_01v8\[id\])" "echo \"footer_$width = \$&footer\"" \
            "let split = v(xrow.xc1.q) - v(xrow.xc1.qb)" "echo \"split_$width = \$&split\"" \
            "alter vtrip_ground dc=\$&v(xrow.vg)" "op" "echo \"trip_$width = \$&v(trip)\"" \
            "alter vtrip_ground dc=0" \
            "option gmin=[expr {$gmin / 10}]" "op" "echo \"vg_tenth_$width = \$&v(xrow.vg)\"" "option gmin=$gmin" \
            "tran 5p 3n" "meas tran rise max v(xread.vg) from=1n to=3n" "echo \"rise_$width = \$&rise\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    set found [values [run_deck sweep_$corner [join $lines \n]]]
    puts "\nfooter width sweep at $corner (gmin $gmin, then [expr {$gmin / 10}])"
    puts [format "%-8s %-9s %-11s %-11s %-11s %-12s %-9s %-8s" "w (um)" "vg (V)" "vg tenth" "footer (A)" "trip (V)" "hold margin" "ratio" "read vg rise (V)"]
    set moved {}
    foreach width $widths {
        set vg [dict get $found vg_$width]
        set tenth [dict get $found vg_tenth_$width]
        set trip [dict get $found trip_$width]
        set high [expr {$vg + [dict get $found split_$width]}]
        set margin [expr {min($high - $trip, $trip - $vg)}]
        set ratio [expr {[dict get $found standby_$width] / [dict get $found on_$width]}]
        puts [format "%-8s %-9.4f %-11.4f %-11.3e %-11.3f %-12.3f %-9.4f %.4f" $width $vg $tenth [dict get $found footer_$width] $trip $margin $ratio [dict get $found rise_$width]]
        if {abs($vg - $tenth) >= 0.010} {
            lappend moved $width
        }
    }
    return $moved
}

file mkdir $folder
write_text [file join $folder row.spice] [sweep_row]
foreach corner {ff_hot fs_cold tt_hot} {
    breakdown $corner
    pull_up_curve $corner
    balance $corner
}
set failures {}
foreach corner {fs_cold ff_hot sf_hot tt} {
    foreach width [width_sweep $corner] {
        lappend failures "$corner w=$width"
    }
}
if {[llength $failures]} {
    fail "a tenth of gmin moved vg by 10 mV or more at: [join $failures {, }]"
}
puts "\nvg moved by less than 10 mV at a tenth of gmin at every point"
