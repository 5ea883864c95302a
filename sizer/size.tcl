namespace eval size {
    variable pi [expr {acos(-1)}]
    variable corner tt
    variable temp 27
    # The sizer's own choices, which a configuration does not give
    variable choices {
        width_um 6 spacing_um 2.1 turns 2 lead_um 4.25
        gm_id 20 divider 0.87 rb_share 0.02 wiring_ff 18.5 vtn 0.3 vdd 1.2
    }
    # The tank and pair alone are centred this much above the block's notch,
    # which the taps' Cc pull down; the network re-centres Ct after.
    variable lift 1.03
}

# A configuration with the sizer's choices and a spiral: diameter_um (inner,
# um) or inductance_nh, and turns; a spiral that the configuration gives wins
proc size::plan {config {spiral {}}} {
    variable choices
    variable lift
    set plan [dict merge $choices [dict create ratio $::trim::reference] $spiral]
    if {[dict exists $config inductance_nh] || [dict exists $config diameter_um]} {
        set plan [dict remove $plan inductance_nh diameter_um]
    }
    set plan [dict merge $plan $config]
    dict set plan tank_ghz [expr {$lift*[dict get $config fc_ghz]}]
    if {![dict exists $plan inductance_nh] && ![dict exists $plan diameter_um]} {
        error "size: no spiral for [dict get $config name]: the search gives one, or a study gives inductance_nh or diameter_um"
    }
    return $plan
}

# PCell inner diameter for the inductance with the lead, to 0.01 um
proc size::diameter {w s turns lead inductance} {
    set low 10e-6
    set high 1000e-6
    if {[spiral::inductance $w $s $high $turns $lead] < $inductance} {
        error "size: $inductance H needs a spiral larger than 1 mm"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[spiral::inductance $w $s $middle $turns $lead] < $inductance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {round($high/10e-9)*10e-9}]
}

proc size::state {design current} {
    variable corner
    variable temp
    dict with design {}
    return [pair::state $nmos [expr {2*$nmos}] $current $corner $temp $ck $rb]
}

# Pair currents (A a side) that the tables cover for this finger count
proc size::currents {nmos} {
    variable corner
    variable temp
    set least 0
    set greatest inf
    foreach type {nmos pmos} fingers [list $nmos [expr {2*$nmos}]] {
        set currents [dict get [devices::table $type $corner] [expr {double($temp)}] id]
        set least [expr {max($least, 1.001*[lindex $currents 0]*$fingers)}]
        set greatest [expr {min($greatest, 0.999*[lindex $currents end]*$fingers)}]
    }
    return [list $least $greatest]
}

# Net conductance at the frequency where the tank's susceptance crosses zero near fc,
# found by false position (Illinois) on the susceptance between 0.8 and 1.2 fc
proc size::net {tank state fc} {
    set elements [tank::elements $tank]
    set low [expr {0.8*$fc}]
    set high [expr {1.2*$fc}]
    set b_low [::math::complexnumbers::imag [tank::y $tank $state $low $elements]]
    set b_high [::math::complexnumbers::imag [tank::y $tank $state $high $elements]]
    if {!($b_low < 0 && $b_high >= 0)} {
        error "size: the tank's susceptance does not cross zero between [format %.4g [expr {$low/1e9}]] and [format %.4g [expr {$high/1e9}]] GHz"
    }
    set side 0
    set previous inf
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {$low - $b_low*($high - $low)/($b_high - $b_low)}]
        set y [tank::y $tank $state $middle $elements]
        set b [::math::complexnumbers::imag $y]
        if {$b < 0} {
            set low $middle
            set b_low $b
            if {$side == -1} {
                set b_high [expr {$b_high/2}]
            }
            set side -1
        } else {
            set high $middle
            set b_high $b
            if {$side == 1} {
                set b_low [expr {$b_low/2}]
            }
            set side 1
        }
        if {abs($middle - $previous) < 1e-9*$fc || $b == 0} {
            return [::math::complexnumbers::real $y]
        }
        set previous $middle
    }
    error "size: the tank's susceptance did not settle to a zero in 60 steps near [format %.4g [expr {$fc/1e9}]] GHz"
}

# Current a side at which the enhanced Q reaches target; above the critical current there is none
proc size::current {tank design target} {
    lassign [currents [dict get $design nmos]] low high
    set critical [critical $tank $design]
    set high [expr {min($high, 0.999*[dict get $critical current])}]
    if {[dict get [tank::peak $tank [state $design $high]] q] < $target} {
        error "size: the pair of [dict get $design nmos] NMOS fingers cannot reach an enhanced Q of $target"
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[dict get [tank::peak $tank [state $design $middle]] q] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low*$high)}]
}

# Current a side at which the tank's net conductance is zero, and the gm there
proc size::critical {tank design} {
    lassign [currents [dict get $design nmos]] low high
    set fc [dict get [tank::peak $tank [state $design $low]] fc]
    if {[net $tank [state $design $high] $fc] > 0} {
        error "size: the pair of [dict get $design nmos] NMOS fingers cannot cancel the tank's loss"
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[net $tank [state $design $middle] $fc] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set current [expr {sqrt($low*$high)}]
    set state [state $design $current]
    return [dict create current $current gm [expr {[dict get $state nmos gm] + [dict get $state pmos gm]}]]
}

# Ct side that puts the tank's peak at fc with the pair on
proc size::centre {tank state fc} {
    variable pi
    set omega [expr {2*$pi*$fc}]
    dict set tank ct 1e-6
    set rest [::math::complexnumbers::imag [tank::y $tank $state $fc]]
    set rest [expr {$rest - 2*$omega*[kit::mim 1e-6]}]
    set each [expr {-$rest/(2*$omega)}]
    if {$each <= [kit::mim 1e-6]} {
        error "size: the spiral and the pair alone resonate below [expr {$fc/1e9}] GHz"
    }
    for {set step 0} {$step < 8} {incr step} {
        dict set tank ct [kit::mim_side $each]
        set found [dict get [tank::peak $tank $state] fc]
        if {abs($found/$fc - 1) < 1e-4} {
            break
        }
        set total [expr {2*$each - $rest/$omega}]
        set each [expr {$each + ($total*(($found/$fc)**2 - 1))/2}]
    }
    return [dict get $tank ct]
}

proc size::even {x} {
    return [expr {max(2, 2*round($x/2.0))}]
}

# Sizing of the tank and pair for a configuration
proc size::design {config {fingers 0} {fixed ""}} {
    variable corner
    variable temp
    dict with config {}
    set w [expr {$width_um*1e-6}]
    set s [expr {$spacing_um*1e-6}]
    set lead [expr {$lead_um*1e-6}]
    set fc [expr {$tank_ghz*1e9}]
    if {[info exists diameter_um]} {
        set d [expr {$diameter_um*1e-6}]
    } else {
        set d [diameter $w $s $turns $lead [expr {$inductance_nh*1e-9}]]
    }
    set tank [dict create spiral [list $w $s $d $turns $lead] ct 7.5e-6 wire [expr {$wiring_ff*1e-15}] \
        temp $temp metal typical]
    if {$fixed ne ""} {
        set tank $fixed
    }
    set density [devices::density nmos $corner $temp $gm_id]
    set design [dict create nmos [expr {$fingers ? $fingers : 10}] ck 12e-6 rb 8e-6]

    set moved {}
    set counts [list [dict get $design nmos]]
    set settled 0
    for {set round 1} {$round <= 30} {incr round} {
        set off [state $design 0]
        set passive [tank::peak $tank $off]
        set target [expr {[dict get $passive q]/(1 - $ratio)}]
        set current [current $tank $design $target]
        set on [state $design $current]

        set cgg [dict get $on nmos cgg]
        dict set design ck [kit::mim_side [expr {$cgg*$divider/(1 - $divider)}]]
        set loss [size::net $tank $off [dict get $passive fc]]
        set rb [expr {$divider**2/(2*$rb_share*$loss)}]
        dict set design rb [kit::rhigh_length $pair::rb_width $rb]

        set before [dict get $design nmos]
        if {!$fingers && !$settled} {
            set count [even [expr {$current/$density}]]
            if {$count != $before && $count in $counts} {
                # A count that comes back means the rounding swings between two, so the larger is kept.
                set count [expr {max($count, $before)}]
                set settled 1
            }
            lappend counts $count
            dict set design nmos $count
        }
        set on [state $design [current $tank $design $target]]
        set found [dict get [tank::peak $tank $on] fc]
        lappend moved [expr {$found/$fc - 1}]
        if {$fixed ne ""} {
            break
        }
        if {abs($found/$fc - 1) < 1e-3 && [dict get $design nmos] == $before} {
            break
        }
        dict set tank ct [centre $tank $on $fc]
    }
    if {$round > 30} {
        error "size: the tank and pair did not settle in 30 rounds (fc moved [lrange $moved end-2 end])"
    }
    return [report $config $tank $design $target $moved]
}

proc size::report {config tank design target moved} {
    variable corner
    variable temp
    variable pi
    set off [state $design 0]
    set passive [tank::peak $tank $off]
    set current [current $tank $design $target]
    set on [state $design $current]
    set enhanced [tank::peak $tank $on]
    set critical [critical $tank $design]
    set fc [dict get $enhanced fc]
    lassign [dict get $tank spiral] w s d turns lead

    set nmos [dict get $design nmos]
    set weak {}
    foreach t {27 125} rise {1 1.72} {
        set density [expr {$current*$rise/$nmos}]
        set lowest [lindex [dict get [devices::table nmos $corner] [expr {double($t)}] id] 0]
        dict set weak $t [expr {[dict get [devices::at nmos $corner $t $density] gm_id] \
            /[dict get [devices::at nmos $corner $t $lowest] gm_id]}]
    }

    set q0 {}
    foreach metal {typical bcs wcs} {
        foreach t {-40 27 125} {
            set corner_tank [dict merge $tank [dict create temp $t metal $metal]]
            set pair_off [pair::state [dict get $design nmos] [expr {2*[dict get $design nmos]}] 0 $corner $t \
                [dict get $design ck] [dict get $design rb]]
            set peak [tank::peak $corner_tank $pair_off]
            dict set q0 $metal $t [list [dict get $peak fc] [dict get $peak q]]
        }
    }

    return [dict create \
        name [dict get $config name] config $config \
        spiral [dict create w $w s $s d $d outer [spiral::outer $w $s $d $turns] turns $turns lead $lead \
            inductance [spiral::inductance $w $s $d $turns $lead]] \
        tank [dict create ct [dict get $tank ct] ct_each [kit::mim [dict get $tank ct]] wire [dict get $tank wire] \
            fc0 [dict get $passive fc] q0 [dict get $passive q] fc $fc qe [dict get $enhanced q] \
            ratio [expr {1 - [dict get $passive q]/[dict get $enhanced q]}] q0_corners $q0] \
        pair [dict create nmos [dict get $design nmos] pmos [expr {2*[dict get $design nmos]}] \
            current $current tail [expr {2*$current}] \
            gm_n [dict get $on nmos gm] gm_p [dict get $on pmos gm] gm_id [dict get $on nmos gm_id] \
            weak_ratio $weak \
            vgs_n [dict get $on nmos vgs] vgs_p [dict get $on pmos vgs] bias [expr {[dict get $config vtn] + [dict get $on nmos vgs]}] \
            capacitance [pair::capacitance $on $fc] off_capacitance [pair::capacitance $off $fc] \
            ck [dict get $design ck] ck_value [kit::mim [dict get $design ck]] divider [pair::divider $on $fc] \
            rb [dict get $design rb] rb_value [kit::rhigh $pair::rb_width [dict get $design rb]]] \
        critical $critical moved $moved]
}
