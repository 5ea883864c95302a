package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set runs [file join $root build tests kick]

# ---- the envelope measurement, on synthetic ringing ---------------------------

# benches/envelope.ctl on two synthetic tanks that ring from 1 ns, each with a
# decay time and two modes; returns the dict of the ratios it prints
proc ring {name args} {
    global root runs
    set values [dict merge {tau_a 20n f1_a 8g f2_a 8g tau_b 20n f1_b 8g f2_b 8g offset_a 0 offset_b 0 stop 57n} $args]
    set text [read_file [file join $root tests cases envelope_ring.sp]]
    set map [list {$ROOT} $root "tran 4p 57n 0 4p" "tran 4p [dict get $values stop] 0 4p"]
    foreach key {tau_a f1_a f2_a tau_b f1_b f2_b offset_a offset_b} {
        lappend map "$key = [dict get {tau_a 20n f1_a 8g f2_a 8g tau_b 20n f1_b 8g f2_b 8g offset_a 0 offset_b 0} $key]" "$key = [dict get $values $key]"
    }
    set found [figures [run_deck [file join $runs $name] [string map $map $text]]]
    return [list [dict get $found env_ratio_a] [dict get $found env_ratio_b] [dict get $found env_ratio]]
}

# The decay time whose envelope after 50 ns is ratio
proc tau_for {ratio} {
    return [format %.6gn [expr {50.0/log(1.0/$ratio)}]]
}

proc near {value expected tolerance} {
    return [expr {abs($value/$expected - 1) <= $tolerance}]
}

test envelope-just-inside {a decay to 0.099 of the peak reads 0.099 within 0.3 %, under 0.1} -body {
    set tau [tau_for 0.099]
    lassign [ring inside tau_a $tau tau_b $tau] a b worst
    list [near $worst 0.099 0.003] [expr {$worst < 0.1}]
} -result {1 1}

test envelope-just-past {a decay to 0.101 of the peak reads 0.101 within 0.3 %, over 0.1} -body {
    set tau [tau_for 0.101]
    lassign [ring past tau_a $tau tau_b $tau] a b worst
    list [near $worst 0.101 0.003] [expr {$worst > 0.1}]
} -result {1 1}

test envelope-worse-is-a {tank A decays slower, and the ratio is A's} -body {
    lassign [ring worse-a tau_a [tau_for 0.099] tau_b [tau_for 0.03]] a b worst
    list [near $a 0.099 0.003] [near $b 0.03 0.003] [expr {$worst == $a}]
} -result {1 1 1}

test envelope-worse-is-b {tank B decays slower, and the ratio is B's} -body {
    lassign [ring worse-b tau_a [tau_for 0.03] tau_b [tau_for 0.099]] a b worst
    list [near $a 0.03 0.003] [near $b 0.099 0.003] [expr {$worst == $b}]
} -result {1 1 1}

# Two modes 400 MHz apart beat with a period of 2.5 ns, so the window holds two
# beat maxima and a null at 51.25 ns after the kick
test envelope-beat-null {two beating modes with a null in the window read the envelope's decay within 1 %} -body {
    set tau [tau_for 0.08]
    lassign [ring beat tau_a $tau f1_a 7.8g f2_a 8.2g tau_b $tau f1_b 7.8g f2_b 8.2g] a b worst
    near $worst 0.08 0.01
} -result 1

test envelope-short-run {a transient that ends at 54 ns, before the window does, fails} -body {
    ring short stop 54n
} -returnCodes error -match glob -result {*ends before the envelope window*}

test envelope-no-ringing {a tank that does not ring fails} -body {
    ring silent tau_b 1f
} -returnCodes error -match glob -result {*did not ring*}

# A static difference of a tenth of the peak between tank B's nodes, as mismatch
# gives, must not read as ringing that has not decayed
test envelope-static-offset {a tank with a static offset of 0.1 mV under 1 mV of ringing reads its decay of 0.03 within 0.3 %} -body {
    set tau [tau_for 0.03]
    lassign [ring offset tau_a $tau tau_b $tau offset_b 0.1m] a b worst
    list [near $a 0.03 0.003] [near $b 0.03 0.003]
} -result {1 1}

cleanupTests
