source [file join [file dirname [info script]] draw.tcl]
begin_cell svsa

# HELPERS
# Every transistor is a generator cell with its own guard ring and gate contacts at both ends,
# which keeps the cell symmetric, so its bounding box centre is the channel centre.

proc device {name type w l nf x cy} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [snap $x] [snap [expr {$cy - ($y1 - $y0) / 2.0}]]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set ::cx($name) [expr {($x0 + $x1) / 2.0}]
    set ::cy($name) [expr {($y0 + $y1) / 2.0}]
    set ::w($name) $w
    set ::l($name) $l
    set ::nf($name) $nf
    return $x1
}

proc column {name i} {
    return [expr {$::cx($name) + ($i - $::nf($name) / 2.0) * ($::l($name) + 0.38)}]
}

proc top {name} {
    return [expr {$::cy($name) + $::w($name) / 2.0}]
}

proc bottom {name} {
    return [expr {$::cy($name) - $::w($name) / 2.0}]
}

# gate contact row above (side 1) or below (side -1) the channel
proc pad {name side} {
    return [expr {$::cy($name) + $side * ($::w($name) / 2.0 + 0.22)}]
}

# channel trunks, one Metal4 line per net
set trunks {
    gnd 1.0 vaux 3.0 vsense 4.8 ref 6.2 tail 7.6 mirror 9.0 out 10.4 nbias 11.8
    ibn 13.2 ibf 14.6 cgb 16.0 fast 17.4 x 18.8 sref 20.2 tap 21.6
}
foreach {net x} $trunks {
    set trunk($net) $x
    set reach($net) {}
}

proc reach {net args} {
    lappend ::reach($net) {*}$args
}

# Metal3 track from the trunk of net to x1, with its via onto the trunk
proc track {net y0 y1 x1} {
    set x $::trunk($net)
    rect metal3 [expr {$x - 0.3}] $y0 $x1 $y1
    rect via3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    reach $net $y0 $y1
}

# drain or source column onto a Metal3 track
proc tap {name i y0 y1} {
    set x [column $name $i]
    rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# gate contacts of one side onto a Metal3 bar
proc gates {name side} {
    set half [expr {$::l($name) / 2.0 - 0.11}]
    set y [pad $name $side]
    for {set j 0} {$j < $::nf($name)} {incr j} {
        set x [expr {[column $name $j] + ($::l($name) + 0.38) / 2.0}]
        rect via2 [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    }
}

# column up or down to a Metal3 bar through a short Metal4 riser
proc riser {name i y0 y1 bar0 bar1} {
    set x [column $name $i]
    rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    rect via3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    rect via3 [expr {$x - 0.1}] $bar0 [expr {$x + 0.1}] $bar1
    rect metal4 [expr {$x - 0.15}] [expr {min($y0, $bar0)}] [expr {$x + 0.15}] [expr {max($y1, $bar1)}]
}

# outer column strapped in Metal1 to the guard ring beside it (side -1 left, 1 right)
proc strap {name i side} {
    set x [column $name $i]
    set half [expr {min($::w($name) / 4.0, 2.5)}]
    rect metal1 $x [expr {$::cy($name) - $half}] [expr {$x + $side * 0.59}] [expr {$::cy($name) + $half}]
}

# dummy: every terminal shorted to its own guard ring
proc short {name} {
    rect metal1 [expr {[column $name 0] - 0.59}] [expr {[bottom $name] - 0.67}] \
        [expr {[column $name $::nf($name)] + 0.59}] [expr {[top $name] + 0.67}]
}

# Metal1 rail of a row, held 0.4 um below the lowest guard ring and joined to every ring by a narrow drop.
# A rail that touched the ring would make it a wide line 0.185 um from the long gate contacts (M1.e).
proc rail {net ring x1 names} {
    set y1 [expr {$ring - 0.4}]
    set y0 [expr {$y1 - 1.0}]
    set x $::trunk($net)
    rect metal1 [expr {$x - 0.75}] $y0 $x1 $y1
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
    }
    reach $net $y0 $y1
    foreach name $names {
        rect metal1 [expr {$::cx($name) - 0.13}] $y1 [expr {$::cx($name) + 0.13}] [expr {[bottom $name] - 0.67}]
    }
}

# The gate contacts of the 0.6 um pair are below the Metal2 minimum area (M2.d), so their Metal2 is
# lengthened away from the channel.
proc widen {name} {
    for {set j 0} {$j < $::nf($name)} {incr j} {
        set x [expr {[column $name $j] + ($::l($name) + 0.38) / 2.0}]
        set y [pad $name 1]
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.1}] [expr {$x + 0.19}] [expr {$y + 0.3}]
        set y [pad $name -1]
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.3}] [expr {$x + 0.19}] [expr {$y + 0.1}]
    }
}

# kit cell placed with its bounding box lower-left corner at x y
proc part {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to [snap $x] [snap $y]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set ::cx($name) [expr {($x0 + $x1) / 2.0}]
    set ::cy($name) [expr {($y0 + $y1) / 2.0}]
}

# resistor head up to Metal4 (side 1 for an upper head, -1 for a lower one), and a Metal4 riser to
# the track at y0 y1; the landing pads reach outward from the body to meet the minimum areas
proc head {x y side y0 y1} {
    set far [expr {$y + $side * 0.36}]
    set near [expr {$y - $side * 0.08}]
    foreach layer {metal1 metal2 metal3} {
        rect $layer [expr {$x - 0.23}] $near [expr {$x + 0.23}] $far
    }
    set y [expr {$y + $side * 0.1}]
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    riser4 $x $y $y0 $y1
}

proc riser4 {x y y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y, $y0)}] [expr {$x + 0.15}] [expr {max($y, $y1)}]
    rect via3 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# MIM plate brought out to a Metal5 island at x y and down to Metal4
proc island {x y} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via4 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

proc topplate {x y0 y} {
    island $x $y
    rect metal6 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] [expr {$y + 1.0 * ($y > $y0 ? 1 : -1)}]
    rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
}

proc bottomplate {x y0 y} {
    island $x $y
    rect metal5 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y
}

# 2 x 2 MIM array; the generator joins its units only down each column, so the columns are
# joined here in Metal5 (bottom plate) and TopMetal1 (top plate). Returns the column offset.
proc array {name s x y} {
    part $name cap_cmim $x $y w $s l $s nx 2 ny 2
    set cx $::cx($name)
    set cy $::cy($name)
    rect metal5 [expr {$cx - 0.3}] [expr {$cy - $s - 1.5}] [expr {$cx + 0.3}] [expr {$cy + $s + 1.5}]
    rect metal6 [expr {$cx - 1.2}] [expr {$cy + $s / 2.0 - 5.0}] [expr {$cx + 1.2}] [expr {$cy + $s / 2.0 + 5.0}]
    return [expr {($s + 1.8) / 2.0}]
}

# PMOS LOAD AND LEVEL BIAS ROW
# XMP2 is 7.5% narrower than XMP1 on purpose; both share the centre line, so their gate rows differ by 0.15 um.
set y 122.0
set x 24.0
set x [device xdp1 sg13_hv_pmos 4 3 1 $x $y]
set x [device xmp1 sg13_hv_pmos 4 3 1 $x $y]
set x [device xmp2 sg13_hv_pmos 3.7 3 1 $x $y]
set x [device xdp2 sg13_hv_pmos 4 3 1 $x $y]
set x [device xmpb sg13_hv_pmos 4 2 1 [expr {$x + 1.0}] $y]
set x [device xmpc sg13_hv_pmos 4 2 1 $x $y]
set p1end $x

foreach name {xdp1 xdp2} { short $name }
foreach name {xmp1 xmp2 xmpb xmpc} { strap $name 1 1 }
gates xmp1 1
gates xmp2 1
gates xmpb -1
gates xmpc -1
track mirror [expr {$y + 1.97}] [expr {$y + 2.32}] [expr {$::cx(xmp2) + 1.6}]
track ibn [expr {$y - 2.37}] [expr {$y - 2.07}] [expr {$::cx(xmpc) + 1.0}]
riser xmp1 0 [expr {$y - 0.7}] [expr {$y - 0.2}] [expr {$y + 1.97}] [expr {$y + 2.32}]
riser xmpb 0 [expr {$y - 0.7}] [expr {$y - 0.2}] [expr {$y - 2.37}] [expr {$y - 2.07}]
track out [expr {$y + 0.3}] [expr {$y + 1.1}] [column xmp2 0]
tap xmp2 0 [expr {$y + 0.3}] [expr {$y + 1.1}]
track nbias [expr {$y - 1.7}] [expr {$y - 1.1}] [column xmpc 0]
tap xmpc 0 [expr {$y - 1.7}] [expr {$y - 1.1}]
rail vaux [expr {$y - 2.67}] $p1end {xdp1 xmp1 xmp2 xdp2 xmpb xmpc}

# PMOS SLOPE BIAS ROW
# tops aligned, so one gate bar serves the 1 um units and the 12 um fingers of XMPL
set top 140.5
set x 24.0
set x [device xdf1 sg13_hv_pmos 1 1 1 $x [expr {$top - 0.5}]]
set x [device xmpf sg13_hv_pmos 1 1 1 $x [expr {$top - 0.5}]]
set x [device xmpg sg13_hv_pmos 1 1 1 $x [expr {$top - 0.5}]]
set x [device xdf2 sg13_hv_pmos 1 1 1 $x [expr {$top - 0.5}]]
set x [device xmpl sg13_hv_pmos 12 1 2 $x [expr {$top - 6.0}]]
set p2end $x

foreach name {xdf1 xdf2} { short $name }
strap xmpf 1 1
strap xmpg 1 1
strap xmpl 0 -1
strap xmpl 2 1
foreach name {xmpf xmpg xmpl} { gates $name 1 }
set bar0 [expr {$top + 0.07}]
set bar1 [expr {$top + 0.37}]
track ibf $bar0 $bar1 [column xmpl 2]
riser xmpf 0 [expr {$top - 0.8}] [expr {$top - 0.2}] $bar0 $bar1
riser xmpg 0 [expr {$top - 0.8}] [expr {$top - 0.2}] [expr {$top - 4.0}] [expr {$top - 3.4}]
track cgb [expr {$top - 4.0}] [expr {$top - 3.4}] [expr {[column xmpg 0] + 0.15}]
track fast [expr {$top - 7.0}] [expr {$top - 5.8}] [column xmpl 1]
tap xmpl 1 [expr {$top - 7.0}] [expr {$top - 5.8}]
rail vaux [expr {$top - 12.67}] $p2end {xdf1 xmpf xmpg xdf2 xmpl}

# DIFFERENTIAL PAIR ROW
# common centroid A BB AA BB AA BB A, with a dummy finger at each end
set y 110.0
set x 24.0
set x [device xdn1 sg13_hv_nmos 10 0.6 1 $x $y]
set x [device xm1a sg13_hv_nmos 10 0.6 1 $x $y]
set x [device xm2a sg13_hv_nmos 10 0.6 2 $x $y]
set x [device xm1b sg13_hv_nmos 10 0.6 2 $x $y]
set x [device xm2b sg13_hv_nmos 10 0.6 2 $x $y]
set x [device xm1c sg13_hv_nmos 10 0.6 2 $x $y]
set x [device xm2c sg13_hv_nmos 10 0.6 2 $x $y]
set x [device xm1d sg13_hv_nmos 10 0.6 1 $x $y]
set x [device xdn2 sg13_hv_nmos 10 0.6 1 $x $y]
set n1end $x

foreach name {xdn1 xdn2} { short $name }
foreach name {xm1a xm1b xm1c xm1d} { gates $name 1 }
foreach name {xm2a xm2b xm2c} { gates $name -1 }
track vsense [expr {$y + 5.07}] [expr {$y + 5.37}] [expr {$::cx(xm1d) + 0.5}]
track ref [expr {$y - 5.37}] [expr {$y - 5.07}] [expr {$::cx(xm2c) + 1.0}]
set tail0 [expr {$y + 2.9}]
set tail1 [expr {$y + 3.5}]
set mirror0 [expr {$y + 0.6}]
set mirror1 [expr {$y + 1.2}]
set out0 [expr {$y - 1.7}]
set out1 [expr {$y - 1.1}]
track tail $tail0 $tail1 [expr {[column xm1d 1] + 0.15}]
track mirror $mirror0 $mirror1 [expr {[column xm1d 0] + 0.15}]
track out $out0 $out1 [expr {[column xm2c 1] + 0.15}]
foreach name {xm1a xm1d} {
    tap $name 0 $mirror0 $mirror1
    tap $name 1 $tail0 $tail1
}
foreach name {xm1b xm1c} {
    tap $name 0 $tail0 $tail1
    tap $name 1 $mirror0 $mirror1
    tap $name 2 $tail0 $tail1
}
foreach name {xm2a xm2b xm2c} {
    tap $name 0 $tail0 $tail1
    tap $name 1 $out0 $out1
    tap $name 2 $tail0 $tail1
}
foreach name {xdn1 xm1a xm2a xm1b xm2b xm1c xm2c xm1d xdn2} { widen $name }
rail gnd [expr {$y - 5.67}] $n1end {xdn1 xm1a xm2a xm1b xm2b xm1c xm2c xm1d xdn2}

# TAIL MIRROR ROW
# XMNT is ten unit fingers of XMNB, five on each side of it
set y 99.0
set x 24.0
set x [device xdt1 sg13_hv_nmos 4 1 1 $x $y]
set x [device xmnta sg13_hv_nmos 4 1 5 $x $y]
set x [device xmnb sg13_hv_nmos 4 1 1 $x $y]
set x [device xmntb sg13_hv_nmos 4 1 5 $x $y]
set x [device xdt2 sg13_hv_nmos 4 1 1 $x $y]
set n2end $x

foreach name {xdt1 xdt2} { short $name }
foreach name {xmnta xmnb xmntb} { gates $name 1 }
set bar0 [expr {$y + 2.07}]
set bar1 [expr {$y + 2.37}]
track nbias $bar0 $bar1 [column xmntb 5]
set tail0 [expr {$y + 0.6}]
set tail1 [expr {$y + 1.4}]
set gnd0 [expr {$y - 0.4}]
set gnd1 [expr {$y + 0.2}]
track tail $tail0 $tail1 [expr {[column xmntb 4] + 0.15}]
track gnd $gnd0 $gnd1 [expr {[column xmntb 5] + 0.15}]
foreach name {xmnta xmntb} {
    foreach i {0 2 4} { tap $name $i $tail0 $tail1 }
    foreach i {1 3 5} { tap $name $i $gnd0 $gnd1 }
}
strap xmnb 1 1
riser xmnb 0 [expr {$y - 1.5}] [expr {$y - 0.9}] $bar0 $bar1
rail gnd [expr {$y - 2.67}] $n2end {xdt1 xmnta xmnb xmntb xdt2}

# SLOPE STAGE ROW
# sink group aligned to the top, common gate group to the bottom, so each has one gate bar
set y 87.0
set x 24.0
set x [device xds1 sg13_hv_nmos 4 2 1 $x [expr {$y + 3.0}]]
set x [device xmsr sg13_hv_nmos 4 2 1 $x [expr {$y + 3.0}]]
set x [device xms sg13_hv_nmos 10 2 12 $x $y]
set x [device xds2 sg13_hv_nmos 10 2 1 $x $y]
set x [device xdc1 sg13_hv_nmos 2 1 1 [expr {$x + 1.0}] [expr {$y - 4.0}]]
set x [device xmcr sg13_hv_nmos 2 1 1 $x [expr {$y - 4.0}]]
set x [device xmc sg13_hv_nmos 10 1 6 $x $y]
set x [device xdc2 sg13_hv_nmos 10 1 1 $x $y]
set n3end $x

foreach name {xds1 xds2 xdc1 xdc2} { short $name }
gates xmsr 1
gates xms 1
gates xmcr -1
gates xmc -1
set sref0 [expr {$y + 5.07}]
set sref1 [expr {$y + 5.37}]
set cgb0 [expr {$y - 5.37}]
set cgb1 [expr {$y - 5.07}]
track sref $sref0 $sref1 [expr {[column xmcr 1] + 0.15}]
track cgb $cgb0 $cgb1 [column xmc 6]
set gnd0 [expr {$y + 2.0}]
set gnd1 [expr {$y + 3.0}]
set x0 [expr {$y + 0.0}]
set x1 [expr {$y + 1.2}]
set fast0 [expr {$y - 2.0}]
set fast1 [expr {$y - 0.8}]
track gnd $gnd0 $gnd1 [expr {[column xms 12] + 0.15}]
track x $x0 $x1 [expr {[column xmc 5] + 0.15}]
track fast $fast0 $fast1 [expr {[column xmc 6] + 0.15}]
for {set i 0} {$i <= 12} {incr i} {
    if {$i % 2} { tap xms $i $x0 $x1 } else { tap xms $i $gnd0 $gnd1 }
}
for {set i 0} {$i <= 6} {incr i} {
    if {$i % 2} { tap xmc $i $x0 $x1 } else { tap xmc $i $fast0 $fast1 }
}
strap xmsr 1 1
riser xmsr 0 [expr {$y + 3.6}] [expr {$y + 4.2}] $sref0 $sref1
riser xmcr 0 [expr {$y - 4.6}] [expr {$y - 4.0}] $cgb0 $cgb1
riser xmcr 1 [expr {$y - 4.6}] [expr {$y - 4.0}] $sref0 $sref1
rail gnd [expr {$y - 5.67}] $n3end {xds1 xmsr xms xds2 xdc1 xmcr xmc xdc2}

# TOP TRACKS
# lanes above the PMOS rows for the resistor ends
set toplane(vsense) 144.0
set toplane(ref) 144.9
set toplane(tap) 145.8
set toplane(vaux) 146.7
set toplane(fast) 147.6

# REFERENCE TAP RESISTOR
# 490 um of rppd folded as ten 49 um segments in series, both ends at the top
set bottom 93.6
for {set i 0} {$i < 10} {incr i} {
    part xrf$i rppd [expr {64.0 + 2.0 * $i}] $bottom w 0.5 l 49 bar 0 vias 0 guard 0
}
set upper [expr {$::cy(xrf0) + 24.78}]
set lower [expr {$::cy(xrf0) - 24.78}]
for {set i 0} {$i < 9} {incr i} {
    set y [expr {$i % 2 ? $upper : $lower}]
    set j [expr {$i + 1}]
    rect metal1 [expr {$::cx(xrf$i) - 0.23}] [expr {$y - 0.08}] [expr {$::cx(xrf$j) + 0.23}] [expr {$y + 0.08}]
}
head $::cx(xrf0) $upper 1 $toplane(vsense) [expr {$toplane(vsense) + 0.4}]
head $::cx(xrf9) $upper 1 $toplane(ref) [expr {$toplane(ref) + 0.4}]

# TAP AND LOAD RESISTORS
part xrt rppd 86.0 140.3 w 2 l 2.3 bar 0 vias 0 guard 0
head [expr {$::cx(xrt) - 0.5}] [expr {$::cy(xrt) + 1.43}] 1 $toplane(vsense) [expr {$toplane(vsense) + 0.4}]
head [expr {$::cx(xrt) + 0.5}] [expr {$::cy(xrt) - 1.43}] -1 $toplane(tap) [expr {$toplane(tap) + 0.4}]
part xrl rhigh 90.0 125.7 w 0.5 l 16.9 bar 0 vias 0 guard 0
head $::cx(xrl) [expr {$::cy(xrl) + 8.73}] 1 $toplane(vaux) [expr {$toplane(vaux) + 0.4}]
set y [expr {$::cy(xrl) - 8.73}]
head $::cx(xrl) $y -1 $y $y
rect metal4 [expr {$::cx(xrl) - 0.15}] [expr {$y - 0.15}] [expr {$::cx(xrl) + 1.55}] [expr {$y + 0.15}]
riser4 [expr {$::cx(xrl) + 1.4}] $y $toplane(fast) [expr {$toplane(fast) + 0.4}]

track vsense $toplane(vsense) [expr {$toplane(vsense) + 0.4}] [expr {$::cx(xrt) - 0.35}]
track ref $toplane(ref) [expr {$toplane(ref) + 0.4}] [expr {$::cx(xrf9) + 0.15}]
track tap $toplane(tap) [expr {$toplane(tap) + 0.4}] [expr {$::cx(xrt) + 0.65}]
track vaux $toplane(vaux) [expr {$toplane(vaux) + 0.4}] [expr {$::cx(xrl) + 0.15}]
track fast $toplane(fast) [expr {$toplane(fast) + 0.4}] [expr {$::cx(xrl) + 1.55}]

# MIM CAPACITORS
# XCT and XCF are above the 30 um unit limit and are drawn as four units of the same total area.
# lanes between the capacitors and the slope stage row
set caplane(tap) 69.0
set caplane(x) 70.4
set caplane(ref) 71.8
set caplane(gnd) 73.2
set caplane(cgb) 74.6

set offset(xct) [array xct 30 24.0 0.0]
set edge [expr {$::cy(xct) + 31.5}]
topplate [expr {$::cx(xct) + $offset(xct)}] [expr {$edge - 1.5}] [expr {$edge + 2.2}]
riser4 [expr {$::cx(xct) + $offset(xct)}] [expr {$edge + 2.2}] $caplane(tap) [expr {$caplane(tap) + 0.6}]
bottomplate [expr {$::cx(xct) - $offset(xct)}] [expr {$edge - 0.5}] [expr {$edge + 2.2}]
riser4 [expr {$::cx(xct) - $offset(xct)}] [expr {$edge + 2.2}] $caplane(x) [expr {$caplane(x) + 0.6}]

set offset(xcf) [array xcf 18 90.0 24.4]
set edge [expr {$::cy(xcf) + 19.5}]
topplate [expr {$::cx(xcf) + $offset(xcf)}] [expr {$edge - 1.5}] [expr {$edge + 2.2}]
riser4 [expr {$::cx(xcf) + $offset(xcf)}] [expr {$edge + 2.2}] $caplane(ref) [expr {$caplane(ref) + 0.6}]
bottomplate [expr {$::cx(xcf) - $offset(xcf)}] [expr {$edge - 0.5}] [expr {$edge + 2.2}]
riser4 [expr {$::cx(xcf) - $offset(xcf)}] [expr {$edge + 2.2}] $caplane(gnd) [expr {$caplane(gnd) + 0.6}]

part xcb cap_cmim 92.0 81.0 w 26 l 26
set edge [expr {$::cy(xcb) - 13.6}]
topplate $::cx(xcb) [expr {$edge + 1.5}] [expr {$edge - 2.2}]
riser4 $::cx(xcb) [expr {$edge - 2.2}] $caplane(cgb) [expr {$caplane(cgb) + 0.6}]
bottomplate [expr {$::cx(xcb) + 8.0}] [expr {$edge + 0.5}] [expr {$edge - 2.2}]
riser4 [expr {$::cx(xcb) + 8.0}] [expr {$edge - 2.2}] $caplane(gnd) [expr {$caplane(gnd) + 0.6}]

track tap $caplane(tap) [expr {$caplane(tap) + 0.6}] [expr {$::cx(xct) + $offset(xct) + 0.15}]
track x $caplane(x) [expr {$caplane(x) + 0.6}] [expr {$::cx(xct) - $offset(xct) + 0.15}]
track ref $caplane(ref) [expr {$caplane(ref) + 0.6}] [expr {$::cx(xcf) + $offset(xcf) + 0.15}]
track gnd $caplane(gnd) [expr {$caplane(gnd) + 0.6}] [expr {$::cx(xcb) + 8.15}]
track cgb $caplane(cgb) [expr {$caplane(cgb) + 0.6}] [expr {$::cx(xcb) + 0.15}]

# TRUNKS AND PORTS
foreach {net x} $trunks {
    if {![llength $reach($net)]} continue
    set half [expr {$net in {gnd vaux} ? 0.75 : 0.3}]
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$high + 1.0}]
    box [snap $x] [snap [expr {$high + 0.6}]] [snap $x] [snap [expr {$high + 0.6}]]
    label $net c metal4
    set index [lsearch {vaux gnd vsense out fast ibn ibf} $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}
select clear

end_cell svsa
