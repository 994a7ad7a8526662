# sizes in um
set width 2.2
set height 5.7
set rows 16
set columns 16
set end_width 15.7
set output build/layout

source [file join [file dirname [info script]] draw.tcl]

# drawn blocks, with their generated devices flattened into them as they
# are read. A pfet of the column takes its n-well from the column, and read
# as a cell of its own its diffusion would come back as substrate tap. The
# device cells left behind are renamed after each block, because two blocks
# may give different devices the same name.
set blocks {array column ctrl_driver decoder}
foreach pattern {*fet_* *pull_* access footer} {
    gds flatglob $pattern
}
foreach block $blocks {
    gds read $output/$block.gds
    foreach cell [cellname list allcells] {
        if {$cell ni [list {*}$blocks bitcell (UNNAMED)] && ![string match *:* $cell]} {
            cellname rename $cell $block:$cell
        }
    }
}

# boxes in a block's own frame
proc bounds {cell} {
    load $cell
    units microns
    select top cell
    box values
}

# findlabel leaves the box alone when it finds nothing
proc port_box {cell name} {
    set outline [bounds $cell]
    findlabel $name
    set found [box values]
    if {$found eq $outline} {
        error "$cell has no port $name"
    }
    return $found
}

# column ports, moved to the column's place below the array
set column_top -0.2
set column_bottom [expr {$column_top + [lindex [bounds column] 1]}]
foreach name {pre_n we se vdd} {
    lassign [port_box column $name] - y0 - y1
    set line($name) [list [expr {$column_top + $y0}] [expr {$column_top + $y1}]]
}
foreach name {d q} {
    lassign [port_box column $name] x0 y0 x1 y1
    set landing($name) [list [expr {($x0 + $x1) / 2}] [expr {$column_top + ($y0 + $y1) / 2}]]
}

# driver ports; the upper vss rail mirrors the lower one about the vdd rail
foreach name {in out vdd} {
    set driver($name) [port_box ctrl_driver $name]
}
lassign $driver(vdd) - y0 - y1
set driver_vdd [expr {($y0 + $y1) / 2}]
set driver_vss [expr {2 * $driver_vdd}]

lassign [port_box array vdd] x0 - x1
set spine_vdd [expr {($x0 + $x1) / 2}]
set decoder_bounds [bounds decoder]
foreach name {a0 a1 a2 a3 en wle vdd vss} {
    lassign [port_box decoder $name] x0 y0 x1 y1
    set decoder_pin($name) [list [expr {$x0 - $end_width}] $y0 [expr {$x1 - $end_width}] $y1]
}

cellname create macro
load macro
units microns

proc instance {cell name orientation x y} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
    identify $name
}

# pins are labelled at the end, in the schematic's port order
set pins [dict create]
proc pin {name layer x0 y0 x1 y1 class {use ""}} {
    dict set ::pins $name [list $layer $x0 $y0 $x1 $y1 $class $use]
}

# a via1 and via2 stack on metal1 that is already wide enough
proc stack {x y} {
    via $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# array and columns
instance array array 0 0 0
for {set column 0} {$column < $columns} {incr column} {
    instance column column$column [expr {$column % 2 ? "h" : 0}] [expr {($column + 0.5) * $width}] $column_top
}
set array_width [expr {$columns * $width}]

# drivers are turned a quarter clockwise, out on the top edge, in two lanes
# right of the columns
set lane_a [expr {$array_width + 0.9}]
set lane_b [expr {$lane_a + 7.0}]
set drivers [dict create \
    pre_n [list $lane_a [expr {[lindex $line(pre_n) 0] - 0.225}]] \
    we [list $lane_b [expr {[lindex $line(we) 0] - 0.325}]] \
    se [list $lane_a [expr {[lindex $line(se) 0] - 0.225}]]]

proc turned {name box} {
    lassign [dict get $::drivers $name] ox oy
    lassign $box x0 y0 x1 y1
    list [expr {$ox + $y0}] [expr {$oy - $x1}] [expr {$ox + $y1}] [expr {$oy - $x0}]
}

dict for {name origin} $drivers {
    instance ctrl_driver ${name}_driver 90 {*}$origin
}

# outline before the pins are drawn out to it
set right [lindex [bounds array] 2]
set bottom [expr {$column_bottom - 1.925}]
set bottom [expr {min($bottom, [lindex $decoder_bounds 1])}]
load macro

# control lines: pre_n and se reach a via over their driver's out in
# metal1, we crosses lane a in metal2
foreach name {pre_n we se} {
    lassign $line($name) y0 y1
    set y [expr {($y0 + $y1) / 2}]
    lassign [turned $name $driver(out)] x0 - x1 edge
    set x [expr {($x0 + $x1) / 2}]
    if {$name eq "we"} {
        set x_via [expr {$array_width + 0.4}]
        rect m1 $array_width $y0 [expr {$x_via + 0.13}] $y1
        via $x_via $y
        rect m2 [expr {$x_via - 0.13}] $y0 $x1 $y1
    } else {
        rect m1 $array_width $y0 [expr {$x + 0.13}] $y1
        via $x $y
    }
    rect m2 $x0 [expr {$edge - 0.3}] $x1 $y1
}

# supply buses below the columns, out to the decoder's supply pins
set vss_y [expr {$column_bottom - 0.625}]
set vdd_y [expr {$bottom + 0.3}]
set pin_vss [expr {$spine_vdd - 1.3}]
set lane_ends [list [expr {$lane_b + $driver_vdd}] [expr {$lane_b + $driver_vss}]]
set bus_vss [lindex $decoder_pin(vss) 0]
set bus_vdd [lindex $decoder_pin(vdd) 0]
rect m1 $bus_vss [expr {$vss_y - 0.3}] [expr {[lindex $lane_ends 1] + 0.3}] [expr {$vss_y + 0.3}]
rect m1 $bus_vdd [expr {$vdd_y - 0.3}] [expr {[lindex $lane_ends 0] + 0.3}] [expr {$vdd_y + 0.3}]

# column tracks: vss up to the array's bottom rail and down to its bus,
# vdd down to its bus
for {set boundary 0} {$boundary <= $columns} {incr boundary} {
    set x [expr {$boundary * $width}]
    if {$boundary % 2} {
        rect m2 [expr {$x - 0.16}] [expr {$vdd_y - 0.16}] [expr {$x + 0.16}] $column_bottom
        via $x $vdd_y
    } else {
        rect m2 [expr {$x - 0.14}] $column_top [expr {$x + 0.14}] 0.16
        via $x 0
        rect m2 [expr {$x - 0.16}] [expr {$vss_y - 0.16}] [expr {$x + 0.16}] $column_bottom
        via $x $vss_y
    }
}

# the columns' first vdd tap rail joins both vdd spines of the array
lassign $line(vdd) y0 y1
set rail_y [expr {($y0 + $y1) / 2}]
rect m1 [expr {$spine_vdd - 0.3}] $y0 0 $y1
rect m1 $array_width $y0 [expr {[lindex $lane_ends 0] + 0.3}] $y1
rect m2 [expr {$spine_vdd - 0.3}] $bottom [expr {$spine_vdd + 0.3}] $column_top
via $spine_vdd $rail_y
via $spine_vdd $vdd_y
set x [expr {$array_width - $spine_vdd}]
rect m2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $column_top
via $x $rail_y

# driver supplies: a metal3 spine over each lane's vdd rail and upper vss
# rail, from the columns' vdd rail or the array's bottom vss rail down to
# the buses
foreach lane [list $lane_a $lane_b] {
    set x_vdd [expr {$lane + $driver_vdd}]
    set x_vss [expr {$lane + $driver_vss}]
    rect m3 [expr {$x_vdd - 0.3}] [expr {$vdd_y - 0.165}] [expr {$x_vdd + 0.3}] [expr {$rail_y + 0.165}]
    rect m3 [expr {$x_vss - 0.3}] [expr {$vss_y - 0.165}] [expr {$x_vss + 0.3}] 0.165
    stack $x_vdd $rail_y
    stack $x_vdd $vdd_y
    stack $x_vss 0
    stack $x_vss $vss_y
}
dict for {name origin} $drivers {
    lassign $origin lane oy
    foreach depth {10 15} {
        stack [expr {$lane + $driver_vdd}] [expr {$oy - $depth}]
        stack [expr {$lane + $driver_vss}] [expr {$oy - $depth}]
    }
}

# data lanes in metal3. d keeps to the centre of its column over the sense
# amplifier, so that both halves of the pair see it alike, and steps aside
# 82 um down, below the amplifier's pfets.
set step [expr {$column_top - 82.0}]
for {set column 0} {$column < $columns} {incr column} {
    set centre [expr {($column + 0.5) * $width}]
    set side [expr {$column % 2 ? -1 : 1}]
    lassign $landing(d) - y
    set x [expr {$centre + $side * 0.7}]
    rect m3 [expr {$centre - 0.15}] [expr {$step - 0.15}] [expr {$centre + 0.15}] $y
    rect m3 [expr {min($centre, $x) - 0.15}] [expr {$step - 0.15}] [expr {max($centre, $x) + 0.15}] [expr {$step + 0.15}]
    rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$step + 0.15}]
    pin d$column m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}] input
    lassign $landing(q) x y
    set x [expr {$centre + $side * $x}]
    rect m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $y
    pin q$column m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}] output
}

# decoder outputs across the array's left row end: wl down to the jumper,
# fg down to its metal1 line between the dummy and blb0
instance decoder decoder 0 -$end_width 0
for {set row 0} {$row < $rows} {incr row} {
    set centre [expr {($row + 0.5) * $height}]
    set y [expr {$centre + ($row % 2 ? -1.0 : 1.0)}]
    rect m3 -$end_width [expr {$y - 0.15}] -1.02 [expr {$y + 0.15}]
    rect via2 -1.16 [expr {$y - 0.14}] -0.88 [expr {$y + 0.14}]
    rect m3 -1.185 [expr {$y - 0.165}] -0.855 [expr {$y + 0.165}]
    set y $centre
    via 0 $y
    rect m2 -0.14 [expr {$y - 0.185}] 0.14 [expr {$y + 0.185}]
    rect via2 -0.14 [expr {$y - 0.14}] 0.14 [expr {$y + 0.14}]
    rect m3 -$end_width [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
    rect m3 -0.165 [expr {$y - 0.165}] 0.165 [expr {$y + 0.165}]
}

# decoder supplies down to the buses, its inputs down to the bottom edge
foreach name {vdd vss} y [list $vdd_y $vss_y] {
    lassign $decoder_pin($name) x0 y0 x1
    set x [expr {($x0 + $x1) / 2}]
    rect m2 $x0 [expr {$y - 0.16}] $x1 $y0
    via $x $y
}
foreach name {a0 a1 a2 a3 en wle} {
    lassign $decoder_pin($name) x0 y0 x1
    rect m2 $x0 $bottom $x1 $y0
    pin $name m2 $x0 $bottom $x1 [expr {$bottom + 0.3}] input
}

# control pins, supply pins
foreach name {pre_n we se} {
    lassign [turned $name $driver(in)] x0 y0 x1 y1
    rect m2 $x0 $y0 $right $y1
    pin $name m2 [expr {$right - 0.3}] $y0 $right $y1 input
}
pin vdd m2 [expr {$spine_vdd - 0.3}] $bottom [expr {$spine_vdd + 0.3}] [expr {$bottom + 0.3}] inout power
via $pin_vss $vss_y
rect m2 [expr {$pin_vss - 0.3}] $bottom [expr {$pin_vss + 0.3}] [expr {$vss_y + 0.16}]
pin vss m2 [expr {$pin_vss - 0.3}] $bottom [expr {$pin_vss + 0.3}] [expr {$bottom + 0.3}] inout ground

set order {a0 a1 a2 a3}
foreach net {d q} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend order $net$column
    }
}
foreach name [list {*}$order en wle pre_n we se vdd vss] {
    if {![dict exists $pins $name]} continue
    lassign [dict get $pins $name] layer x0 y0 x1 y1 class use
    label_port $name $layer $x0 $y0 $x1 $y1
    port class $class
    if {$use ne ""} {
        port use $use
    }
}

select top cell
puts "outline [box values]"
file mkdir $output
gds write $output/macro.gds
lef write $output/macro.lef -hide
quit -noprompt
