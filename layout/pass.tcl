source [file join [file dirname [info script]] draw.tcl]
begin_cell pass

# ARRAY
# Six identical rows of one 75-finger generator cell. Rows pair up on one shared gate contact
# line, and the pairs are split by substrate tie strips. Column i of a row is source when even
# and drain when odd. Each row half carries one net on Metal2: in a pair the two inner halves
# are drain and the two outer halves source.
set fingers 75
set pitch 0.83
set x_mid 0.0
set x_left [expr {$x_mid - $fingers / 2.0 * $pitch}]
set x_right [expr {$x_mid + $fingers / 2.0 * $pitch}]
set pair_step 10.44
set tie_step 12.24
set rows {}
foreach pair {0 1 2} {
    set y [expr {$pair * ($pair_step + $tie_step)}]
    lappend rows $y [expr {$y + $pair_step}]
}
set y_bottom [lindex $rows 0]
set y_top [lindex $rows end]

set device [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.45 nf $fingers guard 0 \
    topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set index 0
foreach y $rows {
    incr index
    box 0 0 0 0
    getcell $device child 0 0 parent [snap $x_mid] [snap $y]
    identify row$index
    select clear
}

proc column {i} {
    return [expr {$::x_left + $i * $::pitch}]
}

# RAILS
# Metal2 rails over the row halves, each column tied to the rail of its net by three Via1 cuts
set drain_rails {}
set source_rails {}
foreach {low high} $rows {
    lappend source_rails [expr {$low - 4.93}] [expr {$low - 0.3}]
    lappend drain_rails [expr {$low + 0.3}] [expr {$high - 0.3}]
    lappend source_rails [expr {$high + 0.3}] [expr {$high + 4.93}]
}
foreach {y0 y1} [concat $drain_rails $source_rails] {
    rect metal2 [expr {[column 0] - 0.2}] $y0 [expr {[column $fingers] + 0.2}] $y1
}

# half is the side of the row centre that carries the net
proc column_vias {y half first} {
    set yc [expr {$y + $half * 2.6}]
    for {set i $first} {$i <= $::fingers} {incr i 2} {
        via via1 [column $i] $yc 0.26 1.03
    }
}

foreach {low high} $rows {
    column_vias $low -1 0
    column_vias $low 1 1
    column_vias $high -1 1
    column_vias $high 1 0
}

# STRAPS
# Sixteen vertical straps, drain and source in turn. At each row half of its net a strap has a
# stack of twelve cuts on each of Via2, Via3 and Via4 and three TopVia1 cuts, and a narrow Metal3
# rail joins its stacks across the rows. TopMetal1 over the strap carries the current to its bus.
set straps 16
set strap_pitch [expr {($x_right - $x_left) / $straps}]
proc strap_x {j} {
    return [expr {$::x_left + ($j + 0.5) * $::strap_pitch}]
}

proc stack {x y} {
    via metal5 $x $y 1.0 3.0
    via via4 $x $y 0.62 2.46
    via metal4 $x $y 1.0 3.0
    via via3 $x $y 0.62 2.46
    via metal3 $x $y 1.0 3.0
    via via2 $x $y 0.62 2.46
    via via5 $x $y 0.62 2.3
}

# stack heights: the middle of each row half of the net
set drain_stacks {}
set source_stacks {}
foreach {low high} $rows {
    lappend source_stacks [expr {$low - 2.6}] [expr {$high + 2.6}]
    lappend drain_stacks [expr {$low + 2.6}] [expr {$high - 2.6}]
}
set drain_stacks [lsort -real $drain_stacks]
set source_stacks [lsort -real $source_stacks]

set bus_gap 1.7
set vout_bus_top [expr {[lindex $drain_stacks 0] - 1.5 - $bus_gap}]
set vin_bus_bottom [expr {[lindex $source_stacks end] + 1.5 + $bus_gap}]
set bus_height 10.0

for {set j 0} {$j < $straps} {incr j} {
    set x [strap_x $j]
    if {$j % 2} {
        set stacks $drain_stacks
        set y0 [expr {[lindex $stacks 0] - 1.5}]
        set y1 $vin_bus_bottom
    } else {
        set stacks $source_stacks
        set y0 $vout_bus_top
        set y1 [expr {[lindex $stacks end] + 1.5}]
    }
    foreach y $stacks {
        stack $x $y
    }
    vline metal3 $x [lindex $stacks 0] [lindex $stacks end] 0.8
    vline metal6 $x $y0 $y1 [expr {$strap_pitch - 1.64}]
}

# BUSES
# vout along the bottom edge, vin along the top edge, both the width of the array
set bus_left [expr {[column 0] - 2.0}]
set bus_right [expr {[column $fingers] + 3.0}]
rect metal6 $bus_left [expr {$vout_bus_top - $bus_height}] $bus_right $vout_bus_top
rect metal6 $bus_left $vin_bus_bottom $bus_right [expr {$vin_bus_bottom + $bus_height}]

# GATE
# The generator's Metal1 lines over the gate contacts run the length of each row. They reach
# out to a Metal2 gate rail at the right.
set x_gate [expr {[column $fingers] + 1.2}]
set gate_lines {}
foreach {low high} $rows {
    lappend gate_lines [expr {$low - 5.22}] [expr {$low + 5.22}] [expr {$high + 5.22}]
}
foreach y $gate_lines {
    rect metal1 [column $fingers] [expr {$y - 0.08}] [expr {$x_gate + 0.2}] [expr {$y + 0.08}]
    via metal1 $x_gate $y 0.4 0.4
    via via1 $x_gate $y 0.26 0.26
}
vline metal2 $x_gate [expr {[lindex $gate_lines 0] - 0.3}] [expr {[lindex $gate_lines end] + 0.3}] 0.6

# SUBSTRATE RING AND TIE STRIPS
proc tie {x0 y0 x1 y1} {
    rect hvpsd $x0 $y0 $x1 $y1
    rect hvpsc [expr {$x0 + 0.17}] [expr {$y0 + 0.17}] [expr {$x1 - 0.17}] [expr {$y1 - 0.17}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

set ring_left [expr {[column 0] - 1.65}]
set ring_right [expr {$x_gate + 1.0}]
set ring_bottom [expr {$y_bottom - 6.37}]
set ring_top [expr {$y_top + 6.37}]
tie $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}]
tie $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top
tie $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top
tie [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top
foreach {low high} [lrange $rows 1 end-1] {
    set y [expr {($low + $high) / 2.0}]
    tie $ring_left [expr {$y - 0.25}] $ring_right [expr {$y + 0.25}]
}

# LABELS
# ports in the schematic's order
proc label_on {text layer x y {index 0}} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $text c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

label_on vin metal6 $x_mid [expr {$vin_bus_bottom + $bus_height / 2.0}] 1
label_on gate metal2 $x_gate [expr {($y_bottom + $y_top) / 2.0}] 2
label_on vout metal6 $x_mid [expr {$vout_bus_top - $bus_height / 2.0}] 3
label_on gnd metal1 [expr {$ring_left + 0.25}] [expr {($y_bottom + $y_top) / 2.0}] 4

end_cell pass
