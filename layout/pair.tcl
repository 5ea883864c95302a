# Magic exits with 0 after an error in a script, so run the body under catch
# and exit 1 ourselves for make to see it.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} problem]} {
        puts stderr "pair.tcl: $problem"
        exit 1
    }
    exit 0
}

random seed 20250101
drc off
load pair
units microns
file delete -force build/gds/pair.gds

set pitch 0.51
set finger_width 1.2

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via_stack {x y bottom top {pad 0.4}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    set half [expr {$pad / 2.0}]
    for {set level $bottom} {$level <= $top} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        cut [lindex $vias [expr {$level - 1}]] $x $y
    }
}

proc top_via {x y} {
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psc
    } else {
        set diffusion nsubdiff
        set contact nsc
    }
    set width 0.36
    foreach layer [list $diffusion metal1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.26}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y2 - 0.26}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.46}] [expr {$x1 + 0.26}] [expr {$y2 - 0.46}]
    rect $contact [expr {$x2 - 0.26}] [expr {$y1 + 0.46}] [expr {$x2 - 0.1}] [expr {$y2 - 0.46}]
}

# Row of fingers on one diffusion. Each segment is {gate drain fingers};
# a segment whose gate is "rail" is a dummy. Returns a dict of where things are.
proc transistor_row {kind left bottom gate_side segments} {
    global pitch finger_width
    if {$kind eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    set total 0
    foreach segment $segments { incr total [lindex $segment 2] }
    set y1 $bottom
    set y2 [expr {$bottom + $finger_width}]

    rect $diffusion $left $y1 [expr {$left + 0.3 + $total * $pitch}] $y2

    if {$gate_side eq "s"} {
        set bar_y1 [expr {$y1 - 0.6}]
        set bar_y2 [expr {$y1 - 0.3}]
        set poly_y1 $bar_y1
        set poly_y2 [expr {$y2 + 0.18}]
    } else {
        set bar_y1 [expr {$y2 + 0.3}]
        set bar_y2 [expr {$y2 + 0.6}]
        set poly_y1 [expr {$y1 - 0.18}]
        set poly_y2 $bar_y2
    }

    set result [dict create bar_y1 $bar_y1 bar_y2 $bar_y2 y1 $y1 y2 $y2]
    set finger 0
    set contact_nets {}
    set bars {}
    set previous_gate ""
    foreach segment $segments {
        lassign $segment gate drain count
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$left + 0.15 + $finger * $pitch}]
            set gate_x [expr {$x + 0.19}]
            rect poly $gate_x $poly_y1 [expr {$gate_x + 0.13}] $poly_y2
            if {$gate eq "rail"} {
                lappend contact_nets rail
            } elseif {$i % 2 == 0} {
                lappend contact_nets rail
            } else {
                lappend contact_nets $drain
            }
            incr finger
        }
        set first_x [expr {$left + 0.15 + ($finger - $count) * $pitch + 0.19 - 0.085}]
        set last_x [expr {$left + 0.15 + ($finger - 1) * $pitch + 0.32 + 0.085}]
        if {$gate ne "rail" && $gate eq $previous_gate} {
            set bars [lreplace $bars end end [list $gate [lindex $bars end 1] $last_x]]
        } else {
            lappend bars [list $gate $first_x $last_x]
        }
        set previous_gate $gate
    }
    lappend contact_nets rail

    foreach bar $bars {
        lassign $bar gate bar_x1 bar_x2
        rect poly $bar_x1 $bar_y1 $bar_x2 $bar_y2
        rect metal1 [expr {$bar_x1 + 0.02}] $bar_y1 [expr {$bar_x2 - 0.02}] $bar_y2
        rect pc [expr {$bar_x1 + 0.07}] [expr {$bar_y1 + 0.07}] [expr {$bar_x2 - 0.07}] [expr {$bar_y2 - 0.07}]
    }

    set contacts {}
    for {set index 0} {$index <= $total} {incr index} {
        set x [expr {$left + 0.15 + $index * $pitch}]
        lappend contacts $x
        rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    }

    # Dummy gates to rail
    set first [lindex $bars 0]
    set last [lindex $bars end]
    if {[lindex $first 0] eq "rail"} {
        set x [lindex $contacts 0]
        rect metal1 [expr {$x - 0.13}] [expr {min($bar_y1, $y1 + 0.02)}] [expr {[lindex $first 2] - 0.02}] [expr {max($bar_y2, $y2 - 0.02)}]
    }
    if {[lindex $last 0] eq "rail"} {
        set x [lindex $contacts end]
        rect metal1 [expr {[lindex $last 1] + 0.02}] [expr {min($bar_y1, $y1 + 0.02)}] [expr {$x + 0.13}] [expr {max($bar_y2, $y2 - 0.02)}]
    }

    dict set result contacts $contacts
    dict set result nets $contact_nets
    dict set result bars $bars
    return $result
}

proc rail_strap {row x1 x2} {
    set y1 [dict get $row y1]
    set y2 [dict get $row y2]
    set middle [expr {($y1 + $y2) / 2.0}]
    rect metal2 $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    foreach x [dict get $row contacts] net [dict get $row nets] {
        if {$net eq "rail"} {
            cut via1 $x $middle
        }
    }
}

proc ring_via {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
}

# A level is one y, or {left right} for buses that swap tracks at x = 0.
proc level_of {levels net x} {
    set level [dict get $levels $net]
    if {[llength $level] == 1 || $x < 0} {
        return [lindex $level 0]
    }
    return [lindex $level 1]
}

proc drain_stripes {row levels reach} {
    set y1 [dict get $row y1]
    set y2 [dict get $row y2]
    foreach x [dict get $row contacts] net [dict get $row nets] {
        if {$net eq "rail"} continue
        if {$reach > $y2} {
            rect metal1 [expr {$x - 0.13}] [expr {$y2 - 0.02}] [expr {$x + 0.13}] $reach
        } else {
            rect metal1 [expr {$x - 0.13}] $reach [expr {$x + 0.13}] [expr {$y1 + 0.02}]
        }
        set y [level_of $levels $net $x]
        cut via1 $x $y
    }
}

# Gate stubs, every fourth finger
proc gate_stubs {row levels reach} {
    global pitch
    set bar_y1 [dict get $row bar_y1]
    set bar_y2 [dict get $row bar_y2]
    foreach bar [dict get $row bars] {
        lassign $bar gate bar_x1 bar_x2
        if {$gate eq "rail"} continue
        for {set x [expr {$bar_x1 + 0.085 + 0.065 + 2 * $pitch - 0.255}]} {$x < $bar_x2 - 0.2} {set x [expr {$x + 4 * $pitch}]} {
            if {$reach < $bar_y1} {
                rect metal1 [expr {$x - 0.13}] $reach [expr {$x + 0.13}] $bar_y1
            } else {
                rect metal1 [expr {$x - 0.13}] $bar_y2 [expr {$x + 0.13}] $reach
            }
            set y [level_of $levels $gate $x]
            cut via1 $x $y
        }
    }
}

proc place_label {name layer x y {port 0} {half_width 0.05} {half_height 0.05}} {
    box [snap [expr {$x - $half_width}]]um [snap [expr {$y - $half_height}]]um [snap [expr {$x + $half_width}]]um [snap [expr {$y + $half_height}]]um
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

proc contact_x {row index} {
    return [lindex [dict get $row contacts] $index]
}

# NMOS pair

set nmos_pair [transistor_row n -12.9 0 s {
    {rail rail 1}
    {GATE_P TANK_P 12} {GATE_N TANK_N 12} {GATE_N TANK_N 12} {GATE_P TANK_P 12}
    {rail rail 1}
}]
rail_strap $nmos_pair -14.2 14.2
drain_stripes $nmos_pair {TANK_P {1.85 2.45} TANK_N {2.45 1.85}} 2.6
gate_stubs $nmos_pair {GATE_P {-1.15 -1.75} GATE_N {-1.75 -1.15}} -1.9
foreach y {1.85 2.45} {
    horizontal metal2 $y -12.9 -0.3
    horizontal metal2 $y 0.3 12.9
}

# Gate tracks cross at x = 0: GATE_N jogs in Metal2, GATE_P jumps over in Metal3.
horizontal metal2 -1.15 -17.3 -0.4
horizontal metal2 -1.75 -12.9 0.15
vertical metal2 0 -1.9 -1.0
horizontal metal2 -1.15 -0.15 17.3
horizontal metal2 -1.75 0.4 12.9
cut via2 -0.55 -1.15
vertical metal3 -0.55 -1.9 -1.0
horizontal metal3 -1.75 -0.7 0.7
cut via2 0.55 -1.75
tap_ring p -14.26 -2.76 14.26 3.46
ring_via -14.08 0.6
ring_via 14.08 0.6

# PMOS pair

set pmos_base 9.0
set pmos_pair [transistor_row p -25.14 $pmos_base n {
    {rail rail 1}
    {TANK_N TANK_P 24} {TANK_P TANK_N 24} {TANK_P TANK_N 24} {TANK_N TANK_P 24}
    {rail rail 1}
}]
rail_strap $pmos_pair -26.44 26.44
set pmos_drain_near [expr {$pmos_base - 0.65}]
set pmos_drain_far [expr {$pmos_base - 1.25}]
set pmos_gate_near [expr {$pmos_base + 2.35}]
set pmos_gate_far [expr {$pmos_base + 2.95}]
drain_stripes $pmos_pair [dict create TANK_P [list $pmos_drain_near $pmos_drain_far] TANK_N [list $pmos_drain_far $pmos_drain_near]] [expr {$pmos_base - 1.4}]
gate_stubs $pmos_pair [dict create TANK_N [list $pmos_gate_near $pmos_gate_far] TANK_P [list $pmos_gate_far $pmos_gate_near]] [expr {$pmos_base + 3.1}]
foreach y [list $pmos_drain_near $pmos_drain_far $pmos_gate_near $pmos_gate_far] {
    horizontal metal2 $y -25.14 -0.3
    horizontal metal2 $y 0.3 25.14
}
set pmos_ring_y1 [expr {$pmos_base - 2.16}]
set pmos_ring_y2 [expr {$pmos_base + 3.86}]
tap_ring n -26.62 $pmos_ring_y1 26.62 $pmos_ring_y2
rect nwell -27.02 [expr {$pmos_ring_y1 - 0.4}] 27.02 [expr {$pmos_ring_y2 + 0.4}]
ring_via -26.44 [expr {$pmos_base + 0.6}]
ring_via 26.44 [expr {$pmos_base + 0.6}]

# Tank straps

set top_edge [expr {$pmos_ring_y2 + 1.4}]
set tank_left [dict create \
    TANK_P [list 1.85 $pmos_drain_near $pmos_gate_far] \
    TANK_N [list 2.45 $pmos_drain_far $pmos_gate_near]]
set tank_tie [dict create TANK_P [expr {$top_edge - 0.5}] TANK_N [expr {$top_edge - 1.3}]]
foreach {net x} {TANK_P -7 TANK_N -5 TANK_P -3 TANK_N -1 TANK_P 1 TANK_N 3 TANK_P 5 TANK_N 7} {
    vertical metal3 $x 1.55 $top_edge 0.5
    set levels [dict get $tank_left $net]
    if {$x > 0} {
        set levels [dict get $tank_left [expr {$net eq "TANK_P" ? "TANK_N" : "TANK_P"}]]
    }
    foreach y $levels {
        cut via2 $x $y
    }
    set y [dict get $tank_tie $net]
    cut via3 $x $y
}

# The two halves of each tank net meet only in these ties at the pin edge.
horizontal metal4 [dict get $tank_tie TANK_P] -7.25 5.25 0.4
horizontal metal4 [dict get $tank_tie TANK_N] -5.25 7.25 0.4
place_label TANK_P metal3 -7 [expr {$top_edge - 0.3}] 1 0.25 0.3
place_label TANK_N metal3 7 [expr {$top_edge - 0.3}] 2 0.25 0.3

# Ck

set ck_y -1.15
foreach {side net strap} {-1 GATE_P -5 1 GATE_N 5} {
    set x [expr {$side * 25.1}]
    box [snap [expr {$x - 6.6}]]um [snap [expr {$ck_y - 6.6}]]um [snap [expr {$x - 6.6}]]um [snap [expr {$ck_y - 6.6}]]um
    magic::gencell sg13g2::cap_cmim ck_$net w 12 l 12
    set via_x [expr {$side * 17.0}]
    via_stack $via_x $ck_y 2 5
    top_via $via_x $ck_y
    rect metal6 [expr {min($x, $via_x)}] [expr {$ck_y - 0.85}] [expr {max($x, $via_x)}] [expr {$ck_y + 0.85}]
    set plate_edge [expr {$x - $side * 6.6}]
    rect metal5 [expr {min($plate_edge, $plate_edge - $side * 1.0)}] 1.7 [expr {max($plate_edge, $plate_edge - $side * 1.0)}] 2.3
    via_stack [expr {$plate_edge - $side * 0.7}] 2.0 4 5
    horizontal metal4 2.0 [expr {min($plate_edge - $side * 0.7, $strap - 0.3)}] [expr {max($plate_edge - $side * 0.7, $strap + 0.3)}] 0.4
    cut via3 $strap 2.0
}

# Rb

set rb_y -5.7
set gate_y -1.15
foreach {side net} {-1 GATE_P 1 GATE_N} {
    set resistor_x [expr {$side * 15.4}]
    box [snap [expr {$resistor_x - 0.25}]]um [snap [expr {$rb_y - 4.43}]]um [snap [expr {$resistor_x - 0.25}]]um [snap [expr {$rb_y - 4.43}]]um
    magic::gencell sg13g2::rhigh rb_$net w 0.5 l 8 bar 0 guard 0
    set terminal [expr {$rb_y + 4.24}]
    rect metal2 [expr {$resistor_x - 0.18}] [expr {min($terminal, $gate_y) - 0.15}] [expr {$resistor_x + 0.18}] [expr {max($terminal, $gate_y) + 0.15}]
}
set bias_y [expr {$rb_y - 4.24}]
horizontal metal2 $bias_y -15.58 15.58 0.37

# Replica and comparator PMOS

set small_pmos_base -13.6
set small_left -6.78
set small_pmos [transistor_row p $small_left $small_pmos_base n {
    {rail rail 1}
    {REPLICA REPLICA 8} {REPLICA SENSE 4} {IREF BIAS 4} {IREF IREF 8}
    {rail rail 1}
}]
set small_pmos_ring_y1 [expr {$small_pmos_base - 1.56}]
set small_pmos_ring_y2 [expr {$small_pmos_base + 2.56}]
rail_strap $small_pmos [expr {$small_left - 1.12}] [expr {-$small_left + 1.12}]
tap_ring n [expr {$small_left - 1.3}] $small_pmos_ring_y1 [expr {-$small_left + 1.3}] $small_pmos_ring_y2
rect nwell [expr {$small_left - 1.7}] [expr {$small_pmos_ring_y1 - 0.4}] [expr {-$small_left + 1.7}] [expr {$small_pmos_ring_y2 + 0.4}]
ring_via [expr {$small_left - 1.12}] [expr {$small_pmos_base + 0.6}]
ring_via [expr {-$small_left + 1.12}] [expr {$small_pmos_base + 0.6}]

set x_replica [contact_x $small_pmos 5]
set x_sense [contact_x $small_pmos 11]
set x_bias [contact_x $small_pmos 15]
set x_iref [contact_x $small_pmos 21]
set small_pmos_drain_y [expr {$small_pmos_base - 0.65}]
drain_stripes $small_pmos [dict create REPLICA $small_pmos_drain_y SENSE $small_pmos_drain_y BIAS $small_pmos_drain_y IREF $small_pmos_drain_y] [expr {$small_pmos_base - 0.8}]
foreach {first last} {1 9 9 13 13 17 17 25} {
    horizontal metal2 $small_pmos_drain_y [expr {[contact_x $small_pmos [expr {$first + 1}]] - 0.15}] [expr {[contact_x $small_pmos [expr {$last - 1}]] + 0.15}]
}
set small_pmos_bar_y [expr {$small_pmos_base + 1.2 + 0.45}]
foreach x [list $x_replica $x_iref] {
    via_stack $x $small_pmos_bar_y 1 3
}

# Replica and comparator NMOS

set small_nmos_base -19.56
set small_nmos {}
foreach {x gate drain count} [list $x_replica BIAS REPLICA 4 $x_sense SENSE SENSE 2 $x_bias SENSE BIAS 2] {
    set left [expr {$x - 0.15 - ($count / 2) * $pitch}]
    lappend small_nmos [transistor_row n $left $small_nmos_base s [list [list $gate $drain $count]]]
}
set small_nmos_drain_y [expr {$small_nmos_base + 1.2 + 0.65}]
foreach row $small_nmos {
    drain_stripes $row [dict create REPLICA $small_nmos_drain_y SENSE $small_nmos_drain_y BIAS $small_nmos_drain_y] [expr {$small_nmos_base + 1.2 + 0.8}]
    horizontal metal2 $small_nmos_drain_y [expr {[contact_x $row 1] - 0.15}] [expr {[contact_x $row end-1] + 0.15}]
}
set small_nmos_bar_y [expr {$small_nmos_base - 0.45}]
horizontal metal1 $small_nmos_bar_y $x_sense $x_bias
set small_nmos_ring_x1 [expr {$small_left - 1.3}]
set small_nmos_ring_x2 [expr {-$small_left + 1.3}]
foreach row $small_nmos {
    rail_strap $row [expr {$small_nmos_ring_x1 + 0.18}] [expr {$small_nmos_ring_x2 - 0.18}]
}
set small_nmos_ring_y1 [expr {$small_nmos_base - 2.06}]
set small_nmos_ring_y2 [expr {$small_nmos_base + 2.76}]
tap_ring p $small_nmos_ring_x1 $small_nmos_ring_y1 $small_nmos_ring_x2 $small_nmos_ring_y2
ring_via [expr {$small_nmos_ring_x1 + 0.18}] [expr {$small_nmos_base + 0.6}]
ring_via [expr {$small_nmos_ring_x2 - 0.18}] [expr {$small_nmos_base + 0.6}]

set bias_low_y [expr {$small_nmos_base - 1.15}]
vertical metal1 $x_replica $bias_low_y $small_nmos_bar_y 0.26
via_stack $x_replica $bias_low_y 1 2
horizontal metal2 $bias_low_y $x_replica $x_bias
via_stack $x_sense $small_nmos_bar_y 1 3

# Comparator verticals

vertical metal3 $x_replica [expr {$small_nmos_drain_y - 0.15}] [expr {$small_pmos_bar_y + 0.15}]
foreach y [list $small_nmos_drain_y $small_pmos_drain_y] {
    via_stack $x_replica $y 2 3
}
vertical metal3 $x_sense [expr {$small_nmos_bar_y - 0.15}] [expr {$small_pmos_drain_y + 0.15}]
foreach y [list $small_nmos_drain_y $small_pmos_drain_y] {
    via_stack $x_sense $y 2 3
}
vertical metal3 $x_bias [expr {$bias_low_y - 0.15}] [expr {$bias_y + 0.15}]
foreach y [list $bias_low_y $small_nmos_drain_y $small_pmos_drain_y $bias_y] {
    via_stack $x_bias $y 2 3
}
set bottom_edge [expr {$small_nmos_ring_y1 - 1.0}]
vertical metal3 $x_iref $bottom_edge [expr {$small_pmos_bar_y + 0.15}]
via_stack $x_iref $small_pmos_drain_y 2 3
place_label IREF metal3 $x_iref [expr {$bottom_edge + 0.3}] 3 0.15 0.3

# CB

set cb_x 19.1
set cb_y -22.4
box [snap [expr {$cb_x - 10.6}]]um [snap [expr {$cb_y - 10.6}]]um [snap [expr {$cb_x - 10.6}]]um [snap [expr {$cb_y - 10.6}]]um
magic::gencell sg13g2::cap_cmim cb w 20 l 20
set cb_via_x 12.0
via_stack $cb_via_x $bias_y 2 5
top_via $cb_via_x $bias_y
rect metal6 [expr {$cb_via_x - 0.85}] [expr {$cb_y + 9.0}] [expr {$cb_via_x + 0.85}] $bias_y
set cb_tab_y [expr {$small_nmos_base + 0.6}]
rect metal5 [expr {$cb_x - 11.2}] [expr {$cb_tab_y - 0.3}] [expr {$cb_x - 10.6}] [expr {$cb_tab_y + 0.3}]
via_stack [expr {$small_nmos_ring_x2 - 0.18}] $cb_tab_y 1 5
horizontal metal5 $cb_tab_y [expr {$small_nmos_ring_x2 - 0.18}] [expr {$cb_x - 10.6}] 0.6

# Supplies

set vss_x -2.0
set vdd_x 0.0
vertical metal4 $vss_x [expr {$small_nmos_ring_y2 - 0.18 - 0.5}] [expr {-2.58 + 0.5}] 1.0
via_stack $vss_x -2.58 1 4
via_stack $vss_x [expr {$small_nmos_ring_y2 - 0.18}] 1 4
vertical metal4 $vdd_x [expr {$small_pmos_ring_y2 - 0.18 - 0.5}] [expr {$pmos_ring_y1 + 0.18 + 0.5}] 1.0
via_stack $vdd_x [expr {$small_pmos_ring_y2 - 0.18}] 1 4
via_stack $vdd_x [expr {$pmos_ring_y1 + 0.18}] 1 4
place_label VDD metal1 0 [expr {$pmos_ring_y2 - 0.18}] 4 1.0 0.18
place_label VSS metal1 0 3.28 5 1.0 0.18

# Inner nets

place_label GATE_P metal2 -14.0 -1.15
place_label GATE_N metal2 14.0 -1.15
place_label BIAS metal2 -14.0 $bias_y
place_label REPLICA metal3 $x_replica [expr {$small_pmos_drain_y - 1.0}]
place_label SENSE metal3 $x_sense [expr {$small_pmos_drain_y - 1.0}]

# Output

select top cell
file mkdir build/gds
gds write build/gds/pair.gds
exec -ignorestderr klayout -zz -r layout/rhigh_marks.py -rd gds=build/gds/pair.gds
