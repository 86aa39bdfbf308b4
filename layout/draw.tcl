# SET-UP
# Every block script sources this file first and opens its cell with begin_cell.

proc begin_cell {name} {
    load $name -silent
    drc off
    box 0 0 0 0
}

proc end_cell {name} {
    save $name
    gds write $name.gds
    quit -noprompt
}

# DRAWING
# coordinates in um, snapped to the 5 nm grid

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc hline {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vline {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc via {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
