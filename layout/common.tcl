# Drawing helpers shared by the block scripts. Every coordinate is in um.

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# rectangle given by its centre and size
proc crect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# contacts, each centred on (x, y); horizontal says which way the
# one-sided enclosure runs
proc licon_li {type x y {horizontal 0}} {
    crect $type $x $y 0.17 0.17
    if {$horizontal} {
        crect li $x $y 0.33 0.17
    } else {
        crect li $x $y 0.17 0.33
    }
}

proc mcon {x y {horizontal 1}} {
    crect mcon $x $y 0.17 0.17
    crect li $x $y 0.17 0.17
    if {$horizontal} {
        crect m1 $x $y 0.29 0.23
    } else {
        crect m1 $x $y 0.23 0.29
    }
}

proc via1 {x y {horizontal 0}} {
    crect via1 $x $y 0.26 0.26
    if {$horizontal} {
        crect m1 $x $y 0.32 0.26
        crect m2 $x $y 0.32 0.26
    } else {
        crect m1 $x $y 0.26 0.32
        crect m2 $x $y 0.26 0.32
    }
}

proc via2 {x y} {
    crect via2 $x $y 0.28 0.37
    crect m2 $x $y 0.28 0.37
    crect m3 $x $y 0.50 0.50
}

proc via3 {x y} {
    crect via3 $x $y 0.32 0.32
    crect m3 $x $y 0.50 0.50
    crect m4 $x $y 0.38 0.38
}

# A port label on metal, over a piece of its net. Magic keeps a label on a
# layer only where the same cell holds that layer, so a patch of the metal
# is painted under it.
proc pin {name layer x y} {
    crect $layer $x $y 0.14 0.14
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

proc new_cell {name} {
    cellname delete $name
    cellname create $name
    load $name
    snap internal
}

# place a cell with its own origin at (x, y); orientation as Magic's getcell takes it
proc place {cell instance x y {orientation 0}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $orientation child 0 0
    identify $instance
}

# A kit transistor from the device generator, placed so that the centre of
# its diffusion lands on (x, y). pads is "top" or "bottom", the side that
# carries the gate contacts; the generator centres the cell on its bounding
# box, so the diffusion sits off the origin toward the other side.
proc transistor {model instance x y w l nf pads} {
    global generated
    set top [expr {$pads eq "top"}]
    set key [list $model $w $l $nf $top]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$model w $w l $l nf $nf \
                                 guard 0 topc $top botc [expr {!$top}]]
    }
    set cell $generated($key)
    set offset [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set origin_y [expr {$top ? $y + $offset : $y - $offset}]
    place $cell $instance $x $origin_y
}

# the current cell's size in um, from its bounding box
proc cell_size {} {
    select top cell
    set bbox [box values]
    return [format "%.3f x %.3f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
                [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
}
