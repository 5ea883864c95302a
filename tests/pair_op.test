package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set twins {xtp1 xmp1 xtp2 xmp2 xtn1 xmn1 xtn2 xmn2 xtt xmt xtrn xmrn xtrt xmrt xtrr xmrr xtrf xmrf}

set runs [file join $root build runs]

proc kind {twin} {
    expr {$twin in {xtp1 xtp2 xtrr xtrf} ? "pmos" : "nmos"}
}

test twins-have-the-cell-sizes {every cell device has a twin of its size in pair_op} -body {
    set cell [devices [file join $root cells pair.spice]]
    set bench [devices [file join $root benches pair_op.sp]]
    set wrong {}
    foreach {twin original} $twins {
        if {![dict exists $bench $twin] || [dict get $bench $twin] ne [dict get $cell $original]} {
            lappend wrong $twin
        }
    }
    list [lsort [dict keys $cell]] $wrong
} -result [list [lsort [dict values $twins]] {}]

test weak-twin-is-one-pair-finger {the weak-inversion twin is one finger of the pair NMOS} -body {
    lassign [dict get [devices [file join $root cells pair.spice]] xmn1] model params
    set finger [format %gu [expr {[string trimright [dict get $params w] u] / [dict get $params ng]}]]
    set weak [dict get [devices [file join $root benches pair_op.sp]] xtw]
    list [lindex $weak 0] [dict get [lindex $weak 1] w] [dict get [lindex $weak 1] l] [dict get [lindex $weak 1] ng]
} -result [list sg13_lv_nmos 1.2u 0.13u 1]

proc twin_run {name process temp vdd} {
    global twins runs
    set deck [bench_deck pair_op $process $temp $vdd]
    set probes {}
    foreach {twin original} $twins {
        set kind [kind $twin]
        foreach quantity {vdss ids gm} {
            lappend probes "print @n.$twin.nsg13_lv_$kind\[$quantity\] @n.xdut.$original.nsg13_lv_$kind\[$quantity\]"
        }
    }
    set deck [string map [list ".endc" "[join $probes \n]\n.endc"] $deck]
    return [figures [run_deck [file join $runs $name] $deck]]
}

foreach {name process temp vdd} {tt-27 tt 27 1.2 ss-125 ss 125 1.08} {
    test twin-equals-cell-device-$name "each twin's vdss, ids and gm equal its cell device's within 1 % at $process, $temp C, $vdd V" -body {
        set values [twin_run twins-$name $process $temp $vdd]
        set wrong {}
        foreach {twin original} $twins {
            set kind [kind $twin]
            foreach quantity {vdss ids gm} {
                set a [dict get $values "@n.$twin.nsg13_lv_$kind\[$quantity\]"]
                set b [dict get $values "@n.xdut.$original.nsg13_lv_$kind\[$quantity\]"]
                if {![close_to $a $b 0.01]} {
                    lappend wrong "$twin $quantity $a $b"
                }
            }
        }
        set wrong
    } -result {}
}

test every-device-has-a-headroom {the bench prints a headroom for every device the picker expects} -body {
    source [file join $root benches headroom.tcl]
    set text [run_deck [file join $runs headroom-devices] [bench_deck pair_op tt 27 1.2]]
    lassign [headroom::smallest $text] value device
    list [llength $headroom::devices] [expr {$value > 50}]
} -result [list [expr {[llength $twins] / 2}] 1]

test weak-twin-on-the-plateau {halving the weak-inversion current moves its gm/ID by less than 1 %} -body {
    set deck [bench_deck pair_op tt 125 1.2]
    set half [string map {"IWEAK 0 WG 20n" "IWEAK 0 WG 10n"} $deck]
    set a [dict get [figures [run_deck [file join $runs weak-20n] $deck]] gm_id_weak]
    set b [dict get [figures [run_deck [file join $runs weak-10n] $half]] gm_id_weak]
    expr {abs($a / $b - 1) < 0.01}
} -result 1

cleanupTests
