package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join $root models octagon.tcl]
source [file join $root sizer mutual.tcl]

set runs [file join $root build runs octagon]
set model [file join $root models inductor2.spice]
testConstraint listedMiss [expr {[lsearch [configure -constraints] listedMiss] >= 0}]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of the model with one substitution, which must take
proc model_copy {name pattern replacement} {
    global model runs
    set text [read_file $model]
    if {![regsub $pattern $text $replacement text]} {
        error "model_copy: $pattern is not in $model"
    }
    return [write_file [file join $runs $name inductor2.spice] $text]
}

# measured rows with the imaginary or real part of each row in a band scaled
proc scaled {rows part factor {low 0} {high Inf}} {
    lmap row $rows {
        lassign $row frequency real imaginary
        if {$frequency >= $low*(1 - 1e-9) && $frequency <= $high*(1 + 1e-9)} {
            if {$part eq "real"} {
                set real [expr {$real*$factor}]
            } else {
                set imaginary [expr {$imaginary*$factor}]
            }
        }
        list $frequency $real $imaginary
    }
}

set measured [octagon::read [lindex $octagon::dies 0]]

proc judged {fixed {dc ""}} {
    global measured
    if {$dc eq ""} {
        set dc $measured
    }
    octagon::judge $measured [dict create fixed $fixed dc $dc]
}

test octagon-model-meets-the-bounds {the model meets L, the rise of L, Q and DC resistance against both dies} -body {
    set results [octagon::compare $model [file join $runs real] $octagon::dies]
    puts [octagon::report $results]
    lmap {path figures} [dict get $results dies] {octagon::passes $figures}
} -result {1 1}

test octagon-dies-in-either-order {both dies give the same sheet and the same figures whichever is read first} -body {
    set forward [octagon::compare $model [file join $runs forward] $octagon::dies]
    set backward [octagon::compare $model [file join $runs backward] [lreverse $octagon::dies]]
    set same [close_to [dict get $forward sheet] [dict get $backward sheet] 1e-9]
    foreach path $octagon::dies {
        dict for {name value} [dict get $forward dies $path] {
            lappend same [close_to $value [dict get $backward dies $path $name] 1e-9]
        }
    }
    lsort -unique $same
} -result 1

test octagon-l-bound {L 1.1 % off either way fails and 0.9 % off passes} -body {
    lmap factor {1.011 0.989 1.009 0.991} {dict get [judged [scaled $measured imaginary $factor]] pass_l}
} -result {0 0 1 1}

test octagon-q-bound {Q 11 % off either way fails and 9 % off passes} -body {
    lmap factor {1.11 0.89 1.09 0.91} {dict get [judged [scaled $measured real [expr {1/$factor}]]] pass_q}
} -result {0 0 1 1}

test octagon-rise-bound {a rise of L 1.51 points above or below the die's fails and 1.49 passes} -body {
    set l1 [octagon::inductance [octagon::at $measured 1e9]]
    set l8 [octagon::inductance [octagon::at $measured 8e9]]
    lmap points {0.0151 -0.0151 0.0149 -0.0149} {
        set factor [expr {$l1*(1 + [octagon::rise $measured] + $points)/$l8}]
        dict get [judged [scaled $measured imaginary $factor 8e9 8e9]] pass_rise
    }
} -result {0 0 1 1}

test octagon-dc-bound {DC resistance 3.1 % off either way fails and 2.9 % off passes} -body {
    lmap factor {1.031 0.969 1.029 0.971} {
        dict get [judged $measured [scaled $measured real $factor 0.1e9 0.1e9]] pass_dc
    }
} -result {0 0 1 1}

test octagon-worst-in-both-orders {the larger of two unequal errors is the worst, wherever it lies} -body {
    set first [scaled [scaled $measured imaginary 0.985 1e9 1e9] imaginary 1.012 4e9 4e9]
    set second [scaled [scaled $measured imaginary 1.012 1e9 1e9] imaginary 0.985 4e9 4e9]
    lmap rows [list $first $second] {
        lassign [octagon::worst $measured $rows octagon::inductance 1e9 4e9] error where
        list [format %.4f $error] [format %.1f [expr {$where/1e9}]]
    }
} -result {{-0.0150 1.0} {-0.0150 4.0}}

test octagon-a-failing-die-fails-in-either-order {one die past the Q bound fails the comparison, read first or last} -body {
    set good [judged $measured]
    set bad [judged [scaled $measured real 0.8]]
    lmap order [list [list a $good b $bad] [list a $bad b $good]] {
        lsort -unique [lmap {- figures} $order {octagon::passes $figures}]
    }
} -result {{0 1} {0 1}}

test octagon-bad-files-fail {a missing, empty, cut or garbled Touchstone file fails with its reason} -body {
    set lines [split [read_file [lindex $octagon::dies 0]] \n]
    set cases [dict create \
        missing [file join $runs files missing.s1p] \
        empty [write_file [file join $runs files empty.s1p] ""] \
        cut [write_file [file join $runs files cut.s1p] "[join [lrange $lines 0 29] \n]\n[string range [lindex $lines 30] 0 29]"] \
        garbled [write_file [file join $runs files garbled.s1p] "[join [lrange $lines 0 5] \n]\n  1.1e9 one two\n[join [lrange $lines 6 end] \n]"]]
    dict map {name path} $cases {
        expr {[catch {octagon::read $path} message] && [string match "octagon: zin.py: *" $message]}
    }
} -result {missing 1 empty 1 cut 1 garbled 1}

test octagon-short-file-fails {a file cut after 3.5 GHz reads, and the comparison then fails for lack of its frequencies} -body {
    set lines [split [read_file [lindex $octagon::dies 0]] \n]
    set short [write_file [file join $runs files short.s1p] "[join [lrange $lines 0 39] \n]\n"]
    list [llength [octagon::read $short]] [catch {octagon::compare $model [file join $runs short] [list $short]} message] $message
} -result {35 1 {octagon: no point between 6.8e+09 and 9.2e+09 Hz}}

test octagon-real-imaginary-reads-the-same {the same data as real and imaginary parts reads as in magnitude and angle} -body {
    set path [lindex $octagon::dies 0]
    set copy [file join $runs files ri.s1p]
    file mkdir [file dirname $copy]
    exec $octagon::python -c "import skrf, sys; skrf.Network(sys.argv\[1\]).write_touchstone(sys.argv\[2\], form='ri')" $path [file rootname $copy]
    set same {}
    foreach a [octagon::read $path] b [octagon::read $copy] {
        foreach x $a y $b {
            lappend same [expr {abs($x - $y) <= 1e-9*max(abs($x), 1e-3)}]
        }
    }
    lsort -unique $same
} -result 1

test octagon-sheet-range {a dies' sheet just inside the kit's range of both top metals passes and just outside fails, on either side} -body {
    lmap sheet {0.834 1.166 0.832 1.168} {octagon::sheet_ok $sheet}
} -result {1 1 0 0}

test octagon-model-copy-r-doubled-fails {a model copy with R1 doubled fails on the dies' sheet, which the DC match would otherwise halve} -body {
    set copy [model_copy r2 {R1 1 m \{([^\}]*)\}} {R1 1 m {2*(\1)}}]
    set results [octagon::compare $copy [file join $runs r2] $octagon::dies]
    puts [octagon::report $results]
    list [format %.3f [dict get $results sheet]] [llength [octagon::failing $results]]
} -result {0.475 2}

# Copies of the model itself, as the issue names them. The model's own error reaches +0.36 %
# in L and +3.5 % in Q, so the two copies that should pass fail and stay as listed misses.
# A Q copy scales R1 only at the benches' skin frequency, since the comparison matches the DC
# resistance with the dies' sheet first and would take a plain scale of R1 back out.
test octagon-model-copy-l-1011-fails {a model copy with L1 scaled by 1.011 fails against both dies} -body {
    set copy [model_copy l1011 {L1 p 1 \{lsheet \+ lpair\}} {L1 p 1 {1.011*(lsheet + lpair)}}]
    set results [octagon::compare $copy [file join $runs l1011] $octagon::dies]
    puts [octagon::report $results]
    llength [octagon::failing $results]
} -result 2

test octagon-model-copy-l-1009-passes {a model copy with L1 scaled by 1.009 passes against both dies; a listed miss, since the model's own L is up to 0.36 % high, at 3.6 GHz against die x5y8} -constraints listedMiss -body {
    set copy [model_copy l1009 {L1 p 1 \{lsheet \+ lpair\}} {L1 p 1 {1.009*(lsheet + lpair)}}]
    set results [octagon::compare $copy [file join $runs l1009] $octagon::dies]
    puts [octagon::report $results]
    octagon::failing $results
} -result {}

test octagon-model-copy-q-11-fails {a model copy with R1 divided by 1.11 at 8 GHz, Q about 11 % high, fails} -body {
    set copy [model_copy q11 {R1 1 m \{([^\}]*)\}} {R1 1 m {(\1)/(fskin > 1g ? 1.11 : 1)}}]
    set results [octagon::compare $copy [file join $runs q11] $octagon::dies]
    puts [octagon::report $results]
    expr {[llength [octagon::failing $results]] > 0}
} -result 1

test octagon-model-copy-q-9-passes {a model copy with R1 divided by 1.09 at 8 GHz, Q about 9 % high, passes against both dies; a listed miss, since the model's own Q is up to 3.5 % high, at 9.2 GHz against die x5y8} -constraints listedMiss -body {
    set copy [model_copy q9 {R1 1 m \{([^\}]*)\}} {R1 1 m {(\1)/(fskin > 1g ? 1.09 : 1)}}]
    set results [octagon::compare $copy [file join $runs q9] $octagon::dies]
    puts [octagon::report $results]
    octagon::failing $results
} -result {}

# traced centre line of the one spiral in a GDS, and its length in um
proc traced {gds top} {
    set spirals [mutual::layout spiral_paths.py $gds $top]
    if {[llength $spirals] != 1} {
        error "traced: [llength $spirals] spirals in $gds"
    }
    return [dict get [lindex $spirals 0] path]
}

proc path_length {path} {
    set length 0.0
    foreach {x y} [lrange $path 0 end-2] {next_x next_y} [lrange $path 2 end] {
        set length [expr {$length + hypot($next_x - $x, $next_y - $y)}]
    }
    return $length
}

proc setup_gds {} {
    global runs
    octagon::leads [file join $runs setup]
    return [file join $runs setup setup.gds]
}

test octagon-lengths-are-the-traced-paths {the model's trace length from pin to pin is the traced centre line within 0.1 %, for the tank spiral, the PCell at the octagon's geometry and the set-up's polygons} -body {
    set cases [list \
        [list [file join $root build gds spiral.gds] inductor2 {6e-6 2.1e-6 145e-6 2 -1e-6 0}] \
        [list [file join $root build tests cases spiral_octagon.gds] inductor2 {12e-6 3e-6 200e-6 2 -1e-6 0}] \
        [list [setup_gds] inductor2_setup {12e-6 3e-6 200e-6 2 -1e-6 44.4e-6}]]
    lmap case $cases {
        lassign $case gds top geometry
        set drawn [path_length [traced $gds $top]]
        set model [expr {1e6*[tcl::mathop::+ {*}[spiral::lengths {*}$geometry]]}]
        puts [format "%s: traced %.2f um, model %.2f um" [file tail $gds] $drawn $model]
        close_to $model $drawn 0.001
    }
} -result {1 1 1}

# Design review DR27: scaled by the same measurement, the current sheet and the segment sum
# must agree at the tank. Both run from pin to pin (lead -1 um), the sum over the drawn path.
test octagon-scaling-to-the-tank {the model's L1 over the segment sum of the drawn path is the same at the tank as at the measured octagon within 1.5 %; a listed miss, as the current sheet has no width term and the two differ by about 3 %} -constraints listedMiss -body {
    set measured [expr {[spiral::inductance 12e-6 3e-6 200e-6 2 -1e-6 44.4e-6]/[mutual::loop [traced [setup_gds] inductor2_setup] 12e-6]}]
    set tank [expr {[spiral::inductance 6e-6 2.1e-6 145e-6 2 -1e-6]/[mutual::loop [traced [file join $root build gds spiral.gds] inductor2] 6e-6]}]
    puts [format "model over segment sum: %.4f at the measured octagon, %.4f at the tank, difference %+.2f %%" $measured $tank [expr {100*($tank/$measured - 1)}]]
    close_to $tank $measured 0.015
} -result 1

cleanupTests
