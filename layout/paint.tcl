# ---------------------------------------------------------------------------
# paint.tcl   painting helpers that the layout scripts source
# ---------------------------------------------------------------------------
# Units are um. Coordinates are snapped by Magic to its internal grid.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# square cut of side 2*half at (x, y)
proc via {layer x y {half 0.3}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# generator cell centred at (x, y), turned by angle degrees; the script
# flattens every placed cell before writing
proc place {generator name x y angle args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args doports 0
    select cell $name
    if {$angle != 0} {rotate $angle}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set grid 0.005
    set left [expr {round(($x - ($x2 - $x1) / 2.0) / $grid) * $grid}]
    set bottom [expr {round(($y - ($y2 - $y1) / 2.0) / $grid) * $grid}]
    move to ${left}um ${bottom}um
    select clear
}

proc label_net {name layer x1 y1 x2 y2 {port 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$port} {port make}
}
