# sizes in um
set width 2.2
set height 5.7
set rows 16
set columns 16
set end_width 15.7
set output build/layout

source [file join [file dirname [info script]] draw.tcl]

# device generators
set plain {guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0}
device pull_down sky130_fd_pr__nfet_01v8 [list w 0.64 l 0.15 nf 1 topc 1 botc 0 {*}$plain]
device access sky130_fd_pr__nfet_01v8 [list w 0.42 l 0.15 nf 1 topc 1 botc 0 {*}$plain]
device pull_up sky130_fd_pr__pfet_01v8 [list w 0.42 l 0.5 nf 1 topc 1 botc 0 {*}$plain]
device footer sky130_fd_pr__nfet_01v8 [list w 12 l 0.15 nf 1 topc 1 botc 0 {*}$plain]

# every cell and row end is drawn about its own centre in a frame
proc place {cell x y} {
    lassign $::frame ox oy sx sy
    set orientation [dict get {{1 1} 0 {-1 -1} 180 {1 -1} v {-1 1} h} [list $sx $sy]]
    lassign [at $x $y] px py
    box values $px $py $px $py
    getcell $cell $orientation child 0 0
}

# half cell around q, drawn again with a half turn for qb
proc half_cell {} {
    set w2 [expr {$::width / 2}]

    place pull_down -0.41 -1.67
    place pull_up -0.41 -0.33
    place access 0.59 -1.56

    # q: pull-down drain, access source, pull-up drain, on to the other gate
    rect li -0.275 -1.79 0.455 -1.485
    rect li 0.04 -1.79 0.235 -0.425
    rect li -0.1 -0.595 0.495 -0.425

    # gate of this half, up to the other half's node
    rect li -0.495 -1.315 -0.325 0.595

    # virtual ground strap
    rect li -0.715 -2.45 -0.545 -1.9
    mcon -0.63 -2.3
    rect m1 -$w2 -2.55 $w2 -2.05

    # wordline
    mcon 0.59 -1.23
    rect m1 -$w2 -1.375 $w2 -1.085

    # bitline landing
    mcon 0.81 -1.715
    rect m1 0.4 -1.89 0.955 -1.54
    via 0.55 -1.715

    # vdd and the n-well tap
    mcon -0.805 -0.51
    rect nsd 0.72 -0.72 $w2 -0.3
    rect nsc 0.83 -0.595 1.0 -0.425
    rect li 0.79 -0.675 $w2 -0.345
    mcon 0.915 -0.51
    rect m1 -$w2 -0.655 $w2 -0.365
}

cellname create bitcell
load bitcell
units microns
set frame {0 0 1 1}
half_cell
set frame {0 0 -1 -1}
half_cell
set frame {0 0 1 1}
rect nwell [expr {-$width / 2}] -1.04 [expr {$width / 2}] 1.04
rect m1 [expr {-$width / 2}] -0.15 [expr {$width / 2}] 0.15

# row end: half of the footer, one finger turned along the row with its
# drain up to vg_t and its source down to the vss rail
set footer_x -8.7

proc row_end {} {
    set fx $::footer_x
    set sx [lindex $::frame 2]

    # fingers under 7 um fall into a leakier model bin than the schematic's
    # 24 um device, so each half is a single 12 um finger
    lassign [at $fx 0] px py
    box values $px $py $px $py
    getcell footer [expr {$sx > 0 ? 90 : 270}] child 0 0

    # drain comb to vg_t
    rect mcon [expr {$fx - 6.0}] 0.135 [expr {$fx + 5.5}] 0.305
    rect m1 [expr {$fx - 6.2}] 0.105 [expr {$fx + 5.6}] 0.335
    for {set x [expr {$fx - 6.2}]} {$x < $fx + 5.6} {set x [expr {$x + 2.0}]} {
        rect m1 $x 0.105 [expr {$x + 0.6}] 2.55
    }

    # source comb to the vss rail
    rect mcon [expr {$fx - 6.0}] -0.305 [expr {$fx + 5.5}] -0.135
    rect m1 [expr {$fx - 6.2}] -0.335 [expr {$fx + 5.6}] -0.105
    for {set x [expr {$fx - 6.2}]} {$x < $fx + 5.6} {set x [expr {$x + 1.0}]} {
        rect m1 $x -2.85 [expr {$x + 0.5}] -0.105
    }

    # gate
    mcon [expr {$fx + 6.12}] 0
    rect m1 [expr {$fx + 5.95}] -0.15 0 0.15

    # vg straps, joined by metal2
    rect m1 -2.9 -2.55 0 -2.05
    rect m1 [expr {$fx - 6.2}] 2.05 0 2.55
    foreach y {-2.3 2.3} {
        via -2.69 $y
        via -2.37 $y
    }
    rect m2 -2.85 -2.55 -2.2 2.55

    # vdd tracks to the spine
    foreach y {-0.51 0.51} {
        rect m1 -2.0 [expr {$y - 0.145}] 0 [expr {$y + 0.145}]
        via -1.7 $y
    }

    # wordline tracks joined by metal2
    foreach y {-1.23 1.23} {
        rect m1 -1.23 [expr {$y - 0.145}] 0 [expr {$y + 0.145}]
        via -1.02 $y
    }
    rect m2 -1.2 -1.375 -0.84 1.375

    # n-well past the first column's taps
    rect nwell -0.4 -1.04 0 1.04
}

cellname create array
load array
units microns
set array_width [expr {$columns * $width}]
set array_height [expr {$rows * $height}]

# cells: neighbours mirrored in x, rows mirrored in y
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set frame [list [expr {($column + 0.5) * $width}] [expr {($row + 0.5) * $height}] \
            [expr {$column % 2 ? -1 : 1}] [expr {$row % 2 ? -1 : 1}]]
        place bitcell 0 0
    }
}

# row ends, the right one a half turn of the left
for {set row 0} {$row < $rows} {incr row} {
    set mirror [expr {$row % 2 ? -1 : 1}]
    set centre [expr {($row + 0.5) * $height}]
    set frame [list 0 $centre 1 $mirror]
    row_end
    set frame [list $array_width $centre -1 [expr {-$mirror}]]
    row_end
}
set frame {0 0 1 1}

# substrate taps and vss rails on every row boundary
set left [expr {-$end_width}]
set right [expr {$array_width + $end_width}]
for {set boundary 0} {$boundary <= $rows} {incr boundary} {
    set y [expr {$boundary * $height}]
    rect psd $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    rect psc [expr {$left + 0.1}] [expr {$y - 0.085}] [expr {$right - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$left + 0.02}] [expr {$y - 0.085}] [expr {$right - 0.02}] [expr {$y + 0.085}]
    rect mcon [expr {$left + 0.2}] [expr {$y - 0.085}] [expr {$right - 0.2}] [expr {$y + 0.085}]
    rect m1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach x [list [expr {$left + 0.325}] -0.55 [expr {$array_width + 0.55}] [expr {$right - 0.325}]] {
        via $x $y
    }
}

# supply spines
set bottom -0.2
set top [expr {$array_height + 0.2}]
foreach x [list -1.7 [expr {$array_width + 1.7}]] {
    rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
}
foreach x [list [expr {$left + 0.325}] [expr {$right - 0.325}]] {
    rect m2 [expr {$x - 0.325}] $bottom [expr {$x + 0.325}] $top
}

# grounded dummies give the outer bitlines a neighbour at the same pitch
foreach x [list -0.55 [expr {$array_width + 0.55}]] {
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
}

# bitlines and ports
for {set column 0} {$column < $columns} {incr column} {
    set centre [expr {($column + 0.5) * $width}]
    set side [expr {$column % 2 ? -1 : 1}]
    foreach name [list bl$column blb$column] x [list [expr {$centre + $side * 0.55}] [expr {$centre - $side * 0.55}]] {
        rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        label_port $name m2 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] $top
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set centre [expr {($row + 0.5) * $height}]
    label_port wl$row m2 -1.2 [expr {$centre - 0.15}] -0.84 [expr {$centre + 0.15}]
    label_port fg$row m1 [expr {$footer_x + 5.95}] [expr {$centre - 0.15}] [expr {$footer_x + 6.29}] [expr {$centre + 0.15}]
}
label_port vdd m2 -2.0 $bottom -1.4 [expr {$bottom + 0.6}]
label_port vss m2 $left $bottom [expr {$left + 0.65}] [expr {$bottom + 0.6}]

file mkdir $output
gds write $output/array.gds
quit -noprompt
