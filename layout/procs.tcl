# Placement and wiring helpers shared by the core's layout scripts

# Generated cells have their origin at their centre; place puts the centre on x, y.
proc place {instance device x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $instance {*}$args
    select cell $instance
    set bounds [box values]
    move to [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}] \
        [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    select clear
}

proc rectangle {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A label needs its metal painted in the top cell, so a patch goes under it.
proc pin {name layer x y index} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $layer
    box $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    port $name make $index
}

# An inner net that a bench probes, labelled but not a port
proc net_label {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $layer
    box $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
}
