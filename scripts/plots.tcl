#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl [footer_sweep] [access] [leakage_temperature]
#
# Runs the datasheet's benches into build/plots and draws each plot with
# gnuplot into doc/plots, beside a text table of its figures. Run from the
# project root.

set build build/plots
set doc doc/plots
set names {footer_sweep access leakage_temperature}
set temperatures {0 25 50 75 100}
set terminal {set terminal pngcairo noenhanced size 640,400 font "sans,9"}
set largest_png 60000

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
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

# "name = number" lines, as the benches echo and measure them; a measure
# pads its name and may add "at= time"
proc figures {text} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)(?:\s+at=\s*\S+)?\s*$} $text] {
        dict set found $name $value
    }
    return $found
}

proc figure {found name source} {
    if {![dict exists $found $name]} {
        fail "$source prints no $name"
    }
    set value [dict get $found $name]
    # string is double takes nan and inf as well
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$source prints $name as \"$value\", not a number"
    }
    return $value
}

proc revision {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " (working tree with uncommitted changes)"
    }
    return $commit
}

proc run_logged {log args} {
    set code [catch {exec {*}$args >& $log} message]
    if {$code && ![file exists $log]} {
        fail "[join $args] did not start: $message"
    }
    return $code
}

# signoff sim exits 1 when a limit is missed, which does not void a figure.
# any other line in its output (a void run, an error) stops the plots
proc signoff_sim {log args} {
    if {![run_logged $log signoff sim {*}$args]} {
        return
    }
    foreach line [split [string trim [read_text $log]] \n] {
        if {[regexp {^\w+ \S+( \S+=\S+)?: } $line]
                || [regexp {^row \w+, (met|missed)} $line]
                || [string match "Not a sign-off*" $line]} {
            continue
        }
        fail "signoff sim [join $args] failed: $line (see $log)"
    }
}

# the corner's process, supply and temperature from the deck's title line
proc condition {deck} {
    if {![regexp -line {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C$} [read_text $deck] -> corner vdd temp]} {
        fail "$deck has no title line naming its corner"
    }
    return [list $corner $vdd $temp]
}

proc gnuplot {name data commands} {
    global build doc terminal largest_png
    set png [file join $doc $name.png]
    file delete $png
    write_text [file join $build $name.dat] $data
    write_text [file join $build $name.gp] [join [list $terminal "set output '$png'" $commands] \n]
    if {[catch {exec gnuplot [file join $build $name.gp] 2>@1} message]} {
        fail "gnuplot failed on $build/$name.gp: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    if {[file size $png] > $largest_png} {
        fail "$png is [file size $png] bytes, over $largest_png"
    }
}

# footer width sweep at ff_hot
proc footer_sweep {} {
    global build doc
    set command "tclsh scripts/footer_sweep.tcl"
    if {[run_logged [file join $build footer_sweep.out] {*}$command]} {
        fail "$command failed (see $build/footer_sweep.out)"
    }
    set deck [read_text build/footer_sweep/sweep_ff_hot.sp]
    set log build/footer_sweep/sweep_ff_hot.log
    set found [figures [read_text $log]]
    if {![regexp -line {^\.param vdd=([0-9.]+) footer_w=([0-9.]+) } $deck -> vdd drawn]} {
        fail "build/footer_sweep/sweep_ff_hot.sp has no .param line with the drawn footer width"
    }
    set widths {}
    foreach {line width} [regexp -all -inline -line {^alterparam footer_w=([0-9.]+)$} $deck] {
        lappend widths $width
    }
    if {[llength $widths] < 2} {
        fail "build/footer_sweep/sweep_ff_hot.sp sweeps fewer than two widths"
    }

    set data "# w_um ratio rise_mv"
    set table [list [format "%-8s %-12s %-12s %-8s %s" "w (um)" "on (A)" "standby (A)" ratio "read vg rise (mV)"]]
    foreach width $widths {
        set on [figure $found on_$width $log]
        set standby [figure $found standby_$width $log]
        set rise [expr {1000 * [figure $found rise_$width $log]}]
        if {$on <= 0} {
            fail "$log gives a row current of $on A with the footer on at w=$width"
        }
        set ratio [expr {$standby / $on}]
        append data [format "\n%s %.5f %.2f" $width $ratio $rise]
        lappend table [format "%-8s %-12.4e %-12.4e %-8.4f %.1f" $width $on $standby $ratio $rise]
    }

    set title "Footer width sweep, one row at ff_hot (ff, $vdd V, 100 C), schematic row"
    gnuplot footer_sweep $data [join [list \
        "set title \"$title\"" \
        "set xlabel 'footer width (um)'" \
        "set ylabel 'leakage ratio, standby over footer on'" \
        "set y2label 'read vg rise (mV)'" \
        "set logscale x 2" \
        "set xrange \[0.8:40\]" \
        "set yrange \[0:*\]" \
        "set y2range \[0:*\]" \
        "set ytics nomirror" \
        "set y2tics" \
        "set grid" \
        "set key top center" \
        "set arrow from $drawn, graph 0 to $drawn, graph 1 nohead dashtype 2" \
        "set label 'drawn $drawn um' at $drawn, graph 0.95 right offset -0.5, 0" \
        "plot '$build/footer_sweep.dat' using 1:2 axes x1y1 with linespoints title 'leakage ratio', \\" \
        "     '' using 1:3 axes x1y2 with linespoints title 'read vg rise'"] \n]

    write_text [file join $doc footer_sweep.txt] [join [list \
        "Footer width sweep at ff_hot (ff, $vdd V, 100 C) on the schematic row, drawn width $drawn um." \
        "Run: $command (make footer-sweep) at commit [revision], figures from $log." \
        "" {*}$table] \n]
}

# one read from standby at tt, with the waveforms of a copy of signoff's deck
proc access {} {
    global build doc
    set out [file join $build access]
    set command "signoff sim signoff/cahrel.toml access --corner tt --out $out"
    file delete -force $out
    signoff_sim [file join $build access.out] {*}[lrange $command 2 end]
    set run [file join $out spec access tt]
    lassign [condition $run/run.sp] corner vdd temp
    set bench [figures [read_text $run/run.log]]
    set bench_access [figure $bench t_access_ns $run/run.log]

    # cells.spice stays beside signoff's deck; the copy names it by its full path
    set scratch [file normalize [file join $build access_wave]]
    file delete -force $scratch
    file mkdir $scratch
    set deck [read_text $run/run.sp]
    if {![regsub -line {^\.include cells\.spice$} $deck ".include [file normalize $run/cells.spice]" deck]} {
        fail "$run/run.sp has no .include of its cells"
    }
    set vectors {v(xmacro.wl10) v(xmacro.bl0) v(xmacro.blb0) v(xmacro.se_column) v(q0)}
    set write "set wr_singlescale\nset wr_vecnames\nwrdata $scratch/access.txt $vectors"
    if {![regsub -line {^(tran .*)$} $deck "\\1\n$write" deck]} {
        fail "$run/run.sp has no tran line"
    }
    write_text $scratch/run.sp $deck
    set ::env(SPICE_USERINIT_DIR) [file normalize $out/spice]
    if {[run_logged $scratch/run.log ngspice -b $scratch/run.sp]} {
        fail "ngspice failed on $scratch/run.sp (see $scratch/run.log)"
    }
    set text [read_text $scratch/run.log]
    if {[regexp -line {^Error.*$} $text line]} {
        fail "$scratch/run.log: $line"
    }
    set found [figures $text]
    foreach name {start_errors t_wl t_se split_v t_access_ns vg_standby vg_undershoot} {
        set value($name) [figure $found $name $scratch/run.log]
    }
    if {$value(start_errors) != 0} {
        fail "$scratch/run.log: $value(start_errors) outputs start away from the stored word"
    }
    if {abs($value(t_access_ns) - $bench_access) > 0.005 * $bench_access} {
        fail "the waveform run reads in $value(t_access_ns) ns, signoff's in $bench_access ns"
    }

    # time and the five vectors, in ns and V
    set lines [split [string trim [read_text $scratch/access.txt]] \n]
    if {[llength [lindex $lines 0]] != 6 || [string is double -strict [lindex $lines 0 0]]} {
        fail "$scratch/access.txt has no header of time and five vectors"
    }
    set data "# t_ns wl10 bl0 blb0 se_column q0"
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 6} {
            fail "$scratch/access.txt: unparsed line \"$line\""
        }
        foreach number $line {
            if {![string is double -strict $number]} {
                fail "$scratch/access.txt: unparsed line \"$line\""
            }
        }
        append data "\n[format %.4f [expr {1e9 * [lindex $line 0]}]] [lrange $line 1 end]"
    }
    if {[llength $lines] < 100} {
        fail "$scratch/access.txt holds [expr {[llength $lines] - 1}] time points"
    }

    set title "Read of word 10 from standby at $corner ($vdd V, $temp C), extracted array"
    gnuplot access $data [join [list \
        "set title \"$title\"" \
        "set xlabel 'time (ns)'" \
        "set ylabel 'voltage (V)'" \
        "set xrange \[0:14\]" \
        "set yrange \[-0.2:[expr {$vdd + 0.3}]\]" \
        "set grid" \
        "set key outside right center" \
        "plot '$build/access.dat' using 1:2 with lines title 'wl10', \\" \
        "     '' using 1:3 with lines title 'bl0', \\" \
        "     '' using 1:4 with lines title 'blb0', \\" \
        "     '' using 1:5 with lines title 'se (columns)', \\" \
        "     '' using 1:6 with lines title 'q0'"] \n]

    set table [list [format "%-42s %s" figure value]]
    foreach {label number} [list \
            "wl10 rise through vdd/2 (ns)" [format %.3f [expr {1e9 * $value(t_wl)}]] \
            "se rise through vdd/2 (ns)" [format %.3f [expr {1e9 * $value(t_se)}]] \
            "access time, wordline to last q (ns)" [format %.3f $value(t_access_ns)] \
            "least bitline split at se, signed (V)" [format %.3f $value(split_v)] \
            "standby vg of row 10 (V)" [format %.3f $value(vg_standby)] \
            "vg undershoot as en falls (V)" [format %.3f $value(vg_undershoot)]] {
        lappend table [format "%-42s %s" $label $number]
    }
    write_text [file join $doc access.txt] [join [list \
        "Read of word 10 from standby at $corner ($vdd V, $temp C), extracted array." \
        "Run: $command at commit [revision], then its deck again with wrdata ($build/access_wave)." \
        "Both runs give the same access time." \
        "" {*}$table] \n]
}

# standby and footers-on leakage of the array against temperature at tt
proc leakage_temperature {} {
    global build doc temperatures
    set out [file join $build leakage]
    set command "signoff sim signoff/cahrel.toml leakage --corner tt --at temp=[join $temperatures ,] --out $out -j 2"
    file delete -force $out
    signoff_sim [file join $build leakage.out] {*}[lrange $command 2 end]

    set data "# temp_c standby_pa footers_on_pa"
    set table [list [format "%-10s %-14s %-16s %s" "temp (C)" "standby (pA)" "footers on (pA)" ratio]]
    foreach temp $temperatures {
        set run [file join $out spec leakage tt_temp_$temp.0]
        lassign [condition $run/run.sp] corner vdd run_temp
        if {$run_temp != $temp} {
            fail "$run/run.sp runs at $run_temp C, not $temp C"
        }
        set text [read_text $run/run.log]
        if {[regexp -line {^cells lost.*$} $text line]} {
            fail "$run/run.log: $line"
        }
        set found [figures $text]
        set standby [figure $found standby_pa $run/run.log]
        set on [figure $found footers_on_pa $run/run.log]
        if {$standby <= 0 || $on <= 0} {
            fail "$run/run.log: a leakage at or below zero at $temp C"
        }
        append data "\n$temp $standby $on"
        lappend table [format "%-10s %-14.4g %-16.4g %.3f" $temp $standby $on [expr {$standby / $on}]]
    }

    set title "Array leakage against temperature at $corner ($vdd V), extracted array"
    gnuplot leakage_temperature $data [join [list \
        "set title \"$title\"" \
        "set xlabel 'temperature (C)'" \
        "set ylabel 'array supply current (pA)'" \
        "set logscale y" \
        "set format y '%g'" \
        "set xrange \[-5:105\]" \
        "set grid" \
        "set key top left" \
        "plot '$build/leakage_temperature.dat' using 1:3 with linespoints title 'every footer on', \\" \
        "     '' using 1:2 with linespoints title 'standby, every footer off'"] \n]

    write_text [file join $doc leakage_temperature.txt] [join [list \
        "Array leakage at $corner ($vdd V) on the extracted array, bitlines at vdd, wordlines low." \
        "Run: $command at commit [revision]." \
        "" {*}$table] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set chosen [expr {[llength $argv] ? $argv : $names}]
    foreach name $chosen {
        if {$name ni $names} {
            fail "no plot named $name; the plots are [join $names {, }]"
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    file mkdir $build $doc
    foreach name $chosen {
        $name
        puts "plots: $doc/$name.png"
    }
}
