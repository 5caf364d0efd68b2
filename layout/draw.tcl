proc grid {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Terminals are found by probing the generated cells' paint, so the wiring
# follows whatever geometry the kit's generators draw.
proc probe {layer x1 y1 x2 y2} {
    select clear
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq {0 0 0.005 0.005}} {error "no $layer in $x1 $y1 $x2 $y2"}
    return $found
}

proc place {cell x y} {
    select cell $cell
    move to [grid $x] [grid $y]
    set found [select bbox]
    select clear
    return $found
}
