# drawing helpers shared by the layout scripts, all in um

proc device {name generator params} {
    set generated [magic::gencell_makecell sky130::$generator {*}$params]
    cellname rename $generated $name
}

# a shape is drawn in a frame {ox oy sx sy}, where sx and sy are 1 or -1
# for a mirror
set frame {0 0 1 1}

proc at {x y} {
    lassign $::frame ox oy sx sy
    list [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]
}

proc rect {layer x0 y0 x1 y1} {
    lassign [at $x0 $y0] ax ay
    lassign [at $x1 $y1] bx by
    box values [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
    paint $layer
}

# a via1 whose cut is centred on (x, y)
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc label_port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
