package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set runs [file join $root build runs]

# Z of the spiral at 2 turns, 160 um outside, with m and sub grounded
proc spiral_z {name frequency args} {
    global root runs
    set options [dict merge {lead 0 temp 27 sheets {}} $args]
    set lines [list "* inductor2 impedance" ".include [file join $root models inductor2.spice]"]
    if {[dict get $options sheets] ne ""} {
        lassign [dict get $options sheets] tm1 tm2
        lappend lines ".param rsh_tm1 = $tm1 rsh_tm2 = $tm2"
    }
    lappend lines ".temp [dict get $options temp]" \
        "X1 p 0 0 inductor2 w=6u s=2.1u d=131.8u nr_r=2 lead=[dict get $options lead]" \
        "I1 0 p dc 0 ac 1" ".control" "pre_set num_threads=1" \
        "ac lin 1 $frequency $frequency" "let z_real = real(v(p))" "let z_imag = imag(v(p))" \
        "print z_real z_imag" ".endc" ".end" ""
    set values [figures [run_deck [file join $runs $name] [join $lines \n]]]
    return [list [dict get $values z_real] [dict get $values z_imag]]
}

proc spiral_l {name args} {
    lassign [spiral_z $name 100e6 {*}$args] - reactance
    return [expr {$reactance/(2*acos(-1)*100e6)}]
}

proc spiral_q {name args} {
    lassign [spiral_z $name 8e9 {*}$args] resistance reactance
    return [expr {$reactance/$resistance}]
}

test inductor2-lead-adds-its-pair-inductance {100 um of lead adds 0.6 nH/mm, 60 pH, within 1 %} -body {
    set added [expr {[spiral_l lead_100 lead 100u] - [spiral_l lead_0]}]
    puts "lead of 100 um adds [format %.2f [expr {$added*1e12}]] pH"
    close_to $added 60e-12 0.01
} -result 1

test inductor2-typical-sheets-by-default {with neither sheet set the model runs with the typical 18 and 11 mohm/sq} -body {
    set default [spiral_q default_sheets]
    set typical [spiral_q typical_sheets sheets {0.018 0.011}]
    close_to $default $typical 1e-6
} -result 1

test inductor2-metal-corners-order-q {Q at 8 GHz falls from the low sheets of bcs through typical to the high sheets of wcs} -body {
    set low [spiral_q low_sheets sheets {0.015 0.007}]
    set typical [spiral_q typical_sheets sheets {0.018 0.011}]
    set high [spiral_q high_sheets sheets {0.021 0.015}]
    puts "Q at 8 GHz: [format %.2f $low] bcs, [format %.2f $typical] typical, [format %.2f $high] wcs"
    expr {$low > 1.15*$typical && $typical > 1.15*$high}
} -result 1

test inductor2-q-falls-with-temperature {Q at 8 GHz falls by about 1.4 from -40 to 125 C (architecture, Bias and trim)} -body {
    set cold [spiral_q cold temp -40]
    set hot [spiral_q hot temp 125]
    puts "Q at 8 GHz: [format %.2f $cold] at -40 C, [format %.2f $hot] at 125 C"
    expr {$cold/$hot > 1.3 && $cold/$hot < 1.6}
} -result 1

test inductor2-sizer-l-is-the-model-l1 {spiral::inductance gives the model's L1 at two geometries, within 1e-6} -body {
    source [file join $root sizer spiral.tcl]
    set lines [list "* inductor2 L1" ".include [file join $root models inductor2.spice]" \
        "XA a 0 0 inductor2 w=6u s=2.1u d=131.8u nr_r=2 lead=4.25u" "RA a 0 1" \
        "XB b 0 0 inductor2 w=10u s=3u d=100u nr_r=3 lead=0" "RB b 0 1" \
        ".control" "pre_set num_threads=1" "op" "print @l.xa.l1\[inductance\] @l.xb.l1\[inductance\]" ".endc" ".end" ""]
    set values [figures [run_deck [file join $runs l1] [join $lines \n]]]
    list [close_to [spiral::inductance 6e-6 2.1e-6 131.8e-6 2 4.25e-6] [dict get $values {@l.xa.l1[inductance]}] 1e-6] \
        [close_to [spiral::inductance 10e-6 3e-6 100e-6 3] [dict get $values {@l.xb.l1[inductance]}] 1e-6]
} -result {1 1}

cleanupTests
