source [file join [file dirname [info script]] draw.tcl]
begin_cell pushpull

# HELPERS
# Devices are kit generator cells without guard rings, centred on their channel. Ties,
# straps, buses, trunks and the MIM and resistor connections are painted in this cell.

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

# one generated cell for each size; bottom 0 leaves the lower gate end bare for source and drain stubs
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

# one unit: even and odd are the nets of its even and odd source/drain columns
proc unit {name type w l nf x y bottom even odd} {
    place [mos_cell $type $w $l $nf $bottom] $name $x $y
    set ::ux($name) $x
    set ::uy($name) $y
    set ::uw($name) $w
    set ::ul($name) $l
    set ::unf($name) $nf
    set ::unet($name,0) $even
    set ::unet($name,1) $odd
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
proc row {prefix type w l y x0 bottom pattern} {
    set x $x0
    set names {}
    set index 0
    foreach item $pattern {
        lassign $item kind nf even odd
        incr index
        set size [width_of $l $nf]
        set name $prefix$index
        unit $name $type $w $l $nf [expr {$x + $size / 2.0}] $y $bottom $even $odd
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

proc dummies {names} {
    set found {}
    foreach name $names {
        if {$::kind($name) eq "D"} {lappend found $name}
    }
    return $found
}

# columns of the listed units that carry net
proc columns_of {names net} {
    set found {}
    foreach name $names {
        for {set i 0} {$i <= $::unf($name)} {incr i} {
            if {$::unet($name,[expr {$i % 2}]) eq $net} {lappend found [column $name $i]}
        }
    }
    return $found
}

# Metal1 over a whole dummy, gate, source and drain together, run on to its rail at rail_y
proc dummy {name rail_y} {
    set reach [expr {$::uw($name) / 2.0 + 0.44}]
    set y0 [expr {min($::uy($name) - $reach, $rail_y)}]
    set y1 [expr {max($::uy($name) + $reach, $rail_y)}]
    rect metal1 [left $name] $y0 [right $name] $y1
}

proc strap {first last side} {
    hline metal1 [left $first] [right $last] [strap_y $first $side] 0.30
}

# TRUNKS
# One vertical Metal3 trunk per net in the channel at the left. Every bus, gate line and
# track that meets a trunk records its height, and the trunks are drawn last.
set trunk_order {in fast gate vdrv gdrv ibn vaux gnd ibk bp nb sp sn nk}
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

# Metal2 line from the trunk of net to x1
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

# bus k below a narrow row, with a Metal1 stub down from each column of net
proc stub_bus {net k names} {
    set first [lindex $names 0]
    set top [expr {$::uy($first) - $::uw($first) / 2.0 + 0.1}]
    set y [expr {$::uy($first) - $::uw($first) / 2.0 - 0.6 - $k}]
    set xs [columns_of $names $net]
    line $net $y [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.5
    foreach x $xs {
        vline metal1 $x [expr {$y - 0.25}] $top 0.26
        via via1 $x $y 0.26 0.4
    }
}

# gate strap onto a Metal2 line to the trunk
proc gate_line {net name side} {
    set x [expr {[left $name] + 0.5}]
    set y [strap_y $name $side]
    via via1 $x $y 0.5 0.22
    line $net $y [expr {$x + 0.35}] 0.5
}

# gate strap up or down to a Metal4 track through a Metal3 riser
proc gate_riser {name side track_y} {
    set x $::ux($name)
    set y [strap_y $name $side]
    via via1 $x $y 0.5 0.22
    via metal2 $x $y 0.6 0.6
    via via2 $x $y 0.4 0.4
    vline metal3 $x [expr {min($y, $track_y) - 0.3}] [expr {max($y, $track_y) + 0.3}] 0.6
    via via3 $x $track_y 0.4 0.4
}

# substrate (p) or well (n) tie from x0 to x1, its Metal1 run on to the trunk of net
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
    set xt $::trunk($net)
    hline metal1 [expr {$xt - 0.4}] $x1 $y 0.40
    via via1 $xt $y 0.3 0.26
    via metal2 $xt $y 0.6 0.6
    onto_trunk $net $y metal2
}

# MIM plate brought out to a Metal5 island at x y, and down to Metal3 there
proc island {x y} {
    via metal5 $x $y 1.6 1.6
    via via4 $x $y 0.9 0.9
    via metal4 $x $y 1.2 1.2
    via via3 $x $y 0.4 0.4
    via metal3 $x $y 0.6 0.6
}

# top plate: TopMetal1 tab from inside the plate edge out to the island (side -1 below the cap)
proc top_plate {x edge side} {
    set y [expr {$edge + $side * 2.2}]
    island $x $y
    vline metal6 $x [expr {$edge - $side * 1.5}] [expr {$y + $side * 1.0}] 2.0
    via via5 $x $y 0.9 0.9
    return $y
}

proc bottom_plate {x edge side} {
    set y [expr {$edge + $side * 2.2}]
    island $x $y
    vline metal5 $x [expr {$edge - $side * 0.5}] $y 2.0
    return $y
}

# Metal3 riser from y0 to a Metal4 track at track_y
proc riser {x y0 track_y} {
    vline metal3 $x [expr {min($y0, $track_y) - 0.3}] [expr {max($y0, $track_y) + 0.3}] 0.6
    via via3 $x $track_y 0.4 0.4
}

proc track {net y x0 x1} {
    hline metal4 [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $y 0.6
    if {[info exists ::trunk($net)] && $x0 == $::trunk($net)} {
        onto_trunk $net $y metal4
    }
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
# Heights bottom to top: bottom band (CBN, C2, R4), its tracks, NMOS rows, the vaux well with the
# PMOS rows, the top tracks and the top band (CBP, C1F, C1, R3). The channel holds the trunks.
set x_row 23.0
set x_end 93.6
set band_low 27.2
set low_track(nb) 30.8
set low_track(gn) 32.0
set low_track(in) 33.2
set y_tie0 35.9
set y_n1 [expr {$y_tie0 + 7.49}]
set y_tie1 [expr {$y_n1 + 7.49}]
set y_nk [expr {$y_tie1 + 5.05}]
set y_tie2 [expr {$y_nk + 1.74}]
set well_low [expr {$y_tie2 + 2.2}]
set y_tie3 [expr {$well_low + 1.2}]
set y_pk [expr {$y_tie3 + 6.05}]
set y_tie4 [expr {$y_pk + 1.74}]
set y_p1 [expr {$y_tie4 + 4.55}]
set y_tie5 [expr {$y_p1 + 2.24}]
set y_p3 [expr {$y_tie5 + 6.24}]
set y_tie6 [expr {$y_p3 + 6.24}]
set well_high [expr {$y_tie6 + 1.2}]
set high_track(fast) [expr {$well_high + 1.0}]
set high_track(in) [expr {$well_high + 2.2}]
set high_track(gp) [expr {$well_high + 3.4}]
set high_track(bp) [expr {$well_high + 4.6}]
set band_high [expr {$well_high + 8.4}]

# WELL AND TIES
rect nwell [expr {$x_row - 1.2}] $well_low [expr {$x_end + 1.4}] $well_high
foreach y [list $y_tie0 $y_tie1 $y_tie2] {
    tie p gnd $x_row $x_end $y
}
foreach y [list $y_tie3 $y_tie4 $y_tie5 $y_tie6] {
    tie n vaux $x_row $x_end $y
}

# BIAS NMOS XMN5 XMN6
# 12.5 um units: ten for XMN5 (A) and four for XMN6 (B), which keeps the 5:2 ratio with one unit
# size. XMN6 is written as five 10 um fingers; LVS compares the merged width.
set n1 [row n1_ sg13_hv_nmos 12.5 0.6 $y_n1 $x_row 1 {
    {D 1 gnd gnd} {A 2 gnd nb} {A 2 gnd nb} {B 2 gnd bp} {A 2 gnd nb}
    {B 2 gnd bp} {A 2 gnd nb} {A 2 gnd nb} {D 1 gnd gnd}}]
foreach name [dummies $n1] { dummy $name $y_tie0 }
set active [actives $n1]
strap [lindex $active 0] [lindex $active end] 1
strap [lindex $active 0] [lindex $active end] -1
gate_line nb [lindex $active 0] 1

# OUTPUT NMOS XMT2
unit mt2 sg13_hv_nmos 5 0.6 1 [expr {$::row_end(n1_) + 2.1}] $y_n1 1 sn gate
strap mt2 mt2 1
strap mt2 mt2 -1
gate_riser mt2 -1 $low_track(gn)

bus gnd [expr {$y_n1 + 5.0}] $active
bus nb [expr {$y_n1 + 3.0}] $active
bus bp [expr {$y_n1 - 4.0}] $active
bus sn [expr {$y_n1 + 1.0}] mt2
bus gate [expr {$y_n1 - 1.0}] mt2

# PEAK LIMIT NMOS XMNK0 XMNK
# 1 um units: XMNK0 (A) between the two halves of XMNK (B, 37 and 38 units)
set nk [row nk_ sg13_hv_nmos 1 0.45 $y_nk $x_row 0 {
    {D 1 gnd gnd} {B 37 gdrv sn} {A 1 gnd nk} {B 38 gdrv sn} {D 1 gnd gnd}}]
foreach name [dummies $nk] { dummy $name $y_tie2 }
set active [actives $nk]
strap [lindex $active 0] [lindex $active end] 1
gate_line nk [lindex $active 0] 1
stub_bus nk 0 $active
stub_bus gnd 1 $active
stub_bus sn 2 $active
stub_bus gdrv 3 $active

# PEAK LIMIT PMOS XMPK XMPK0 XMPK1
# 1 um units: XMPK0 (A) and XMPK1 (C) between the two halves of XMPK (B, 37 and 38 units)
set pk [row pk_ sg13_hv_pmos 1 0.45 $y_pk $x_row 0 {
    {D 1 vaux vaux} {B 37 vdrv sp} {A 1 vaux ibk} {C 1 vaux nk} {B 38 vdrv sp} {D 1 vaux vaux}}]
foreach name [dummies $pk] { dummy $name $y_tie4 }
set active [actives $pk]
strap [lindex $active 0] [lindex $active end] 1
gate_line ibk [lindex $active 0] 1
stub_bus nk 0 $active
stub_bus ibk 1 $active
stub_bus vaux 2 $active
stub_bus sp 3 $active
stub_bus vdrv 4 $active

# BIAS PMOS XMP0 XMP5
# 2 um units, five to a cell: XMP0 (A) in the middle of XMP5 (B)
set p1 [row p1_ sg13_hv_pmos 2 2 $y_p1 $x_row 0 {
    {D 1 vaux vaux} {B 5 vaux nb} {B 5 vaux nb} {A 5 vaux ibn} {B 5 vaux nb}
    {B 5 vaux nb} {D 1 vaux vaux}}]
foreach name [dummies $p1] { dummy $name $y_tie5 }
set active [actives $p1]
strap [lindex $active 0] [lindex $active end] 1
gate_line ibn [lindex $active 0] 1
stub_bus nb 0 $active
stub_bus ibn 1 $active
stub_bus vaux 2 $active

# BIAS PMOS XMP3 AND OUTPUT PMOS XMT1
set p3 [row p3_ sg13_hv_pmos 10 0.45 $y_p3 $x_row 1 {
    {D 1 vaux vaux} {A 20 vaux bp} {D 1 vaux vaux}}]
foreach name [dummies $p3] { dummy $name $y_tie5 }
strap p3_2 p3_2 1
strap p3_2 p3_2 -1
gate_line bp p3_2 1

unit mt1 sg13_hv_pmos 7.5 0.45 2 [expr {$::row_end(p3_) + 2.4}] $y_p3 1 sp gate
strap mt1 mt1 1
strap mt1 mt1 -1
gate_riser mt1 1 $high_track(gp)

bus vaux [expr {$y_p3 + 3.5}] p3_2
bus bp [expr {$y_p3 - 3.5}] p3_2
bus sp [expr {$y_p3 + 1.2}] mt1
bus gate [expr {$y_p3 - 1.2}] mt1

# TOP BAND
# CBP sits over the channel, with its plates dropped straight onto the vaux and bp trunks
set box [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
place $box xcbp 13.6 [expr {$band_high + 13.6}]
lappend reach(vaux) [bottom_plate $trunk(vaux) $band_high -1]
lappend reach(bp) [top_plate $trunk(bp) $band_high -1]

place [magic::gencell_makecell sg13g2::cap_cmim w 15 l 15] xc1f 37.1 [expr {$band_high + 8.1}]
riser 33.1 [bottom_plate 33.1 $band_high -1] $high_track(fast)
riser 41.1 [top_plate 41.1 $band_high -1] $high_track(gp)

place [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5] xc1 53.55 [expr {$band_high + 6.35}]
riser 50.55 [bottom_plate 50.55 $band_high -1] $high_track(in)
riser 56.55 [top_plate 56.55 $band_high -1] $high_track(gp)

# R3, 395 um as twenty 19.75 um segments
set x_r3 62.5
set end [resistor xr3_ $x_r3 [expr {$band_high + 10.455}] 19.75 20 -1]
riser $x_r3 [resistor_end $x_r3 $end -1] $high_track(gp)
riser [expr {$x_r3 + 19}] [resistor_end [expr {$x_r3 + 19}] $end -1] $high_track(bp)

track fast $high_track(fast) $trunk(fast) 33.1
track in $high_track(in) $trunk(in) 50.55
track gp $high_track(gp) 41.1 $x_r3
track bp $high_track(bp) $trunk(bp) [expr {$x_r3 + 19}]

# BOTTOM BAND
place $box xcbn 13.6 [expr {$band_low - 13.6}]
lappend reach(gnd) [bottom_plate $trunk(gnd) $band_low 1]
lappend reach(nb) [top_plate $trunk(nb) $band_low 1]

place [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5] xc2 35.35 [expr {$band_low - 6.35}]
riser 32.35 [bottom_plate 32.35 $band_low 1] $low_track(in)
riser 38.35 [top_plate 38.35 $band_low 1] $low_track(gn)

# R4, as R3
set x_r4 44.5
set end [resistor xr4_ $x_r4 [expr {$band_low - 10.455}] 19.75 20 1]
riser $x_r4 [resistor_end $x_r4 $end 1] $low_track(gn)
riser [expr {$x_r4 + 19}] [resistor_end [expr {$x_r4 + 19}] $end 1] $low_track(nb)

track in $low_track(in) $trunk(in) 38.35
track gn $low_track(gn) 38.35 $::ux(mt2)
track nb $low_track(nb) $trunk(nb) [expr {$x_r4 + 19}]

# TRUNKS AND LABELS
set ports {vaux gnd vdrv gdrv in fast gate ibn ibk}
foreach net $trunk_order {
    set x $trunk($net)
    set half [expr {$net in {vaux gnd} ? 0.5 : 0.3}]
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal3 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
    set index [lsearch $ports $net]
    label_on $net metal3 $x [expr {($low + $high) / 2.0}] [expr {$index + 1}]
}
label_on gp metal4 [expr {($x_r3 + 41.1) / 2.0}] $high_track(gp)
label_on gn metal4 [expr {(38.35 + $::ux(mt2)) / 2.0}] $low_track(gn)

end_cell pushpull
