package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set runs [file join $root build runs spiral_pair]
set couplings [file join $root build pex spiral_pair.k]

# The spiral_pair_ac bench at tt on the schematic or the extracted cell, with
# the K file as make pex wrote it or with its K lines taken out
proc split_run {name cell lines} {
    global root runs couplings
    if {![file exists $couplings]} {
        error "$couplings is missing; run make pex first"
    }
    set folder [file join $runs $name]
    file mkdir $folder
    set kept {}
    foreach line [split [read_file $couplings] \n] {
        if {$lines eq "removed" && [string match -nocase "k*" $line]} {
            continue
        }
        lappend kept $line
    }
    set channel [open [file join $folder couplings.k] w]
    puts $channel [join $kept \n]
    close $channel

    set models [file join [kit] models]
    set body [split [read_file [file join $root benches spiral_pair_ac.sp]] \n]
    set rest [string map [list {$ROOT/build/pex/spiral_pair.k} [file join $folder couplings.k]] [join [lrange $body 1 end] \n]]
    set deck [join [list [lindex $body 0] \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".include [file join $root models inductor2.spice]" \
        ".include $cell" \
        $rest] \n]
    return [figures [run_deck $folder $deck]]
}

proc parameter {name} {
    global couplings
    foreach line [split [read_file $couplings] \n] {
        if {[regexp "^\\.param $name = (\\S+)" $line -> value]} {
            return $value
        }
    }
    error "$couplings has no .param $name"
}

# Shifts of the in-phase and antiphase resonances when the K line goes,
# over those that k from the segment sum gives
proc shifts {cell} {
    set k [parameter k_xla_xlb]
    set with [split_run [file rootname [file tail $cell]]_with $cell kept]
    set without [split_run [file rootname [file tail $cell]]_without $cell removed]
    set alone [dict get $without alone_ghz]
    set even [expr {[dict get $without even_ghz] - [dict get $with even_ghz]}]
    set odd [expr {[dict get $without odd_ghz] - [dict get $with odd_ghz]}]
    set even_predicted [expr {$alone*(1 - 1/sqrt(1 + $k))}]
    set odd_predicted [expr {$alone*(1 - 1/sqrt(1 - $k))}]
    puts "[file tail $cell]: k $k, shifts [format %.1f [expr {$even*1e3}]] and [format %.1f [expr {$odd*1e3}]] MHz,\
        predicted [format %.1f [expr {$even_predicted*1e3}]] and [format %.1f [expr {$odd_predicted*1e3}]] MHz"
    return [list [expr {$even/$even_predicted}] [expr {$odd/$odd_predicted}] [dict get $without split_mhz]]
}

test spiral_pair-k-line-schematic {removing the K line moves both resonances of the schematic by what the segment sum predicts, within 5 %} -body {
    lassign [shifts [file join $root cells spiral_pair.spice]] even odd split
    list [expr {abs($even - 1) < 0.05}] [expr {abs($odd - 1) < 0.05}] [expr {abs($split) < 0.5}]
} -result {1 1 1}

test spiral_pair-k-line-extracted {the same on the extracted cell} -body {
    lassign [shifts [file join $root build pex spiral_pair.spice]] even odd split
    list [expr {abs($even - 1) < 0.05}] [expr {abs($odd - 1) < 0.05}] [expr {abs($split) < 0.5}]
} -result {1 1 1}

test spiral_pair-k-names-the-spirals {the K file holds one K line, on L1 inside XLA and XLB as a bench places the cell} -body {
    set lines [lsearch -all -inline -nocase [split [read_file $couplings] \n] k*]
    list [llength $lines] [string tolower [lrange [lindex $lines 0] 1 end]]
} -result {1 {l.xdut.xla.l1 l.xdut.xlb.l1 k_xla_xlb}}

test spiral_pair-k-is-positive {the mirrored spirals couple positively, k between 0.5 % and 3 %} -body {
    set k [parameter k_xla_xlb]
    expr {$k > 0.005 && $k < 0.03}
} -result 1

cleanupTests
