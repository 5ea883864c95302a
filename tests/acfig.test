package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require shrnotch

# Synthetic responses: resonators from the line to ground across a matched line
# of 100 ohm differential, each a series R, L, C: Z = R + j*K*x with K = 4*pi*L,
# and x = f - f0 in Hz for the narrowband form, or x = 8 GHz*ln(f/f0) for the form
# that is symmetric in log f. A resonator is {f0 R K}. With Y the sum of 1/Z,
# S21 = 2/(2 + Y*Z0) and S11 = -Y*Z0/(2 + Y*Z0).
set z0 100.0

proc response {frequencies resonators {form linear}} {
    global z0
    set s21 {}
    set s11 {}
    foreach f $frequencies {
        set g 0.0
        set b 0.0
        foreach resonator $resonators {
            lassign $resonator f0 r k
            set x [expr {$form eq "linear" ? $f - $f0 : 8e9*log($f/$f0)}]
            set reactance [expr {$k*$x}]
            set m2 [expr {$r*$r + $reactance*$reactance}]
            set g [expr {$g + $r/$m2}]
            set b [expr {$b - $reactance/$m2}]
        }
        set re [expr {2 + $g*$z0}]
        set im [expr {$b*$z0}]
        set d2 [expr {$re*$re + $im*$im}]
        lappend s21 [expr {2/sqrt($d2)}]
        lappend s11 [expr {$z0*sqrt($g*$g + $b*$b)/sqrt($d2)}]
    }
    return [list $s21 $s11]
}

proc sweep {start stop count {spacing linear}} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        if {$spacing eq "log"} {
            lappend out [expr {$start*pow($stop/$start, double($i)/($count - 1))}]
        } else {
            lappend out [expr {$start + ($stop - $start)*double($i)/($count - 1)}]
        }
    }
    return $out
}

proc figures_of {frequencies resonators {form linear}} {
    lassign [response $frequencies $resonators $form] s21 s11
    return [ac::figures $frequencies $s21 $s11]
}

# The reactance slope of a series resonator near f0 is 4*pi*L; L = 10 nH gives a
# -10 dB band about 3.5 % wide for a 20 dB dip
set k [expr {4*acos(-1)*10e-9}]
set fine [sweep 4e9 14e9 20001]

# Resistance for a dip of the given depth in dB: |S21| = 2R/(2R + Z0) at f0
proc resistance {depth} {
    global z0
    set t [expr {pow(10, -$depth/20.0)}]
    return [expr {$t*$z0/(2*(1 - $t))}]
}

test acfig-one-band-fc-from-crossings {one resonator 20 dB deep at 8 GHz: one band, fc the geometric mean of its crossings in closed form} -body {
    set g [resistance 20]
    set figures [figures_of $fine [list [list 8e9 $g $k]]]
    # |S21|^2 = 4(R^2 + X^2)/((2R + Z0)^2 + 4X^2) = 0.1 at the crossings
    set delta [expr {sqrt((0.1*(2*$g + $z0)**2 - 4*$g*$g)/3.6)/$k}]
    set closed [expr {sqrt((8e9 - $delta)*(8e9 + $delta))/1e9}]
    list [dict get $figures bands10] [expr {abs([dict get $figures fc_ghz]/$closed - 1) < 1e-6}] \
        [format %.2f [dict get $figures s21_fc_db]] [expr {abs([dict get $figures stop10_pct] - 100*2*$delta/($closed*1e9)) < 1e-3}]
} -result {1 1 -20.00 1}

test acfig-two-bands {two resonators 20 dB deep at 7 and 9 GHz give two separate -10 dB bands} -body {
    set g [resistance 20]
    dict get [figures_of $fine [list [list 7e9 $g $k] [list 9e9 $g $k]]] bands10
} -result 2

test acfig-dip-just-short-of-10-db {a dip of 9.99 dB gives no band and fc at its minimum} -body {
    set figures [figures_of $fine [list [list 8e9 [resistance 9.99] $k]]]
    list [dict get $figures bands10] [format %.4f [dict get $figures fc_ghz]] [dict get $figures stop10_pct]
} -result {0 8.0000 0.0}

test acfig-dip-just-past-10-db {a dip of 10.01 dB gives one band} -body {
    dict get [figures_of $fine [list [list 8e9 [resistance 10.01] $k]]] bands10
} -result 1

test acfig-no-band-deeper-dip-either-order {without a -10 dB band, fc is the minimum of the deeper of two dips of 8 and 6 dB, in either order; each resonator pulls the other's minimum by about 13 MHz, so fc is held within 50 MHz of 7 or 9 GHz} -body {
    set one [figures_of $fine [list [list 7e9 [resistance 8] $k] [list 9e9 [resistance 6] $k]]]
    set two [figures_of $fine [list [list 7e9 [resistance 6] $k] [list 9e9 [resistance 8] $k]]]
    list [dict get $one bands10] [expr {abs([dict get $one fc_ghz] - 7) < 0.05}] \
        [dict get $two bands10] [expr {abs([dict get $two fc_ghz] - 9) < 0.05}]
} -result {0 1 0 1}

test acfig-minimum-at-the-edge-fails {a resonator above the search window leaves the minimum at its edge} -body {
    figures_of $fine [list [list 12.5e9 [resistance 20] $k]]
} -returnCodes error -match glob -result {ac: the minimum of |Sdd21| lies at the edge of the search window*}

test acfig-high-edge-outside-the-sweep-fails {fc at 9.5 GHz on a sweep that ends at 11.6 GHz leaves 1.3 x fc outside it} -body {
    figures_of [sweep 4e9 11.6e9 5001] [list [list 9.5e9 [resistance 20] $k]]
} -returnCodes error -match glob -result {ac: 1.3 x fc*lies outside the sweep}

test acfig-low-edge-outside-the-sweep-fails {fc at 6 GHz on a sweep that starts at 4.5 GHz leaves 0.7 x fc outside it} -body {
    figures_of [sweep 4.5e9 14e9 5001] [list [list 6e9 [resistance 20] $k]]
} -returnCodes error -match glob -result {ac: 0.7 x fc*lies outside the sweep}

test acfig-unequal-dips-either-order {two dips of 25 and 15 dB at 8/1.01 and 8*1.01 GHz in one band: swapping the depths mirrors the response in log f about 8 GHz, so the two fc multiply to 64 GHz^2, and stay within 0.1 % of each other where the deeper dip moves by 2 %} -body {
    set frequencies [sweep 4e9 16e9 40001 log]
    set a [resistance 25]
    set b [resistance 15]
    set low [expr {8e9/1.01}]
    set high [expr {8e9*1.01}]
    set one [figures_of $frequencies [list [list $low $a $k] [list $high $b $k]] log]
    set two [figures_of $frequencies [list [list $low $b $k] [list $high $a $k]] log]
    set fc1 [dict get $one fc_ghz]
    set fc2 [dict get $two fc_ghz]
    puts "unequal dips: fc $fc1 and $fc2 GHz"
    list [dict get $one bands10] [dict get $two bands10] [expr {abs($fc1*$fc2/64 - 1) < 1e-6}] [expr {abs($fc1/$fc2 - 1) < 1e-3}]
} -result {1 1 1 1}

test acfig-absorption-closed-form {one lossy series resonator from the matched line to ground: a equals the integral of 4*R*Z0/|2Z + Z0|^2 less its end line, in closed form} -body {
    set r [resistance 20]
    lassign [response $fine [list [list 8e9 $r $k]]] s21 s11
    set lo 7.2e9
    set hi 8.6e9
    # 4*R*Z0/((2R + Z0)^2 + (2*K*x)^2) integrated from x1 to x2, and the line through its end values
    set a [expr {2*$r + $z0}]
    set q [expr {2*$k}]
    set top [expr {4*$r*$z0}]
    set x1 [expr {$lo - 8e9}]
    set x2 [expr {$hi - 8e9}]
    set integral [expr {$top/($a*$q)*(atan($q*$x2/$a) - atan($q*$x1/$a))}]
    set ends [expr {0.5*($top/($a*$a + ($q*$x1)**2) + $top/($a*$a + ($q*$x2)**2))*($hi - $lo)}]
    set closed [expr {($integral - $ends)/1e6}]
    set found [ac::absorption $fine $s21 $s11 $lo $hi]
    puts "absorption of one resonator: [format %.4f $found] MHz, closed form [format %.4f $closed] MHz"
    expr {abs($found/$closed - 1) < 1e-4}
} -result 1

test acfig-absorption-rises-with-loss {a resonator of four times the series resistance, more loss and a shallower dip, absorbs more} -body {
    set less [dict get [figures_of $fine [list [list 8e9 [resistance 20] $k]]] a_mhz]
    set more [dict get [figures_of $fine [list [list 8e9 [expr {[resistance 20]*4}] $k]]] a_mhz]
    expr {$more > $less && $less > 0}
} -result 1

test acfig-unequal-lengths-fail {fewer magnitudes than frequencies fail} -body {
    ac::figures {4e9 8e9 14e9} {1 1} {0 0 0}
} -returnCodes error -match glob -result {ac: 2 values of |Sdd21|*}

test acfig-garbled-value-fails {a magnitude that is not a number fails} -body {
    ac::figures {4e9 8e9 14e9} {1 x 1} {0 0 0}
} -returnCodes error -match glob -result {ac: magnitude x is not*}

test acfig-frequencies-out-of-order-fail {frequencies that do not rise fail} -body {
    ac::figures {4e9 14e9 8e9} {1 1 1} {0 0 0}
} -returnCodes error -match glob -result {ac: frequency 8e9 is not*}

test acfig-empty-response-fails {an empty response fails} -body {
    ac::figures {} {} {}
} -returnCodes error -match glob -result {ac: a response needs at least three*}

test acfig-short-sweep-fails {a sweep that does not hold 5 to 11.5 GHz fails} -body {
    figures_of [sweep 6e9 14e9 2001] [list [list 8e9 [resistance 20] $k]]
} -returnCodes error -match glob -result {ac: the sweep does not hold the search window*}

cleanupTests
