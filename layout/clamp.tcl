source [file join [file dirname [info script]] draw.tcl]
begin_cell clamp

# HELPERS
# Devices are kit generator cells without guard rings, centred on their channel. Ties,
# stubs, buses, trunks and the resistor connections are painted in this cell.

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

# one generated cell for each size, gate contacts at both ends as on the pass device;
# bottom 0 leaves the lower gate end bare for stubs
proc mos_cell {type w l nf bottom} {
    set key "$type $w $l $nf $bottom"
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
            topc 1 botc $bottom conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    }
    return $::cells($key)
}

proc width_of {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.30}]
}

proc column {name i} {
    return [expr {$::ux($name) + ($i - $::unf($name) / 2.0) * ($::ul($name) + 0.38)}]
}

proc left {name} {
    return [expr {[column $name 0] - 0.13}]
}

proc right {name} {
    return [expr {[column $name $::unf($name)] + 0.13}]
}

proc strap_y {name side} {
    return [expr {$::uy($name) + $side * ($::uw($name) / 2.0 + 0.29)}]
}

# a row from x0 rightwards after a pattern of {kind fingers even odd} items; D marks a dummy
proc row {prefix type w l y x0 pattern {bottom 1}} {
    set x $x0
    set names {}
    set index 0
    foreach item $pattern {
        lassign $item kind nf even odd
        incr index
        set size [width_of $l $nf]
        set name $prefix$index
        place [mos_cell $type $w $l $nf $bottom] $name [expr {$x + $size / 2.0}] $y
        set ::ux($name) [snap [expr {$x + $size / 2.0}]]
        set ::uy($name) $y
        set ::uw($name) $w
        set ::ul($name) $l
        set ::unf($name) $nf
        set ::unet($name,0) $even
        set ::unet($name,1) $odd
        set ::kind($name) $kind
        lappend names $name
        set x [expr {$x + $size + 0.6}]
    }
    set ::row_end($prefix) [expr {$x - 0.6}]
    return $names
}

proc actives {names} {
    set found {}
    foreach name $names {
        if {$::kind($name) ne "D"} {lappend found $name}
    }
    return $found
}

proc columns_of {names net} {
    set found {}
    foreach name $names {
        for {set i 0} {$i <= $::unf($name)} {incr i} {
            if {$::unet($name,[expr {$i % 2}]) eq $net} {lappend found [column $name $i]}
        }
    }
    return $found
}

# Metal1 over a whole dummy, gate, source and drain together, run on to its tie at rail_y
proc dummy {name rail_y} {
    set reach [expr {$::uw($name) / 2.0 + 0.44}]
    set y0 [expr {min($::uy($name) - $reach, $rail_y)}]
    set y1 [expr {max($::uy($name) + $reach, $rail_y)}]
    rect metal1 [left $name] $y0 [right $name] $y1
}

proc strap {first last side} {
    hline metal1 [left $first] [right $last] [strap_y $first $side] 0.30
}

# diode: Metal1 from the listed columns of name up to its upper gate strap
proc diode {name columns} {
    foreach i $columns {
        vline metal1 [column $name $i] [expr {$::uy($name) + $::uw($name) / 2.0 - 0.3}] \
            [strap_y $name 1] 0.26
    }
}

# TRUNKS
# One vertical Metal3 trunk per net in the channel at the left. Every bus, gate line, tie and
# track that meets a trunk records its height, and the trunks are drawn last. vaux comes last
# because its well tie is reached by a Metal2 line that must cross no other trunk.
set trunk_order {gnd vin vout gate pb ibias knee rep shift vaux}
set index 0
foreach net $trunk_order {
    set trunk($net) [expr {1.0 + 1.5 * $index}]
    set reach($net) {}
    incr index
}

proc onto_trunk {net y layer} {
    set x $::trunk($net)
    if {$layer eq "metal2"} {
        via via2 $x $y 0.4 0.4
    } else {
        via via3 $x $y 0.4 0.4
    }
    lappend ::reach($net) $y
}

proc line {net y x1 width} {
    hline metal2 [expr {$::trunk($net) - 0.3}] $x1 $y $width
    onto_trunk $net $y metal2
}

# bus across the channel of a wide row, with two-cut vias onto the columns of net
proc bus {net y names} {
    set xs [columns_of $names $net]
    line $net $y [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] 0.8
    foreach x $xs {
        via via1 $x $y 0.26 0.62
    }
}

# bus below a narrow row, with a Metal1 stub down from each column of net
proc stub_bus {net names} {
    set first [lindex $names 0]
    set top [expr {$::uy($first) - $::uw($first) / 2.0 + 0.1}]
    set y [expr {$::uy($first) - $::uw($first) / 2.0 - 0.6}]
    set xs [columns_of $names $net]
    line $net $y [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.5
    foreach x $xs {
        vline metal1 $x [expr {$y - 0.25}] $top 0.26
        via via1 $x $y 0.26 0.4
    }
}

# Metal1 from each column of net in names to the tie at rail_y
proc supply {net names rail_y} {
    foreach name $names {
        set reach [expr {$::uw($name) / 2.0 - 0.1}]
        foreach x [columns_of $name $net] {
            vline metal1 $x $rail_y [expr {$::uy($name) + ($rail_y > $::uy($name) ? 1 : -1) * $reach}] 0.26
        }
    }
}

proc gate_line {net name side} {
    set x [expr {[left $name] + 0.5}]
    set y [strap_y $name $side]
    via via1 $x $y 0.5 0.22
    line $net $y [expr {$x + 0.35}] 0.5
}

# substrate (p) or well (n) tie from x0 to x1; its Metal1 runs on to the trunk of net, or
# with net empty stays local
proc tie {kind net x0 x1 y} {
    if {$kind eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    hline $diffusion $x0 $x1 $y 0.30
    hline $contact [expr {$x0 + 0.07}] [expr {$x1 - 0.07}] $y 0.16
    if {$net eq ""} {
        hline metal1 $x0 $x1 $y 0.40
        return
    }
    set xt $::trunk($net)
    hline metal1 [expr {$xt - 0.4}] $x1 $y 0.40
    via via1 $xt $y 0.3 0.26
    via metal2 $xt $y 0.6 0.6
    onto_trunk $net $y metal2
}

# Metal3 riser from y0 to a Metal4 track at track_y, and the track to its trunk
proc riser {x y0 track_y} {
    vline metal3 $x [expr {min($y0, $track_y) - 0.3}] [expr {max($y0, $track_y) + 0.3}] 0.6
    via via3 $x $track_y 0.4 0.4
}

proc track {net y x1} {
    hline metal4 [expr {$::trunk($net) - 0.3}] [expr {$x1 + 0.3}] $y 0.6
    onto_trunk $net $y metal4
}

# resistor segments at a 1 um pitch, joined head to head in Metal1 so that both ends face side
proc resistor {prefix x0 y l count side} {
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $l bar 0 vias 0 guard 0]
    set head [expr {$l / 2.0 + 0.28}]
    for {set i 0} {$i < $count} {incr i} {
        place $cell $prefix$i [expr {$x0 + $i}] $y
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set end [expr {($i % 2) ? $side : -$side}]
        set yh [expr {$y + $end * $head}]
        rect metal1 [expr {$x0 + $i - 0.23}] [expr {$yh - 0.08}] [expr {$x0 + $i + 1.23}] [expr {$yh + 0.08}]
    }
    return [expr {$y + $side * $head}]
}

# free resistor end up to Metal3, with landing pads reaching away from the body
proc resistor_end {x y side} {
    set far [expr {$y + $side * 0.5}]
    set near [expr {$y - $side * 0.08}]
    rect metal1 [expr {$x - 0.23}] $near [expr {$x + 0.23}] $far
    rect metal2 [expr {$x - 0.3}] $near [expr {$x + 0.3}] $far
    set yv [expr {$y + $side * 0.21}]
    via via1 $x $yv 0.3 0.26
    via via2 $x $yv 0.3 0.3
    return $yv
}

proc label_on {text layer x y {index 0}} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $text c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# FLOORPLAN
# Bottom to top: the resistor tracks, the replica row, the MI2 row, then the wells of MC
# (on gate), MD (on knee) and MI1 (on vaux). ROFF stands at the right, its ends down.
set x_row 16.5
set track(knee) 0.0
set track(rep) 1.2
set y_tie0 3.0
set y_rep [expr {$y_tie0 + 6.3}]
set y_tie1 [expr {$y_rep + 6.3}]
set y_mi2 [expr {$y_tie1 + 2.6}]
set y_tie2 [expr {$y_mi2 + 1.9}]
set well_mc [expr {$y_tie2 + 2.2}]
set y_tie3 [expr {$well_mc + 1.2}]
set y_mc [expr {$y_tie3 + 6.3}]
set y_tie4 [expr {$y_mc + 6.3}]
set well_mc_top [expr {$y_tie4 + 1.2}]
set well_md [expr {$well_mc_top + 2.5}]
set y_tie5 [expr {$well_md + 1.2}]
set y_md [expr {$y_tie5 + 3.3}]
set well_md_top [expr {$y_md + 3.3}]

# REPLICA XMR AND DROPOUT SENSE XMQ
# XMR is one finger of the pass device's 10 um at L = 0.45 um, between the two halves of
# XMQ, ten fingers of the same size
set rep [row r_ sg13_hv_nmos 10 0.45 $y_rep $x_row {
    {D 1 gnd gnd} {A 5 knee vin} {B 1 rep vout} {A 5 vin knee} {D 1 gnd gnd}}]
set x_end [expr {$::row_end(r_)}]
dummy r_1 $y_tie0
dummy r_5 $y_tie0
set active [actives $rep]
strap [lindex $active 0] [lindex $active end] 1
strap [lindex $active 0] [lindex $active end] -1
gate_line rep [lindex $active 0] 1
bus knee [expr {$y_rep + 3.5}] $active
bus vin [expr {$y_rep + 1.2}] $active
bus rep [expr {$y_rep - 1.2}] $active
bus vout [expr {$y_rep - 3.5}] $active

# LEVEL SHIFT SINK XMI2
set mi2 [row i_ sg13_hv_nmos 1 4 $y_mi2 $x_row {{A 1 shift gnd}} 0]
strap i_1 i_1 1
gate_line ibias i_1 1
stub_bus shift $mi2
supply gnd $mi2 $y_tie1

# SUBSTRATE TIES
foreach y [list $y_tie0 $y_tie1 $y_tie2] {
    tie p gnd $x_row $x_end $y
}

# CLAMP XMC
# six 10 um fingers in a well of their own on gate, which is their source
set mc [row c_ sg13_hv_pmos 10 0.45 $y_mc $x_row {{A 6 gate vout}}]
strap c_1 c_1 1
strap c_1 c_1 -1
gate_line shift c_1 1
bus gate [expr {$y_mc + 3.5}] $mc
bus vout [expr {$y_mc - 3.5}] $mc
rect nwell [expr {$x_row - 1.2}] $well_mc [expr {$::row_end(c_) + 1.2}] $well_mc_top
tie n gate $x_row $::row_end(c_) $y_tie3
tie n gate $x_row $::row_end(c_) $y_tie4

# LEVEL SHIFT DIODE XMD AND KNEE CURRENT XMI1
# XMD sits in a well on knee, its own source; XMI1 beside it in a well on vaux, whose tie
# is reached in Metal2 along the knee tie
set md [row d_ sg13_hv_pmos 4 0.45 $y_md $x_row {{A 2 knee shift}}]
strap d_1 d_1 1
strap d_1 d_1 -1
diode d_1 {1}
rect nwell [expr {$x_row - 1.2}] $well_md [expr {$::row_end(d_) + 1.2}] $well_md_top
tie n knee $x_row $::row_end(d_) $y_tie5

set x_mi1 [expr {$::row_end(d_) + 4.0}]
set mi1 [row p_ sg13_hv_pmos 4 4 $y_md $x_mi1 {{A 1 vaux knee}} 0]
strap p_1 p_1 1
gate_line pb p_1 1
rect nwell [expr {$x_mi1 - 1.2}] $well_md [expr {$::row_end(p_) + 1.2}] $well_md_top
tie n "" $x_mi1 $::row_end(p_) $y_tie5
supply vaux $mi1 $y_tie5
via via1 [expr {$x_mi1 + 0.3}] $y_tie5 0.3 0.26
line vaux $y_tie5 [expr {$x_mi1 + 0.6}] 0.5

bus knee [expr {$y_md - 1.0}] [concat $md $mi1]
bus shift [expr {$y_md + 1.0}] $md

# ROFF
# 510 um as twenty 25.5 um segments, both ends down onto Metal4 tracks below the replica row
set x_r [expr {max($x_end, $::row_end(c_), $::row_end(p_)) + 2.5}]
set y_r [expr {$y_tie0 + 13.6}]
set end [resistor xroff_ $x_r $y_r 25.5 20 -1]
riser $x_r [resistor_end $x_r $end -1] $track(knee)
riser [expr {$x_r + 19}] [resistor_end [expr {$x_r + 19}] $end -1] $track(rep)
track knee $track(knee) $x_r
track rep $track(rep) [expr {$x_r + 19}]

# TRUNKS AND LABELS
set ports {gate vout vin vaux gnd pb ibias}
foreach net $trunk_order {
    set x $trunk($net)
    set half [expr {$net in {vaux gnd vin vout} ? 0.5 : 0.3}]
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal3 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
    set index [lsearch $ports $net]
    label_on $net metal3 $x [expr {($low + $high) / 2.0}] [expr {$index + 1}]
}

end_cell clamp
