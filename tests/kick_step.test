package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# The kick's maximum time step. benches/tank_kick.sp runs on the merged tank
# from make pex at tt, 27 C, 1.2 V, with its own step replaced by each
# candidate; the bench's step must be the longest whose envelope ratio agrees
# with 2 ps within 2 % of the ratio.

set runs [file join $root build runs kick_step]
set candidates {2p 3p 4p 5p 10p 20p}

proc picoseconds {step} {
    if {![regexp {^([0-9.]+)p$} $step -> value]} {
        error "unreadable step $step"
    }
    return $value
}

# steps: a dict of step -> ratio. The longest step within tolerance of the
# ratio at 2p; an error if 2p is missing or a ratio is not a number.
proc longest_agreeing {steps tolerance} {
    if {![dict exists $steps 2p]} {
        error "no run at 2p to compare with"
    }
    set reference [dict get $steps 2p]
    set best 2p
    dict for {step ratio} $steps {
        if {![string is double -strict $ratio] || !($ratio > 0 && $ratio < 1e300)} {
            error "ratio $ratio at $step is not a positive number"
        }
        if {abs($ratio - $reference) <= $tolerance * $reference + 1e-12 && [picoseconds $step] > [picoseconds $best]} {
            set best $step
        }
    }
    return $best
}

proc bench_step {} {
    global root
    set text [read_file [file join $root benches tank_kick.sp]]
    if {![regexp -line {^tran (\S+) 57n 0 (\S+)$} $text -> first step] || $first ne $step} {
        error "benches/tank_kick.sp has no line tran STEP 57n 0 STEP"
    }
    return $step
}

proc kick_run {step} {
    global root runs
    set tank [file join $root build pex tank.spice]
    if {![file exists $tank]} {
        error "$tank is missing; run make pex first"
    }
    set own [bench_step]
    set deck [string map [list "tran $own 57n 0 $own" "tran $step 57n 0 $step"] [bench_deck tank_kick tt 27 1.2 $tank]]
    set start [clock milliseconds]
    set found [figures [run_deck [file join $runs $step] $deck]]
    set elapsed [expr {[clock milliseconds] - $start}]
    if {![dict exists $found env_ratio]} {
        error "the kick at $step printed no env_ratio"
    }
    return [list [dict get $found env_ratio] $elapsed]
}

test kick-step-pick-just-inside {a ratio 2 % from the reference agrees, and the longest such step is picked} -body {
    longest_agreeing {2p 0.1 5p 0.102 10p 0.13} 0.02
} -result 5p

test kick-step-pick-just-outside {a ratio just past 2 % does not agree} -body {
    longest_agreeing {2p 0.1 5p 0.10201 10p 0.13} 0.02
} -result 2p

test kick-step-pick-either-order {the pick does not depend on the order of the runs, or on the sign of the error} -body {
    list [longest_agreeing {10p 0.099 5p 0.0985 2p 0.1} 0.02] [longest_agreeing {2p 0.1 5p 0.0985 10p 0.099} 0.02]
} -result {10p 10p}

test kick-step-pick-needs-reference {without a run at 2 ps the pick fails} -body {
    longest_agreeing {5p 0.1 10p 0.1} 0.02
} -returnCodes error -result {no run at 2p to compare with}

test kick-step-pick-garbled-ratio {a ratio that is not a number fails} -body {
    longest_agreeing {2p 0.1 5p nan} 0.02
} -returnCodes error -match glob -result {ratio nan at 5p*}

test kick-step-of-the-bench {at tt the ratio at 2 ps lies in 0.05 to 0.5, and the bench's step is the longest candidate within 2 % of it} -body {
    set ratios {}
    foreach step $candidates {
        lassign [kick_run $step] ratio elapsed
        dict set ratios $step $ratio
        puts "kick of the merged tank at tt, step $step: env_ratio $ratio, [format %.1f [expr {$elapsed / 1000.0}]] s"
    }
    set reference [dict get $ratios 2p]
    list [expr {$reference >= 0.05 && $reference <= 0.5}] [longest_agreeing $ratios 0.02] [bench_step]
} -result {1 4p 4p}

# ---- the same on the block ------------------------------------------------------

# The step of a block bench's transient
proc block_step {bench} {
    global root
    set text [read_file [file join $root benches $bench.sp]]
    if {![regexp -line {^tran (\S+) 57n 0 (\S+)$} $text -> first step] || $first ne $step} {
        error "benches/$bench.sp has no line tran STEP 57n 0 STEP"
    }
    return $step
}

# kick_open on the notch schematic at tt with the code held, not calibrated, so that
# the envelope decays slowly enough to be measured
proc block_kick_run {code step} {
    global root runs
    set own [block_step kick_open]
    set deck [string map [list ".include $root/benches/calibrate.ctl" "alterparam code = $code\nreset" \
        "tran $own 57n 0 $own" "tran $step 57n 0 $step"] [block_deck kick_open tt 27 1.2]]
    set found [figures [run_deck [file join $runs block $code-$step] $deck]]
    if {![dict exists $found env_ratio]} {
        error "the block's kick at code $code and $step printed no env_ratio"
    }
    return [dict get $found env_ratio]
}

test kick-step-of-the-block {on the block's kick_open at tt with the code held at 36 and at 36.8, ratios of about 0.05 and 0.14 on either side of the rows' limit, the kick benches' step is the longest candidate within 2 % of 2 ps at both} -body {
    set picks {}
    set references {}
    foreach code {36 36.8} {
        set ratios {}
        foreach step {2p 4p 5p} {
            dict set ratios $step [block_kick_run $code $step]
        }
        puts "kick_open of the block at tt, code $code: [join [lmap {step ratio} $ratios {format "%s %.5g" $step $ratio}] {, }]"
        lappend references [expr {[dict get $ratios 2p] >= 0.03 && [dict get $ratios 2p] <= 0.3}]
        lappend picks [picoseconds [longest_agreeing $ratios 0.02]]
    }
    list {*}$references [tcl::mathfunc::min {*}$picks]p [block_step kick] [block_step kick_open]
} -result {1 1 4p 4p 4p}

cleanupTests
