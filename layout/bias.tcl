source [file join [file dirname [info script]] draw.tcl]
begin_cell bias

# HELPERS
# Devices are kit generator cells without guard rings, gate contacts on top only, centred on
# their channel. Each unit is one finger, so a cell of two fingers holds two units that
# share their source column. The ties, stubs, buses and trunks are painted in this cell.

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    select clear
}

proc mos_cell {type w l nf} {
    set key "$type $w $l $nf"
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
            topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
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

proc strap_y {name} {
    return [expr {$::uy($name) + $::uw($name) / 2.0 + 0.29}]
}

# a row from x0 rightwards after a pattern of {kind gate {column nets}} items; D marks a dummy
proc row {prefix type w l y x0 pattern} {
    set x $x0
    set names {}
    set index 0
    foreach item $pattern {
        lassign $item kind gate nets
        set nf [expr {[llength $nets] - 1}]
        incr index
        set size [width_of $l $nf]
        set name $prefix$index
        place [mos_cell $type $w $l $nf] $name [expr {$x + $size / 2.0}] $y
        set ::ux($name) [snap [expr {$x + $size / 2.0}]]
        set ::uy($name) $y
        set ::uw($name) $w
        set ::ul($name) $l
        set ::unf($name) $nf
        set ::unets($name) $nets
        set ::ugate($name) $gate
        set ::kind($name) $kind
        lappend names $name
        set x [expr {$x + $size + 0.6}]
    }
    set ::row_end($prefix) [expr {$x - 0.6}]
    return $names
}

proc columns_of {names net} {
    set found {}
    foreach name $names {
        if {$::kind($name) eq "D"} continue
        set i 0
        foreach column_net $::unets($name) {
            if {$column_net eq $net} {lappend found [column $name $i]}
            incr i
        }
    }
    return $found
}

# Metal1 over a whole dummy, gate, source and drain together, run down to its tie
proc dummy {name tie_y} {
    set reach [expr {$::uw($name) / 2.0 + 0.44}]
    rect metal1 [left $name] $tie_y [right $name] [expr {$::uy($name) + $reach}]
}

# TRUNKS
# One vertical Metal3 trunk per net in the channel at the left. Every line and tie that
# meets a trunk records its height, and the trunks are drawn last.
set trunk_order {vaux gnd ibias pb ncas pcas nstack ibn_sv ibn_pp ibn_sf ibn_pk}
set index 0
foreach net $trunk_order {
    set trunk($net) [expr {1.0 + 1.5 * $index}]
    set reach($net) {}
    incr index
}

proc onto_trunk {net y} {
    via via2 $::trunk($net) $y 0.4 0.4
    lappend ::reach($net) $y
}

# Metal2 line from the trunk of net to x1
proc line {net y x1 width} {
    hline metal2 [expr {$::trunk($net) - 0.3}] $x1 $y $width
    onto_trunk $net $y
}

# buses k = 0, 1, ... below a row, with a Metal1 stub down from each column of its net; the
# supply columns run on down to the tie
proc stubs {names nets supply tie_y} {
    set first [lindex $names 0]
    set top [expr {$::uy($first) - $::uw($first) / 2.0 + 0.1}]
    set k 0
    foreach net $nets {
        set y [expr {$::uy($first) - $::uw($first) / 2.0 - 0.6 - 0.8 * $k}]
        set xs [columns_of $names $net]
        line $net $y [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.5
        foreach x $xs {
            vline metal1 $x [expr {$y - 0.25}] $top 0.26
            via via1 $x $y 0.26 0.4
        }
        incr k
    }
    foreach x [columns_of $names $supply] {
        vline metal1 $x $tie_y $top 0.26
    }
}

# gate strap over units first to last, onto a Metal2 line to the trunk of net, or for a diode
# joined in Metal1 to the listed drain columns of first
proc gate {net first last {drains {}}} {
    set y [strap_y $first]
    hline metal1 [left $first] [right $last] $y 0.30
    if {[llength $drains] > 0} {
        foreach i $drains {
            vline metal1 [column $first $i] [expr {$::uy($first) + $::uw($first) / 2.0 - 0.3}] $y 0.26
        }
        return
    }
    set x [expr {[left $first] + 0.5}]
    via via1 $x $y 0.5 0.22
    line $net $y [expr {$x + 0.35}] 0.5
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
    onto_trunk $net $y
}

proc label_on {text layer x y index} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $text c $layer
    select area label
    port make $index
    select clear
}

# FLOORPLAN
# Bottom to top: the mirror row, the series row, the cascode diode row and, in the vaux well,
# the PMOS row. Each row has its buses below it and a tie below those.
set x_row 17.5
set x_end 64.0
set y_tie0 1.0
set y_mirror [expr {$y_tie0 + 0.9 + 0.8 * 5 + 1.6}]
set y_tie1 [expr {$y_mirror + 2.1}]
set y_series [expr {$y_tie1 + 0.9 + 0.8 * 1 + 1.6}]
set y_tie2 [expr {$y_series + 2.1}]
set y_stack [expr {$y_tie2 + 0.9 + 0.8 * 2 + 1.6}]
set y_tie3 [expr {$y_stack + 2.1}]
set well_low [expr {$y_tie3 + 2.2}]
set y_tie4 [expr {$well_low + 1.2}]
set y_pmos [expr {$y_tie4 + 0.9 + 0.8 * 2 + 1.6}]
set y_tie5 [expr {$y_pmos + 2.5}]
set well_high [expr {$y_tie5 + 1.2}]

# WELL AND TIES
rect nwell [expr {$x_row - 1.2}] $well_low [expr {$x_end + 1.4}] $well_high
foreach y [list $y_tie0 $y_tie1 $y_tie2 $y_tie3] {
    tie p gnd $x_row $x_end $y
}
foreach y [list $y_tie4 $y_tie5] {
    tie n vaux $x_row $x_end $y
}

# MIRROR XMN0 XMN1 XMN4 XMN5 XMN7 XMN8
# one unit each, two to a cell around a shared source, the input diode XMN0 in the middle
set mirror [row m_ sg13_hv_nmos 2 4 $y_mirror $x_row {
    {D gnd {gnd gnd}} {A ibias {pb gnd ibn_sv}} {A ibias {ibias gnd pcas}}
    {A ibias {ibn_sf gnd ibn_pk}} {D gnd {gnd gnd}}}]
dummy m_1 $y_tie0
dummy m_5 $y_tie0
gate ibias m_2 m_4
# input diode
vline metal1 [column m_3 0] [expr {$y_mirror + 0.7}] [strap_y m_3] 0.26
stubs $mirror {pb ibn_sv ibias pcas ibn_sf ibn_pk} gnd $y_tie0

# SERIES XMN6
# eight units in series in one cell, their inner columns shared
set series [row s_ sg13_hv_nmos 2 4 $y_series $x_row {
    {D gnd {gnd gnd}} {A ibias {ibn_pp pp1 pp2 pp3 pp4 pp5 pp6 pp7 gnd}} {D gnd {gnd gnd}}}]
dummy s_1 $y_tie1
dummy s_3 $y_tie1
gate ibias s_2 s_2
stubs $series {ibn_pp} gnd $y_tie1

# NMOS CASCODE DIODES XMN2 XMN3
# XMN2 as four units in parallel, XMN3 one unit below it in the stack
set stack [row c_ sg13_hv_nmos 2 4 $y_stack $x_row {
    {D gnd {gnd gnd}} {A nstack {gnd nstack}} {A ncas {nstack ncas nstack ncas nstack}}
    {D gnd {gnd gnd}}}]
dummy c_1 $y_tie2
dummy c_4 $y_tie2
gate nstack c_2 c_2 {1}
gate ncas c_3 c_3 {1 3}
stubs $stack {nstack ncas} gnd $y_tie2

# PMOS XMP1 XMP2 XMP4
set pmos [row p_ sg13_hv_pmos 2 4 $y_pmos $x_row {
    {D vaux {vaux vaux}} {A pb {pb vaux ncas}} {D vaux {vaux vaux}}}]
dummy p_1 $y_tie4
dummy p_3 $y_tie4
gate pb p_2 p_2 {0}
set diode [row q_ sg13_hv_pmos 2.4 3 [expr {$y_pmos + 0.2}] [expr {$::row_end(p_) + 1.2}] {
    {A pcas {vaux pcas}}}]
gate pcas q_1 q_1 {1}
stubs [concat $pmos $diode] {pb ncas pcas} vaux $y_tie4

# TRUNKS AND LABELS
set ports {vaux gnd ibias pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk}
foreach net $trunk_order {
    set x $trunk($net)
    set half [expr {$net in {vaux gnd} ? 0.5 : 0.3}]
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal3 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        label_on $net metal3 $x [expr {($low + $high) / 2.0}] [expr {$index + 1}]
    }
}

end_cell bias
