package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join $root sizer greenhouse.tcl]

set runs [file join $root build runs]

# 2 turns, 160 um outside
set spiral {6e-6 2.1e-6 131.8e-6 2}
# two 6 um strips 2.1 um apart over the PCell's 31 um of lead
set lead_pair [expr {4e-7*log(8.1/(0.2235*8))*31e-6}]

proc spiral_impedance {name frequency d} {
    global root runs spiral
    lassign $spiral w s - turns
    set deck [join [list \
        "* inductor2 impedance, m and sub grounded" \
        ".include [file join $root models inductor2.spice]" \
        ".temp 27" \
        "X1 p 0 0 inductor2 w=$w s=$s d=$d nr_r=$turns lead=0" \
        "I1 0 p dc 0 ac 1" \
        ".control" \
        "pre_set num_threads=1" \
        "ac lin 1 $frequency $frequency" \
        "let z_real = real(v(p))" \
        "let z_imag = imag(v(p))" \
        "print z_real z_imag" \
        ".endc" \
        ".end" ""] \n]
    set values [figures [run_deck [file join $runs $name] $deck]]
    return [list [dict get $values z_real] [dict get $values z_imag]]
}

# sheet part of L1
proc model_inductance {name d} {
    global lead_pair
    lassign [spiral_impedance $name 100e6 $d] - reactance
    return [expr {$reactance/(2*acos(-1)*100e6) - $lead_pair}]
}

# {agrees difference}, difference of the model from the segment sum
proc inductance_agreement {model greenhouse {limit 0.10}} {
    set difference [expr {$model/$greenhouse - 1}]
    return [list [expr {abs($difference) <= $limit}] $difference]
}

# current in a skin on both faces of a strip, exact for a slab, never below DC
proc skin_resistance {sheet thickness length width frequency} {
    set rho [expr {$sheet*$thickness}]
    set depth [expr {sqrt($rho/(acos(-1)*$frequency*4e-7*acos(-1)))}]
    set x [expr {$thickness/(2*$depth)}]
    return [expr {$sheet*$length/$width*$x*(sinh(2*$x) + sin(2*$x))/(cosh(2*$x) - cos(2*$x))}]
}

proc neumann_step {a b points levels} {
    set coarse [greenhouse::neumann $a $b $points $levels]
    set fine [greenhouse::neumann $a $b [expr {2*$points}] [expr {2*$levels}]]
    return [expr {abs($coarse/$fine - 1)}]
}

# filaments of lengths l and m leaving one point at an angle, Grover's closed form
proc meeting_mutual {l m angle} {
    set far [expr {sqrt($l*$l + $m*$m - 2*$l*$m*cos($angle))}]
    set first [expr {$m/($l + $far)}]
    set second [expr {$l/($m + $far)}]
    return [expr {2e-7*cos($angle)*($l*0.5*log((1 + $first)/(1 - $first))
        + $m*0.5*log((1 + $second)/(1 - $second)))}]
}

test greenhouse-segments-are-the-octagons {two closed counterclockwise octagons, 154 and 137.8 um across flats on the centreline} -body {
    set segments [greenhouse::segments {*}$spiral]
    set results [llength $segments]
    foreach turn {0 1} flat {154e-6 137.8e-6} {
        set octagon [lrange $segments [expr {8*$turn}] [expr {8*$turn + 7}]]
        set closed 1
        set area 0.0
        set length 0.0
        set right -Inf
        foreach segment $octagon next [concat [lrange $octagon 1 end] [lrange $octagon 0 0]] {
            lassign $segment x1 y1 x2 y2
            if {abs($x2 - [lindex $next 0]) > 1e-12 || abs($y2 - [lindex $next 1]) > 1e-12} {
                set closed 0
            }
            set area [expr {$area + ($x1*$y2 - $x2*$y1)/2}]
            set length [expr {$length + [greenhouse::length $segment]}]
            set right [expr {max($right, $x1, $x2)}]
        }
        lappend results $closed [expr {$area > 0}] \
            [close_to [expr {2*$right}] $flat 1e-12] \
            [close_to $length [expr {8*tan(acos(-1)/8)*$flat}] 1e-12]
    }
    set results
} -result {16 1 1 1 1 1 1 1 1}

test greenhouse-agrees-with-model {the segment sum and the model's sheet inductance agree within 10 % at 2 turns, 160 um outside} -body {
    set greenhouse [greenhouse::inductance {*}$spiral]
    set model [model_inductance spiral-inductance [lindex $spiral 2]]
    lassign [inductance_agreement $model $greenhouse] agrees difference
    puts [format "greenhouse L %.4f nH, model L %.4f nH, model/greenhouse %.4f" \
        [expr {$greenhouse*1e9}] [expr {$model*1e9}] [expr {$model/$greenhouse}]]
    set agrees
} -result 1

test greenhouse-swapped-diameter-fails {the model given the outer diameter as d fails the 10 % comparison, high} -body {
    set greenhouse [greenhouse::inductance {*}$spiral]
    set model [model_inductance spiral-swapped 160e-6]
    lassign [inductance_agreement $model $greenhouse] agrees difference
    puts [format "swapped d: greenhouse L %.4f nH, model L %.4f nH, difference %+.1f %%" \
        [expr {$greenhouse*1e9}] [expr {$model*1e9}] [expr {100*$difference}]]
    list $agrees [expr {$difference > 0.10}]
} -result {0 1}

test greenhouse-agreement-limit {10.1 % high or low fails the comparison, 9.9 % either way passes} -body {
    set results {}
    foreach factor {1.101 0.899 1.099 0.901} {
        lappend results [lindex [inductance_agreement [expr {1.2e-9*$factor}] 1.2e-9] 0]
    }
    set results
} -result {0 0 1 1}

test greenhouse-rejects-bad-input {an empty, non-numeric, non-positive or fractional input raises an error} -body {
    set returned {}
    foreach case {
        {{} 2.1e-6 131.8e-6 2}
        {6e-6 abc 131.8e-6 2}
        {6e-6 2.1e-6 {} 2}
        {6u 2.1e-6 131.8e-6 2}
        {6e-6 2.1e-6 131.8e-6 0}
        {6e-6 2.1e-6 131.8e-6 {}}
        {6e-6 2.1e-6 131.8e-6 2.5}
        {-6e-6 2.1e-6 131.8e-6 2}
        {6e-6 2.1e-6 NaN 2}
        {6e-6 2.1e-6 Inf 2}
        {6e-6 2.1e-6 131.8e-6}
    } {
        if {![catch {greenhouse::inductance {*}$case} message] || ![regexp {^(greenhouse:|wrong # args)} $message]} {
            lappend returned [list $case $message]
        }
    }
    set returned
} -result {}

# The hand value has no oxide, substrate or turn-to-turn capacitance, which take about 11 %
# off the model's Q at 8 GHz, and its L and lengths are the segment sum's closed octagons, about
# 2 % longer than the PCell's path. 15 % covers both, and a factor of 2 in R moves Q by -50 % or +100 %.
test greenhouse-q-at-8-ghz {the model's Q at 8 GHz, 27 C, typical sheets, agrees within 15 % with the hand value} -body {
    source [file join $root sizer spiral.tcl]
    lassign $spiral w s d turns
    set frequency 8e9
    set omega [expr {2*acos(-1)*$frequency}]
    lassign [spiral_impedance spiral-q $frequency $d] resistance reactance
    set model [expr {$reactance/$resistance}]

    set top2 0.0
    foreach segment [greenhouse::segments {*}$spiral] {
        set top2 [expr {$top2 + [greenhouse::length $segment]}]
    }

    # TopMetal1: a crossover of 2 sqrt(2) (w + s) per change of turn and two leads of 45.1 um,
    # the length of the lead paths that the kit's PCell draws.
    set top1 [expr {($turns - 1)*2*sqrt(2)*($w + $s) + 2*($w + ($turns - 1)*($w + $s)) + 2*31e-6}]

    # crowding in the turns with the fitted numbers, and 2 n blocks of 3 by 3 vias of 1.1 ohm
    set constants [spiral::constants]
    set outer [expr {$d + 2*$turns*$w + 2*($turns - 1)*$s}]
    set corner [expr {[dict get $constants corner]*0.011/(4e-7*acos(-1)*$w)}]
    set crowd [expr {[dict get $constants crowding]*(2*$w/($outer + $d))**2/(1 + ($corner/$frequency)**2)}]
    set series [expr {[skin_resistance 0.011 3e-6 $top2 $w $frequency]*(1 + $crowd)
        + [skin_resistance 0.018 2e-6 $top1 $w $frequency] + 2*$turns*1.1/9}]
    set inductance [expr {[greenhouse::inductance {*}$spiral] + $::lead_pair}]
    set hand [expr {$omega*$inductance/$series}]
    puts [format "Q at 8 GHz: hand %.3f (L %.4f nH, Rs %.3f ohm, crowding %.3f, TopMetal2 %.1f um, TopMetal1 %.1f um), model %.3f, model/hand %.4f" \
        $hand [expr {$inductance*1e9}] $series $crowd [expr {$top2*1e6}] [expr {$top1*1e6}] $model [expr {$model/$hand}]]
    list [close_to $model $hand 0.15] [close_to $model [expr {$hand/2}] 0.15] [close_to $model [expr {$hand*2}] 0.15]
} -result {1 0 0}

test greenhouse-neumann-converges {doubling the Gauss points and the panel levels changes an octagon corner pair and a pair across the turns by less than 1e-9} -body {
    lassign [greenhouse::segments {*}$spiral] right diagonal
    set inner [lindex [greenhouse::segments {*}$spiral] 8]
    list [expr {[neumann_step $right $diagonal 8 20] < 1e-9}] [expr {[neumann_step $diagonal $inner 8 20] < 1e-9}]
} -result {1 1}

test greenhouse-neumann-matches-closed-forms {the numerical integral matches Grover's forms for meeting filaments at 45 and 135 degrees and for offset parallel filaments within 1e-6} -body {
    set results {}
    foreach angle [list [expr {acos(-1)/4}] [expr {3*acos(-1)/4}]] {
        set a {0 0 50e-6 0}
        set b [list 0 0 [expr {80e-6*cos($angle)}] [expr {80e-6*sin($angle)}]]
        lappend results [close_to [greenhouse::mutual $a $b] [meeting_mutual 50e-6 80e-6 $angle] 1e-6]
    }
    set a {0 0 100e-6 0}
    set b {150e-6 8.1e-6 20e-6 8.1e-6}
    lappend results [close_to [expr {-1e-7*[greenhouse::neumann $a $b 8 20]}] [greenhouse::mutual $a $b] 1e-6]
} -result {1 1 1}

test greenhouse-inductance-converges {doubling the Gauss points and the panel levels moves the segment sum by less than 1e-6} -body {
    set coarse [greenhouse::inductance {*}$spiral]
    set greenhouse::points 16
    set greenhouse::levels 40
    set fine [greenhouse::inductance {*}$spiral]
    close_to $coarse $fine 1e-6
} -cleanup {
    set greenhouse::points 8
    set greenhouse::levels 20
} -result 1

cleanupTests
