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

source [file join [file dirname [info script]] draw.tcl]

random seed 20250101
drc off
load pair
units microns
file delete -force build/gds/pair.gds

# NMOS pair and replica diode

set nmos_pair [transistor_row n -10.86 0 s {
    {rail rail 1}
    {GATE_P TANK_P 10} {GATE_N TANK_N 10} {GATE_N TANK_N 10} {GATE_P TANK_P 10}
    {rail rail 1}
}]
rail_strap $nmos_pair -10.86 10.86 0.3
set nmos_drain_y 1.85
drain_stripes $nmos_pair [dict create TANK_P $nmos_drain_y TANK_N $nmos_drain_y] [expr {$nmos_drain_y + 0.15}]
horizontal metal2 $nmos_drain_y -10.91 -5.46
horizontal metal2 $nmos_drain_y -4.74 4.74
horizontal metal2 $nmos_drain_y 5.46 10.91

# Each half of the replica diode is seven fingers between dummies, its inner
# end 0.6 from the pair. An odd half ends on a drain, and the halves are
# mirrored so that both put it at the inner dummy.
set replica {}
foreach left {-16.35 11.46} start {rail drain} {
    set row [transistor_row n $left 0 s [list {rail rail 1} [list BIAS BIAS 7 $start] {rail rail 1}]]
    rail_strap $row $left [expr {$left + 4.89}]
    lappend replica $row
}

# GATE_P leaves to the left on the upper track and passes the GATE_N half on
# the lower one.
set gate_upper -1.15
set gate_lower -1.95
gate_stubs $nmos_pair [dict create GATE_N $gate_upper] [expr {$gate_upper - 0.15}]
gate_stubs $nmos_pair [dict create GATE_P [list $gate_upper $gate_lower]] [expr {$gate_lower - 0.15}]
# The p+ ring round the NMOS rows, and Rb 1.17 outside it
set ring_x 24.97
set rb_x [expr {$ring_x + 1.17}]
horizontal metal2 $gate_upper [expr {-$rb_x - 0.18}] -6.99
horizontal metal2 $gate_upper -4.23 [expr {$rb_x + 0.18}]
horizontal metal2 $gate_lower -10.41 8.31
vertical metal2 -10.26 [expr {$gate_lower - 0.15}] [expr {$gate_upper + 0.15}]

# Tail and its diode copy

set tail_base -7.0
set tail [transistor_row n -23.61 $tail_base n {
    {rail rail 1}
    {VTR VTN 12} {VTR VTR 8} {VTR VTN 12}
    {rail rail 1}
} 4.0 1.0]
set tail_drain_y [expr {$tail_base - 0.7}]
drain_stripes $tail [dict create VTN $tail_drain_y] [expr {$tail_base - 0.95}]
horizontal metal2 $tail_drain_y [expr {[contact_x $tail 2] - 0.15}] [expr {[contact_x $tail 32] + 0.15}] 0.5
rail_strap $tail [expr {0.18 - $ring_x}] [expr {$ring_x - 0.18}] 1.0
set tail_bar_y [expr {([dict get $tail bar_y1] + [dict get $tail bar_y2]) / 2.0}]

set ring_y1 [expr {$tail_base - 1.76}]
set ring_y2 3.46
tap_ring p -$ring_x $ring_y1 $ring_x $ring_y2
ring_via [expr {-$ring_x + 0.18}] [expr {$tail_base + 2.0}]
ring_via [expr {$ring_x - 0.18}] [expr {$tail_base + 2.0}]

# Pair sources down to the tail drains
foreach x {-8.16 -3.06 3.06 8.16} {
    vertical metal3 $x [expr {$tail_drain_y - 0.25}] 0.85 0.5
    cut via2 $x 0.6
    cut via2 $x $tail_drain_y
}

# Replica diode to VTR and BIAS
set bias_y -9.63
foreach row $replica side {-1 1} {
    set source_x [contact_x $row [expr {$side < 0 ? 0 : 9}]]
    set drain_x [contact_x $row [expr {$side < 0 ? 2 : 7}]]
    cut via2 $source_x 0.6
    vertical metal3 $source_x [expr {$tail_bar_y - 0.2}] 0.8
    via_stack $source_x $tail_bar_y 1 3
    via_stack $drain_x -0.45 1 3
    vertical metal3 $drain_x [expr {$bias_y - 0.2}] -0.45
    via_stack $drain_x $bias_y 2 3
}

# PMOS pair

set pmos_base 9.0
set pmos_pair [transistor_row p -21.06 $pmos_base n {
    {rail rail 1}
    {TANK_N TANK_P 20} {TANK_P TANK_N 20} {TANK_P TANK_N 20} {TANK_N TANK_P 20}
    {rail rail 1}
}]
rail_strap $pmos_pair -22.36 22.36 0.3
set pmos_drain_y [expr {$pmos_base - 0.65}]
set pmos_gate_near [expr {$pmos_base + 2.35}]
set pmos_gate_far [expr {$pmos_base + 2.95}]
drain_stripes $pmos_pair [dict create TANK_P $pmos_drain_y TANK_N $pmos_drain_y] [expr {$pmos_drain_y - 0.15}]
horizontal metal2 $pmos_drain_y -20.04 -10.51
horizontal metal2 $pmos_drain_y -9.89 9.89
horizontal metal2 $pmos_drain_y 10.51 20.04
foreach {near far} {19 23 63 59} side {-1 1} {
    gate_stub $pmos_pair [contact_x $pmos_pair $near] [expr {$pmos_gate_near + 0.15}] $pmos_gate_near
    gate_stub $pmos_pair [contact_x $pmos_pair $far] [expr {$pmos_gate_far + 0.15}] $pmos_gate_far
    horizontal metal2 $pmos_gate_near [expr {$side * 9.49}] [expr {$side * 11.37}]
    horizontal metal2 $pmos_gate_far [expr {$side * 9.03}] [expr {$side * 10.91}]
}
set pmos_ring_y1 [expr {$pmos_base - 2.16}]
set pmos_ring_y2 [expr {$pmos_base + 3.86}]
well_ring -22.54 $pmos_ring_y1 22.54 $pmos_ring_y2 [expr {$pmos_base + 0.6}]

# Tank nets. Each pair is dummy, A, B, B, A, dummy, so TANK_P holds the outer
# NMOS and PMOS drains and the inner PMOS gates, and TANK_N the rest. The gate
# straps are short because the Metal1 on each poly bar carries the gate along.

set pin_y [expr {$pmos_ring_y2 + 1.0}]
set ck_side 10.59
set ck_y -1.15
set ck_feed_y [snap [expr {$ck_y + $ck_side / 2.0 + 0.15}]]
foreach side {-1 1} {
    set x [expr {$side * 10.71}]
    set top [expr {$side < 0 ? $pin_y : $pmos_gate_far + 0.2}]
    vertical metal3 $x [expr {$nmos_drain_y - 0.2}] $top
    foreach y [list $nmos_drain_y $pmos_drain_y $pmos_gate_far] {
        cut via2 $x $y
    }

    set x [expr {$side * 9.69}]
    set top [expr {$side > 0 ? $pin_y : $pmos_gate_near + 0.2}]
    set bottom [expr {$side < 0 ? $ck_feed_y - 0.2 : $pmos_drain_y - 0.2}]
    vertical metal3 $x $bottom $top
    foreach y [list $pmos_drain_y $pmos_gate_near] {
        cut via2 $x $y
    }

    set x [expr {$side * 2.55}]
    vertical metal3 $x [expr {$nmos_drain_y - 0.2}] [expr {$pmos_drain_y + 0.2}]
    foreach y [list $nmos_drain_y $pmos_drain_y] {
        cut via2 $x $y
    }
}
place_label TANK_P metal3 -10.71 [expr {$pin_y - 0.3}] 1 0.15 0.3
place_label TANK_N metal3 9.69 [expr {$pin_y - 0.3}] 2 0.15 0.3

# Ck

set ck_x [expr {$rb_x + 0.4 + 1.1 + $ck_side / 2.0 + 0.6}]
foreach {side net tank_x} {-1 GATE_P -9.69 1 GATE_N 10.71} {
    set x [expr {$side * $ck_x}]
    mim_cap ck_$net $x $ck_y $ck_side $ck_side
    set via_x [expr {$side * $rb_x}]
    via_stack $via_x $ck_y 2 5
    top_via $via_x $ck_y
    rect metal6 [expr {min($x, $via_x)}] [expr {$ck_y - 0.85}] [expr {max($x, $via_x)}] [expr {$ck_y + 0.85}]
    via_stack $tank_x $ck_feed_y 3 5
    horizontal metal5 $ck_feed_y $tank_x [expr {$x - $side * $ck_side / 2.0}] 0.6
}

# Rb

# Each Rb meets its gate line at ck_y, and Metal2 carries its lower end down to
# BIAS, so that the added wire loads BIAS and not the gate.
set rb_length 6.18
foreach {side net} {-1 GATE_P 1 GATE_N} {
    set x [expr {$side * $rb_x}]
    high_resistor rb_$net $x [expr {$ck_y - $rb_length / 2.0 - 0.24}] 0.5 $rb_length
    vertical metal2 $x $bias_y [expr {$ck_y - $rb_length - 0.48}] 0.36
}
horizontal metal2 $bias_y [expr {-$rb_x - 0.18}] [expr {$rb_x + 0.18}] 0.37

# PMOS mirror

# The IREF diode R (4 fingers) and its copy F (16 fingers), each letter a pair
# of fingers, both centred on the row: dummy, F F R F F F F R F F, dummy.
set mirror_base -20.05
set mirror_ring_x 8.93
set mirror [transistor_row p -7.63 $mirror_base s {
    {rail rail 1}
    {IREF BIAS 2} {IREF BIAS 2} {IREF IREF 2} {IREF BIAS 2} {IREF BIAS 2}
    {IREF BIAS 2} {IREF BIAS 2} {IREF IREF 2} {IREF BIAS 2} {IREF BIAS 2}
    {rail rail 1}
} 8.0 0.3]
set mirror_drain_y [expr {$mirror_base + 8.65}]
drain_stripes $mirror [dict create BIAS $mirror_drain_y] [expr {$mirror_base + 8.8}]
horizontal metal2 $mirror_drain_y [expr {[contact_x $mirror 2] - 0.15}] [expr {[contact_x $mirror 20] + 0.15}]
foreach index {2 20} {
    set x [contact_x $mirror $index]
    vertical metal3 $x [expr {$mirror_drain_y - 0.2}] [expr {$bias_y + 0.2}]
    cut via2 $x $mirror_drain_y
    cut via2 $x $bias_y
}
rail_strap $mirror [expr {0.18 - $mirror_ring_x}] [expr {$mirror_ring_x - 0.18}] 1.0
set mirror_ring_y1 [expr {$mirror_base - 1.95}]
set mirror_ring_y2 [expr {$mirror_base + 9.51}]
well_ring -$mirror_ring_x $mirror_ring_y1 $mirror_ring_x $mirror_ring_y2 [expr {$mirror_base + 4.0}]

set iref_y [expr {$mirror_base - 0.45}]
set bottom_edge -31.7
via_stack 0 $iref_y 1 3
vertical metal3 0 $bottom_edge [expr {$iref_y + 0.2}]
place_label IREF metal3 0 [expr {$bottom_edge + 0.3}] 3 0.15 0.3

# CT and CB

set cap_y [expr {$bottom_edge + 10.6}]
set cap_top [expr {$cap_y + 9.8}]
mim_cap ct -20.5 $cap_y 20 20
mim_cap cb 20.5 $cap_y 20 20
via_stack -12.0 $tail_drain_y 2 5
top_via -12.0 $tail_drain_y
vertical metal6 -12.0 $cap_top $tail_drain_y 1.7
via_stack 12.0 $bias_y 2 5
top_via 12.0 $bias_y
vertical metal6 12.0 $cap_top $bias_y 1.7
foreach x {-21.5 21.5} {
    via_stack $x [expr {$ring_y1 + 0.18}] 1 5
    vertical metal5 $x [expr {$cap_y + 10.0}] [expr {$ring_y1 + 0.38}] 0.6
}

# Supplies

vertical metal4 0 [expr {$mirror_ring_y2 - 0.18 - 0.5}] [expr {$pmos_ring_y1 + 0.18 + 0.5}] 1.0
via_stack 0 [expr {$mirror_ring_y2 - 0.18}] 1 4
via_stack 0 [expr {$pmos_ring_y1 + 0.18}] 1 4
place_label VDD metal1 0 [expr {$pmos_ring_y2 - 0.18}] 4 1.0 0.18
place_label VSS metal1 0 [expr {$ring_y2 - 0.18}] 5 1.0 0.18

# Inner nets

place_label GATE_P metal2 -17.0 $gate_upper
place_label GATE_N metal2 17.0 $gate_upper
place_label BIAS metal2 -5.0 $bias_y
place_label VTN metal3 -3.06 -3.5
place_label VTR metal1 0 $tail_bar_y

# Output

select top cell
file mkdir build/gds
gds write build/gds/pair.gds
exec -ignorestderr klayout -zz -r layout/rhigh_marks.py -rd gds=build/gds/pair.gds
