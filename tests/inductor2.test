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

test inductor2-sizer-is-the-model {spiral::elements gives every element of the model at two geometries, typical at 27 C and wcs at 125 C, within 1e-6} -body {
    source [file join $root sizer spiral.tcl]
    set geometries {
        XA {6e-6 2.1e-6 131.8e-6 2 -lead 4.25e-6} {w=6u s=2.1u d=131.8u nr_r=2 lead=4.25u}
        XB {10e-6 3e-6 100e-6 3} {w=10u s=3u d=100u nr_r=3}
        XC {12e-6 3e-6 200e-6 2 -lead -1e-6 -gap 44.4e-6} {w=12u s=3u d=200u nr_r=2 lead=-1u gap=44.4u}
    }
    set results {}
    foreach {temp sheets} {27 {0.018 0.011} 125 {0.021 0.015}} {
        lassign $sheets tm1 tm2
        set lines [list "* inductor2 elements" ".include [file join $root models inductor2.spice]" \
            ".param rsh_tm1 = $tm1 rsh_tm2 = $tm2" ".temp $temp"]
        set prints {}
        foreach {name - parameters} $geometries {
            lappend lines "$name ${name}p ${name}m 0 inductor2 $parameters" "I$name ${name}m ${name}p dc 1" "R$name ${name}m 0 1"
            lappend prints "let r1_$name = v(${name}p) - v(${name}m)" \
                "print r1_$name @l.$name.l1\[inductance\] @c.$name.cs\[capacitance\] @c.$name.coxp\[capacitance\] @c.$name.csubp\[capacitance\] @r.$name.rsubp\[resistance\]"
        }
        lappend lines ".control" "pre_set num_threads=1" "op" {*}$prints ".endc" ".end" ""
        set values [figures [run_deck [file join $runs elements_$temp] [join $lines \n]]]
        foreach {name geometry -} $geometries {
            set name [string tolower $name]
            set tcl [spiral::elements {*}$geometry -temp $temp -rsh1 $tm1 -rsh2 $tm2]
            foreach {key vector} [list r1 r1_$name l1 @l.$name.l1\[inductance\] cs @c.$name.cs\[capacitance\] \
                    cox @c.$name.coxp\[capacitance\] csub @c.$name.csubp\[capacitance\] rsub @r.$name.rsubp\[resistance\]] {
                set spice [dict get $values $vector]
                if {$key eq "cox"} {
                    set spice [expr {2*$spice}]
                }
                lappend results [close_to [dict get $tcl $key] $spice 1e-6]
            }
        }
    }
    lsort -unique $results
} -result 1

test inductor2-never-below-dc {R1 rises from its DC value with the skin frequency and never falls below it, in the tank and in the measured octagon} -body {
    source [file join $root sizer spiral.tcl]
    set results {}
    foreach geometry {{6e-6 2.1e-6 131.8e-6 2} {12e-6 3e-6 200e-6 2 -gap 44.4e-6}} {
        set previous [dict get [spiral::elements {*}$geometry -fskin 1e3] r1]
        lassign [spiral::lengths {*}[lrange $geometry 0 3] 0 [expr {[llength $geometry] > 4 ? [lindex $geometry end] : 0}]] top1 top2
        set w [lindex $geometry 0]
        set dc [expr {0.018*$top1/$w + 0.011*$top2/$w + 2*2*1.1/[dict get [spiral::elements {*}$geometry] vias]}]
        lappend results [close_to $previous $dc 1e-6]
        foreach frequency {1e6 1e8 1e9 4e9 8e9 2e10} {
            set r1 [dict get [spiral::elements {*}$geometry -fskin $frequency] r1]
            lappend results [expr {$r1 >= $previous}]
            set previous $r1
        }
    }
    lsort -unique $results
} -result 1

# The kit's numbers that the model uses, against the text of the kit's process specification
proc specification {name} {
    global root
    set text [read_file [file join $root tests fixtures sg13g2-process-specification.txt]]
    if {![regexp "\\m$name\\M\[^\n0-9\]*(\[0-9.\]+)(?:\\s+(\[0-9.\]+))?(?:\\s+(\[0-9.\]+))?" $text -> first second third]} {
        error "specification: no $name in the process specification"
    }
    return [expr {$second eq "" ? $first : $second}]
}

test inductor2-kit-numbers {temperature coefficients, TopVia2, thicknesses, the isolator under TopMetal2, the substrate and the typical sheets are the specification's} -body {
    source [file join $root sizer spiral.tcl]
    set model [read_file [file join $root models inductor2.spice]]
    set constants [spiral::constants]
    list \
        [close_to [dict get $constants tc1] [expr {[specification TC1RSTM1]*1e-6}] 1e-9] \
        [close_to [dict get $constants tc2] [expr {[specification TC1RSTM2]*1e-6}] 1e-9] \
        [expr {[specification RTV2] == 1.1 && [string match "*: 1.1 - (0.011 - rsh_tm2)*150*" $model]}] \
        [expr {[specification TTM1] == 2000 && [string match "*skin(rsh_tm1, tc1, 2u, top1, t)*" $model]}] \
        [expr {[specification TTM2] == 3000 && [string match "*skin(rsh_tm2, tc2, 3u, top2, t)*" $model]}] \
        [expr {[specification TILTM2] == 2800 && [string match "*eox/2.8u*" $model]}] \
        [close_to [dict get $constants rhosub] [expr {[specification RSBLK]/100.0}] 1e-9] \
        [expr {[specification RSTM1] == 18 && [specification RSTM2] == 11 && [string match "*rsh_tm1 = 0.018 rsh_tm2 = 0.011*" $model]}]
} -result {1 1 1 1 1 1 1 1}

test inductor2-kit-numbers-missing {a name that the specification does not hold fails} -body {
    catch {specification TC1RSNOKIT} message
    set message
} -result {specification: no TC1RSNOKIT in the process specification}

cleanupTests
