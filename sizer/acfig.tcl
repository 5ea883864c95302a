# The ac figures of the architecture's Definitions, and the stopband absorption a
# of its section Bias and trim, from a sampled differential response: the sweep's
# frequencies in Hz and the linear magnitudes |Sdd21| and |Sdd11| at them.
# The sizer's network and the ac bench are to use the same definitions.

namespace eval ac {
    # search window for the -10 dB bands and the minimum
    variable window {5e9 11.5e9}
}

proc ac::check_response {frequencies s21 s11} {
    set count [llength $frequencies]
    if {$count < 3} {
        error "ac: a response needs at least three frequencies, not $count"
    }
    if {[llength $s21] != $count || [llength $s11] != $count} {
        error "ac: [llength $s21] values of |Sdd21| and [llength $s11] of |Sdd11| for $count frequencies"
    }
    set last 0.0
    foreach f $frequencies {
        if {![string is double -strict $f] || !($f > $last && $f < 1e15)} {
            error "ac: frequency $f is not a number above the one before"
        }
        set last $f
    }
    foreach value [concat $s21 $s11] {
        if {![string is double -strict $value] || !($value >= 0 && $value < 1e6)} {
            error "ac: magnitude $value is not a finite number of zero or more"
        }
    }
}

proc ac::db {magnitude} {
    return [expr {20*log10(max($magnitude, 1e-30))}]
}

# Linear interpolation of ys at x; x must lie within xs
proc ac::at {x xs ys} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "ac: [format %.6g $x] Hz lies outside the sweep, [format %.6g $first] to [format %.6g $last] Hz"
    }
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Samples of ys between lo and hi, with the interpolated ends: two lists, x and y
proc ac::span {lo hi xs ys} {
    set px [list $lo]
    set py [list [at $lo $xs $ys]]
    foreach x $xs y $ys {
        if {$x > $lo && $x < $hi} {
            lappend px $x
            lappend py $y
        }
    }
    lappend px $hi
    lappend py [at $hi $xs $ys]
    return [list $px $py]
}

# Absorbed fraction 1 - |Sdd11|^2 - |Sdd21|^2 integrated from lo to hi (trapezoids on
# the samples), less the straight line through its two end values, in MHz
proc ac::absorption {frequencies s21 s11 lo hi} {
    check_response $frequencies $s21 $s11
    if {!($lo < $hi)} {
        error "ac: the absorption needs lo below hi"
    }
    set absorbed [lmap a $s21 b $s11 {expr {1 - $a*$a - $b*$b}}]
    lassign [span $lo $hi $frequencies $absorbed] px py
    set sum 0.0
    for {set i 1} {$i < [llength $px]} {incr i} {
        set sum [expr {$sum + 0.5*([lindex $py $i] + [lindex $py [expr {$i - 1}]])*([lindex $px $i] - [lindex $px [expr {$i - 1}]])}]
    }
    set line [expr {0.5*([lindex $py 0] + [lindex $py end])*($hi - $lo)}]
    return [expr {($sum - $line)/1e6}]
}

# The -10 dB crossings of a response in dB, interpolated, and the number of
# bands below -10 dB that begin inside it
proc ac::crossings {xs ys} {
    set crossings {}
    set bands 0
    for {set i 1} {$i < [llength $ys]} {incr i} {
        set y0 [lindex $ys [expr {$i - 1}]]
        set y1 [lindex $ys $i]
        if {($y0 >= -10) != ($y1 >= -10)} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set x1 [lindex $xs $i]
            lappend crossings [expr {$x0 + (-10 - $y0)*($x1 - $x0)/($y1 - $y0)}]
            if {$y1 < -10} {
                incr bands
            }
        }
    }
    return [list $crossings $bands]
}

# Every ac figure of the Definitions that a response gives, as a dict; an error where
# the Definitions say a bench fails or where the response cannot be read
proc ac::figures {frequencies s21 s11} {
    variable window
    check_response $frequencies $s21 $s11
    lassign $window low high
    if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
        error "ac: the sweep does not hold the search window of $low to $high Hz"
    }
    set db21 [lmap m $s21 {db $m}]
    set db11 [lmap m $s11 {db $m}]
    lassign [span $low $high $frequencies $db21] wx wy

    # the minimum, which must not sit at an edge of the window
    set least 0
    for {set i 1} {$i < [llength $wy]} {incr i} {
        if {[lindex $wy $i] < [lindex $wy $least]} {
            set least $i
        }
    }
    if {$least == 0 || $least == [llength $wy] - 1} {
        error "ac: the minimum of |Sdd21| lies at the edge of the search window, at [format %.6g [lindex $wx $least]] Hz"
    }

    # -10 dB crossings and bands
    if {[lindex $wy 0] < -10 || [lindex $wy end] < -10} {
        error "ac: a -10 dB band of |Sdd21| reaches the edge of the search window"
    }
    lassign [crossings $wx $wy] crossings bands
    if {$bands > 0} {
        set lo [lindex $crossings 0]
        set hi [lindex $crossings end]
        set fc [expr {sqrt($lo*$hi)}]
        set stop [expr {100*($hi - $lo)/$fc}]
        lassign [span $lo $hi $frequencies $db21] - inside
        set worst [tcl::mathfunc::max {*}$inside]
    } else {
        set fc [lindex $wx $least]
        set stop 0.0
        set worst [lindex $wy $least]
    }
    foreach factor {0.7 1.3} {
        set f [expr {$factor*$fc}]
        if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
            error "ac: $factor x fc, [format %.6g $f] Hz, lies outside the sweep"
        }
    }
    set pass {}
    foreach {a b} {0.7 0.85 1.15 1.3} {
        lassign [span [expr {$a*$fc}] [expr {$b*$fc}] $frequencies $db11] - values
        lappend pass {*}$values
    }
    return [dict create \
        fc_ghz [expr {$fc/1e9}] \
        s21_fc_db [at $fc $frequencies $db21] \
        s21_lo_db [at [expr {0.85*$fc}] $frequencies $db21] \
        s21_hi_db [at [expr {1.15*$fc}] $frequencies $db21] \
        bands10 $bands \
        stop10_pct $stop \
        worst_stop_db $worst \
        s11_pass_db [tcl::mathfunc::max {*}$pass] \
        s11_stop_db [at $fc $frequencies $db11] \
        a_mhz [absorption $frequencies $s21 $s11 [expr {0.85*$fc}] [expr {1.15*$fc}]]]
}
