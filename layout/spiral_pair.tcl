# Magic exits with 0 after an error in a script, so run the body under catch
# and exit 1 ourselves for make to see it.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]} problem]} {
        puts stderr "spiral_pair.tcl: $problem"
        exit 1
    }
    exit 0
}

source [file join [file dirname [info script]] draw.tcl]

random seed 20250102
drc off
gds readonly true
gds read build/gds/spiral.gds
load spiral_pair
units microns
file delete -force build/gds/spiral_pair.gds

# Spirals, IND markers from y = 0 up. The kit's decks merge markers that touch
# (GFil.i fails, and LVS sees one inductor with four pins), so the markers stand
# 1 um apart and the outer traces 61.02 um, not the floorplan's least 50.

set spiral_x 117.12
box 0 0 0 0
getcell inductor2 child 0 0 parent -$spiral_x 0
identify XLA
box 0 0 0 0
getcell inductor2 child 0 0 parent $spiral_x 0 h
identify XLB

# Lead pair and Ct of one spiral, as in the tank. Side -1 mirrors the group
# about the spiral's axis, as getcell h mirrors the spiral.

set lead_x 4.05
set lead_half 3.0
set ct_side 10.0
set ct_y -10.05
set plate_half [expr {$ct_side / 2.0 + 0.6}]
# The two Metal5 bottom plates are 11.2 um wide and face each other over 11.2 um,
# so they keep the 0.6 um space of rule M5.f (make check-wide).
set ct_x [expr {$plate_half + 0.3}]
set plate_top [expr {$ct_y + $plate_half}]
set plate_outer [expr {$ct_x + $plate_half}]
set plate_inner [expr {$ct_x - $plate_half}]
set lead_end [expr {$ct_y + $ct_side / 2.0 - 0.2}]

proc group_rect {centre side layer x1 y1 x2 y2} {
    set x1 [expr {$centre + $side * $x1}]
    set x2 [expr {$centre + $side * $x2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc ct_group {centre side positive negative} {
    global lead_x lead_half ct_side ct_x ct_y plate_top plate_outer plate_inner lead_end

    foreach lead {-1 1} {
        set x [expr {$lead * $lead_x}]
        group_rect $centre $side metal6 [expr {$x - $lead_half}] $lead_end [expr {$x + $lead_half}] 0
    }

    mim_cap ct_$positive [expr {$centre - $side * $ct_x}] $ct_y $ct_side $ct_side
    mim_cap ct_$negative [expr {$centre + $side * $ct_x}] $ct_y $ct_side $ct_side

    # Bottom plates, crossed on Metal5 as in the tank
    set via_inner [expr {$lead_x - $lead_half + 0.4}]
    set via_outer [expr {$lead_x + $lead_half - 0.4}]

    lassign {-2.16 -0.5} y1 y2
    group_rect $centre $side metal5 -$plate_outer $y1 [expr {$via_outer + 0.1}] $y2
    group_rect $centre $side via5 $via_inner [expr {$y1 + 0.1}] $via_outer [expr {$y2 - 0.1}]
    group_rect $centre $side metal5 -$plate_outer [expr {$plate_top - 0.15}] [expr {-$plate_outer + 1.6}] $y2

    lassign {-4.12 -2.46} y1 y2
    group_rect $centre $side metal5 [expr {-$via_outer - 0.1}] $y1 $plate_outer $y2
    group_rect $centre $side via5 -$via_outer [expr {$y1 + 0.1}] -$via_inner [expr {$y2 - 0.1}]
    group_rect $centre $side metal5 $plate_inner [expr {$plate_top - 0.15}] $plate_outer $y1
}

ct_group -$spiral_x 1 A_P A_N
ct_group $spiral_x -1 B_P B_N

# Substrate tie

set tie_half 0.5
rect psubdiff -$tie_half [expr {$ct_y - $tie_half}] $tie_half [expr {$ct_y + $tie_half}]
rect metal1 -$tie_half [expr {$ct_y - $tie_half}] $tie_half [expr {$ct_y + $tie_half}]
rect psc [expr {0.2 - $tie_half}] [expr {$ct_y + 0.2 - $tie_half}] [expr {$tie_half - 0.2}] [expr {$ct_y + $tie_half - 0.2}]

# Ports. B_P is on the LA lead of B, which the mirror puts at +x.

set label_y [expr {$lead_end / 2.0}]
set number 0
foreach {name x} [list \
        A_P [expr {-$spiral_x - $lead_x}] A_N [expr {-$spiral_x + $lead_x}] \
        B_P [expr {$spiral_x + $lead_x}] B_N [expr {$spiral_x - $lead_x}]] {
    place_label $name metal6 $x $label_y [incr number] 0.5 0.5
}
place_label VSS metal1 0 $ct_y [incr number] $tie_half $tie_half

# Output

select top cell
file mkdir build/gds
gds write build/gds/spiral_pair.gds
