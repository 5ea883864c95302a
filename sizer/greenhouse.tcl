source [file join [file dirname [file normalize [info script]]] spiral.tcl]

namespace eval greenhouse {
    variable mu0 [expr {4e-7*acos(-1)}]
    variable thickness 3e-6
    variable points 8
    variable levels 20
    variable rules
    array set rules {}
}

namespace eval greenhouse::tcl::mathfunc {
    proc asinh {x} {
        if {$x < 0} {
            return [expr {-log(hypot($x, 1) - $x)}]
        }
        return [expr {log($x + hypot($x, 1))}]
    }
}

proc greenhouse::positive {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !($number > 0 && $number < Inf)} {
        error "greenhouse: $name must be a positive number in SI units, got \"$value\""
    }
    return $number
}

proc greenhouse::geometry {w s d turns} {
    set w [positive w $w]
    set s [positive s $s]
    set d [positive d $d]
    if {![string is entier -strict $turns] || $turns < 1} {
        error "greenhouse: turns must be a whole number of at least 1, got \"$turns\""
    }
    return [list $w $s $d [expr {int($turns)}]]
}

proc greenhouse::segments {w s d turns} {
    lassign [geometry $w $s $d $turns] w s d turns
    set outer [spiral::outer $w $s $d $turns]
    set tangent [expr {tan(acos(-1)/8)}]
    set segments {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set flat [expr {($outer - $w - 2*$turn*($w + $s))/2}]
        set side [expr {$flat*$tangent}]

        # counterclockwise from the right flat
        set corners [list \
            $flat [expr {-$side}] $flat $side $side $flat [expr {-$side}] $flat \
            [expr {-$flat}] $side [expr {-$flat}] [expr {-$side}] [expr {-$side}] [expr {-$flat}] $side [expr {-$flat}]]
        for {set corner 0} {$corner < 8} {incr corner} {
            set next [expr {($corner + 1) % 8}]
            lappend segments [list \
                [lindex $corners [expr {2*$corner}]] [lindex $corners [expr {2*$corner + 1}]] \
                [lindex $corners [expr {2*$next}]] [lindex $corners [expr {2*$next + 1}]]]
        }
    }
    return $segments
}

proc greenhouse::length {segment} {
    lassign $segment x1 y1 x2 y2
    return [expr {hypot($x2 - $x1, $y2 - $y1)}]
}

proc greenhouse::self {length width thickness} {
    variable mu0
    return [expr {$mu0/(2*acos(-1))*$length
        *(log(2*$length/($width + $thickness)) + 0.50049 + ($width + $thickness)/(3*$length))}]
}

# Gauss-Legendre nodes and weights on [-1, 1]
proc greenhouse::rule {points} {
    variable rules
    if {[info exists rules($points)]} {
        return $rules($points)
    }
    set rule {}
    for {set i 1} {$i <= $points} {incr i} {
        set x [expr {cos(acos(-1)*($i - 0.25)/($points + 0.5))}]
        for {set step 0} {$step < 100} {incr step} {
            set previous 1.0
            set value $x
            for {set order 2} {$order <= $points} {incr order} {
                set next [expr {((2*$order - 1)*$x*$value - ($order - 1)*$previous)/$order}]
                set previous $value
                set value $next
            }
            set slope [expr {$points*($x*$value - $previous)/($x*$x - 1)}]
            set change [expr {$value/$slope}]
            set x [expr {$x - $change}]
            if {abs($change) < 1e-16} {
                break
            }
        }
        lappend rule $x [expr {2/((1 - $x*$x)*$slope*$slope)}]
    }
    set rules($points) $rule
    return $rule
}

# panel edges on [0, 1/2], halved towards 0
proc greenhouse::edges {levels} {
    set edges {0.0}
    for {set level $levels} {$level >= 1} {incr level -1} {
        lappend edges [expr {0.5**$level}]
    }
    return $edges
}

proc greenhouse::parallel {a b} {
    variable mu0
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set la [length $a]
    set ux [expr {($ax2 - $ax1)/$la}]
    set uy [expr {($ay2 - $ay1)/$la}]

    # b's ends on a's axis, a from 0 to la
    set b1 [expr {($bx1 - $ax1)*$ux + ($by1 - $ay1)*$uy}]
    set b2 [expr {($bx2 - $ax1)*$ux + ($by2 - $ay1)*$uy}]
    set distance [expr {abs(($bx1 - $ax1)*$uy - ($by1 - $ay1)*$ux)}]

    if {$distance <= 1e-12*($la + [length $b])} {
        if {max(0.0, min($b1, $b2)) < min($la, max($b1, $b2))} {
            error "greenhouse: collinear segments overlap, their mutual inductance is infinite"
        }

        # The log of the distance cancels between the four terms of collinear segments.
        set terms {}
        foreach u [list [expr {$la - $b1}] [expr {-$b1}] [expr {$la - $b2}] [expr {-$b2}]] {
            lappend terms [expr {$u == 0 ? 0.0 : abs($u)*log(abs($u)) - abs($u)}]
        }
    } else {
        set terms {}
        foreach u [list [expr {$la - $b1}] [expr {-$b1}] [expr {$la - $b2}] [expr {-$b2}]] {
            lappend terms [expr {$u*asinh($u/$distance) - hypot($u, $distance)}]
        }
    }
    lassign $terms first second third fourth
    return [expr {$mu0/(4*acos(-1))*($first - $second - $third + $fourth)}]
}

# Double integral of ds dt / r over two straight filaments: exact over b, Gauss-Legendre over a
# on panels that halve towards a's ends, where a corner shared with b makes the integrand
# logarithmic. Each half of a is measured from its own end, so that a shared corner stays
# exact however close a point comes to it.
proc greenhouse::neumann {a b points levels} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set la [length $a]
    set lb [length $b]
    set ux [expr {($bx2 - $bx1)/$lb}]
    set uy [expr {($by2 - $by1)/$lb}]
    set rule [rule $points]
    set edges [edges $levels]

    set sum 0.0
    foreach {endx endy inwardx inwardy} [list \
            $ax1 $ay1 [expr {$ax2 - $ax1}] [expr {$ay2 - $ay1}] \
            $ax2 $ay2 [expr {$ax1 - $ax2}] [expr {$ay1 - $ay2}]] {
        set x1 [expr {$bx1 - $endx}]
        set y1 [expr {$by1 - $endy}]
        set x2 [expr {$bx2 - $endx}]
        set y2 [expr {$by2 - $endy}]
        foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
            set middle [expr {($low + $high)/2}]
            set half [expr {($high - $low)/2}]
            foreach {node weight} $rule {

                # end panel squared, so that a log at the end becomes u log u
                if {$low == 0} {
                    set u [expr {(1 + $node)/2}]
                    set fraction [expr {$high*$u*$u}]
                    set weight [expr {$weight*$high*$u}]
                } else {
                    set fraction [expr {$middle + $half*$node}]
                    set weight [expr {$weight*$half}]
                }

                set start [expr {($x1 - $fraction*$inwardx)*$ux + ($y1 - $fraction*$inwardy)*$uy}]
                set end [expr {($x2 - $fraction*$inwardx)*$ux + ($y2 - $fraction*$inwardy)*$uy}]
                if {abs($start) < abs($end)} {
                    set height [expr {abs(($x1 - $fraction*$inwardx)*$uy - ($y1 - $fraction*$inwardy)*$ux)}]
                } else {
                    set height [expr {abs(($x2 - $fraction*$inwardx)*$uy - ($y2 - $fraction*$inwardy)*$ux)}]
                }

                if {$height > 0} {
                    set inner [expr {asinh($end/$height) - asinh($start/$height)}]
                } elseif {$start > 0} {
                    set inner [expr {log($end/$start)}]
                } elseif {$end < 0} {
                    set inner [expr {log($start/$end)}]
                } else {
                    error "greenhouse: a point of one segment lies on the other, their mutual inductance is infinite"
                }
                set sum [expr {$sum + $weight*$inner}]
            }
        }
    }
    return [expr {$sum*$la}]
}

proc greenhouse::mutual {a b {levels ""}} {
    variable mu0
    variable points
    if {$levels eq ""} {
        set levels $greenhouse::levels
    }
    set la [length $a]
    set lb [length $b]
    if {!($la > 0 && $lb > 0)} {
        error "greenhouse: a segment has no length"
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set cosine [expr {(($ax2 - $ax1)*($bx2 - $bx1) + ($ay2 - $ay1)*($by2 - $by1))/($la*$lb)}]
    set sine [expr {(($ax2 - $ax1)*($by2 - $by1) - ($ay2 - $ay1)*($bx2 - $bx1))/($la*$lb)}]
    if {abs($sine) < 1e-9} {
        return [parallel $a $b]
    }
    if {abs($cosine) < 1e-12} {
        return 0.0
    }
    return [expr {$mu0/(4*acos(-1))*$cosine*[neumann $a $b $points $levels]}]
}

proc greenhouse::inductance {w s d turns} {
    variable thickness
    lassign [geometry $w $s $d $turns] w s d turns
    set segments [segments $w $s $d $turns]
    set total 0.0
    foreach segment $segments {
        set total [expr {$total + [self [length $segment] $w $thickness]}]
    }
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2*[mutual [lindex $segments $i] [lindex $segments $j]]}]
        }
    }
    return $total
}
