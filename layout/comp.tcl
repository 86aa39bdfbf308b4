source [file join [file dirname [info script]] draw.tcl]
begin_cell comp

# HELPERS

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

# Metal1 to Metal5 at x y, with TopVia1 onto TopMetal1 when top is set
proc stack {x y {top 0}} {
    via via1 $x $y 0.26 0.26
    via metal2 $x $y 0.6 0.6
    via via2 $x $y 0.4 0.4
    via metal3 $x $y 0.6 0.6
    via via3 $x $y 0.4 0.4
    via metal4 $x $y 1.2 1.2
    via via4 $x $y 0.9 0.9
    via metal5 $x $y 1.6 1.6
    if {$top} {
        via via5 $x $y 0.9 0.9
        via metal6 $x $y 2.0 2.0
    }
}

proc label_on {text layer x y index} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $text c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# FLOORPLAN
# Rz and its two dummies stand at the left of the 2 x 2 MIM array, level with the lower row
set pitch 30.6
set x_array 7.5
set x_tie -0.5
set x_rz 3.5
set y_rz [expr {$pitch / 2.0}]
set head 9.78
set y_top [expr {$y_rz + $head}]
set y_bottom [expr {$y_rz - $head}]

# CZ
# Four 28.85 um units, the kit's largest MIM being 30 um. Their Metal5 bottom plates are
# painted into one gnd plate, and their TopMetal1 top plates are joined by a cross.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 28.85 l 28.85]
foreach i {0 1} {
    foreach j {0 1} {
        place $unit xcz$i$j [expr {$x_array + $pitch * ($i + 0.5)}] [expr {$pitch * ($j + 0.5)}]
    }
}
set plate_left [expr {$x_array + $pitch / 2.0 - 15.025}]
set plate_right [expr {$x_array + $pitch * 1.5 + 15.025}]
set plate_high [expr {$pitch * 1.5 + 15.025}]
rect metal5 $plate_left [expr {$pitch / 2.0 - 15.025}] $plate_right $plate_high
set x_mid [expr {$x_array + $pitch}]
vline metal6 $x_mid [expr {$pitch / 2.0}] [expr {$pitch * 1.5}] 4.0
hline metal6 [expr {$x_array + $pitch / 2.0}] [expr {$x_array + $pitch * 1.5}] $pitch 4.0

# RZ
# 19 squares of 1 um with a dummy of the same size at each side
set rz [magic::gencell_makecell sg13g2::rppd w 1 l 19 bar 0 vias 0 guard 0]
place $rz xrzd0 [expr {$x_rz - 2.0}] $y_rz
place $rz xrz [expr {$x_rz}] $y_rz
place $rz xrzd1 [expr {$x_rz + 2.0}] $y_rz

# gate end up to Metal3, the mid end up to TopMetal1 and across to the lower left plate
rect metal1 [expr {$x_rz - 0.48}] [expr {$y_top - 0.08}] [expr {$x_rz + 0.48}] [expr {$y_top + 0.42}]
via via1 $x_rz [expr {$y_top + 0.17}] 0.26 0.26
via metal2 $x_rz [expr {$y_top + 0.17}] 0.6 0.6
via via2 $x_rz [expr {$y_top + 0.17}] 0.4 0.4
via metal3 $x_rz [expr {$y_top + 0.17}] 0.6 0.6
rect metal1 [expr {$x_rz - 0.48}] [expr {$y_bottom - 0.42}] [expr {$x_rz + 0.48}] [expr {$y_bottom + 0.08}]
set y_tab [expr {$y_bottom - 0.17}]
stack $x_rz $y_tab 1
hline metal6 $x_rz [expr {$plate_left + 2.0}] $y_tab 2.0

# DUMMY ENDS AND SUBSTRATE TIE
# Both ends of each dummy go to a Metal1 bar above and below, which runs from the substrate tie
# into the plate and up to it
foreach y [list $y_top $y_bottom] side {1 -1} {
    set y_bar [expr {$y + $side * 0.8}]
    foreach x [list [expr {$x_rz - 2.0}] [expr {$x_rz + 2.0}]] {
        rect metal1 [expr {$x - 0.48}] [expr {$y - $side * 0.08}] [expr {$x + 0.48}] $y_bar
    }
    hline metal1 [expr {$x_tie - 0.2}] [expr {$plate_left + 2.0}] $y_bar 0.3
    stack [expr {$plate_left + 1.5}] $y_bar
}
set tie_low [expr {$y_bottom - 0.95}]
set tie_high [expr {$y_top + 0.95}]
vline psd $x_tie $tie_low $tie_high 0.3
vline psc $x_tie [expr {$tie_low + 0.07}] [expr {$tie_high - 0.07}] 0.16
vline metal1 $x_tie [expr {$tie_low}] [expr {$tie_high}] 0.3

# PORTS
label_on gate metal3 $x_rz [expr {$y_top + 0.17}] 1
label_on gnd metal5 [expr {$x_mid}] [expr {$pitch / 2.0}] 2
label_on mid metal6 [expr {$x_mid}] [expr {$pitch}] 0

end_cell comp
