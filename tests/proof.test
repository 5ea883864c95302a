package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join $root benches proof proof.tcl]
source [file join $root tests sizing.tcl]

set runs [file join $root build tests proof]

proc sizer_result {folder name} {
    set lines [split [read_file [file join $folder $name.tcl]] \n]
    return [join [lrange $lines 1 end] \n]
}

# The proof compares the tank and pair, so the network and window are left out
proc size {sizer config out {action size}} {
    global root
    file delete -force $out
    exec tclsh [file join $sizer shrnotch.tcl] $action [config_file $config] -out $out \
        {*}[expr {$action eq "size" ? "-tank" : ""}]
}

proc failing {rows} {
    set names {}
    foreach row $rows {
        if {![lindex $row 5]} {
            lappend names [lindex $row 0]
        }
    }
    return $names
}

proc figures_of {rows} {
    return [join [lmap row $rows {format "%s %.4g/%.4g" [lindex $row 0] [lindex $row 1] [lindex $row 2]}] ", "]
}

# The comparison's bounds

proc sizer_dict {fc q0 qe gm} {
    return [dict create tank [dict create fc $fc q0 $q0 qe $qe] critical [dict create gm $gm]]
}

proc bench_dict {fc q0 qe gm} {
    return [dict create fc_ghz $fc q0 $q0 qe $qe gm_crit_ms $gm]
}

foreach {name fc verdict} {fc-inside-high 1.0299 {} fc-outside-high 1.0301 fc fc-inside-low 0.9701 {} fc-outside-low 0.9699 fc} {
    test compare-$name "fc at $fc of the bench's" -body {
        failing [proof::compare [sizer_dict [expr {8e9*$fc}] 15 60 2e-3] [bench_dict 8 15 60 2]]
    } -result $verdict
}

foreach {name ratio verdict} {inside-low 0.801 {} outside-low 0.799 qe inside-high 1.249 {} outside-high 1.251 qe} {
    test compare-qe-$name "Qe at $ratio of the bench's" -body {
        failing [proof::compare [sizer_dict 8e9 15 [expr {60*$ratio}] 2e-3] [bench_dict 8 15 60 2]]
    } -result $verdict
}

test compare-two-failing {Q0 and gm both outside, in the order of the table} -body {
    failing [proof::compare [sizer_dict 8e9 30 60 1e-3] [bench_dict 8 15 60 2]]
} -result {q0 gm_crit}

test compare-two-failing-other-way {the same with the bench and the sizer swapped in size} -body {
    failing [proof::compare [sizer_dict 8e9 7 60 4e-3] [bench_dict 8 15 60 2]]
} -result {q0 gm_crit}

test compare-missing-bench {a bench that printed no Qe fails} -body {
    proof::compare [sizer_dict 8e9 15 60 2e-3] [dict remove [bench_dict 8 15 60 2] qe]
} -returnCodes error -match glob -result "*no qe*"

test compare-missing-sizer {a sizer result without the critical gm fails} -body {
    proof::compare [dict remove [sizer_dict 8e9 15 60 2e-3] critical] [bench_dict 8 15 60 2]
} -returnCodes error -match glob -result "*no critical gm*"

test compare-garbled {a bench value that is not a number fails} -body {
    proof::compare [sizer_dict 8e9 15 60 2e-3] [bench_dict 8 nan 60 2]
} -returnCodes error -match glob -result "*q0 is nan*"

test run-missing-parameters {a proof run without the sizer's file fails} -body {
    proof::run [file join $runs none.spice] tank_ac [file join $runs none]
} -returnCodes error -match glob -result "*no sizer parameters*"

# Sizer against ngspice for both configurations at tt

foreach config {narrow wide} {
    test proof-$config "the sizer's fc, Q0, Qe and critical gm of $config against the proof benches" -body {
        set out [file join $runs $config]
        size [file join $root sizer] $config [file join $out sizer]
        lassign [proof::prove [sizer_result [file join $out sizer] $config] \
            [file join $out sizer $config.spice] [file join $out runs]] bench rows
        puts "proof of $config, sizer/ngspice: [figures_of $rows]"
        list [failing $rows] [figures_of $rows]
    } -match glob -result {{} *}
}

# Planted sizer bugs, each applied to a copy

# A faulted sizer that stops also leaves the proof unpassed, and the test says which happened.
foreach fault {sizer_gm_doubled sizer_lc_swapped} {
    test fault-$fault "the planted bug $fault stops the sizer or makes the wide comparison fail" -body {
        set copy [file join $runs faults $fault]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $root sizer] [file join $copy sizer]
        file copy [file join $root models] [file join $copy models]
        exec patch -p1 -d $copy -i [file join $root tests faults $fault.patch]
        if {[catch {size [file join $copy sizer] wide [file join $copy out]} message]} {
            puts "$fault: the sizer stopped, [lindex [split $message \n] end]"
            return [list 1 "sizer stopped: [lindex [split $message \n] end]"]
        }
        lassign [proof::prove [sizer_result [file join $copy out] wide] \
            [file join $copy out wide.spice] [file join $copy runs]] bench rows
        puts "$fault, sizer/ngspice: [figures_of $rows]"
        list [expr {[llength [failing $rows]] > 0}] "[failing $rows] fail: [figures_of $rows]"
    } -match glob -result {1 *}
}

# Thesis trend: fc falls with the finger count in the sizer and in ngspice

test trend-falls {fc falls from 10 to 20 to 40 NMOS fingers in the sizer and in ngspice, tt} -body {
    set out [file join $runs trend]
    size [file join $root sizer] wide [file join $out sizer] trend
    set rows [sizer_result [file join $out sizer] wide.trend]
    set sizer {}
    set measured {}
    foreach fingers {10 20 40} {
        lappend sizer [expr {[dict get $rows $fingers tank fc]/1e9}]
        set bench [proof::run [file join $out sizer wide.trend-$fingers.spice] tank_ac [file join $out runs $fingers]]
        lappend measured [dict get $bench fc_ghz]
    }
    set falls [expr {[lindex $sizer 0] > [lindex $sizer 1] && [lindex $sizer 1] > [lindex $sizer 2]
        && [lindex $measured 0] > [lindex $measured 1] && [lindex $measured 1] > [lindex $measured 2]}]
    puts "trend of wide at 10, 20 and 40 NMOS fingers, fc in GHz: sizer [lmap x $sizer {format %.4f $x}], ngspice [lmap x $measured {format %.4f $x}]"
    list $falls [lmap x $sizer {format %.4f $x}] [lmap x $measured {format %.4f $x}]
} -match glob -result {1 *}

cleanupTests
