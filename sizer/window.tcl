# The compensation window of the architecture (sections Bias and trim,
# Compensation window, fc centring): the block's figures at one corner and
# temperature as a function of the pair current, its four bounds on r, the
# calibration on the absorption a and the window over every crossing.
# A "setup" holds the passive solution of one design at one corner and
# temperature (sizer/block.tcl); the pair current is what moves.

namespace eval window {
    variable pi [expr {acos(-1)}]
    # the tt fc target and window of the architecture's section fc centring
    variable fc_target 7.96e9
    # margin kept to the -3 dB passband rows, dB, from the configuration
    variable passband 0.0
    variable fc_window {7.883e9 8.038e9}
    # decay rate at which a mode's envelope falls to a tenth in 50 ns
    variable decay [expr {log(10)/50e-9}]
    variable margin 0.03
    # bisection steps on the current for a bound, 0.2 % in current over a decade
    variable steps 10
    # the lowest r at which the bounds are sought; a depth bound below it is reported as it
    variable least_r 0.05
    # and the highest, as far as the pair reaches
    variable most_r 1.5
    # a mode that decays faster than this (1/s) is left once Newton's steps reach it
    variable damped 1e9
    # the ac bench's sweep: 1001 points from 4 to 14 GHz
    variable sweep {4e9 14e9 1001}
    # the passive solution's grid, that of the settling solutions over the whole
    # sweep, and the search window of the Definitions
    variable grid 80e6
    variable settle_grid 80e6
    variable search {5e9 11.5e9}
    variable open_ports 10e3
    # resistor corners of cornerRES (rhigh, rppd over typical) and temperature
    # coefficients of the kit's process specification
    variable resistors {typical {1.0 1.0} bcs {0.75 0.9} wcs {1.25 1.1}}
    variable tc {rhigh -2300e-6 rppd 170e-6}
}

proc window::frequencies {from to step} {
    set count [expr {int(round(($to - $from)/$step))}]
    set list {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend list [expr {$from + $i*$step}]
    }
    return $list
}

# Passive solutions of a design at one corner and temperature: terminated on
# the real axis for the responses, and for the settling bounds terminated and
# with open ports on the line Re s = -decay over the whole sweep. A band
# {from to} limits the responses to part of the sweep, and settle 0 leaves the
# settling solutions out, for the network's sizing.
proc window::setup {design corner temp {band {}} {settle 1}} {
    variable grid
    variable settle_grid
    variable open_ports
    variable sweep
    variable decay
    lassign [expr {[llength $band] ? $band : $sweep}] from to
    set values [block::passive_corner $corner]
    set tank [dict merge [dict get $design tank] [dict create metal [dict get $values metal] temp $temp \
        mim [dict get $values mim]]]
    set setup [dict create design $design corner $corner temp $temp tank $tank \
        mim [dict get $values mim] rhigh [dict get $values rhigh] from $from grid $grid \
        terminated [block::kernels $design $corner $temp [frequencies $from $to $grid] 50.0]]
    if {$settle} {
        lassign $sweep low high
        foreach {name ports} [list kick 50.0 open $open_ports] {
            dict set setup $name [block::kernels $design $corner $temp [frequencies $low $high $settle_grid] $ports $decay]
        }
    }
    dict set setup fc0 [dict get [tank::peak $tank [state $setup 0]] fc]
    dict set setup net0 [size::net $tank [state $setup 0] [dict get $setup fc0]]
    dict set setup centre [dict get $setup fc0]
    dict set setup extra 0.0
    return $setup
}

# A part whose tanks have q times the model's Q0: each tank gets the conductance
# that takes its loss from G0 to G0/q, G0 being the tank's own at its resonance
proc window::quality {setup q} {
    dict set setup extra [expr {[dict get $setup net0]*(1.0/$q - 1.0)}]
    return $setup
}

# The block's own fc at a current, from the least |Sdd21| of the solved grid,
# for the centre of the depth figures
proc window::recentre {setup current} {
    set setup [centre_least $setup $current]
    dict set setup centre [dict get [depth $setup $current] fc]
    return $setup
}

# The centre at the least |Sdd21| of the solved grid inside 5 to 11.5 GHz
proc window::centre_least {setup current} {
    set from [dict get $setup from]
    set step [dict get $setup grid]
    set count [llength [dict get $setup terminated]]
    set frequencies [frequencies [expr {max($from, 5e9)}] [expr {min($from + ($count - 1)*$step, 11.5e9)}] $step]
    lassign [respond $setup $current $frequencies] s21
    set least [lsearch -exact $s21 [tcl::mathfunc::min {*}$s21]]
    dict set setup centre [lindex $frequencies $least]
    return $setup
}

proc window::state {setup current} {
    set pair [dict get $setup design pair]
    return [pair::state [dict get $pair nmos] [dict get $pair pmos] $current [dict get $setup corner] \
        [dict get $setup temp] [dict get $pair ck] [dict get $pair rb] [dict get $setup mim] [dict get $setup rhigh]]
}

# The compensation ratio of the tank alone, 1 - G(on)/G(off) at its resonance,
# each with a part's extra loss
proc window::ratio {setup current} {
    set extra [dict get $setup extra]
    set net [size::net [dict get $setup tank] [state $setup $current] [dict get $setup fc0]]
    return [expr {1 - ($net + $extra)/([dict get $setup net0] + $extra)}]
}

# r, or the highest r that the pair reaches below it
proc window::reachable {setup r} {
    return [expr {min($r, 0.999*[ratio $setup 2e-3])}]
}

# The pair current a side at which the tank alone reaches ratio r: bisection on
# the logarithm of the current until both ends of the bracket have been
# evaluated, then false position (Illinois). The lowest current is never
# evaluated, since the device tables end above it when hot.
proc window::current_for {setup r} {
    set low [expr {log(1e-7)}]
    set high [expr {log(2e-3)}]
    set f_high [expr {[ratio $setup 2e-3] - $r}]
    if {$f_high < 0} {
        error "window: the pair cannot reach r = $r at [dict get $setup corner], [dict get $setup temp] C"
    }
    set f_low ""
    set side 0
    set previous inf
    for {set i 0} {$i < 80} {incr i} {
        if {$f_low eq ""} {
            set middle [expr {0.5*($low + $high)}]
        } else {
            set middle [expr {$low - $f_low*($high - $low)/($f_high - $f_low)}]
        }
        set f [expr {[ratio $setup [expr {exp($middle)}]] - $r}]
        if {$f < 0} {
            set low $middle
            if {$side == -1 && $f_low ne ""} {
                set f_high [expr {$f_high/2}]
            }
            set f_low $f
            set side -1
        } else {
            set high $middle
            set f_high $f
            if {$side == 1 && $f_low ne ""} {
                set f_low [expr {$f_low/2}]
            }
            set side 1
        }
        if {abs($middle - $previous) < 1e-10 || $f == 0 || $high - $low < 1e-10} {
            return [expr {exp($middle)}]
        }
        set previous $middle
    }
    error "window: the current for r = $r did not settle in 80 steps at [dict get $setup corner], [dict get $setup temp] C"
}

# Responses at frequencies: lists of |Sdd21|, |Sdd11|, of the complex
# observations {Vd(out) Vd(in) Z(A) Z(B)}, and of det(I + M D)
proc window::respond {setup current frequencies} {
    set kernels [dict get $setup terminated]
    set from [dict get $setup from]
    set step [dict get $setup grid]
    set last [expr {[llength $kernels] - 1}]
    set state [state $setup $current]
    set s21 {}
    set s11 {}
    set z {}
    set determinants {}
    foreach frequency $frequencies {
        set position [expr {($frequency - $from)/$step}]
        if {$position < -1e-9 || $position > $last + 1e-9} {
            error "window: $frequency Hz lies outside the solved grid"
        }
        set kernel [block::at $kernels $position]
        set y [block::cadd [pair::y $state $frequency] [list [dict get $setup extra] 0.0]]
        lassign [block::respond $kernel $y $y] out in tanks det
        lappend s21 [expr {hypot([lindex $out 0], [lindex $out 1])}]
        lappend s11 [expr {hypot([lindex $in 0], [lindex $in 1])}]
        lappend z [list $out [block::cadd $in {1.0 0.0}] [lindex $tanks 0] [lindex $tanks 3]]
        lappend determinants $det
    }
    return [list $s21 $s11 $z $determinants]
}

# Every ac figure of the Definitions at a current, from the ac bench's sweep
proc window::figures {setup current} {
    variable sweep
    set frequencies [frequencies {*}[lrange $sweep 0 1] [expr {([lindex $sweep 1] - [lindex $sweep 0])/([lindex $sweep 2] - 1)}]]
    lassign [respond $setup $current $frequencies] s21 s11
    set figures [ac::figures $frequencies $s21 $s11]
    dict set figures s21_edge_db [expr {max([ac::db [lindex $s21 0]], [ac::db [lindex $s21 end]])}]
    return $figures
}

# The sweep's points from lo to hi
proc window::points {lo hi} {
    variable sweep
    lassign $sweep from to count
    set step [expr {($to - $from)/($count - 1)}]
    set first [expr {int(ceil(($lo - $from)/$step - 1e-9))}]
    set last [expr {int(floor(($hi - $from)/$step + 1e-9))}]
    set list {}
    for {set i [expr {max(0, $first)}]} {$i <= min($last, $count - 1)} {incr i} {
        lappend list [expr {$from + $i*$step}]
    }
    return $list
}

# The absorption a at a current, with fc given (fc is kept from the first sweep of a search)
proc window::absorption {setup current fc} {
    set frequencies [points [expr {0.85*$fc - 20e6}] [expr {1.15*$fc + 20e6}]]
    lassign [respond $setup $current $frequencies] s21 s11
    return [ac::absorption $frequencies $s21 $s11 [expr {0.85*$fc}] [expr {1.15*$fc}]]
}

# Depth figures near fc, from the sweep's points between 0.75 and 1.25 of the
# setup's centre: fc, s21 at fc, 0.85 fc and 1.15 fc, the bands and the
# 10-dB stopband share in percent
proc window::depth {setup current} {
    set centre [dict get $setup centre]
    set top [expr {[dict get $setup from] + ([llength [dict get $setup terminated]] - 1)*[dict get $setup grid]}]
    set frequencies [points [expr {max(0.75*$centre, [dict get $setup from])}] [expr {min(1.25*$centre, $top)}]]
    lassign [respond $setup $current $frequencies] s21
    set db [lmap m $s21 {ac::db $m}]
    lassign [ac::crossings $frequencies $db] crossings bands
    if {$bands == 0} {
        set least [lsearch -exact $db [tcl::mathfunc::min {*}$db]]
        set fc [lindex $frequencies $least]
    } else {
        set fc [expr {sqrt([lindex $crossings 0]*[lindex $crossings end])}]
    }
    set result [dict create fc $fc bands $bands \
        stop10 [expr {$bands ? 100*([lindex $crossings end] - [lindex $crossings 0])/$fc : 0.0}]]
    foreach {name factor} {s21_fc 1 s21_lo 0.85 s21_hi 1.15} {
        dict set result $name [ac::at [expr {$factor*$fc}] $frequencies $db]
    }
    return $result
}

# Whether the depth rows hold: -15 dB at fc, -3 dB at 0.85 and 1.15 fc with the
# configuration's passband margin, one band
proc window::deep {figures} {
    variable passband
    set least [expr {-3 + $passband}]
    return [expr {[dict get $figures s21_fc] <= -15 && [dict get $figures s21_lo] >= $least \
        && [dict get $figures s21_hi] >= $least && [dict get $figures bands] == 1}]
}

# The phase of det(I + M D) summed along the line Re s = -decay over the
# sweep, M the passive impedance matrix between the tanks there and D
# the pairs' admittances
proc window::phase {setup current which} {
    set admittance [list window::pair_y [state $setup $current] [list [dict get $setup extra] 0.0]]
    return [winding [dict get $setup $which] $admittance]
}

proc window::pair_y {state extra s} {
    return [block::cadd [pair::y_s $state $s] $extra]
}

# The phase of det(I + M D) along kernels solved at s = -decay + j omega, with
# the pairs' admittance from the command prefix admittance, given s. A step
# that turns by more than pi/4 is halved, on kernels interpolated between the
# grid's points.
proc window::winding {kernels admittance} {
    set values [lmap kernel $kernels {turn $kernel $admittance}]
    set total 0.0
    for {set i 1} {$i < [llength $kernels]} {incr i} {
        set total [expr {$total + [arc $kernels [expr {$i - 1}] $i \
            [lindex $values [expr {$i - 1}]] [lindex $values $i] $admittance 0]}]
    }
    return $total
}

# The argument of det(I + M D) at one kernel
proc window::turn {kernel admittance} {
    variable pi
    variable decay
    set y [{*}$admittance [list [expr {-$decay}] [expr {2*$pi*[dict get $kernel frequency]}]]]
    lassign [block::respond $kernel $y $y] - - - det
    return [expr {atan2([lindex $det 1], [lindex $det 0])}]
}

# The phase turned between two positions on the grid of kernels
proc window::arc {kernels p0 p1 a0 a1 admittance depth} {
    variable pi
    set step [expr {$a1 - $a0 - 2*$pi*round(($a1 - $a0)/(2*$pi))}]
    if {abs($step) <= $pi/4 || $depth >= 8} {
        if {abs($step) > $pi/2} {
            error "window: the phase of the determinant cannot be followed near [format %.4g [expr {[dict get [block::at $kernels $p0] frequency]/1e9}]] GHz"
        }
        return $step
    }
    set middle [expr {0.5*($p0 + $p1)}]
    set am [turn [block::at $kernels $middle] $admittance]
    incr depth
    return [expr {[arc $kernels $p0 $middle $a0 $am $admittance $depth] + [arc $kernels $middle $p1 $am $a1 $admittance $depth]}]
}

# The number of modes that have crossed the line Re s = -decay, against the
# pair off. Each zero of the determinant left of the line adds pi to the
# phase along it and each one right of it takes pi off.
proc window::crossed {setup current which} {
    variable pi
    if {![dict exists $setup phase0 $which]} {
        error "window: the setup has no phase with the pair off; use window::settling first"
    }
    # a zero too close to the line to follow decays at the bound: count it as crossed
    if {[catch {phase $setup $current $which} phase]} {
        if {[string match "window: the phase of the determinant cannot be followed*" $phase]} {
            return 1
        }
        return -code error -errorinfo $::errorInfo $phase
    }
    return [expr {int(round(([dict get $setup phase0 $which] - $phase)/(2*$pi)))}]
}

# The setup with the phase of the pair off, for crossed
proc window::settling {setup} {
    foreach which {kick open} {
        dict set setup phase0 $which [phase $setup 0 $which]
    }
    return $setup
}

# Bisection on the current for the edge of a condition that holds at low and
# fails at high (or the other way round with sense -1)
proc window::edge {low high test} {
    variable steps
    for {set i 0} {$i < $steps} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        if {[{*}$test $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low*$high)}]
}

proc window::shallow {setup current} {
    return [expr {![deep [depth $setup $current]]}]
}
proc window::settles {setup which current} {
    return [expr {[crossed $setup $current $which] == 0}]
}
proc window::whole {setup current} {
    return [expr {[dict get [depth $setup $current] bands] <= 1}]
}

# The four bounds on r at one corner and temperature, each with the current
# a side at which it lies, and "above" or "below" where the bound lies past
# the searched range of r
proc window::bounds {setup} {
    variable least_r
    set low [current_for $setup $least_r]
    variable most_r
    set high [current_for $setup [reachable $setup $most_r]]
    set bounds {}
    set setup [settling $setup]
    foreach {name test} [list kick [list settles $setup kick] open [list settles $setup open]] {
        if {![{*}$test $low]} {
            error "window: a mode does not settle at r = $least_r ([dict get $setup corner], [dict get $setup temp] C, $name)"
        }
        if {[{*}$test $high]} {
            dict set bounds $name [list [ratio $setup $high] $high above]
        } else {
            set current [edge $low $high [list window::settles $setup $name]]
            dict set bounds $name [list [ratio $setup $current] $current]
        }
    }
    set top [lindex [dict get $bounds kick] 1]
    if {[shallow $setup $top]} {
        dict set bounds depth [list inf $top]
    } elseif {![shallow $setup $low]} {
        dict set bounds depth [list $least_r $low below]
    } else {
        set current [edge $low $top [list window::shallow $setup]]
        dict set bounds depth [list [ratio $setup $current] $current]
    }
    set from [lindex [dict get $bounds depth] 1]
    if {$from >= $top || [whole $setup $top]} {
        dict set bounds split [list [ratio $setup $top] $top above]
    } else {
        set current [edge $from $top [list window::whole $setup]]
        dict set bounds split [list [ratio $setup $current] $current]
    }
    return $bounds
}
