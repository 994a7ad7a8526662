# sizes in um
set pitch 5.7
set rows 16
set band 5.05
set width 32.27
set output build/layout

source [file join [file dirname [info script]] draw.tcl]

# devices, one generated cell per size
set plain {guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 0 topc 1 botc 1}
proc sized {type w l} {
    return ${type}fet_[string map {. p} $w]_[string map {. p} $l]
}

# made before the top cell, because once units are in microns the
# generators leave out the metal1 over the source and drain
foreach {type w l} {
    n 1 0.2  n 1 0.15  n 1.5 0.15  n 2 0.15  n 6 0.15  n 0.42 0.18
    p 1 0.15  p 2 0.15  p 4 0.15  p 5 0.15  p 6 0.15  p 20 0.15  p 1 0.3  p 4 0.3
} {
    device [sized $type $w $l] sky130_fd_pr__${type}fet_01v8 [list w $w l $l nf 1 {*}$plain]
}

cellname create decoder
load decoder
units microns

# Row slices and the bands below them are drawn in a frame whose origin is
# 2.85 above the lower vss rail, at a row's centre. x runs from the left
# edge, and the frame moves the right edge to 0.
set nfet_y -1.7
set pfet_y 0.45
set tap_y 1.45
set tracks {-1.07 -0.67 -0.27}

# vertical metal2 lines. The predecode lines alternate with lines that end
# below the rows, so that over the rows they lie 1.2 apart and away from
# the vss spine.
set lanes [dict create]
foreach name {a0 a1 low3 a2 high3 a3 low2 a0b low1 a1b low0 a2b high2 a3b high1 en_n high0} {
    dict set lanes $name [expr {1.2 + 0.6 * [dict size $lanes]}]
}
# en and wle end below the bands where low0 and high1 begin
dict set lanes wle [dict get $lanes low0]
dict set lanes en [dict get $lanes high1]
dict set lanes vss_select 12.475
dict set lanes vdd 14.68
dict set lanes vdd_gated 19.4
dict set lanes wle_bus 24.06
set reach [dict create]

proc place {cell x y} {
    lassign [at $x $y] px py
    box values $px $py $px $py
    getcell $cell 90 child 0 0
}

proc tier {type} {
    dict get [list n $::nfet_y p $::pfet_y] $type
}

# fingers turned so that the gate runs along the band, the first with its
# poly contact on the gate column and neighbours sharing one; returns the
# left and right end of each finger's diffusion
proc fingers {type column l widths} {
    set pad [dict get {n 0.275 p 0.32} $type]
    set edge [expr {$column + $pad}]
    set ends {}
    foreach w $widths {
        place [sized $type $w $l] [expr {$edge + $w / 2.0}] [tier $type]
        lappend ends $edge [expr {$edge + $w}]
        set edge [expr {$edge + $w + 2 * $pad}]
    }
    return $ends
}

# source and drain strips; the inner one faces the other tier
proc level {type l side} {
    set sign [expr {($type eq "n") == ($side eq "inner") ? 1 : -1}]
    set near [expr {[tier $type] + $sign * ($l / 2.0 + 0.03)}]
    set far [expr {[tier $type] + $sign * ($l / 2.0 + 0.26)}]
    list [expr {min($near, $far)}] [expr {max($near, $far)}]
}

proc middle {type l side} {
    lassign [level $type $l $side] y0 y1
    expr {($y0 + $y1) / 2}
}

proc strip {type l side x0 x1} {
    lassign [level $type $l $side] y0 y1
    rect m1 $x0 $y0 $x1 $y1
}

proc to_vss {l x0 x1} {
    rect m1 $x0 -2.85 $x1 [expr {$::nfet_y - $l / 2.0 - 0.03}]
}

proc to_tap {l x0 x1} {
    rect m1 $x0 [expr {$::pfet_y + $l / 2.0 + 0.03}] $x1 $::tap_y
}

# n-well over pfets from x0 to x1, with its tap along the top
proc well {x0 x1} {
    set y $::tap_y
    rect nwell [expr {$x0 - 0.18}] -0.3 [expr {$x1 + 0.18}] [expr {$y + 0.38}]
    rect nsd $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect nsc [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# li gate column, from the nfet's poly contact to the pfet's by default
proc column {x {y0 ""} {y1 ""}} {
    if {$y0 eq ""} { set y0 [expr {$::nfet_y - 0.165}] }
    if {$y1 eq ""} { set y1 [expr {$::pfet_y + 0.165}] }
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

proc gate_contact {x y} {
    mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc track {x0 x1 y} {
    rect m1 [expr {min($x0, $x1) - 0.145}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.145}] [expr {$y + 0.115}]
}

proc bar {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc via12 {x y} {
    via $x $y
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via23 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a contact on a vertical line, from metal1 or from metal3; the line is
# drawn at the end over every contact made on it
proc on_line {name y {from m1}} {
    set x [dict get $::lanes $name]
    if {$from eq "m1"} {
        via12 $x $y
    } else {
        via23 $x $y
    }
    dict lappend ::reach $name [lindex [at 0 $y] 1]
    return $x
}

# row slice: nand, footer driver, wordline driver
proc slice {row} {
    lassign $::tracks first second third
    set low low[expr {$row % 4}]
    set high high[expr {$row / 4}]

    # nand, the high input on the left column
    set high_column 11.7
    set low_column 13.88
    lassign [fingers n $high_column 0.2 1] high_n0 high_n1
    lassign [fingers p $high_column 0.15 1] high_p0 high_p1
    lassign [fingers n $low_column 0.2 1] low_n0 low_n1
    lassign [fingers p $low_column 0.15 1] low_p0 low_p1
    column $high_column
    column $low_column
    gate_contact $high_column $first
    track [on_line $high $first] $high_column $first
    gate_contact $low_column $second
    track [on_line $low $second] $low_column $second
    strip n 0.2 outer $high_n0 $low_n1
    on_line vss_select [middle n 0.2 inner]
    to_tap 0.15 $high_p0 $low_p1
    well $high_p0 $low_p1
    on_line vdd $::tap_y

    # footer driver
    set footer_column 17.15
    lassign [fingers n $footer_column 0.15 1.5] footer_n0 footer_n1
    lassign [fingers p $footer_column 0.15 5] footer_p0 footer_p1
    column $footer_column
    gate_contact $footer_column $first
    bar $footer_column [lindex [level n 0.15 inner] 0] [lindex [level p 0.15 inner] 1]
    strip n 0.2 inner $low_n0 [expr {$footer_column + 0.115}]
    strip p 0.15 inner $high_p0 [expr {$footer_column + 0.115}]
    to_vss 0.15 $footer_n0 $footer_n1
    to_tap 0.15 $footer_p0 $footer_p1
    well $footer_p0 $footer_p1
    on_line vdd_gated $::tap_y

    # fg to the pass nfet's gate and out in metal3
    set pass_column 23.33
    lassign [fingers n $pass_column 0.15 2] pass_n0 pass_n1
    column $pass_column "" [expr {$first + 0.085}]
    gate_contact $pass_column $first
    bar $pass_column [lindex [level n 0.15 inner] 0] [lindex [level p 0.15 inner] 1]
    strip n 0.15 inner $footer_n0 [expr {$pass_column + 0.115}]
    strip p 0.15 inner $footer_p0 [expr {$pass_column + 0.115}]
    via12 $pass_column 0
    via23 $pass_column 0
    rect m3 [expr {$pass_column - 0.2}] -0.15 $::width 0.15
    label_port fg$row m3 [expr {$::width - 0.3}] -0.15 $::width 0.15

    # pass pfet and hold nfet, their gates joined to the footer driver's in li
    set hold_column 26.42
    lassign [fingers n $hold_column 0.15 1.5] hold_n0 hold_n1
    lassign [fingers p $hold_column 0.15 4] pass_p0 pass_p1
    column $hold_column
    rect li [expr {$footer_column - 0.085}] [expr {$third - 0.085}] [expr {$hold_column + 0.085}] [expr {$third + 0.085}]
    to_vss 0.15 $hold_n0 $hold_n1
    on_line wle_bus [middle n 0.15 outer]
    to_tap 0.15 $pass_p0 $pass_p1
    well $pass_p0 $pass_p1
    rect m1 [expr {[dict get $::lanes wle_bus] - 0.16}] [expr {$::pfet_y + 0.105}] $pass_p0 $::tap_y
    on_line wle_bus 0.9

    # wordline, out in metal3
    set out 31.6
    strip n 0.15 inner $pass_n0 [expr {$out + 0.16}]
    strip p 0.15 inner $pass_p0 [expr {$out + 0.16}]
    rect m1 [expr {$out - 0.16}] [lindex [level n 0.15 inner] 0] [expr {$out + 0.16}] 1.13
    via12 $out 1.0
    via23 $out 1.0
    rect m3 [expr {$out - 0.2}] 0.85 $::width 1.15
    label_port wl$row m3 [expr {$::width - 0.3}] 0.85 $::width 1.15
}

# predecode nor: series pfets on vdd_gated, nfets on the address, its
# complement and en_n
proc nor {name inputs} {
    lassign $::tracks first second third
    set columns {11.7 18.88 26.06}
    set out 28.15
    lassign $columns first_column second_column third_column
    set first_n0 [lindex [fingers n $first_column 0.15 1] 0]
    lassign [fingers p $first_column 0.15 6] first_p0 first_p1
    fingers n $second_column 0.15 1
    lassign [fingers p $second_column 0.15 6] second_p0 second_p1
    set third_n1 [lindex [fingers n $third_column 0.15 1] 1]
    column $first_column
    column $second_column
    column $third_column "" [expr {$third + 0.085}]
    foreach x $columns input [list {*}$inputs en_n] y $::tracks {
        gate_contact $x $y
        track [on_line $input $y] $x $y
    }
    to_vss 0.15 $first_n0 $third_n1
    strip n 0.15 inner $first_n0 [expr {$out + 0.16}]
    strip p 0.15 inner $first_p0 $second_p1
    strip p 0.15 outer $second_p0 [expr {$out + 0.16}]
    rect m1 [expr {$out - 0.16}] [lindex [level n 0.15 inner] 0] [expr {$out + 0.16}] [lindex [level p 0.15 outer] 1]
    to_tap 0.15 $first_p0 $first_p1
    well $first_p0 $second_p1
    on_line vdd_gated $::tap_y

    # out to the line's lane in metal3
    via12 $out -0.5
    via23 $out -0.5
    set lane [on_line $name -0.5 m3]
    rect m3 [expr {$lane - 0.2}] -0.65 [expr {$out + 0.2}] -0.35
}

# four of the six headers
proc headers {} {
    set first [lindex $::tracks 0]
    set column 11.7
    set ends [fingers p $column 0.3 {4 4 4 4}]
    set left [lindex $ends 0]
    set right [lindex $ends end]
    column $column [expr {$first - 0.085}]
    gate_contact $column $first
    track [on_line en_n $first] $column $first
    strip p 0.3 inner $left $right
    on_line vdd_gated [middle p 0.3 inner]
    to_tap 0.3 $left $right
    well $left $right
    on_line vdd $::tap_y
}

# enable complement, sink and the other two headers
proc enable {} {
    lassign $::tracks first second
    set en_column 11.7
    set header_column 18.44

    # the sink is the first finger on en
    set nfets [fingers n $en_column 0.2 {1 1 1 1}]
    lassign [fingers p $en_column 0.15 2] en_p0 en_p1
    set ends [fingers p $header_column 0.3 {4 4}]
    column $en_column
    column $header_column [expr {$second - 0.085}]
    gate_contact $en_column $first
    track [on_line en $first] $en_column $first
    gate_contact $header_column $second
    track [on_line en_n $second] $header_column $second
    bar $header_column [lindex [level n 0.2 inner] 0] [lindex [level p 0.15 inner] 1]
    to_vss 0.2 [lindex $nfets 0] [lindex $nfets end]
    on_line vss_select [middle n 0.2 inner]
    strip n 0.2 inner [lindex $nfets 2] [expr {$header_column + 0.115}]
    strip p 0.15 inner $en_p0 [expr {$header_column + 0.115}]

    strip p 0.3 inner [lindex $ends 0] [lindex $ends end]
    on_line vdd_gated [middle p 0.3 inner]
    to_tap 0.15 $en_p0 $en_p1
    to_tap 0.3 [lindex $ends 0] [lindex $ends end]
    well $en_p0 [lindex $ends end]
    on_line vdd $::tap_y
}

# wle complement and the wle bus driver
proc wle_driver {} {
    lassign $::tracks first second
    set wle_column 6.0
    set bus_column 9.64
    set ends [fingers n $wle_column 0.2 {1 1}]
    set wle_n0 [lindex $ends 0]
    set wle_n1 [lindex $ends end]
    lassign [fingers p $wle_column 0.15 1] wle_p0 wle_p1
    lassign [fingers n $bus_column 0.15 6] bus_n0 bus_n1
    lassign [fingers p $bus_column 0.15 20] bus_p0 bus_p1
    column $wle_column
    column $bus_column
    gate_contact $wle_column $first
    track [on_line wle $first] $wle_column $first
    gate_contact $bus_column $second
    bar $bus_column [lindex [level n 0.2 inner] 0] [lindex [level p 0.15 inner] 1]
    strip n 0.2 inner $wle_n0 [expr {$bus_column + 0.115}]
    strip p 0.15 inner $wle_p0 [expr {$bus_column + 0.115}]
    to_vss 0.2 $wle_n0 $wle_n1
    to_vss 0.15 $bus_n0 $bus_n1

    # bus
    strip n 0.15 inner $bus_n0 [expr {[dict get $::lanes wle_bus] + 0.16}]
    strip p 0.15 inner $bus_p0 $bus_p1
    on_line wle_bus [middle n 0.15 inner]
    on_line wle_bus [middle p 0.15 inner]
    to_tap 0.15 $bus_p0 $bus_p1
    well $bus_p0 $bus_p1
    on_line vdd_gated $::tap_y

    # vdd reaches the wle_n pfet in metal3 over the bus driver
    to_tap 0.15 $wle_p0 $wle_p1
    well $wle_p0 $wle_p1
    set x [dict get $::lanes high2]
    rect m1 $wle_p1 [expr {$::tap_y - 0.15}] [expr {$x + 0.16}] [expr {$::tap_y + 0.15}]
    via12 $x $::tap_y
    via23 $x $::tap_y
    set vdd [on_line vdd $::tap_y m3]
    rect m3 [expr {$x - 0.2}] [expr {$::tap_y - 0.15}] [expr {$vdd + 0.2}] [expr {$::tap_y + 0.15}]
}

# two address complements, each a stacked nfet pair and a pfet
proc address {names} {
    foreach name $names column {11.7 14.8} y [lrange $::tracks 0 1] strap {-1.1 -0.4} {
        lassign [fingers n $column 0.18 {0.42 0.42}] lower_0 lower_1 upper_0 upper_1
        lassign [fingers p $column 0.3 1] p0 p1
        column $column
        gate_contact $column $y
        track [on_line $name $y] $column $y

        # the left finger's drain crosses over to the right finger's source
        set joint [expr {$lower_1 + 0.275}]
        strip n 0.18 inner $lower_0 [expr {$joint + 0.115}]
        bar $joint [lindex [level n 0.18 outer] 0] [lindex [level n 0.18 inner] 1]
        strip n 0.18 outer [expr {$joint - 0.115}] $upper_1
        to_vss 0.18 $lower_0 $lower_1
        to_tap 0.3 $p0 $p1

        # output joined in metal2, so that the next input track passes below
        set out [expr {$column + 2.05}]
        strip n 0.18 inner $upper_0 [expr {$out + 0.16}]
        strip p 0.3 inner $p0 [expr {$out + 0.16}]
        via12 $out [middle n 0.18 inner]
        via12 $out [middle p 0.3 inner]
        rect m2 [expr {$out - 0.13}] [middle n 0.18 inner] [expr {$out + 0.13}] [middle p 0.3 inner]
        via23 $out $strap
        set lane [on_line ${name}b $strap m3]
        rect m3 [expr {$lane - 0.2}] [expr {$strap - 0.15}] [expr {$out + 0.2}] [expr {$strap + 0.15}]
    }
    well 12.02 16.12
    on_line vdd $::tap_y
}

# row slices, odd rows mirrored as in the array
for {set row 0} {$row < $rows} {incr row} {
    set frame [list -$width [expr {($row + 0.5) * $pitch}] 1 [expr {$row % 2 ? -1 : 1}]]
    slice $row
}

# bands below the rows, from the top
set blocks {
    {nor low3 {a0b a1b}} {nor high3 {a2b a3b}} {nor low2 {a0 a1b}} {nor low1 {a0b a1}}
    {nor low0 {a0 a1}} {nor high2 {a2 a3b}} {nor high1 {a2b a3}} {nor high0 {a2 a3}}
    headers enable wle_driver {address {a0 a1}} {address {a2 a3}}
}
set count 0
foreach block $blocks {
    incr count
    set frame [list -$width [expr {2.85 - $count * $band}] 1 1]
    {*}$block
}
set frame [list -$width 0 1 1]
set top [expr {$rows * $pitch}]
set bottom [expr {-$count * $band - 0.2}]

# Substrate taps and vss rails. The rails on row boundaries run to the
# right edge, where the array's continue them. The others stop 0.7 short,
# because the tap's implant grows 0.125 past it and must stay 0.5 from the
# edge.
proc rail {y right} {
    rect psd 0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    rect psc 0.1 [expr {$y - 0.085}] [expr {$right - 0.26}] [expr {$y + 0.085}]
    rect li 0.02 [expr {$y - 0.085}] [expr {$right - 0.16}] [expr {$y + 0.085}]
    rect mcon 0.2 [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    via12 0.6 $y
}
for {set boundary 0} {$boundary <= $rows} {incr boundary} {
    rail [expr {$boundary * $pitch}] $width
}
for {set boundary 1} {$boundary <= $count} {incr boundary} {
    rail [expr {-$boundary * $band}] [expr {$width - 0.7}]
}
rect m2 0.3 $bottom 0.9 $top

# vertical lines over every contact made on them, the predecode lines at
# the least width to keep their load down
set through {vss_select vdd vdd_gated wle_bus}
set inputs {a0 a1 a2 a3 en wle vdd}
dict for {name ys} $reach {
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$name in $inputs} { set y0 $bottom }
    if {$name in $through} { set y1 $top }
    set x [dict get $lanes $name]
    set half [expr {[string match {[lh]*} $name] ? 0.07 : 0.15}]
    rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# inputs and supplies at the bottom edge
foreach name $inputs {
    set x [dict get $lanes $name]
    label_port $name m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}]
}
label_port vss m2 0.3 $bottom 0.9 [expr {$bottom + 0.3}]

file mkdir $output
gds write $output/decoder.gds
quit -noprompt
