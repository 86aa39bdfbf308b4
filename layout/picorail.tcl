source [file join [file dirname [info script]] draw.tcl]

# BLOCKS
# Every block is read as a read-only cell, so its GDS is copied unchanged (the resistor
# layers added after Magic stay). A cell name met twice is renamed rather than replaced.
set build [file normalize [file join [file dirname [info script]] .. build]]
# the register's routed GDS, which make netlist copies out of the flow's build
set register_gds [file join $build trim_reg trim_reg.gds]

gds readonly true
gds unique true
foreach block {pass comp clamp bias pushpull svsa ea divider} {
    gds read [file join $build layout $block.gds]
}
gds read $register_gds

begin_cell picorail

# Origins in um. A flipped block (h) is mirrored about its own y axis, so its pins face the
# channel on its right.
set placement {
    pass     {33.125 10.6 n}
    comp     {68.8 87.725 h}
    clamp    {70.0 154.95 h}
    bias     {70.0 207.98 h}
    pushpull {94.0 0.0 n}
    svsa     {196.75 8.0 n}
    ea       {124.37 163.03 n}
    trim_reg {183.5 170.0 n}
    divider  {248.5 167.0 n}
}
set width 325.75
set height 243.0

foreach {block where} $placement {
    lassign $where x y orient
    set origin($block) [list $x $y $orient]
    box 0 0 0 0
    if {$orient eq "h"} {
        getcell $block h child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $block child 0 0 parent [snap $x] [snap $y]
    }
    identify x$block
    select clear
}

# a block's own point in top cell coordinates
proc at {block x y} {
    lassign $::origin($block) x0 y0 orient
    if {$orient eq "h"} {
        return [list [expr {$x0 - $x}] [expr {$y0 + $y}]]
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

proc at_x {block x} { return [lindex [at $block $x 0] 0] }
proc at_y {block y} { return [lindex [at $block 0 $y] 1] }

# WIRES
# Each piece of wiring is kept with its net, and the pieces of different nets are checked
# against each other before the cell is written.
set layers {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set spacing {0.3 0.3 0.3 0.3 0.3 1.7 2.0}
set pieces {}

proc piece {net level x0 y0 x1 y1} {
    rect [lindex $::layers [expr {$level - 1}]] $x0 $y0 $x1 $y1
    lappend ::pieces [list $net $level [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# a straight wire between two points, its ends squared off half a width beyond them
proc wire {net level x0 y0 x1 y1 width} {
    set half [expr {$width / 2.0}]
    piece $net $level [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# a wire through a list of points
proc path {net level width args} {
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} { break }
        wire $net $level $x0 $y0 $x1 $y1 $width
    }
}

# Cut sizes from the kit's GDS rules: one square cut of Via1 to Via4 needs 0.29 um of contact
# and a TopVia2 1.9 um. TopMetal1 must enclose a TopVia1 by 0.42 um, so its pad is 1.64 um.
proc stack {net x y from to {size 0.4}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            set cut 0.62
        } elseif {$level == 6} {
            set cut 1.9
        } else {
            set cut $size
        }
        set half [expr {$cut / 2.0}]
        set via via$level
        rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        foreach upper [list $level [expr {$level + 1}]] {
            set pad $cut
            if {$upper == 6} { set pad 1.9 }
            if {$upper == 7} { set pad 2.0 }
            set h [expr {$pad / 2.0}]
            piece $net $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

proc check_pieces {} {
    set count [llength $::pieces]
    set faults 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::pieces $i] net level x0 y0 x1 y1
        set gap [lindex $::spacing [expr {$level - 1}]]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::pieces $j] other l2 u0 v0 u1 v1
            if {$l2 != $level || $other eq $net} { continue }
            if {$u0 < $x1 + $gap && $u1 > $x0 - $gap && $v0 < $y1 + $gap && $v1 > $y0 - $gap} {
                puts "wiring: $net and $other too close on level $level near ($x0 $y0 $x1 $y1)"
                incr faults
            }
        }
    }
    if {$faults} {
        error "wiring: $faults clashes"
    }
}

# TRACKS
# Vertical Metal5 tracks in the channel between the left column and the core. Horizontal
# stubs reach them on Metal4 from the blocks on either side.
set track_x {
    gnd 71.5 vaux 74.5 vin 77.0 vout 78.6 gate 80.2
    ibias 81.6 pb 82.7 ncas 83.8 pcas 84.9 ibn_sv 86.0 ibn_pp 87.1 ibn_sf 88.2 ibn_pk 89.3
    sv 90.4 svf 91.5 vref 92.6
}
set track_width {gnd 2.0 vaux 2.0 vin 1.0 vout 1.0 gate 1.0}
foreach {net x} $track_x {
    set taps($net) {}
}

proc track_width {net} {
    if {[dict exists $::track_width $net]} {
        return [dict get $::track_width $net]
    }
    return 0.5
}

proc power {net} {
    return [expr {$net in {gnd vaux}}]
}

# a Metal4 stub from a point to the net's track, with the via onto the track
proc stub {net x y} {
    set tx [dict get $::track_x $net]
    if {[power $net]} {
        wire $net 4 $x $y $tx $y 1.0
        stack $net $tx $y 4 5 1.0
    } else {
        wire $net 4 $x $y $tx $y 0.4
        stack $net $tx $y 4 5
    }
    lappend ::taps($net) $y
}

proc draw_tracks {} {
    foreach {net x} $::track_x {
        set ys $::taps($net)
        if {[llength $ys] < 2} { error "track $net has [llength $ys] taps" }
        set ys [lsort -real $ys]
        wire $net 5 $x [lindex $ys 0] $x [lindex $ys end] [track_width $net]
    }
}

# pin column of a block on Metal3 (or Metal2 up to Metal4) to its track
proc pin_stub {block net x y {from 3}} {
    lassign [at $block $x $y] px py
    stack $net $px $py $from 4
    stub $net $px $py
}

# PASS DEVICE
# gate rail on Metal2, substrate ring on Metal1 beside it, TopMetal1 buses at both ends
pin_stub pass gate 32.325 40.0 2
pin_stub pass gnd 33.075 20.0 1
pin_stub pass gnd 33.075 45.0 1
foreach {net y} {vin 65.4 vout -5.6} {
    lassign [at pass 33.0 $y] px py
    stack $net $px $py 4 6
    stub $net $px $py
}

# COMPENSATION
# gate pad on Metal3; gnd is its Metal5 plate, which reaches the gnd track on Metal5 alone
pin_stub comp gate 3.5 25.25
lassign [at comp 8.5 30.0] px py
wire gnd 5 $px $py [dict get $track_x gnd] $py 2.0
lappend taps(gnd) $py

# CLAMP
foreach {net x y} {
    gnd 1.0 5.0  vin 2.5 10.5  vout 4.0 15.0  ibias 8.5 19.0  gate 5.5 30.0
    vaux 14.5 41.0  pb 7.0 46.59
} {
    pin_stub clamp $net $x $y
}

# BIAS
foreach {net x y} {
    ibn_pk 16.0 1.9  ibn_sf 14.5 2.7  ibn_sv 11.5 5.1  ibias 4.0 8.0  ibn_pp 13.0 11.3
    gnd 2.5 14.0  pcas 8.5 17.5  pb 5.5 21.5  ncas 7.0 23.5  vaux 1.0 29.0
} {
    pin_stub bias $net $x $y
}

# PUSH-PULL
foreach {net x y} {
    sv 1.0 37.0  gate 4.0 45.0  gnd 7.0 51.83  gnd 11.5 55.0  vaux 5.5 62.02
    ibn_pk 13.0 66.47  ibn_pp 8.5 72.75  vaux 10.0 78.0
} {
    pin_stub pushpull $net $x $y
}
# the fast input is a Metal4 line from the left edge, carried on to its track
lassign [at pushpull 2.5 90.33] px py
stub svf $px $py

# EA
# inputs and bias on Metal2 at the left edge, thin rails along the top and bottom
foreach {net x y} {
    gnd -27.0 0.4  ibias -28.85 11.94  ncas -28.85 24.02  vref -28.85 36.49
    pcas -28.85 50.84  vaux -27.0 64.37
} {
    pin_stub ea $net $x $y 2
}
pin_stub ea gate 1.5 30.0
# pb is at the right edge and crosses the EA on Metal4 above the inputs
lassign [at ea 28.85 36.49] px py
stack pb $px $py 2 4
set pb_y [at_y ea 45.0]
wire pb 4 $px $py $px $pb_y 0.4
stub pb $px $pb_y

# SVSA
# Its pins are Metal4 columns. Metal5 stubs leave them to the left above the push-pull, where
# they drop to Metal4 for the tracks.
set svsa_turn 194.0
foreach {net x y} {
    ibn_sv 13.2 120.25  sv 10.4 122.5  svf 17.4 138.0  ibn_sf 14.6 141.22  vaux 3.0 147.5
} {
    lassign [at svsa $x $y] px py
    stack $net $px $py 4 5
    wire $net 5 $px $py $svsa_turn $py [expr {[power $net] ? 1.0 : 0.4}]
    stack $net $svsa_turn $py 4 5 [expr {[power $net] ? 1.0 : 0.4}]
    stub $net $svsa_turn $py
}

# POWER STRAPS
# TopMetal2 straps from the pins at the left edge, on stacks down to the power tracks
set gnd_strap_y 99.0
set vaux_strap_y 123.0
piece gnd 7 0 [expr {$gnd_strap_y - 3.0}] 196.0 [expr {$gnd_strap_y + 3.0}]
stack gnd [dict get $track_x gnd] $gnd_strap_y 5 7
lappend taps(gnd) $gnd_strap_y
piece vaux 7 0 [expr {$vaux_strap_y - 3.0}] [expr {[dict get $track_x vaux] + 1.0}] [expr {$vaux_strap_y + 3.0}]
stack vaux [dict get $track_x vaux] $vaux_strap_y 5 7
lappend taps(vaux) $vaux_strap_y

# the SVSA's gnd column, from its left side up to the gnd strap
lassign [at svsa 1.0 91.0] px py
stack gnd $px $py 4 5
wire gnd 5 $px $py $svsa_turn $py 1.0
stack gnd $svsa_turn $gnd_strap_y 5 7
wire gnd 5 $svsa_turn $py $svsa_turn $gnd_strap_y 1.0

# REGISTER
# Supply on Metal5 under its TopMetal1 stripes, down to lines to the vout and gnd tracks
set vout_line_y 160.0
set gnd_line_y 158.0
lassign [at trim_reg 2.78 4.2] vdd_x vdd_y
stack vout $vdd_x $vdd_y 5 6
wire vout 5 $vdd_x $vdd_y $vdd_x $vout_line_y 1.0
stack vout $vdd_x $vout_line_y 4 5
stub vout $vdd_x $vout_line_y
lassign [at trim_reg 6.98 8.1] vss_x vss_y
stack gnd $vss_x $vss_y 5 6
wire gnd 5 $vss_x $vss_y $vss_x $gnd_line_y 1.0
stack gnd $vss_x $gnd_line_y 4 5 1.0
stub gnd $vss_x $gnd_line_y

# DIVIDER
# gnd from its Metal1 plate at the left, down to the register's gnd line
# its plate is a Metal1 mesh, whose outer column is 0.4 um wide
lassign [at divider -3.3 2.0] px py
stack gnd $px $py 1 4
wire gnd 4 $px $py $px $gnd_line_y 1.0
wire gnd 4 $vss_x $gnd_line_y $px $gnd_line_y 1.0

# trim code between the register's right edge and the divider's Metal1 lines
set code_tracks {q4 232.0 qb4 233.2 q3 234.4 qb3 235.6 q2 236.8 qb2 238.0 q1 239.2 qb1 240.4 q0 241.6 qb0 242.8}
set register_side {q0 18.9 qb4 19.74 q3 20.58 qb0 21.42 q4 22.26 qb3 23.1 q2 23.94 qb2 24.78 qb1 25.62 q1 26.46}
set divider_side {q4 66.4 qb4 61.2 q3 59.8 qb3 54.6 q2 53.2 qb2 48.0 q1 46.6 qb1 41.4 q0 40.0 qb0 34.8}
foreach {net tx} $code_tracks {
    set ry [at_y trim_reg [dict get $register_side $net]]
    set rx [at_x trim_reg 46.5]
    wire $net 3 $rx $ry $tx $ry 0.2
    stack $net $tx $ry 3 4
    lassign [at divider -2.8 [dict get $divider_side $net]] dx dy
    wire $net 4 $tx $ry $tx $dy 0.4
    stack $net $tx $dy 3 4
    wire $net 3 $tx $dy $dx $dy 0.4
    stack $net $dx $dy 1 3
}

# fb from the divider's Metal3 output line at its top, over the register and the EA on Metal5, down at its left
lassign [at divider 30.0 68.4] px py
stack fb $px $py 3 5
set fb_x 94.0
wire fb 5 $px $py $fb_x $py 0.5
stack fb $fb_x $py 3 5
lassign [at ea -28.85 25.91] ix iy
wire fb 3 $fb_x $py $fb_x $iy 0.4
wire fb 3 $fb_x $iy $ix $iy 0.4
stack fb $ix $iy 2 3

# vsense on its own Metal5 wire from the pin at the right edge to the divider and the SVSA
lassign [at svsa 4.8 145.0] sx sy
stack vsense $sx $sy 4 5
lassign [at divider 51.5 50.0] dx dy
stack vsense $dx $dy 2 5
set vsense_y 161.0
path vsense 5 0.5 $sx $sy $sx $vsense_y $dx $vsense_y $dx $dy
set vsense_pin_x [expr {$width - 2.0}]
wire vsense 5 $dx $dy $vsense_pin_x $dy 0.5
stack vsense $vsense_pin_x $dy 5 7

# PINS
# TopMetal2 over everything but the register. vin and vout cover the ends of the pass
# device's buses, with a TopVia2 array onto them.
set pins {}
proc pin {name x0 y0 x1 y1 use} {
    piece $name 7 $x0 $y0 $x1 $y1
    lappend ::pins [list $name $x0 $y0 $x1 $y1 $use]
}

foreach {net y0} [list vin [at_y pass 61.6] vout [at_y pass -10.6]] {
    set y1 [expr {$y0 + 10.0}]
    pin $net 0 $y0 20.0 $y1 power
    rect via6 0.5 [expr {$y0 + 0.5}] 19.5 [expr {$y1 - 0.5}]
}
pin gnd 0 [expr {$gnd_strap_y - 3.0}] 6.0 [expr {$gnd_strap_y + 3.0}] ground
pin vaux 0 [expr {$vaux_strap_y - 3.0}] 6.0 [expr {$vaux_strap_y + 3.0}] power

# signal pins at the top edge above their tracks, and vsense at the right edge
proc top_pin {net x} {
    pin $net [expr {$x - 1.0}] [expr {$::height - 3.0}] [expr {$x + 1.0}] $::height signal
}
set top_y [expr {$height - 1.5}]
foreach net {ibias vref} {
    set x [dict get $track_x $net]
    top_pin $net $x
    stack $net $x $top_y 5 7
    lappend taps($net) $top_y
}
pin vsense [expr {$width - 4.0}] [expr {$dy - 1.0}] $width [expr {$dy + 1.0}] signal

# register inputs: a Metal4 column from each pin down to a Metal3 line into the register
set input_tracks {
    trim_code4 157.0 21.42 trim_code3 161.0 22.26 trim_code2 165.0 23.1 trim_code1 169.0 24.78
    trim_code0 173.0 20.58 trim_rst_n 177.0 23.94
}
foreach {net x y} $input_tracks {
    top_pin $net $x
    stack $net $x $top_y 4 7
    set ry [at_y trim_reg $y]
    wire $net 4 $x $top_y $x $ry 0.4
    stack $net $x $ry 3 4
    wire $net 3 $x $ry [at_x trim_reg 0.5] $ry 0.2
}
# trim_load enters at the register's bottom edge on Metal2
set load_x 181.0
top_pin trim_load $load_x
stack trim_load $load_x $top_y 4 7
lassign [at trim_reg 22.56 0.5] lx ly
set load_y [expr {[at_y trim_reg 0] - 2.2}]
wire trim_load 2 $lx $ly $lx $load_y 0.2
stack trim_load $lx $load_y 2 3
wire trim_load 3 $lx $load_y $load_x $load_y 0.4
stack trim_load $load_x $load_y 3 4
wire trim_load 4 $load_x $load_y $load_x $top_y 0.4

draw_tracks
check_pieces

# labels and ports in the schematic's order
set order {vin vaux gnd vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n}
foreach entry $pins {
    lassign $entry name x0 y0 x1 y1 use
    box [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c metal7
    select area label
    port make [expr {[lsearch $order $name] + 1}]
    port use $use
    port class [expr {$use eq "signal" ? "input" : "inout"}]
    select clear
}

# The LEF abstract is written here, from the cell as saved: its pins and one obstruction
# over the rest of each metal.
lef write picorail -hide
end_cell picorail
