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

# vertical tracks: layer, x of the line, x of the contact, contact, and
# the line the track is drawn on. The supply vias sit on the cell edge and
# coincide with the mirrored neighbour's, because any via1 between the
# bitline and the edge would come closer than 0.17 um to the neighbour's.
# CLo and CRo are CL and CR with the via moved out by 0.1 um, so that both
# centre tracks can be reached at one height where L55 or R55 has no via.
set tracks {
    vss {m2 -1.1 -0.82 -1.1 via1 vss}
    L55 {m2 -0.68 -0.42 -0.55 via1 L55}
    LL {li -0.785 -0.615 -0.7 mcon LL}
    CL {m2 -0.28 -0.14 -0.15 via1 CL}
    CLo {m2 -0.28 -0.14 -0.25 via1 CL}
    C0 {m2 -0.07 0.07 0 via1 C0}
    CR {m2 0.14 0.28 0.15 via1 CR}
    CRo {m2 0.14 0.28 0.25 via1 CR}
    RL {li 0.615 0.785 0.7 mcon RL}
    R55 {m2 0.42 0.68 0.55 via1 R55}
    vdd {m2 0.82 1.1 1.1 via1 vdd}
}

# latch nets take a 0.14 um line on L55 and R55, clear of the supply
# spines, state and state_b on its inner edge
set narrow {set_n 0 reset_n 0 state 0.06 state_b 0.06}

# single devices from the top: name, w, l, the gate as net and tracks (rail
# for a full-width line), and the left and right terminals as net, level (m
# beside the channel, b below it) and tracks. The vss stubs in the sense
# amplifier are drawn on across RL, because they all cross LL, and drain_bl
# would otherwise see less of vss than drain_blb.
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
    dummy_top 2 0.3 {vss vss} {vss m vss to:0.83} {vss b vss to:0.83}
    xin_bl 2 0.3 {bl R55} {tail b C0} {drain_bl m RL}
    xin_blb 2 0.3 {blb L55} {drain_blb m LL} {tail b C0}
    dummy_middle 2 0.3 {vss vss} {vss m vss to:0.83} {vss b vss to:0.83}
    xtail_a 1 0.2 {se rail L55 R55} {tail m C0} {vss b vss to:0.83}
    xtail_b 1 0.2 {se L55 R55 C0} {vss b vss to:0.83} {tail m C0}
    dummy_lower 2 0.3 {vss vss} {vss m vss to:0.83} {vss b vss to:0.83}
    xn_set 2 0.3 {reset_n L55} {drain_bl b RL} {set_n m R55}
    xn_reset 2 0.3 {set_n R55} {reset_n m L55} {drain_blb b LL}
    dummy_bottom 2 0.3 {vss vss} {vss m vss to:0.83} {vss b vss to:0.83}
}

# bands of one or two devices: name, w, l, x of the centre, turned by a
# half turn (gate contact at the bottom), gate, left and right terminals,
# and an optional drop in um. A level may also be u (below the diffusion,
# for a wide device too) or a height in um. A terminal written - is shared
# with the neighbouring device. A track written =LL or =RL is joined by the
# li over the device's own contact, join meets the other device's stub of
# the same net, and to:x draws the stub on to x. The vdd line of the first
# band reaches over both drain contacts.
set pfets_sense {
    {{xrst_blb 0.42 0.15 -0.5 1 {se C0} {drain_blb 0 =LL} {vdd 0 vdd to:-0.83}}
     {xrst_bl 0.42 0.15 0.5 1 {se C0} {vdd 0 vdd} {drain_bl 0 =RL}}}
    {{xrst_reset 0.42 0.15 -0.5 0 {se C0} {reset_n 0 L55} {vdd b vdd}}
     {xrst_set 0.42 0.15 0.5 0 {se C0} {vdd b vdd} {set_n 0 R55}}}
    {{xp_reset 1 0.15 -0.5 0 {set_n R55} {reset_n 0.22 L55} {vdd -0.25 vdd}}
     {xp_set 1 0.15 0.5 1 {reset_n L55} {vdd -0.25 vdd} {set_n 0.22 R55}}}
    {{xinv_reset_p 2 0.28 -0.285 0 {reset_n L55} {reset 0.5 CL} {vdd -0.5 vdd}}
     {xinv_set_p 2 0.28 0.285 0 {set_n R55} - {set 0.04 CR}}}
}
set nfets_latch {
    {{xinv_reset_n 0.42 0.15 -0.5 0 {reset_n L55} {vss b vss} {reset 0 CLo}}
     {xinv_set_n 0.42 0.15 0.5 0 {set_n R55} {set 0 CRo} {vss b vss}}}
    {{xnor_reset_n1 1 0.18 -0.515 0 {reset CLo} {vss 0.22 vss} {state 0.22 R55}}
     {xnor_set_n1 1 0.18 0.515 0 {set CRo} {state_b -0.25 L55} {vss u vss}}}
    {{xnor_set_n2b 0.42 0.18 -0.515 0 {state R55} {vss 0 vss} {set_feedback 0 join}}
     {xnor_set_n2a 0.42 0.18 0.515 0 {state R55} {set_feedback 0 join} {state_b u L55}}}
    {{xnor_reset_n2b 0.42 0.18 -0.515 0 {state_b L55} {vss 0 vss} {reset_feedback 0 join}}
     {xnor_reset_n2a 0.42 0.18 0.515 0 {state_b L55} {reset_feedback 0 join} {state u R55}}}
}
set pfets_latch {
    {{xnor_reset_p1 2 0.15 -0.5 0 {reset CL} {reset_stack 0 =LL} {vdd 0 vdd}}
     {xnor_set_p1 2 0.15 0.5 0 {set CR} {vdd 0 vdd} {set_stack 0 =RL} -0.46}}
    {{xnor_set_p2 2 0.28 0 0 {state R55} {state_b m L55} {set_stack m RL}}}
    {{xnor_reset_p2 2 0.28 0 0 {state_b L55} {reset_stack m LL} {state m R55}}}
    {{xout_p 2 0.28 0 0 {state_b L55} {q m CL} {vdd m vdd}}}
}
set nfets_output {
    {{xout_n 1 0.18 0 0 {state_b L55} {q m CL} {vss b vss}}}
}

set half [expr {$width / 2}]
set points [dict create]
set labelled {}

# a contact on a track, noted for the track's segment of that net
proc contact {track net y} {
    lassign [dict get $::tracks $track] layer x0 x1 x kind line
    if {$kind eq "via1"} {
        via $x $y
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        mcon $x $y
    }
    dict lappend ::points [list $line $net] $y
    return $x
}

# an m1 stub from a terminal at x to its tracks or rail. Contacts on both
# centre tracks are staggered 0.46 um apart, about y or away from it in the
# given direction, because side by side their via1 pads would touch.
proc stub {x y direction net args} {
    mcon $x $y
    set tracks [lsearch -all -inline -not $args rail]
    set centre [llength [lsearch -all -inline -regexp $tracks {^C[LR]o?$}]]
    set spread [expr {0.46 * max($centre - 1, 0)}]
    set first [expr {$direction == 0 ? $y - $spread / 2 : $y}]
    set step [expr {$direction < 0 ? -0.46 : 0.46}]
    set ends [list [expr {$x - 0.115}] [expr {$x + 0.115}]]
    set ys [list [expr {$y - 0.16}] [expr {$y + 0.16}]]
    foreach track $tracks {
        if {$track eq "join"} {
            lappend ends 0
            continue
        }
        if {[string match to:* $track]} {
            lappend ends [string range $track 3 end]
            continue
        }
        set staggered [regexp {^C[LR]o?$} $track]
        set at [expr {$staggered ? $first : $y}]
        set target [contact $track $net $at]
        lappend ends [expr {$target - 0.13}] [expr {$target + 0.13}]
        lappend ys [expr {$at - 0.16}] [expr {$at + 0.16}]
        if {$staggered} {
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

# single devices turned by a half turn, gate contact at the bottom
set flipped {xtail_a xtail_b}

proc singles {devices} {
    set bands {}
    foreach {name w l gate left right} $devices {
        lappend bands [list [list $name $w $l 0 [expr {$name in $::flipped}] $gate $left $right]]
    }
    return $bands
}

# the height of a terminal above the device's centre. A wide device takes
# both levels beside its channel; a narrow one, or one with a staggered
# stub, reaches the lower level through li drawn on past its diffusion.
proc level {name inside sign half_w} {
    if {[string is double -strict $name]} {
        return $name
    }
    if {$name eq "u"} {
        return [expr {-$sign * ($half_w + 0.3)}]
    }
    if {$inside} {
        return [dict get [list m [expr {$sign * 0.22}] b [expr {-$sign * 0.25}]] $name]
    }
    return [dict get [list m 0 b [expr {-$sign * ($half_w + 0.3)}]] $name]
}

# place a band of devices 0.25 below y, wire it, and move y below it
proc band {kind devices} {
    set generator sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8} $kind]
    set extents {}
    set shapes {}
    foreach device $devices {
        lassign $device name w l x flip gate left right dy
        if {$dy eq ""} {
            set dy 0
        }
        set sign [expr {$flip ? -1 : 1}]
        set half_w [expr {$w / 2.0}]
        set gate_pad [expr {$half_w + ($kind eq "n" ? 0.275 : 0.32)}]
        set poly_end [expr {$half_w + ($kind eq "n" ? 0.44 : 0.485)}]
        set tall [expr {0.46 * ([llength [lsearch -all -inline -regexp [lrange $gate 1 end] {^C[LR]o?$}]] > 1)}]
        set reach [list [expr {$sign * $poly_end}] [expr {-$sign * ($half_w + 0.13)}] \
            [expr {$sign * ($gate_pad + 0.16 + $tall)}]]
        set terminals [lsearch -all -inline -not [list $left $right] -]
        set inside [expr {$w >= 0.84 && $tall == 0}]
        foreach terminal $terminals {
            if {[llength [lsearch -all -inline -not $terminal to:*]] != 3} {
                set inside 0
            }
        }
        foreach terminal $terminals {
            set y [level [lindex $terminal 1] $inside $sign $half_w]
            lappend reach [expr {$y + 0.16}] [expr {$y - 0.16}]
            if {[lindex $terminal 1] eq "u" || (!$inside && [lindex $terminal 1] eq "b")} {
                lappend reach [expr {-$sign * ($half_w + 0.46)}]
            }
        }
        foreach extent $reach {
            lappend extents [expr {$extent + $dy}]
        }
        lappend shapes [list $name $w $l $x $sign $half_w $gate_pad $inside $gate $left $right $dy]
    }
    set origin [expr {$::y - 0.25 - [tcl::mathfunc::max {*}$extents]}]

    foreach shape $shapes {
        lassign $shape name w l x sign half_w gate_pad inside gate left right dy
        set centre [expr {$origin + $dy}]
        set cell [sized $generator $w $l]
        box values $x $centre $x $centre
        getcell $cell [expr {$sign > 0 ? 0 : 180}] child 0 0
        set c [expr {$l / 2.0 + 0.145}]
        stub $x [expr {$centre + $sign * $gate_pad}] $sign {*}$gate
        foreach terminal [list $left $right] at [list [expr {$x - $c}] [expr {$x + $c}]] {
            if {$terminal eq "-"} continue
            set track [lassign $terminal net level]
            set y [expr {$centre + [level $level $inside $sign $half_w]}]
            if {[string index $track 0] eq "="} {
                dict lappend ::points [list [string range $track 1 end] $net] $y
                continue
            }
            if {$level eq "u" || (!$inside && $level eq "b")} {
                rect li [expr {$at - 0.085}] [expr {$y - $sign * 0.1}] [expr {$at + 0.085}] [expr {$centre - $sign * ($half_w - 0.1)}]
            }
            stub $at $y 0 $net {*}$track
        }
    }
    set ::y [expr {$origin + [tcl::mathfunc::min {*}$extents]}]
    if {$::y < [dict get $::last_tap $kind] - 24} {
        tap $kind
    }
}

# bands of one kind between taps, the pfets in a full-width n-well; a
# group that follows one of its own kind shares that one's last tap. A
# group in the latch takes its tap below its bands instead, so that the
# latch nets do not run past it.
proc group {kind bands {taps first}} {
    set well_top $::y
    if {$taps eq "last"} {
        dict set ::last_tap $kind $::y
    } elseif {$::y < [dict get $::last_tap $kind] - 1.5} {
        tap $kind
    }
    foreach devices $bands {
        band $kind $devices
    }
    if {$taps eq "last" || $::y < [dict get $::last_tap $kind] - 12} {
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
group p [singles $pfets_precharge]
group n [singles $nfets_write]
group n [singles $nfets_sense]
group p $pfets_sense
group n $nfets_latch
group p $pfets_latch last
group n $nfets_output last
set bottom $y

# d and q go up to metal3 landings for the assembly, d from the gate stub of
# xdata_blb, where CR is free, and q from its contact at xout_n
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
foreach {key mirror} {{RL drain_bl} {LL drain_blb} {R55 set_n} {L55 reset_n} {R55 se} {L55 se}} {
    set ys [concat [dict get $points $key] [dict get $points $mirror]]
    set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    dict lappend points $key {*}$span
    dict lappend points $mirror {*}$span
}

# track segments, one a net, kept apart on each line. C0 lies too close
# to CL and CR to share a height with either.
set spans [dict create]
dict for {key ys} $points {
    lassign $key line net
    set pad [expr {[lindex [dict get $tracks $line] 4] eq "via1" ? 0.16 : 0.085}]
    dict lappend spans $line [list [expr {[tcl::mathfunc::min {*}$ys] - $pad}] [expr {[tcl::mathfunc::max {*}$ys] + $pad}] $net]
}
foreach line {vss vdd} {
    dict set spans $line [list [list $bottom 0 $line]]
}
dict for {line own} $spans {
    lassign [dict get $tracks $line] layer x0 x1
    set gap [expr {$layer eq "li" ? 0.17 : 0.14}]
    set floor -1e9
    foreach span [lsort -real -index 0 $own] {
        lassign $span y0 y1 net
        if {$y0 < $floor + $gap} {
            error "$net meets another net on $line at $y0"
        }
        set floor $y1
    }
    if {$line eq "C0"} {
        foreach other {CL CR} {
            if {![dict exists $spans $other]} continue
            foreach span $own {
                lassign $span y0 y1 net
                foreach near [dict get $spans $other] {
                    lassign $near n0 n1
                    if {$y0 < $n1 + $gap && $n0 < $y1 + $gap} {
                        error "$net on C0 meets [lindex $near 2] on $other at $y0"
                    }
                }
            }
        }
    }
    foreach span $own {
        lassign $span y0 y1 net
        if {[dict exists $narrow $net] && $line in {L55 R55}} {
            set middle [expr {($x0 + $x1) / 2 - [dict get $narrow $net] * ($x0 < 0 ? -1 : 1)}]
            rect $layer [expr {$middle - 0.07}] $y0 [expr {$middle + 0.07}] $y1
        } else {
            rect $layer $x0 $y0 $x1 $y1
        }
    }
}
foreach name {bl blb} x {0.55 -0.55} {
    label_port $name m2 [expr {$x - 0.13}] -0.3 [expr {$x + 0.13}] 0
}

file mkdir $output
gds write $output/column.gds
quit -noprompt
