package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set runs [file join $root build runs]

# The bench up to its transient runs, with a wide AC sweep at the found current.
proc search_deck {process temp vdd extra} {
    set deck [bench_deck pair_tone $process $temp $vdd]
    set start [string first "* held tone" $deck]
    set stop [string first ".endc" $deck]
    if {$start < 0 || $stop < $start} {
        error "pair_tone.sp has no held-tone section before .endc"
    }
    return "[string range $deck 0 [expr {$start - 1}]]$extra\n[string range $deck $stop end]"
}

set width {
let low = $f0 - 300e6
let high = $f0 + 300e6
ac lin 3001 $&low $&high
let zdiff = mag(v(tank_p) - v(tank_n))
meas ac zmax max zdiff
let edge = zmax/sqrt(2)
meas ac flow when zdiff=edge rise=1
meas ac fhigh when zdiff=edge fall=1
meas ac fpeak max_at zdiff
let q_enhanced = fpeak/(fhigh - flow)
let r_width = 1 - $rtank/(2*pi*fpeak*1.5e-9*q_enhanced)
print r_width
}

test r-from-width {the search's r agrees within 2 % with r from the -3 dB width of the stand-in tank} -body {
    set values [figures [run_deck [file join $runs tone-width] [search_deck tt 27 1.2 $width]]]
    list [close_to [dict get $values r_stand_in] 0.9 0.002] [close_to [dict get $values r_width] [dict get $values r_stand_in] 0.02]
} -result {1 1}

test r-from-width-hot {the same at ss, 125 C, 1.08 V} -body {
    set values [figures [run_deck [file join $runs tone-width-hot] [search_deck ss 125 1.08 $width]]]
    list [close_to [dict get $values r_stand_in] 0.9 0.002] [close_to [dict get $values r_width] [dict get $values r_stand_in] 0.02]
} -result {1 1}

test search-without-tank-loss-fails {the bench stops when no current gives r = 0.9} -body {
    set deck [string map {"RT TANK_P TANK_N 750 tc1=-1.8m" "RT TANK_P TANK_N 1T"} [search_deck tt 27 1.2 ""]]
    list [catch {run_deck [file join $runs tone-lossless] $deck} message] [string match "*stand-in search ended*" $message]
} -result {1 1}

cleanupTests
