# sizes in um
set output build/layout

source [file join [file dirname [info script]] draw.tcl]

# rows of the lower tier, from the vss tap up to the n-well tap
# the upper tier is the lower one given a half turn about the n-well tap
set tap_low 0
set nfet_row 0.86
set gap 1.51
set pfet_row 2.21
set tap_high 3.12
set well_low 1.59
set height [expr {2 * $tap_high}]

# device generators
set plain {guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 0 topc 1 botc 1}
device first_pull_down sky130_fd_pr__nfet_01v8 [list w 1 l 0.2 nf 1 {*}$plain]
device first_pull_up sky130_fd_pr__pfet_01v8 [list w 2 l 0.15 nf 1 {*}$plain]
device second_pull_down sky130_fd_pr__nfet_01v8 [list w 1.4 l 0.15 nf 1 {*}$plain]
device second_pull_up sky130_fd_pr__pfet_01v8 [list w 2 l 0.3 nf 1 {*}$plain]
device third_pull_down sky130_fd_pr__nfet_01v8 [list w 1 l 0.2 nf 1 {*}$plain]
device third_pull_up sky130_fd_pr__pfet_01v8 [list w 8 l 0.15 nf 1 {*}$plain]
device output_pull_down sky130_fd_pr__nfet_01v8 [list w 4.5 l 0.15 nf 1 {*}$plain]
device output_pull_up sky130_fd_pr__pfet_01v8 [list w 2 l 0.3 nf 1 {*}$plain]

cellname create ctrl_driver
load ctrl_driver
units microns

# the tier being drawn, as a frame {ox oy sx sy}
set frame {0 0 1 1}

# every device is turned so that its gate runs along the row, with the
# source below the gate for an nfet and above it for a pfet
proc finger {cell x y} {
    lassign [at $x $y] px py
    box values $px $py $px $py
    getcell $cell 90 child 0 0
}

# the generators place the poly contact further out on a pfet than on an
# nfet, by this much past the diffusion
set pad {n 0.11 p 0.155}

proc span {fingers type} {
    set offset [dict get $::pad $type]
    set total 0
    foreach {cell width length} $fingers {
        set total [expr {$total + $width + 2 * ($offset + 0.165)}]
    }
    expr {$total - 2 * ($offset + 0.165)}
}

# a row of fingers from the column at x, neighbours sharing one poly
# contact, with their drains on one metal1 rail up to the next column
proc fingers {x next fingers type centre} {
    set offset [dict get $::pad $type]
    set side [expr {$type eq "n" ? 1 : -1}]
    set edge [expr {$x + $offset + 0.165}]
    set start $edge
    foreach {cell width length} $fingers {
        finger $cell [expr {$edge + $width / 2.0}] $centre
        set edge [expr {$edge + $width + 2 * ($offset + 0.165)}]
    }
    set inner [expr {$centre + $side * ($length / 2.0 + 0.03)}]
    set outer [expr {$centre + $side * ($length / 2.0 + 0.26)}]
    rect m1 $start [expr {min($inner, $outer)}] [expr {$next + 0.115}] [expr {max($inner, $outer)}]
}

# gate column: li1 from the nfet gate to the pfet gate, and a metal1 bar
# over it that the previous stage's drain rails end on
proc column {x} {
    rect li [expr {$x - 0.085}] [expr {$::nfet_row - 0.165}] [expr {$x + 0.085}] [expr {$::pfet_row + 0.165}]
    mcon $x $::gap
    rect m1 [expr {$x - 0.115}] [expr {$::nfet_row + 0.105}] [expr {$x + 0.115}] [expr {$::pfet_row - 0.105}]
}

# nfet and pfet fingers of each stage, as cell, w and l
set stages {
    {{first_pull_down 1 0.2}
     {first_pull_up 2 0.15}}
    {{second_pull_down 1.4 0.15}
     {second_pull_up 2 0.3 second_pull_up 2 0.3}}
    {{third_pull_down 1 0.2 third_pull_down 1 0.2 third_pull_down 1 0.2}
     {third_pull_up 8 0.15}}
    {{output_pull_down 4.5 0.15 output_pull_down 4.5 0.15}
     {output_pull_up 2 0.3 output_pull_up 2 0.3 output_pull_up 2 0.3 output_pull_up 2 0.3
      output_pull_up 2 0.3 output_pull_up 2 0.3 output_pull_up 2 0.3 output_pull_up 2 0.3}}
}

# columns: in, n1 and n2 in the lower tier, then n3 and out in the upper tier,
# shifted so that the out column ends at the left edge
set columns [list 0]
foreach stage $stages {
    lassign $stage nfets pfets
    set step [expr {max([span $nfets n] + 1.09, [span $pfets p] + 1.18)}]
    lappend columns [expr {round(([lindex $columns end] + $step) * 200) / 200.0}]
}
lassign [lrange $columns 3 4] turn out
set shift [expr {0.6 - 2 * $turn + $out}]
set columns [lmap x $columns {expr {$x + $shift}}]
lassign [lrange $columns 3 4] turn out
set left 0
set right [expr {$turn + 1.25}]

# lower tier
set frame {0 0 1 1}
foreach stage [lrange $stages 0 2] x [lrange $columns 0 2] next [lrange $columns 1 3] {
    lassign $stage nfets pfets
    column $x
    fingers $x $next $nfets n $nfet_row
    fingers $x $next $pfets p $pfet_row
}
rect m1 [expr {$turn - 0.115}] [expr {$nfet_row + 0.105}] [expr {$turn + 0.115}] [expr {$pfet_row - 0.105}]
rect m1 [expr {$turn - 0.115}] [expr {$gap - 0.16}] [expr {$turn + 0.46}] [expr {$gap + 0.16}]
via [expr {$turn + 0.3}] $gap

# upper tier
set frame [list [expr {2 * $turn}] $height -1 -1]
lassign [lindex $stages 3] nfets pfets
column $turn
fingers $turn $out $nfets n $nfet_row
fingers $turn $out $pfets p $pfet_row
rect m1 [expr {$turn - 0.46}] [expr {$gap - 0.16}] [expr {$turn + 0.115}] [expr {$gap + 0.16}]
via [expr {$turn - 0.3}] $gap

# output bar, widened for via1
rect m1 [expr {$out - 0.16}] [expr {$nfet_row + 0.105}] [expr {$out + 0.16}] [expr {$pfet_row - 0.105}]
via $out $gap
rect m2 [expr {$out - 0.16}] [expr {$gap - 0.16}] [expr {2 * $turn - $left}] [expr {$gap + 0.16}]
set frame {0 0 1 1}

# n3 up to the upper tier
set upper_gap [expr {$height - $gap}]
rect m2 [expr {$turn + 0.14}] [expr {$gap - 0.16}] [expr {$turn + 0.46}] [expr {$upper_gap + 0.16}]

# substrate taps and vss
foreach y [list $tap_low $height] {
    rect psd $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    rect psc [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$left + 0.02}] [expr {$y - 0.085}] [expr {$right - 0.02}] [expr {$y + 0.085}]
    rect mcon [expr {$left + 0.3}] [expr {$y - 0.085}] [expr {$right - 0.3}] [expr {$y + 0.085}]
}
rect m1 $left [expr {$tap_low - 0.15}] $right [expr {$nfet_row - 0.105}]
rect m1 $left [expr {$height - $nfet_row + 0.105}] $right [expr {$height + 0.15}]

# the two vss rails meet in metal2 at the right edge
set strap [expr {$turn + 0.95}]
via $strap 0.3
via $strap [expr {$height - 0.3}]
rect m2 [expr {$strap - 0.16}] 0.14 [expr {$strap + 0.16}] [expr {$height - 0.14}]

# n-well, its tap and vdd, shared by the two tiers
rect nwell $left $well_low $right [expr {$height - $well_low}]
rect nsd [expr {$left + 0.18}] [expr {$tap_high - 0.2}] [expr {$right - 0.18}] [expr {$tap_high + 0.2}]
rect nsc [expr {$left + 0.38}] [expr {$tap_high - 0.085}] [expr {$right - 0.38}] [expr {$tap_high + 0.085}]
rect li [expr {$left + 0.2}] [expr {$tap_high - 0.085}] [expr {$right - 0.2}] [expr {$tap_high + 0.085}]
rect mcon [expr {$left + 0.48}] [expr {$tap_high - 0.085}] [expr {$right - 0.48}] [expr {$tap_high + 0.085}]
rect m1 $left [expr {$pfet_row + 0.105}] $right [expr {$height - $pfet_row - 0.105}]

# ports
set first [lindex $columns 0]
rect m1 [expr {$first - 0.13}] [expr {$gap - 0.16}] [expr {$first + 0.13}] [expr {$gap + 0.16}]
via $first $gap
label_port in m2 [expr {$first - 0.16}] [expr {$gap - 0.16}] [expr {$first + 0.16}] [expr {$gap + 0.16}]
label_port out m2 $left [expr {$upper_gap - 0.16}] [expr {$left + 0.3}] [expr {$upper_gap + 0.16}]
label_port vdd m1 $left [expr {$tap_high - 0.15}] [expr {$left + 0.6}] [expr {$tap_high + 0.15}]
label_port vss m1 $left [expr {$tap_low - 0.15}] [expr {$left + 0.6}] [expr {$tap_low + 0.15}]

file mkdir $output
gds write $output/ctrl_driver.gds
quit -noprompt
