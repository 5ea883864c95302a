source [file join [file dirname [file normalize [info script]]] greenhouse.tcl]
package require math::special

namespace eval mutual {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable mu0 [expr {4e-7*acos(-1)}]

    # Segments of two spirals lie 50 um or more apart and need no refined end panels.
    variable levels 2
}

proc mutual::layout {script gds top} {
    variable root
    variable python
    if {[catch {exec $python [file join $root layout $script] $gds $top 2>@1} output]} {
        error "mutual: $script failed on $gds: [string trim $output]"
    }
    set spirals {}
    foreach line [split [string trim $output] \n] {
        if {[catch {dict size $line}] || ![dict exists $line LA]} {
            error "mutual: unreadable line from $script: $line"
        }
        lappend spirals $line
    }
    return $spirals
}

# The spiral whose pin key lies at x y, or none
proc mutual::at {spirals key x y} {
    foreach spiral $spirals {
        lassign [dict get $spiral $key] pin_x pin_y
        if {hypot($pin_x - $x, $pin_y - $y) < 0.001} {
            return $spiral
        }
    }
    return {}
}

# Each spiral of a cell: its centre-line path from LA to LB, and apart from
# that its centre, winding sense and label geometry, matched by the LA pin
proc mutual::drawn {gds top} {
    set paths [layout spiral_paths.py $gds $top]
    set senses [layout spiral_sense.py $gds $top]
    if {[llength $paths] != [llength $senses] || [llength $paths] == 0} {
        error "mutual: [llength $paths] traced spirals and [llength $senses] read for their sense in $gds"
    }
    set spirals {}
    foreach path $paths {
        lassign [dict get $path LA] x y
        set match [at $senses LA $x $y]
        if {$match eq ""} {
            error "mutual: no sense read for the spiral with LA at $x $y in $gds"
        }
        foreach key {path LB} {
            if {![dict exists $path $key]} {
                error "mutual: spiral_paths.py gave no $key for the spiral with LA at $x $y"
            }
        }
        foreach key {centre sense w s d turns} {
            if {![dict exists $match $key]} {
                error "mutual: spiral_sense.py gave no $key for the spiral with LA at $x $y"
            }
        }
        lappend spirals [dict merge $match [dict create LB [dict get $path LB] path [dict get $path path]]]
    }
    return $spirals
}

# Path in um to greenhouse segments in m
proc mutual::segments {path} {
    if {[llength $path] % 2 || [llength $path] < 4} {
        error "mutual: a path needs pairs of coordinates, got [llength $path] numbers"
    }
    set segments {}
    foreach {x y} [lrange $path 0 end-2] {next_x next_y} [lrange $path 2 end] {
        foreach value [list $x $y $next_x $next_y] {
            if {![string is double -strict $value]} {
                error "mutual: a path coordinate is no number: $value"
            }
        }
        if {$x == $next_x && $y == $next_y} {
            continue
        }
        lappend segments [list [expr {$x*1e-6}] [expr {$y*1e-6}] [expr {$next_x*1e-6}] [expr {$next_y*1e-6}]]
    }
    return $segments
}

proc mutual::segment_sum {a b {levels ""}} {
    if {$levels eq ""} {
        set levels $mutual::levels
    }
    set total 0.0
    set others [segments [dict get $b path]]
    foreach segment [segments [dict get $a path]] {
        foreach other $others {
            set total [expr {$total + [greenhouse::mutual $segment $other $levels]}]
        }
    }
    return $total
}

# Self-inductance of a traced path in um, closed from its last point back to its first, as
# a port between the two leads closes it
proc mutual::loop {path width} {
    set closed [concat $path [lrange $path 0 1]]
    set segments [segments $closed]
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [greenhouse::self [greenhouse::length $segment] $width $greenhouse::thickness]}]
    }
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2*[greenhouse::mutual [lindex $segments $i] [lindex $segments $j] $greenhouse::levels]}]
        }
    }
    return $total
}

# Sum of the centre-line octagons of the turns
proc mutual::area {w s d turns} {
    set outer [spiral::outer $w $s $d $turns]
    set area 0.0
    for {set turn 0} {$turn < $turns} {incr turn} {
        set across [expr {$outer - $w - 2*$turn*($w + $s)}]
        set area [expr {$area + 2*(sqrt(2) - 1)*$across**2}]
    }
    return $area
}

# Two coplanar dipoles: the field of one lies against its moment at the other.
proc mutual::dipole {a b} {
    variable mu0
    lassign [dict get $a centre] ax ay
    lassign [dict get $b centre] bx by
    set distance [expr {hypot($bx - $ax, $by - $ay)*1e-6}]
    if {!($distance > 0)} {
        error "mutual: the two spirals share a centre"
    }
    set areas {}
    set senses {}
    foreach spiral [list $a $b] {
        set geometry {}
        foreach key {w s d} {
            lappend geometry [expr {[greenhouse::positive $key [dict get $spiral $key]]*1e-6}]
        }
        lappend areas [area {*}$geometry [dict get $spiral turns]]
        set sense [dict get $spiral sense]
        if {![string is integer -strict $sense] || abs($sense) != 1} {
            error "mutual: a winding sense is 1 or -1, got $sense"
        }
        lappend senses [expr {int($sense)}]
    }
    lassign $areas area_a area_b
    lassign $senses sense_a sense_b
    return [expr {-$sense_a*$sense_b*$mu0*$area_a*$area_b/(4*acos(-1)*$distance**3)}]
}

# Maxwell's closed form for two coaxial circular loops of radii a and b, height apart
proc mutual::coaxial {a b height} {
    variable mu0
    set modulus [expr {sqrt(4*$a*$b/(($a + $b)**2 + $height**2))}]
    set first [::math::special::elliptic_K $modulus]
    set second [::math::special::elliptic_E $modulus]
    return [expr {$mu0*sqrt($a*$b)*((2/$modulus - $modulus)*$first - 2/$modulus*$second)}]
}
