package require math::complexnumbers

namespace eval tank {
    namespace path ::math::complexnumbers
    variable pi [expr {acos(-1)}]
    variable sheets {typical {0.018 0.011} bcs {0.015 0.007} wcs {0.021 0.015}}
}

# A tank is a dict: spiral {w s d turns lead}, ct (side of each MIM), wire (F across it),
# temp and metal (typical, bcs or wcs), and optionally mim, the MIM corner's factor.
proc tank::elements {tank} {
    variable sheets
    lassign [dict get $tank spiral] w s d turns lead
    lassign [dict get $sheets [dict get $tank metal]] rsh1 rsh2
    return [spiral::elements $w $s $d $turns -lead $lead -temp [dict get $tank temp] -rsh1 $rsh1 -rsh2 $rsh2]
}

proc tank::series {a b} {
    return [/ [* $a $b] [+ $a $b]]
}

# One cap_cmim of side a at frequency, with its series resistance; scale is the
# MIM corner's factor on area and edge capacitance (0.9 at bcs, 1.1 at wcs)
proc tank::mim {side frequency {scale 1}} {
    variable pi
    set c [expr {$scale*[kit::mim $side]}]
    set r [dict get [kit::numbers] mim_series]
    set omega [expr {2*$pi*$frequency}]
    return [/ [complex 0 [expr {$omega*$c}]] [complex 1 [expr {$omega*$c*$r}]]]
}

# Admittance across the spiral's ports, driven differentially with sub on ground
proc tank::spiral_y {elements frequency} {
    variable pi
    dict with elements {}
    set omega [expr {2*$pi*$frequency}]
    set branch [/ [complex 1 0] [complex $r1 [expr {$omega*$l1}]]]
    set shunt [series [complex 0 [expr {$omega*$cox/2}]] [complex [expr {1/$rsub}] [expr {$omega*$csub}]]]
    return [+ [+ $branch [complex 0 [expr {$omega*$cs}]]] [/ $shunt [complex 2 0]]]
}

# The whole tank with a pair state (pair::state, or {} for no pair)
proc tank::y {tank pair frequency {elements ""}} {
    variable pi
    if {$elements eq ""} {
        set elements [elements $tank]
    }
    set omega [expr {2*$pi*$frequency}]
    set y [spiral_y $elements $frequency]
    set scale [expr {[dict exists $tank mim] ? [dict get $tank mim] : 1}]
    set ct [mim [dict get $tank ct] $frequency $scale]
    set y [+ $y [+ $ct $ct]]
    set y [+ $y [complex 0 [expr {$omega*[dict get $tank wire]}]]]
    if {[dict size $pair]} {
        set y [+ $y [pair::y $pair $frequency]]
    }
    return $y
}

proc tank::z {tank pair frequency elements} {
    return [expr {1/[mod [y $tank $pair $frequency $elements]]}]
}

# Peak of |Z| and its -3 dB width, as the tank_ac bench reads them
proc tank::peak {tank pair {from 4e9} {to 14e9}} {
    set elements [elements $tank]
    set best $from
    set largest 0
    set points 101
    for {set i 0} {$i < $points} {incr i} {
        set frequency [expr {$from + ($to - $from)*$i/($points - 1)}]
        set z [z $tank $pair $frequency $elements]
        if {$z > $largest} {
            set largest $z
            set best $frequency
        }
    }
    if {$best == $from || $best == $to} {
        error "tank: the peak of |Z| lies at the edge of $from to $to Hz"
    }
    set step [expr {($to - $from)/($points - 1)}]
    set low [expr {$best - $step}]
    set high [expr {$best + $step}]
    set golden [expr {(sqrt(5) - 1)/2}]
    for {set i 0} {$i < 50} {incr i} {
        set a [expr {$high - $golden*($high - $low)}]
        set b [expr {$low + $golden*($high - $low)}]
        if {[z $tank $pair $a $elements] > [z $tank $pair $b $elements]} {
            set high $b
        } else {
            set low $a
        }
    }
    set fc [expr {($low + $high)/2}]
    set peak [z $tank $pair $fc $elements]
    set edge [expr {$peak/sqrt(2)}]
    set sides {}
    foreach far [list $from $to] {
        if {[z $tank $pair $far $elements] >= $edge} {
            error "tank: |Z| stays above its -3 dB level out to $far Hz"
        }
        set near $fc
        for {set i 0} {$i < 40} {incr i} {
            set middle [expr {($near + $far)/2}]
            if {[z $tank $pair $middle $elements] >= $edge} {
                set near $middle
            } else {
                set far $middle
            }
        }
        lappend sides [expr {($near + $far)/2}]
    }
    lassign $sides below above
    return [dict create fc $fc zpeak $peak q [expr {$fc/($above - $below)}] below $below above $above]
}
