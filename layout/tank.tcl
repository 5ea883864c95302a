# Magic exits with 0 after an error in a script, so run the body under catch
# and exit 1 ourselves for make to see it.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} problem]} {
        puts stderr "tank.tcl: $problem"
        exit 1
    }
    exit 0
}

source [file join [file dirname [info script]] draw.tcl]

random seed 20250102
drc off
gds readonly true
gds read build/gds/spiral.gds
gds read build/gds/pair.gds
load tank
units microns
file delete -force build/gds/tank.gds

# Spiral, IND marker from y = 0 up

box 0 0 0 0
getcell inductor2 child 0 0 parent 0 0

# Lead pair, from the marker edge onto the Ct top plates

set lead_x 4.05
set lead_half 3.0
set ct_side 7.67
set ct_x 4.6
set ct_y -8.8
set plate_half [expr {$ct_side / 2.0 + 0.6}]
set plate_top [expr {$ct_y + $plate_half}]
set plate_bottom [expr {$ct_y - $plate_half}]
set plate_outer [expr {$ct_x + $plate_half}]
set plate_inner [expr {$ct_x - $plate_half}]
set lead_end [expr {$ct_y + $ct_side / 2.0 - 0.2}]

foreach side {-1 1} {
    set x [expr {$side * $lead_x}]
    rect metal6 [expr {$x - $lead_half}] $lead_end [expr {$x + $lead_half}] 0
}

# Ct, named by top plate

mim_cap ct_TANK_P -$ct_x $ct_y $ct_side $ct_side
mim_cap ct_TANK_N $ct_x $ct_y $ct_side $ct_side

# Bottom plates. TANK_N drops to Metal5 on the upper row and reaches the
# bottom plate of ct_TANK_P round the outer end of the TANK_P row, so that
# neither net needs a lower metal to cross the other.

set via_inner [expr {$lead_x - $lead_half + 0.4}]
set via_outer [expr {$lead_x + $lead_half - 0.4}]
set upper_row {-2.16 -0.5}
set lower_row {-4.12 -2.46}

lassign $upper_row y1 y2
rect metal5 -$plate_outer $y1 [expr {$via_outer + 0.1}] $y2
rect via5 $via_inner [expr {$y1 + 0.1}] $via_outer [expr {$y2 - 0.1}]
rect metal5 -$plate_outer [expr {$plate_top - 0.15}] [expr {-$plate_outer + 1.6}] $y2

lassign $lower_row y1 y2
rect metal5 [expr {-$via_outer - 0.1}] $y1 $plate_outer $y2
rect via5 -$via_outer [expr {$y1 + 0.1}] -$via_inner [expr {$y2 - 0.1}]
rect metal5 $plate_inner [expr {$plate_top - 0.15}] $plate_outer $y1

# Pair, mirrored so that its TANK_P pin lies on the side of the TANK_P
# bottom plate, and shifted to put both pins at the same distance from x = 0

set pair_pin_p -10.71
set pair_pin_n 9.69
set pair_top 13.86
set pair_x [expr {($pair_pin_p + $pair_pin_n) / 2.0}]
set pin_x [expr {($pair_pin_n - $pair_pin_p) / 2.0}]
set pin_top [expr {$plate_bottom - 1.0}]
set pair_y [expr {$pin_top - $pair_top}]
box 0 0 0 0
getcell pair child 0 0 parent $pair_x $pair_y h
identify XPAIR

set stack_y [expr {$plate_bottom + 0.75}]
foreach side {-1 1} {
    set x [expr {$side * $pin_x}]
    set plate_x [expr {$side * ($plate_outer - 0.45)}]
    set end_x [expr {$x + $side * 0.5}]
    rect metal5 [expr {min($plate_x, $end_x)}] [expr {$stack_y - 0.5}] [expr {max($plate_x, $end_x)}] [expr {$stack_y + 0.5}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.5}] [expr {$stack_y - 0.5}] [expr {$x + 0.5}] [expr {$stack_y + 0.5}]
    }
    foreach layer {via3 via4} {
        rect $layer [expr {$x - 0.35}] [expr {$stack_y - 0.35}] [expr {$x + 0.35}] [expr {$stack_y + 0.35}]
    }
    vertical metal3 $x $pin_top $stack_y
}

# Ports. IREF, VDD and VSS sit where the pair labels them.

set label_y [expr {$lead_end / 2.0}]
place_label TANK_P metal6 -$lead_x $label_y 1 0.5 0.5
place_label TANK_N metal6 $lead_x $label_y 2 0.5 0.5

set iref_y [expr {$pair_y - 31.4}]
rect metal3 [expr {$pair_x - 0.15}] [expr {$iref_y - 0.3}] [expr {$pair_x + 0.15}] [expr {$iref_y + 0.3}]
place_label IREF metal3 $pair_x $iref_y 3 0.15 0.3

foreach {name ring_y number} {VDD 12.68 4 VSS 3.28 5} {
    set y [expr {$pair_y + $ring_y}]
    rect metal1 [expr {$pair_x - 1.0}] [expr {$y - 0.18}] [expr {$pair_x + 1.0}] [expr {$y + 0.18}]
    place_label $name metal1 $pair_x $y $number 1.0 0.18
}

# Output

select top cell
file mkdir build/gds
gds write build/gds/tank.gds
