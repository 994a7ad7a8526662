# sizes in um
set width 2.2
set output build/layout

source [file join [file dirname [info script]] draw.tcl]

# devices, one generated cell per size
set plain {guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0}
set sizes {}
proc sized {generator w l} {
    set name [string map {sky130_fd_pr__ "" _01v8 ""} $generator]_[string map {. p} $w]_[string map {. p} $l]
    if {$name ni $::sizes} {
        device $name $generator [list w $w l $l nf 1 topc 1 botc 0 {*}$::plain]
        lappend ::sizes $name
    }
    return $name
}

cellname create column
load column
units microns

# vertical tracks: layer, x of the line, x of the contact, contact. The
# supply vias sit on the cell edge and coincide with the mirrored
# neighbour's, because any via1 between the bitline and the edge would come
# closer than 0.17 um to the neighbour's.
set tracks {
    vss {m2 -1.1 -0.82 -1.1 via1}
    L55 {m2 -0.68 -0.42 -0.55 via1}
    LL {li -0.785 -0.615 -0.7 mcon}
    CL {m2 -0.28 -0.14 -0.15 via1}
    CR {m2 0.14 0.28 0.15 via1}
    RL {li 0.615 0.785 0.7 mcon}
    R55 {m2 0.42 0.68 0.55 via1}
    vdd {m2 0.82 1.1 1.1 via1}
}

# devices from the top: name, w, l, the gate as net and tracks (rail for a
# full-width line), and the left and right terminals as net, level (m beside
# the channel, b below it) and tracks
set pfets_precharge {
    xpu_blb 0.42 0.15 {pre_n rail CL} {blb m L55} {vdd m vdd}
    xpu_bl 0.42 0.15 {pre_n CL} {vdd m vdd} {bl b R55}
    xeq 0.42 0.15 {pre_n CL} {blb m L55} {bl m R55}
    xup_blb 0.84 0.15 {bl R55} {blb m L55} {source m RL}
    xup_bl 0.84 0.15 {blb L55} {source b RL} {bl m R55}
    xup_enable 0.84 0.15 {we_b CL} {source b RL} {vdd m vdd}
    xinv_we_p 0.42 0.15 {we rail CR} {we_b b CL} {vdd m vdd}
    xinv_d_p 1 0.3 {d LL} {d_b b RL} {vdd m vdd}
}
set nfets_write {
    xinv_we_na 0.42 0.18 {we CR} {we_b m CL} {inv_we_stack b CL}
    xinv_we_nb 0.42 0.18 {we CR} {vss m vss} {inv_we_stack b CL}
    xinv_d_na 0.42 0.18 {d LL} {d_b b RL} {inv_d_stack m CL}
    xinv_d_nb 0.42 0.18 {d LL} {vss m vss} {inv_d_stack b CL}
    xpass_bl_a 1 0.18 {we CR} {pass_bl m CL} {bl b R55}
    xpass_bl_b 1 0.18 {we CR} {pass_bl m CL} {mid_bl b CL}
    xdata_bl 1 0.15 {d_b RL} {mid_bl m CL} {vss b vss}
    xpass_blb_a 1 0.18 {we CR} {blb m L55} {pass_blb m RL}
    xpass_blb_b 1 0.18 {we CR} {mid_blb m CL} {pass_blb m RL}
    xdata_blb 1 0.15 {d LL} {mid_blb m CL} {vss b vss}
}
set nfets_sense {
    dummy_top 2 0.3 {vss vss} {vss m vss} {vss b vss}
    xin_bl 2 0.3 {bl R55} {tail b CL} {drain_bl m RL}
    xin_blb 2 0.3 {blb L55} {drain_blb m LL} {tail b CR}
    dummy_middle 2 0.3 {vss vss} {vss m vss} {vss b vss}
    xtail_a 1 0.2 {se rail L55 R55} {tail m CL CR} {vss b vss}
    xtail_b 1 0.2 {se rail L55 R55 CL CR} {vss b vss} {tail m CL CR}
    dummy_lower 2 0.3 {vss vss} {vss m vss} {vss b vss}
    xn_set 2 0.3 {reset_n L55} {drain_bl b RL} {set_n m R55}
    xn_reset 2 0.3 {set_n R55} {reset_n m L55} {drain_blb b LL}
    dummy_bottom 2 0.3 {vss vss} {vss m vss} {vss b vss}
}
set pfets_sense {
    xrst_bl 0.42 0.15 {se rail CR} {vdd b vdd} {drain_bl m RL}
    xrst_blb 0.42 0.15 {se rail CL} {drain_blb m LL} {vdd m vdd}
    xrst_set 0.42 0.15 {se rail CR} {vdd b vdd} {set_n m R55}
    xrst_reset 0.42 0.15 {se rail CL CR} {reset_n m L55} {vdd m vdd}
    xp_set 1 0.15 {reset_n L55} {vdd b vdd} {set_n m R55}
    xp_reset 1 0.15 {set_n R55} {reset_n m L55} {vdd m vdd}
    xinv_set_p 2 0.28 {set_n R55} {vdd b vdd} {set m RL}
    xinv_reset_p 2 0.28 {reset_n L55} {reset m LL} {vdd m vdd}
}
set nfets_latch {
    xinv_set_n 0.42 0.15 {set_n R55} {vss m vss} {set m RL}
    xinv_reset_n 0.42 0.15 {reset_n L55} {reset m LL} {vss b vss}
    xnor_set_n1 1 0.18 {set RL} {vss m vss} {state_b m R55}
    xnor_reset_n1 1 0.18 {reset LL} {state m L55} {vss b vss}
    xnor_set_n2a 0.42 0.18 {state L55} {set_feedback m CL} {state_b m R55}
    xnor_set_n2b 0.42 0.18 {state L55} {vss m vss} {set_feedback b CL}
    xnor_reset_n2a 0.42 0.18 {state_b R55} {state m L55} {reset_feedback m CR}
    xnor_reset_n2b 0.42 0.18 {state_b R55} {vss m vss} {reset_feedback m CR}
    xout_n 1 0.18 {state_b R55} {vss m vss} {q b CL}
}
set pfets_latch {
    xout_p 2 0.28 {state_b R55} {q b CL} {vdd m vdd}
    xnor_set_p2 2 0.28 {state L55} {set_stack b CR} {state_b m R55}
    xnor_reset_p2 2 0.28 {state_b R55} {state m L55} {reset_stack b CL}
    xnor_set_p1 2 0.15 {set RL} {set_stack b CR} {vdd m vdd}
    xnor_reset_p1 2 0.15 {reset LL} {reset_stack b CL} {vdd m vdd}
}

set half [expr {$width / 2}]
set points [dict create]
set labelled {}

# a contact on a track, noted for the track's segment of that net
proc contact {track net y} {
    lassign [dict get $::tracks $track] layer x0 x1 x kind
    if {$kind eq "via1"} {
        via $x $y
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        mcon $x $y
    }
    dict lappend ::points [list $track $net] $y
    return $x
}

# an m1 stub from a terminal at x to its tracks or rail. Contacts on both
# centre tracks are staggered 0.46 um apart, about y or away from it in the
# given direction, because side by side their via1 pads would touch.
proc stub {x y direction net args} {
    mcon $x $y
    set tracks [lsearch -all -inline -not $args rail]
    set centre [llength [lsearch -all -inline -regexp $tracks {^C[LR]$}]]
    set spread [expr {0.46 * max($centre - 1, 0)}]
    set first [expr {$direction == 0 ? $y - $spread / 2 : $y}]
    set step [expr {$direction < 0 ? -0.46 : 0.46}]
    set ends [list [expr {$x - 0.115}] [expr {$x + 0.115}]]
    set ys [list [expr {$y - 0.16}] [expr {$y + 0.16}]]
    foreach track $tracks {
        set at [expr {$track in {CL CR} ? $first : $y}]
        set target [contact $track $net $at]
        lappend ends [expr {$target - 0.13}] [expr {$target + 0.13}]
        lappend ys [expr {$at - 0.16}] [expr {$at + 0.16}]
        if {$track in {CL CR}} {
            set first [expr {$first + $step}]
        }
    }
    if {"rail" in $args} {
        lappend ends -$::half $::half
    }
    rect m1 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ends] [tcl::mathfunc::max {*}$ys]
    if {$net in {pre_n se we} && $net ni $::labelled} {
        label $net c m1
        port make
        lappend ::labelled $net
    }
}

# substrate or well tap under a full-width supply rail
proc tap {kind} {
    set y [expr {$::y - 0.5}]
    set implant [dict get {p nsd n psd} $kind]
    set contact [dict get {p nsc n psc} $kind]
    set net [dict get {p vdd n vss} $kind]
    rect $implant -0.92 [expr {$y - 0.21}] 0.92 [expr {$y + 0.21}]
    rect $contact -0.3 [expr {$y - 0.085}] 0.3 [expr {$y + 0.085}]
    rect li -0.38 [expr {$y - 0.085}] 0.38 [expr {$y + 0.085}]
    foreach x {-0.2 0.2} {
        mcon $x $y
    }
    rect m1 [expr {-$::half - 0.13}] [expr {$y - 0.16}] [expr {$::half + 0.13}] [expr {$y + 0.16}]
    if {$net ni $::labelled} {
        label $net c m1
        port make
        lappend ::labelled $net
    }
    contact $net $net $y
    set ::y [expr {$y - 0.5}]
    dict set ::last_tap $kind $y
}

# a flipped device has its gate contact at the bottom
set flipped {xtail_a xtail_b}

# place a device 0.25 below y, wire it, and move y below it
proc band {kind name w l gate left right} {
    set generator sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8} $kind]
    set cell [sized $generator $w $l]
    set sign [expr {$name in $::flipped ? -1 : 1}]
    set half_w [expr {$w / 2.0}]
    set gate_pad [expr {$half_w + ($kind eq "n" ? 0.275 : 0.32)}]
    set poly_end [expr {$half_w + ($kind eq "n" ? 0.44 : 0.485)}]
    set tall [expr {0.46 * ([llength [lsearch -all -inline -regexp [lrange $gate 1 end] {^C[LR]$}]] > 1)}]
    set extents [list [expr {$sign * $poly_end}] [expr {-$sign * ($half_w + 0.13)}] \
        [expr {$sign * ($gate_pad + 0.16 + $tall)}]]

    # a wide device takes both terminal levels beside its channel; a narrow
    # one, or one with a staggered stub, reaches the lower level through li
    # drawn on past its diffusion
    set inside [expr {$w >= 0.84 && $tall == 0 && [llength $left] == 3 && [llength $right] == 3}]
    if {$inside} {
        set levels [list m [expr {$sign * 0.22}] b [expr {-$sign * 0.25}]]
    } else {
        set levels [list m 0 b [expr {-$sign * ($half_w + 0.3)}]]
        foreach terminal [list $left $right] {
            if {[lindex $terminal 1] eq "b"} {
                lappend extents [expr {-$sign * ($half_w + 0.46)}]
            }
        }
    }
    set origin [expr {$::y - 0.25 - [tcl::mathfunc::max {*}$extents]}]
    box values 0 $origin 0 $origin
    getcell $cell [expr {$sign > 0 ? 0 : 180}] child 0 0

    set c [expr {$l / 2.0 + 0.145}]
    stub 0 [expr {$origin + $sign * $gate_pad}] $sign {*}$gate
    foreach terminal [list $left $right] x [list -$c $c] {
        set track [lassign $terminal net level]
        set y [expr {$origin + [dict get $levels $level]}]
        if {!$inside && $level eq "b"} {
            rect li [expr {$x - 0.085}] [expr {$y - $sign * 0.1}] [expr {$x + 0.085}] [expr {$origin - $sign * ($half_w - 0.1)}]
        }
        stub $x $y 0 $net {*}$track
    }
    set ::y [expr {$origin + [tcl::mathfunc::min {*}$extents]}]
    if {$::y < [dict get $::last_tap $kind] - 24} {
        tap $kind
    }
}

# devices of one kind between taps, the pfets in a full-width n-well; a
# group that follows one of its own kind shares that one's last tap
proc group {kind devices} {
    set well_top $::y
    if {$::y < [dict get $::last_tap $kind] - 1.5} {
        tap $kind
    }
    foreach {name w l gate left right} $devices {
        band $kind $name $w $l $gate $left $right
    }
    if {$::y < [dict get $::last_tap $kind] - 12} {
        tap $kind
    }
    set ::y [expr {$::y - 0.2}]
    if {$kind eq "p"} {
        rect nwell -$::half $::y $::half $well_top
    }
    set ::y [expr {$::y - 0.3}]
}

set y -0.2
set last_tap {n 1e9 p 1e9}
group p $pfets_precharge
group n $nfets_write
group n $nfets_sense
group p $pfets_sense
group n $nfets_latch
group p $pfets_latch
set bottom $y

# d and q go up to metal3 landings for the assembly, d from the gate stub of
# xdata_blb, where CR is free, and q from its contact at xout_p
proc landing {net x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    label_port $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
set d_low [tcl::mathfunc::min {*}[dict get $points {LL d}]]
rect m1 0 [expr {$d_low - 0.16}] 0.31 [expr {$d_low + 0.16}]
contact CR d $d_low
landing d 0.14 $d_low
landing q -0.14 [tcl::mathfunc::min {*}[dict get $points {CL q}]]

# bitlines enter at the top and reach equally far down
set reach [expr {min([tcl::mathfunc::min {*}[dict get $points {R55 bl}]], [tcl::mathfunc::min {*}[dict get $points {L55 blb}]])}]
foreach key {{R55 bl} {L55 blb}} {
    dict lappend points $key -0.16 $reach
}

# the two halves of the amplifier take equal lengths of their tracks, so
# that each net of a pair sees the same neighbours
foreach {key mirror} {{RL drain_bl} {LL drain_blb} {R55 set_n} {L55 reset_n} {CL tail} {CR tail} {CL se} {CR se} {R55 se} {L55 se}} {
    set ys [concat [dict get $points $key] [dict get $points $mirror]]
    set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    dict lappend points $key {*}$span
    dict lappend points $mirror {*}$span
}

# track segments, one a net, kept apart on each track
foreach track [dict keys $tracks] {
    lassign [dict get $tracks $track] layer x0 x1 x kind
    set pad [expr {$kind eq "via1" ? 0.16 : 0.085}]
    set spans {}
    dict for {key ys} $points {
        lassign $key name net
        if {$name ne $track} continue
        lappend spans [list [expr {[tcl::mathfunc::min {*}$ys] - $pad}] [expr {[tcl::mathfunc::max {*}$ys] + $pad}] $net]
    }
    if {$track in {vdd vss}} {
        set spans [list [list $bottom 0 $track]]
    }
    set spans [lsort -real -index 0 $spans]
    set floor -1e9
    foreach span $spans {
        lassign $span y0 y1 net
        if {$y0 < $floor + ($layer eq "li" ? 0.17 : 0.14)} {
            error "$net meets another net on $track at $y0"
        }
        rect $layer $x0 $y0 $x1 $y1
        set floor $y1
    }
}
foreach name {bl blb} x {0.55 -0.55} {
    label_port $name m2 [expr {$x - 0.13}] -0.3 [expr {$x + 0.13}] 0
}

file mkdir $output
gds write $output/column.gds
quit -noprompt
