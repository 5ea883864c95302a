package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]
lappend auto_path [file join $root sizer]
package require shrnotch

# The sizer's nodal solution against closed forms and against ngspice's AC
# analysis of the same ideal network (a second simulation).

set runs [file join $root build runs nodal]

proc magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

test nodal-series-resistor {100 ohm in series, differential: Sdd21 = 200/300 and Sdd11 = 100/300 in closed form} -body {
    lassign [nodal::sdd {{R r1 IN_P OUT_P 50} {R r2 IN_N OUT_N 50}} 8e9] s21 s11
    list [format %.9f [magnitude $s21]] [format %.9f [magnitude $s11]]
} -result {0.666666667 0.333333333}

test nodal-shunt-admittance {a fixed admittance of 0.01 + 0.02j S across a through line: Sdd21 = 2/(2 + Y*Z0) with Z0 = 100 ohm in closed form} -body {
    lassign [nodal::sdd {{R r1 IN_P OUT_P 1e-6} {R r2 IN_N OUT_N 1e-6} {Y y1 OUT_P OUT_N {0.01 0.02}}} 8e9] s21
    # 2/(3 + 2j) = (6 - 4j)/13
    list [format %.5f [lindex $s21 0]] [format %.5f [lindex $s21 1]]
} -result {0.46154 -0.30769}

# A low-pass pi section on each side, the two sides coupled by K, and a series
# R, L, C shunt across the output, its L coupled to one side's: every kind of
# element that the block's model uses, bar the fixed admittance
set network {
    {C c1p IN_P 0 0.3e-12} {L l1p IN_P OUT_P 1.0e-9} {C c2p OUT_P 0 0.3e-12}
    {C c1n IN_N 0 0.3e-12} {L l1n IN_N OUT_N 1.0e-9} {C c2n OUT_N 0 0.3e-12}
    {K k1 l1p l1n -0.2}
    {R rt OUT_P T1 4.0} {L lt T1 T2 2.0e-9} {C ct T2 OUT_N 0.2e-12}
    {K k2 lt l1p 0.05}
}

proc spice_of {network} {
    set lines {}
    foreach element $network {
        lassign $element kind name a b value
        if {$kind eq "K"} {
            lappend lines "K$name L$a L$b $value"
        } else {
            lappend lines "$kind$name $a $b $value"
        }
    }
    return $lines
}

test nodal-against-ngspice {|Sdd21| and |Sdd11| of the test network agree with ngspice within 0.01 dB, and Sdd21's phase within 0.1 degree, at 6, 7, 8, 9 and 10 GHz} -body {
    set deck [join [list "nodal comparison" \
        "VP SP 0 AC 1" "VN SN 0 AC 1 180" "RSP SP IN_P 50" "RSN SN IN_N 50" "RLP OUT_P 0 50" "RLN OUT_N 0 50" \
        {*}[spice_of $network] \
        ".control" "ac lin 5 6g 10g" \
        "let d21 = v(out_p) - v(out_n)" "let d11 = v(in_p) - v(in_n) - 1" \
        "let ar = real(d21)" "let ai = imag(d21)" "let br = real(d11)" "let bi = imag(d11)" \
        "wrdata [file join $runs spice.txt] ar ai br bi" ".endc" ".end"] \n]
    file mkdir $runs
    file delete [file join $runs spice.txt]
    run_deck $runs $deck
    set channel [open [file join $runs spice.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] != 5} {
        error "ngspice wrote [llength $rows] rows, not 5"
    }
    set apart {}
    foreach row $rows {
        lassign $row f ar - ai - br - bi
        lassign [nodal::sdd $network $f] s21 s11
        set d21 [expr {20*log10([magnitude $s21]/hypot($ar, $ai))}]
        set d11 [expr {20*log10([magnitude $s11]/hypot($br, $bi))}]
        set phase [expr {(atan2([lindex $s21 1], [lindex $s21 0]) - atan2($ai, $ar))*180/acos(-1)}]
        set phase [expr {$phase - 360*round($phase/360)}]
        puts "nodal against ngspice at [format %.0f [expr {$f/1e6}]] MHz: |Sdd21| [format %.4f [expr {20*log10([magnitude $s21])}]] dB, off by [format %.2e $d21] dB; |Sdd11| off by [format %.2e $d11] dB; phase off by [format %.2e $phase] degree"
        if {abs($d21) > 0.01 || abs($d11) > 0.01 || abs($phase) > 0.1} {
            lappend apart $f
        }
    }
    set apart
} -result {}

test nodal-floating-node-fails {a node with no path to ground makes the matrix singular, which fails} -body {
    nodal::sdd {{R r1 IN_P OUT_P 50} {R r2 IN_N OUT_N 50} {C c1 X Y 1e-12}} 8e9
} -returnCodes error -match glob -result {nodal: the network's matrix is singular*}

test nodal-garbled-element-fails {an element of an unknown kind fails} -body {
    nodal::sdd {{R r1 IN_P OUT_P 50} {Q q1 IN_N OUT_N 50}} 8e9
} -returnCodes error -match glob -result {nodal: unreadable element*}

test nodal-bad-value-fails {a resistor of zero, a value that is no number and a K of 1 fail} -body {
    list [catch {nodal::sdd {{R r1 IN_P OUT_P 0} {R r2 IN_N OUT_N 50}} 8e9}] \
        [catch {nodal::sdd {{R r1 IN_P OUT_P x} {R r2 IN_N OUT_N 50}} 8e9}] \
        [catch {nodal::sdd {{L l1 IN_P OUT_P 1e-9} {L l2 IN_N OUT_N 1e-9} {K k l1 l2 1}} 8e9}]
} -result {1 1 1}

test nodal-coupling-of-a-missing-inductor-fails {a K that names no inductor of the network fails} -body {
    nodal::sdd {{L l1 IN_P OUT_P 1e-9} {L l2 IN_N OUT_N 1e-9} {K k l1 l3 0.1}} 8e9
} -returnCodes error -match glob -result {nodal: k couples l3*}

cleanupTests
