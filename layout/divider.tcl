source [file join [file dirname [info script]] draw.tcl]
begin_cell divider

# HELPERS
proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

# one generated cell for each unit width
proc unit_cell {w} {
    if {![info exists ::unit_cells($w)]} {
        set ::unit_cells($w) [magic::gencell_makecell sg13g2::rppd w $w l 0.5 bar 0 vias 0 guard 0]
    }
    return $::unit_cells($w)
}

proc switch_cell {side} {
    if {![info exists ::switch_cells($side)]} {
        set top [expr {$side eq "q" ? 1 : 0}]
        set ::switch_cells($side) [magic::gencell_makecell sg13g2::sg13_lv_pmos w 4 l 0.13 nf 1 \
            guard 0 topc $top botc [expr {1 - $top}] conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    }
    return $::switch_cells($side)
}

proc label_on {text layer x y index} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $text c $layer
    select area label
    port make $index
    select clear
}

# Metal1 to Metal3 at x y
proc stack {x y} {
    via via1 $x $y 0.3 0.26
    via metal2 $x $y 0.6 0.6
    via via2 $x $y 0.4 0.4
    via metal3 $x $y 0.6 0.6
}

# STRING GRID
# Units sit at a 1.6 um column and 1.9 um row pitch, rows 0 to 14 inside a ring of dummy units
# (rows -1 and 15, columns -1 and 31). Tap lines run up the gaps between columns.
set pitch_x 1.6
set pitch_y 1.9
set head 0.53
set columns 31
set rows 15

proc col_x {col} { return [expr {$col * $::pitch_x}] }
proc row_y {row} { return [expr {$row * $::pitch_y}] }
proc gap_x {gap} { return [expr {($gap - 0.5) * $::pitch_x}] }
proc head_y {row side} { return [expr {[row_y $row] + ($side eq "top" ? $::head : -$::head)}] }

# metal1 over the heads of two neighbouring units
proc bar {row side col0 col1} {
    set y [head_y $row $side]
    rect metal1 [expr {[col_x $col0] - 0.48}] [expr {$y - 0.08}] [expr {[col_x $col1] + 0.48}] [expr {$y + 0.08}]
}

# metal1 from the top head of one row to the bottom head of the next, in one column
proc jumper {row col} {
    rect metal1 [expr {[col_x $col] - 0.48}] [expr {[head_y $row top] - 0.08}] \
        [expr {[col_x $col] + 0.48}] [expr {[head_y [expr {$row + 1}] bottom] + 0.08}]
}

# STRING ORDER
# Rows run in turn left to right and right to left, so with 31 units a row every row enters
# at the bottom head of its first unit and leaves at the top head of its last, and each turn
# is a short jumper in one column. The first row holds 24 units (columns 7 to 30) and the
# last 29 (columns 0 to 28), which puts the 31 units between tap 31 and tap 0 in row 12 alone.
set row_spans {{0 7 30} {14 0 28}}
set order {}
for {set row 0} {$row < $rows} {incr row} {
    set first 0
    set last 30
    foreach span $row_spans {
        if {[lindex $span 0] == $row} {lassign $span - first last}
    }
    set cols {}
    for {set col $first} {$col <= $last} {incr col} {lappend cols $col}
    if {$row % 2} {set cols [lreverse $cols]}
    foreach col $cols {lappend order [list $row $col]}
}

# entry and exit sides, from the top head of unit 0 at gnd
set side top
set index 0
foreach position $order {
    lassign $position row col
    set exit [expr {$side eq "top" ? "bottom" : "top"}]
    set unit_at($index) [list $row $col $side $exit]
    set used($row,$col) 1
    set side $exit
    incr index
    if {$index < [llength $order]} {
        set next_row [lindex [lindex $order $index] 0]
        if {$next_row != $row} {set side bottom}
    }
}
set units $index

# UNITS
for {set index 0} {$index < $units} {incr index} {
    lassign $unit_at($index) row col
    place [unit_cell 1.0] xr$index [col_x $col] [row_y $row]
}
for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $columns} {incr col} {
        if {![info exists used($row,$col)]} {
            place [unit_cell 1.0] xd_${row}_$col [col_x $col] [row_y $row]
        }
    }
}

# STRING METAL
# node n joins unit n - 1 to unit n; its place is kept for the taps
for {set node 1} {$node < $units} {incr node} {
    lassign $unit_at([expr {$node - 1}]) row0 col0 - exit
    lassign $unit_at($node) row1 col1
    if {$row0 == $row1} {
        bar $row0 $exit [expr {min($col0, $col1)}] [expr {max($col0, $col1)}]
        set node_at($node) [list [expr {([col_x $col0] + [col_x $col1]) / 2.0}] [head_y $row0 $exit]]
    } else {
        jumper $row0 $col0
        set node_at($node) [list [col_x $col0] [expr {([row_y $row0] + [row_y $row1]) / 2.0}]]
    }
}

# DUMMIES
# Every dummy has both heads on gnd: bars along the ring rows and the short rows, rails down the
# ring columns, all joined to the substrate tie ring.
set tie_left -3.3
set tie_right [expr {[col_x $columns] + 1.7}]
set tie_low -3.8
set tie_high [expr {[row_y $rows] + 1.9}]
foreach row [list -1 $rows] {
    foreach side {top bottom} {
        set y [head_y $row $side]
        rect metal1 $tie_left [expr {$y - 0.08}] $tie_right [expr {$y + 0.08}]
    }
}
foreach col [list -1 $columns] {
    rect metal1 [expr {[col_x $col] - 0.48}] [head_y -1 bottom] [expr {[col_x $col] + 0.48}] [head_y $rows top]
}
bar 0 top -1 7
bar 0 bottom -1 6
bar 14 top 29 31
bar 14 bottom 29 31

# SUBSTRATE TIE RING
foreach y [list $tie_low $tie_high] {
    hline psd [expr {$tie_left - 0.15}] [expr {$tie_right + 0.15}] $y 0.30
    hline psc [expr {$tie_left - 0.08}] [expr {$tie_right + 0.08}] $y 0.16
    hline metal1 [expr {$tie_left - 0.2}] [expr {$tie_right + 0.2}] $y 0.40
}
foreach x [list $tie_left $tie_right] {
    vline psd $x [expr {$tie_low - 0.15}] [expr {$tie_high + 0.15}] 0.30
    vline psc $x [expr {$tie_low + 0.3}] [expr {$tie_high - 0.3}] 0.16
    vline metal1 $x [expr {$tie_low - 0.2}] [expr {$tie_high + 0.2}] 0.40
}

# MUX GRID
# Level L of the tree is one row of switches at y_mux(L); its q gate line runs above the row and
# its qb line below, and an n-well tie strip on vsense runs between every two rows.
set y_channel [expr {$tie_high + 1.4}]
set y_mux0 [expr {$y_channel + 5.6}]
set mux_pitch 6.6
proc y_mux {level} { return [expr {$::y_mux0 + $level * $::mux_pitch}] }
set gate_reach 2.6
set port_x -3.0
set rail_x [expr {$tie_right + 0.2}]

# TAPS
# Tap k sits at node 396 - k; tap 31 and tap 0 are the jumpers at the ends of row 12, whose
# lines jog on Metal2 to the outer gaps, so the 32 lines rise at one pitch into the mux.
set source_dy -1.2
set drain_dy 1.0
for {set k 0} {$k < 32} {incr k} {
    lassign $node_at([expr {396 - $k}]) x y
    set x_tap [gap_x [expr {31 - $k}]]
    via via1 $x $y 0.3 0.26
    if {$x != $x_tap} {
        hline metal2 [expr {min($x, $x_tap) - 0.15}] [expr {max($x, $x_tap) + 0.15}] $y 0.3
    }
    vline metal2 $x_tap [expr {$y - 0.15}] [expr {[y_mux 0] + $source_dy}] 0.3
    set node_x(tap$k) $x_tap
}

# TREE MUX
# A pair's two switches face drain to drain, their sources on the outer columns under the lines
# that come up from the level below; the drains are joined on Metal1 and leave upwards at the
# middle. The even input, switched by q, is the right one.
set nodes {}
for {set k 0} {$k < 32} {incr k} {lappend nodes tap$k}
set gate_end {}
for {set level 0} {$level < 5} {incr level} {
    set y [y_mux $level]
    set next {}
    set x_last 0
    for {set pair 0} {$pair < [llength $nodes] / 2} {incr pair} {
        set even [lindex $nodes [expr {2 * $pair}]]
        set odd [lindex $nodes [expr {2 * $pair + 1}]]
        set out [expr {[llength $nodes] == 2 ? "fb" : "m${level}_$pair"}]
        set x_right $node_x($even)
        set x_left $node_x($odd)
        place [switch_cell q] xs${level}_${pair}e [expr {$x_right - 0.255}] $y
        place [switch_cell qb] xs${level}_${pair}o [expr {$x_left + 0.255}] $y
        foreach x [list $x_left $x_right] {
            via via1 $x [expr {$y + $source_dy}] 0.26 0.4
        }
        # gate pads out to the gate lines
        vline metal1 [expr {$x_right - 0.255}] [expr {$y + 2.1}] [expr {$y + $gate_reach}] 0.2
        vline metal1 [expr {$x_left + 0.255}] [expr {$y - $gate_reach}] [expr {$y - 2.1}] 0.2
        # drain strap and the line up
        set x_mid [expr {($x_left + $x_right) / 2.0}]
        hline metal1 [expr {$x_left + 0.38}] [expr {$x_right - 0.38}] [expr {$y + $drain_dy}] 0.3
        via via1 $x_mid [expr {$y + $drain_dy}] 0.3 0.26
        if {$out ne "fb"} {
            vline metal2 $x_mid [expr {$y + $drain_dy - 0.15}] [expr {[y_mux [expr {$level + 1}]] + $source_dy + 0.2}] 0.3
        }
        set node_x($out) $x_mid
        lappend next $out
        set x_last [expr {max($x_last, $x_right)}]
    }
    hline metal1 $port_x [expr {$x_last + 0.1}] [expr {$y + $gate_reach}] 0.16
    hline metal1 $port_x [expr {$x_last + 0.1}] [expr {$y - $gate_reach}] 0.16
    set nodes $next
}

# WELL AND TIE STRIPS
set well_left -2.2
set well_right [expr {$rail_x + 0.7}]
rect nwell $well_left [expr {[y_mux 0] - 4.4}] $well_right [expr {[y_mux 4] + 4.4}]
for {set level 0} {$level <= 5} {incr level} {
    set y [expr {[y_mux $level] - 3.3}]
    hline nsd -1.5 [expr {$rail_x - 0.5}] $y 0.30
    hline nsc -1.43 [expr {$rail_x - 0.57}] $y 0.16
    hline metal1 -1.6 [expr {$rail_x + 0.2}] $y 0.40
    via via1 $rail_x $y 0.3 0.26
}

# VSENSE
# from the top head of the last unit over the ring on Metal3, then up the Metal2 rail to the ties
lassign $unit_at([expr {$units - 1}]) row col
set y_vsense [head_y $row top]
stack [col_x $col] $y_vsense
hline metal3 [expr {[col_x $col] - 0.3}] [expr {$rail_x + 0.3}] $y_vsense 0.6
via via2 $rail_x $y_vsense 0.4 0.4
vline metal2 $rail_x [expr {$y_vsense - 0.3}] [expr {[y_mux 5] - 3.1}] 0.6

# KEEPER
# 368 um of rhigh as fifteen segments joined head to head, tap16 at the lower free end and fb
# at the upper one
set x_keeper [expr {$rail_x + 2.5}]
set keeper_l 24.54
set keeper_head [expr {$keeper_l / 2.0 + 0.28}]
set y_keeper [expr {([y_mux 0] + [y_mux 4]) / 2.0}]
set keeper [magic::gencell_makecell sg13g2::rhigh w 0.5 l $keeper_l bar 0 vias 0 guard 0]
for {set i 0} {$i < 15} {incr i} {
    place $keeper xrk$i [expr {$x_keeper + $i}] $y_keeper
}
for {set i 0} {$i < 14} {incr i} {
    set yh [expr {$y_keeper + ($i % 2 ? -$keeper_head : $keeper_head)}]
    rect metal1 [expr {$x_keeper + $i - 0.23}] [expr {$yh - 0.08}] [expr {$x_keeper + $i + 1.23}] [expr {$yh + 0.08}]
}

proc keeper_end {x y side} {
    set far [expr {$y + $side * 0.5}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - $side * 0.08}] [expr {$x + 0.23}] $far
    set yv [expr {$y + $side * 0.25}]
    stack $x $yv
    return $yv
}

# tap16 along the channel on Metal3
set y_low [keeper_end $x_keeper [expr {$y_keeper - $keeper_head}] -1]
set x_tap16 $node_x(tap16)
via metal2 $x_tap16 $y_channel 0.6 0.6
via via2 $x_tap16 $y_channel 0.4 0.4
hline metal3 [expr {$x_tap16 - 0.3}] [expr {$x_keeper + 0.3}] $y_channel 0.6
vline metal3 $x_keeper [expr {$y_channel - 0.3}] [expr {$y_low + 0.3}] 0.6

# fb up from the last pair and over the mux on Metal3
set y_fb [expr {[y_mux 5] - 2.0}]
set x_fb $node_x(fb)
vline metal2 $x_fb [expr {[y_mux 4] + $drain_dy - 0.15}] [expr {$y_fb + 0.3}] 0.3
via metal2 $x_fb $y_fb 0.6 0.6
via via2 $x_fb $y_fb 0.4 0.4
set x_high [expr {$x_keeper + 14}]
set y_high [keeper_end $x_high [expr {$y_keeper + $keeper_head}] 1]
hline metal3 [expr {$x_fb - 0.3}] [expr {$x_high + 0.3}] $y_fb 0.6
vline metal3 $x_high [expr {$y_high - 0.3}] [expr {$y_fb + 0.3}] 0.6

# PORTS
label_on vsense metal2 $rail_x [expr {([y_mux 0] + [y_mux 1]) / 2.0}] 1
label_on gnd metal1 $tie_left [expr {($tie_low + $tie_high) / 2.0}] 2
label_on fb metal3 [expr {$x_fb + 2.0}] $y_fb 3
for {set bit 4} {$bit >= 0} {incr bit -1} {
    label_on q$bit metal1 [expr {$port_x + 0.2}] [expr {[y_mux $bit] + $gate_reach}] [expr {7 - $bit}]
    label_on qb$bit metal1 [expr {$port_x + 0.2}] [expr {[y_mux $bit] - $gate_reach}] [expr {12 - $bit}]
}

end_cell divider
