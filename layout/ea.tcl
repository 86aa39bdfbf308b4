source [file join [file dirname [info script]] draw.tcl]
begin_cell ea

# HELPERS
# Generator cells get gate contacts on both ends, which keeps the cell origin on the centre
# of the channel. The generator's w is the width of one finger when it is called from Tcl.

proc cell_for {type w l nf} {
    set key "$type $w $l $nf"
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
            topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    }
    return $::cells($key)
}

# one device unit with its channel centred on (x, y)
proc unit {name type w l nf x y} {
    box 0 0 0 0
    getcell [cell_for $type $w $l $nf] child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
    set ::ux($name) [snap $x]
    set ::uy($name) [snap $y]
    set ::uw($name) $w
    set ::ul($name) $l
    set ::unf($name) $nf
}

proc width_of {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.30}]
}

# source and drain column i of a unit, counted from the left
proc column {name i} {
    return [expr {$::ux($name) + ($i - $::unf($name) / 2.0) * ($::ul($name) + 0.38)}]
}

proc left {name} {
    return [expr {[column $name 0] - 0.13}]
}

proc right {name} {
    return [expr {[column $name $::unf($name)] + 0.13}]
}

# gate strap centre above (side 1) or below (side -1) the channel
proc strap_y {name side} {
    return [expr {$::uy($name) + $side * ($::uw($name) / 2.0 + 0.29)}]
}

# widened Metal1 over the gate contacts of units first to last
proc strap {first last side} {
    hline metal1 [left $first] [right $last] [strap_y $first $side] 0.30
}

# row of units after a pattern such as {D A B B A D}, D a one-finger dummy
proc row {prefix type w l nf y centre pattern} {
    set gap 0.6
    set total [expr {-$gap}]
    foreach kind $pattern {
        set fingers [expr {$kind eq "D" ? 1 : $nf}]
        set total [expr {$total + [width_of $l $fingers] + $gap}]
    }
    set x [expr {$centre - $total / 2.0}]
    set names {}
    set index 0
    foreach kind $pattern {
        incr index
        set fingers [expr {$kind eq "D" ? 1 : $nf}]
        set size [width_of $l $fingers]
        set name $prefix$index
        unit $name $type $w $l $fingers [expr {$x + $size / 2.0}] $y
        set ::kind($name) $kind
        lappend names $name
        set x [expr {$x + $size + $gap}]
    }
    return $names
}

# Metal1 over the whole dummy, run on to its rail
proc dummy {name rail_y} {
    set reach [expr {$::uw($name) / 2.0 + 0.44}]
    set y0 [expr {min($::uy($name) - $reach, $rail_y)}]
    set y1 [expr {max($::uy($name) + $reach, $rail_y)}]
    rect metal1 [left $name] $y0 [right $name] $y1
}

# Metal2 bus with vias onto columns
proc bus {x0 x1 y taps} {
    hline metal2 $x0 $x1 $y 0.8
    foreach {name i} $taps {
        via via1 [column $name $i] $y 0.26 0.62
    }
}

# even (0) or odd (1) columns of one kind
proc columns {names kind parity} {
    set taps {}
    foreach name $names {
        if {$::kind($name) ne $kind} continue
        for {set i $parity} {$i <= $::unf($name)} {incr i 2} {
            lappend taps $name $i
        }
    }
    return $taps
}

proc actives {names} {
    set found {}
    foreach name $names {
        if {$::kind($name) ne "D"} {lappend found $name}
    }
    return $found
}

# Metal3 trunk with vias onto buses
proc trunk {x y0 y1 crossings} {
    vline metal3 $x [expr {$y0 - 0.41}] [expr {$y1 + 0.41}] 0.8
    foreach y $crossings {
        via via2 $x $y 0.62 0.62
    }
}

proc gate_via {name side x} {
    via via1 $x [strap_y $name $side] 0.62 0.22
}

# substrate (p) or well (n) tie strip
proc tie {kind x0 x1 y height} {
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    hline $diffusion $x0 $x1 $y 0.30
    hline $contact [expr {$x0 + 0.07}] [expr {$x1 - 0.07}] $y 0.16
    hline metal1 $x0 $x1 $y $height
}

proc label_on {text layer x0 y0 x1 y1} {
    box [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $text c $layer
    select area label
    port make
    select clear
}

# FLOORPLAN
# Row centres, bottom to top. The tail well and the vaux well keep the 1.8 um of substrate
# that wells on different nets need, and every hv tie keeps 0.62 um from the other well kind.
set edge 29.1
set y_gnd 0.4
set y_n2 6.65
set y_tie_a 12.69
set y_n1 18.73
set y_tie_b 24.77
set y_t 31.2
set y_tail_tie 37.24
set y_p2 45.55
set y_tie_c 51.59
set y_p1 57.88
set y_vaux 64.37
set x_pair -6.45
set x_mt 20.94

# WELLS
rect nwell -$edge 39.9 $edge 65.2
rect nwell 13.6 25.55 $edge 39.9
rect nwell [expr {$x_pair - 18.2}] 25.55 [expr {$x_pair + 18.2}] 38.05

# DEVICE ROWS
set p1 [row p1_ sg13_hv_pmos 10.5 2 2 $y_p1 0 {D A B B A A B B A D}]
set p2 [row p2_ sg13_hv_pmos 10 1 4 $y_p2 0 {D A B B A A B B A D}]
set pair [row t_ sg13_hv_pmos 10 1 5 $y_t $x_pair {D A B B A D}]
unit mt sg13_hv_pmos 10 4 3 $x_mt $y_t
set n1 [row n1_ sg13_hv_nmos 10 1 2 $y_n1 0 {D A B B A D}]
set n2 [row n2_ sg13_hv_nmos 10 4 1 $y_n2 0 {D A B B A A B D}]

# RAILS AND TIES
tie p -$edge $edge $y_gnd 0.8
hline metal2 -$edge $edge $y_gnd 0.8
tie p -$edge $edge $y_tie_a 0.4
tie p -$edge $edge $y_tie_b 0.4
tie n [expr {[left [lindex $pair 0]] - 0.02}] [expr {[right [lindex $pair end]] + 0.02}] $y_tail_tie 0.4
tie n [expr {[left mt] - 0.02}] 28.46 $y_tail_tie 0.4
tie n -28.46 28.46 $y_tie_c 0.4
tie n -28.46 28.46 $y_vaux 0.8
hline metal2 -28.46 28.46 $y_vaux 0.8
for {set x -27.5} {$x < 28} {set x [expr {$x + 2.5}]} {
    via via1 $x $y_gnd 0.62 0.26
    via via1 $x $y_vaux 0.62 0.26
}

# side straps joining the ties of each rail
vline metal1 -28.9 0 $y_tie_b 0.4
vline metal1 28.9 0 $y_tie_b 0.4
vline metal1 -28.26 $y_tie_c $y_vaux 0.4
vline metal1 28.26 [expr {$y_t + 2.4}] $y_vaux 0.4

# DUMMIES
foreach {names rail} [list $p1 $y_vaux $p2 $y_tie_c $pair $y_tail_tie $n1 $y_tie_a $n2 $y_gnd] {
    foreach name $names {
        if {$::kind($name) eq "D"} {dummy $name $rail}
    }
}

# CASCODE LOADS M7 M8
set active [actives $p1]
set x0 [left [lindex $active 0]]
set x1 [right [lindex $active end]]
strap [lindex $active 0] [lindex $active end] 1
strap [lindex $active 0] [lindex $active end] -1
bus $x0 $x1 [expr {$y_p1 + 3.0}] [concat [columns $p1 A 0] [columns $p1 B 0]]
bus $x0 $x1 $y_p1 [columns $p1 A 1]
bus $x0 $x1 [expr {$y_p1 - 3.0}] [columns $p1 B 1]
foreach x {-22.0 0 22.0} {
    vline metal2 $x [expr {$y_p1 + 3.0}] $y_vaux 0.8
}

# mirror gate down from the lower strap
set gate_x -1.5
gate_via [lindex $active 0] -1 $gate_x
set y_mir_gate [strap_y [lindex $active 0] -1]
via metal2 $gate_x $y_mir_gate 0.8 0.8

# CASCODES M9 M10
set active [actives $p2]
set x0 [left [lindex $active 0]]
set x1 [right [lindex $active end]]
strap [lindex $active 0] [lindex $active end] 1
strap [lindex $active 0] [lindex $active end] -1
bus $x0 $x1 [expr {$y_p2 + 3.6}] [columns $p2 A 0]
bus $x0 $x1 [expr {$y_p2 + 1.2}] [columns $p2 A 1]
bus $x0 $x1 [expr {$y_p2 - 1.2}] [columns $p2 B 1]
bus $x0 $x1 [expr {$y_p2 - 3.6}] [columns $p2 B 0]

# pcas out to the left edge
set y_pcas [strap_y [lindex $active 0] 1]
gate_via [lindex $active 0] 1 [expr {$x0 + 0.6}]
hline metal2 -$edge [expr {$x0 + 0.91}] $y_pcas 0.5

# INPUT PAIR M1 M2 AND TAIL MT
set active [actives $pair]
set x0 [left [lindex $active 0]]
set x1 [right [lindex $active end]]
foreach name $active {
    strap $name $name 1
    strap $name $name -1
}
bus $x0 $x1 [expr {$y_t + 3.0}] [columns $pair A 0]
bus $x0 $x1 [expr {$y_t - 3.0}] [columns $pair B 0]
set dummies {}
foreach name $pair {
    if {$::kind($name) eq "D"} {lappend dummies $name 0 $name 1}
}
bus [left [lindex $pair 0]] [right mt] $y_t [concat [columns $pair A 1] [columns $pair B 1] $dummies {mt 0 mt 2}]
bus [left mt] 28.46 [expr {$y_t + 3.0}] {mt 1 mt 3}
via via1 28.26 [expr {$y_t + 3.0}] 0.26 0.62

# inp on the upper straps of A, inn on the lower straps of B
set y_inp [strap_y [lindex $active 0] 1]
set y_inn [strap_y [lindex $active 0] -1]
set last_a {}
set last_b {}
foreach name $active {
    set x $::ux($name)
    if {$::kind($name) eq "A"} {
        gate_via $name 1 $x
        set last_a $name
    } else {
        gate_via $name -1 $x
        set last_b $name
    }
}
hline metal2 -$edge [expr {$::ux($last_a) + 0.5}] $y_inp 0.5
hline metal2 -$edge [expr {$::ux($last_b) + 0.5}] $y_inn 0.5

# pb out to the right edge
strap mt mt 1
strap mt mt -1
gate_via mt 1 [expr {[right mt] - 0.6}]
hline metal2 [expr {[right mt] - 0.91}] $edge [strap_y mt 1] 0.5

# FOLDING CASCODES M5 M6
set active [actives $n1]
set x0 [left [lindex $active 0]]
set x1 [right [lindex $active end]]
strap [lindex $active 0] [lindex $active end] 1
strap [lindex $active 0] [lindex $active end] -1
bus $x0 $x1 [expr {$y_n1 + 3.6}] [columns $n1 A 0]
bus $x0 $x1 [expr {$y_n1 + 1.2}] [columns $n1 A 1]
bus $x0 $x1 [expr {$y_n1 - 1.2}] [columns $n1 B 1]
bus $x0 $x1 [expr {$y_n1 - 3.6}] [columns $n1 B 0]

# ncas out to the left edge
set y_ncas [strap_y [lindex $active 0] 1]
gate_via [lindex $active 0] 1 [expr {$x0 + 0.6}]
hline metal2 -$edge [expr {$x0 + 0.91}] $y_ncas 0.5

# FOLDING SINKS M3 M4
set active [actives $n2]
set x0 [left [lindex $active 0]]
set x1 [right [lindex $active end]]
strap [lindex $active 0] [lindex $active end] 1
strap [lindex $active 0] [lindex $active end] -1
bus $x0 $x1 [expr {$y_n2 + 3.0}] [columns $n2 A 0]
bus $x0 $x1 $y_n2 [columns $n2 B 0]
bus $x0 $x1 [expr {$y_n2 - 3.0}] [concat [columns $n2 A 1] [columns $n2 B 1]]
foreach x {-12.0 0 12.0} {
    vline metal2 $x $y_gnd [expr {$y_n2 - 3.0}] 0.8
}

# nb out to the left edge
set y_nb [strap_y [lindex $active 0] 1]
gate_via [lindex $active 0] 1 [expr {$x0 + 0.6}]
hline metal2 -$edge [expr {$x0 + 0.91}] $y_nb 0.5

# TRUNKS
trunk -20.0 [expr {$y_p2 + 3.6}] $y_p1 [list [expr {$y_p2 + 3.6}] $y_p1]
trunk 20.0 [expr {$y_p2 - 3.6}] [expr {$y_p1 - 3.0}] [list [expr {$y_p2 - 3.6}] [expr {$y_p1 - 3.0}]]
trunk -1.5 [expr {$y_n1 + 1.2}] $y_mir_gate [list [expr {$y_n1 + 1.2}] [expr {$y_p2 + 1.2}] $y_mir_gate]
trunk 1.5 [expr {$y_n1 - 1.2}] [expr {$y_p2 - 1.2}] [list [expr {$y_n1 - 1.2}] [expr {$y_p2 - 1.2}]]
trunk -5.0 [expr {$y_n2 + 3.0}] [expr {$y_t + 3.0}] [list [expr {$y_n2 + 3.0}] [expr {$y_n1 + 3.6}] [expr {$y_t + 3.0}]]
trunk 5.0 $y_n2 [expr {$y_t - 3.0}] [list $y_n2 [expr {$y_n1 - 3.6}] [expr {$y_t - 3.0}]]

# PORTS
label_on vaux metal2 -1.0 [expr {$y_vaux - 0.4}] 1.0 [expr {$y_vaux + 0.4}]
label_on gnd metal2 -1.0 [expr {$y_gnd - 0.4}] 1.0 [expr {$y_gnd + 0.4}]
label_on inp metal2 -$edge [expr {$y_inp - 0.25}] [expr {0.5 - $edge}] [expr {$y_inp + 0.25}]
label_on inn metal2 -$edge [expr {$y_inn - 0.25}] [expr {0.5 - $edge}] [expr {$y_inn + 0.25}]
label_on pcas metal2 -$edge [expr {$y_pcas - 0.25}] [expr {0.5 - $edge}] [expr {$y_pcas + 0.25}]
label_on ncas metal2 -$edge [expr {$y_ncas - 0.25}] [expr {0.5 - $edge}] [expr {$y_ncas + 0.25}]
label_on nb metal2 -$edge [expr {$y_nb - 0.25}] [expr {0.5 - $edge}] [expr {$y_nb + 0.25}]
label_on pb metal2 [expr {$edge - 0.5}] [expr {[strap_y mt 1] - 0.25}] $edge [expr {[strap_y mt 1] + 0.25}]
label_on out metal3 1.1 38.6 1.9 39.2

end_cell ea
