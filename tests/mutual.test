package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join $root sizer mutual.tcl]

# GDS cases from tests/cases/spirals.py, which make test draws first
set cases [file join $root build tests cases]

proc case {name} {
    global cases
    set path [file join $cases $name]
    if {![file exists $path]} {
        error "$path is missing; make build/tests/cases/drawn draws it"
    }
    return $path
}

proc pair {name} {
    lassign [mutual::drawn [case $name] pair] first second
    return [list [mutual::segment_sum $first $second] [mutual::dipole $first $second]]
}

proc circle {radius} {
    set path {}
    for {set step 0} {$step <= 64} {incr step} {
        set angle [expr {2*acos(-1)*$step/64}]
        lappend path [expr {$radius*cos($angle)}] [expr {$radius*sin($angle)}]
    }
    return [dict create path $path]
}

proc within {ratio low high} {
    expr {$ratio >= $low && $ratio <= $high}
}

test mutual-agree-at-50-um {segment sum and dipole estimate within a factor of 1.6, mirrored pair 50 um apart} -body {
    lassign [pair pair_mirrored_50.gds] segment_sum dipole
    puts "50 um, mirrored: segment sum [format %.2f [expr {$segment_sum*1e12}]] pH, dipole [format %.2f [expr {$dipole*1e12}]] pH"
    within [expr {$segment_sum/$dipole}] [expr {1/1.6}] 1.6
} -result 1

test mutual-agree-at-110-um {the same, 110 um apart} -body {
    lassign [pair pair_mirrored_110.gds] segment_sum dipole
    puts "110 um, mirrored: segment sum [format %.2f [expr {$segment_sum*1e12}]] pH, dipole [format %.2f [expr {$dipole*1e12}]] pH"
    within [expr {$segment_sum/$dipole}] [expr {1/1.6}] 1.6
} -result 1

test mutual-mirror-flips-the-sign {a mirrored second spiral couples positively and an unmirrored one negatively, in both calculations} -body {
    set signs {}
    foreach name {pair_mirrored_50.gds pair_same_50.gds pair_mirrored_110.gds pair_same_110.gds} {
        lassign [pair $name] segment_sum dipole
        puts "$name: segment sum [format %.2f [expr {$segment_sum*1e12}]] pH, dipole [format %.2f [expr {$dipole*1e12}]] pH"
        lappend signs [expr {$segment_sum > 0 ? 1 : -1}] [expr {$dipole > 0 ? 1 : -1}]
    }
    set signs
} -result {1 1 -1 -1 1 1 -1 -1}

test mutual-turning-keeps-the-sign {a second spiral turned by 180 degrees winds as the first} -body {
    lassign [pair pair_turned_50.gds] segment_sum dipole
    list [expr {$segment_sum < 0}] [expr {$dipole < 0}]
} -result {1 1}

test mutual-mirror-keeps-the-size {mirrored and unmirrored pairs 50 um apart differ in size by less than 5 %} -body {
    lassign [pair pair_mirrored_50.gds] mirrored
    lassign [pair pair_same_50.gds] same
    expr {abs($mirrored + $same) < 0.05*abs($same)}
} -result 1

test mutual-coaxial-loops {two coaxial loops of 80 and 60 um in one plane: segment sum of 64-gons within 10 % of the closed form} -body {
    set closed [mutual::coaxial 80e-6 60e-6 0]
    set sum [mutual::segment_sum [circle 80] [circle 60]]
    puts "coaxial loops: closed form [format %.2f [expr {$closed*1e12}]] pH, segment sum [format %.2f [expr {$sum*1e12}]] pH"
    list [within [expr {$sum/$closed}] 0.9 1.1] [expr {$closed > 0}]
} -result {1 1}

test mutual-coaxial-hand-value {the closed form at radii 80 and 60 um in one plane is 119.1 pH, within 0.5 %} -body {
    expr {abs([mutual::coaxial 80e-6 60e-6 0]/119.13e-12 - 1) < 0.005}
} -result 1

test mutual-reversed-loop {a loop walked the other way couples with the opposite sign} -body {
    set forward [mutual::segment_sum [circle 80] [circle 60]]
    set backward [mutual::segment_sum [circle 80] [dict create path [concat {*}[lreverse [lmap {x y} [dict get [circle 60] path] {list $x $y}]]]]]
    expr {abs($forward + $backward) < 1e-6*abs($forward)}
} -result 1

test mutual-panels-converge {two end panels give the same sum as twenty for spirals 50 um apart, within 0.1 %} -body {
    lassign [mutual::drawn [case pair_mirrored_50.gds] pair] first second
    set coarse [mutual::segment_sum $first $second 2]
    set fine [mutual::segment_sum $first $second 20]
    expr {abs($coarse/$fine - 1) < 0.001}
} -result 1

test mutual-dipole-hand-value {two spirals of the tank's geometry 210.02 um apart: 13.51 pH by hand, with the sign from the senses} -body {
    set first [dict create centre {0 0} sense -1 w 6 s 2.1 d 131.8 turns 2]
    set second [dict merge $first [dict create centre {210.02 0} sense 1]]
    set third [dict merge $first [dict create centre {0 210.02}]]
    list [format %.2f [expr {[mutual::dipole $first $second]*1e12}]] [format %.2f [expr {[mutual::dipole $second $first]*1e12}]] \
        [format %.2f [expr {[mutual::dipole $first $third]*1e12}]]
} -result {13.51 13.51 -13.51}

test mutual-bad-sense-fails {a winding sense other than 1 or -1 fails} -body {
    set first [dict create centre {0 0} sense 0 w 6 s 2.1 d 131.8 turns 2]
    mutual::dipole $first [dict merge $first [dict create centre {210 0} sense 1]]
} -returnCodes error -match glob -result "*winding sense*"

test mutual-garbled-path-fails {an odd count or a word among the coordinates fails} -body {
    list [catch {mutual::segments {0 0 1}}] [catch {mutual::segments {0 0 1 x}}]
} -result {1 1}

test mutual-bad-files-fail {missing, empty, truncated and random GDS fail} -body {
    set results {}
    foreach name {absent.gds empty.gds truncated.gds random.gds} {
        lappend results [catch {mutual::drawn [file join $cases $name] pair}]
    }
    set results
} -result {1 1 1 1}

test mutual-no-spiral-fails {a cell without a spiral fails} -body {
    mutual::drawn [case no_spiral.gds] pad
} -returnCodes error -match glob -result "mutual: spiral_*"

test mutual-spiral-at-its-pin {the spiral whose LA pin lies at a point, in either order, and none 0.01 um off} -body {
    set first [dict create LA {-4.05 0} name first]
    set second [dict create LA {304.05 0} name second]
    list [dict get [mutual::at [list $first $second] LA 304.05 0] name] [dict get [mutual::at [list $second $first] LA -4.05 0] name] \
        [mutual::at [list $first $second] LA 304.06 0]
} -result {second first {}}

# Grover's partial inductances of straight bars: the self of a bar, and the mutual of two parallel
# filaments of equal length side by side; the perpendicular sides of a rectangle do not couple.
proc bar {length width} {
    expr {2e-7*$length*(log(2*$length/($width + $greenhouse::thickness)) + 0.50049 + ($width + $greenhouse::thickness)/(3*$length))}
}
proc beside {length distance} {
    expr {2e-7*$length*(log($length/$distance + sqrt(1 + ($length/$distance)**2)) - sqrt(1 + ($distance/$length)**2) + $distance/$length)}
}

test mutual-loop-of-a-rectangle {a 200 by 100 um rectangle of 6 um strip against Grover's partial inductances worked out in the test, within 1e-9} -body {
    set hand [expr {2*[bar 200e-6 6e-6] + 2*[bar 100e-6 6e-6] - 2*[beside 200e-6 100e-6] - 2*[beside 100e-6 200e-6]}]
    set forward [mutual::loop {0 0 200 0 200 100 0 100} 6e-6]
    set backward [mutual::loop {0 100 200 100 200 0 0 0} 6e-6]
    puts "rectangle: hand [format %.3f [expr {$hand*1e12}]] pH, segment sum [format %.3f [expr {$forward*1e12}]] pH"
    list [close_to $forward $hand 1e-9] [close_to $backward $hand 1e-9]
} -result {1 1}

test mutual-loop-of-an-octagon {one closed octagon traced as a path gives the Greenhouse sum of the same octagon} -body {
    set path {}
    foreach segment [greenhouse::segments 6e-6 2.1e-6 131.8e-6 1] {
        lappend path [expr {[lindex $segment 0]*1e6}] [expr {[lindex $segment 1]*1e6}]
    }
    close_to [mutual::loop $path 6e-6] [greenhouse::inductance 6e-6 2.1e-6 131.8e-6 1] 1e-9
} -result 1

test mutual-loop-bad-path {an odd count of coordinates or a word in the path fails} -body {
    list [catch {mutual::loop {0 0 200 0 200} 6e-6}] [catch {mutual::loop {0 0 200 x 200 100} 6e-6}]
} -result {1 1}

cleanupTests
