package require math::complexnumbers

namespace eval pair {
    namespace path ::math::complexnumbers
    variable pi [expr {acos(-1)}]
    variable finger 1.2e-6
    variable rb_width 0.5e-6
}

# The device corners of a process corner of the specification, NMOS first
proc pair::corners {corner} {
    set process [lindex [split $corner _] 0]
    switch -- $process {
        tt - ss - ff { return [list $process $process] }
        sf { return {ss ff} }
        fs { return {ff ss} }
    }
    error "pair: no process corner $corner"
}

# Devices at a pair current (A a side), whole devices of nmos and pmos fingers.
# A current of 0 is the pair off, at the tables' lowest current. corner is a
# process corner of the specification (tt, ss, ff, sf, fs, or one with its
# passive corner, such as ss_wcs); mim and rhigh are the passive corners'
# factors on Ck and Rb.
proc pair::state {nmos pmos current corner temp ck rb {mim 1} {rhigh 1}} {
    set state [dict create nmos_fingers $nmos pmos_fingers $pmos current $current ck $ck rb $rb corner $corner temp $temp \
        mim $mim rhigh $rhigh]
    foreach type {nmos pmos} fingers [list $nmos $pmos] device [corners $corner] {
        if {$current > 0} {
            set point [devices::at $type $device $temp [expr {double($current)/$fingers}]]
        } else {
            set lowest [lindex [dict get [devices::table $type $device] [expr {double($temp)}] id] 0]
            set point [devices::at $type $device $temp $lowest]
            dict set point gm 0
            dict set point gds 0
        }
        foreach column {gm gds cgg cdd cgd cdg} {
            dict set state $type $column [expr {[dict get $point $column]*$fingers}]
        }
        dict set state $type vgs [dict get $point vgs]
        dict set state $type gm_id [dict get $point gm_id]
    }
    return $state
}

# Admittance across the tank from the pair, driven differentially.
# Node P at +1 and N at -1; the NMOS gates are solved through Ck, Rb and the gate's own capacitance.
proc pair::y {state frequency} {
    variable pi
    return [y_s $state [complex 0 [expr {2*$pi*$frequency}]]]
}

# The same at a complex frequency s, for the network's modes
proc pair::y_s {state s} {
    set n [dict get $state nmos]
    set p [dict get $state pmos]
    set c [expr {[dict get $state mim]*[kit::mim [dict get $state ck]]}]
    set sc [* $s [complex $c 0]]
    set ck [/ $sc [+ [complex 1 0] [* $sc [complex [dict get [kit::numbers] mim_series] 0]]]]
    variable rb_width
    set rb [expr {[dict get $state rhigh]*[kit::rhigh $rb_width [dict get $state rb]]}]
    set gate [+ [complex [expr {1/$rb}] 0] [* $s [complex [dict get $n cgg] 0]]]
    set gate_p [/ [- [* $s [complex [dict get $n cgd] 0]] $ck] [+ $ck $gate]]
    set gate_n [- [complex 0 0] $gate_p]

    set nmos [+ [* [complex [dict get $n gm] 0] $gate_p] [complex [dict get $n gds] 0]]
    set nmos [+ $nmos [* $s [- [complex [dict get $n cdd] 0] [* [complex [dict get $n cdg] 0] $gate_p]]]]
    set coupling [* $ck [- [complex 1 0] $gate_n]]
    set pmos [complex [expr {[dict get $p gds] - [dict get $p gm]}] 0]
    set pmos [+ $pmos [* $s [complex [expr {[dict get $p cdd] + [dict get $p cdg] + [dict get $p cgg] + [dict get $p cgd]}] 0]]]
    return [/ [+ [+ $nmos $coupling] $pmos] [complex 2 0]]
}

# Differential capacitance of the pair at a frequency, F
proc pair::capacitance {state frequency} {
    variable pi
    return [expr {[imag [y $state $frequency]]/(2*$pi*$frequency)}]
}

# Gate divider Ck over Ck + Cgg of the NMOS at the tank's frequency
proc pair::divider {state frequency} {
    set ck [expr {[dict get $state mim]*[kit::mim [dict get $state ck]]}]
    set cgg [dict get $state nmos cgg]
    return [expr {$ck/($ck + $cgg)}]
}
