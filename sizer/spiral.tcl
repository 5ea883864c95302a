namespace eval spiral {
    variable mu0 [expr {4e-7*acos(-1)}]
    variable eox [expr {4.1*8.854e-12}]
    variable esi [expr {11.9*8.854e-12}]
    variable lead_pair 31e-6
    variable model [file join [file dirname [file dirname [file normalize [info script]]]] models inductor2.spice]
    variable fitted {}
}

# The fitted and kit numbers are read from the model, so that they stand in one place.
proc spiral::constants {} {
    variable model
    variable fitted
    if {[dict size $fitted]} {
        return $fitted
    }
    set channel [open $model]
    set text [read $channel]
    close $channel
    set found {}
    foreach name {c1 crowding corner hsub rhosub tc1 tc2} {
        if {![regexp -line "^\\.param.*\\m$name = (\[0-9.eE+-\]+)(u|m)?(\\s|$)" $text -> value scale]} {
            error "spiral: $model sets no $name"
        }
        dict set found $name [expr {$value*[dict get {"" 1 u 1e-6 m 1e-3} $scale]}]
    }
    set fitted $found
    return $fitted
}

# d is the PCell's inner diameter; this is the one place it becomes the outer.
proc spiral::outer {w s d turns} {
    return [expr {$d + 2*$turns*$w + 2*($turns - 1)*$s}]
}

proc spiral::gap {s gap} {
    return [expr {$gap > 0 ? $gap : $s}]
}

# L1 of models/inductor2.spice: the current sheet of an octagon and the lead pair
proc spiral::inductance {w s d turns {lead 0} {gap 0}} {
    variable mu0
    variable lead_pair
    set c1 [dict get [constants] c1]
    set outer [outer $w $s $d $turns]
    set average [expr {($outer + $d)/2}]
    set fill [expr {($outer - $d)/($outer + $d)}]
    set sheet [expr {$c1*$mu0*$turns**2*$average/2*(log(2.29/$fill) + 0.19*$fill**2)}]
    set pair [expr {$mu0/acos(-1)*log(($w + [gap $s $gap])/(0.2235*($w + 2e-6)))*($lead_pair + $lead)}]
    return [expr {$sheet + $pair}]
}

# centre-line lengths on TopMetal1 and TopMetal2, from the pin at the PCell's lead end
proc spiral::lengths {w s d turns {lead 0} {gap 0}} {
    variable lead_pair
    set tangent [expr {tan(acos(-1)/8)}]
    set outer [outer $w $s $d $turns]
    set octagons [expr {8*$tangent*($turns*($outer - $w) - $turns*($turns - 1)*($w + $s))}]
    set crossover [expr {($turns - 1)*(sqrt(2)*($w + $s) + $w + $tangent*($w + 2*$s))}]
    set top1 [expr {$crossover + 2*(($turns - 1)*($w + $s) + $w/2) + 2*($lead_pair + $lead)}]
    set top2 [expr {$octagons - ($w + [gap $s $gap]) + ($turns - 1)*2*(sqrt(2) - 1)*($w + $s) - $crossover}]
    return [list $top1 $top2]
}

proc spiral::faces {x} {
    return [expr {$x*(sinh(2*$x) + sin(2*$x))/(cosh(2*$x) - cos(2*$x))}]
}

# Every element of the model, with options -lead -gap -fskin -temp -rsh1 -rsh2
proc spiral::elements {w s d turns args} {
    variable mu0
    variable eox
    variable esi
    set options [dict merge {-lead 0 -gap 0 -fskin 8e9 -temp 27 -rsh1 0.018 -rsh2 0.011} $args]
    dict with options {}
    set fitted [constants]
    dict with fitted {}
    lassign [lengths $w $s $d $turns ${-lead} ${-gap}] top1 top2
    set outer [outer $w $s $d $turns]
    set average [expr {($outer + $d)/2}]
    set pi [expr {acos(-1)}]

    set sheet1 [expr {${-rsh1}*(1 + $tc1*(${-temp} - 27))}]
    set sheet2 [expr {${-rsh2}*(1 + $tc2*(${-temp} - 27))}]
    set skin {}
    foreach sheet [list $sheet1 $sheet2] thick {2e-6 3e-6} length [list $top1 $top2] {
        set depth [expr {sqrt($sheet*$thick/($pi*${-fskin}*$mu0))}]
        lappend skin [expr {$sheet*$length/$w*[faces [expr {$thick/(2*$depth)}]]}]
    }
    set ratio [expr {${-fskin}*$mu0*$w/($corner*$sheet2)}]
    set crowd [expr {$crowding*($w/$average)**2*$ratio**2/(1 + $ratio**2)}]
    set vias [expr {floor(($w + 0.06e-6)/1.96e-6)**2}]
    set rtv2 [expr {${-rsh2} > 0.011 ? 1.1 + (${-rsh2} - 0.011)*275 : 1.1 - (0.011 - ${-rsh2})*150}]
    set rvias [expr {2*$turns*$rtv2/$vias*(1 + $tc2*(${-temp} - 27))}]
    set r1 [expr {[lindex $skin 1]*(1 + $crowd) + [lindex $skin 0] + $rvias}]

    set ground {}
    foreach thick {3e-6 2e-6} height {11.23e-6 6.43e-6} {
        lappend ground [expr {$eox*(1.15*$w/$height + 2.80*($thick/$height)**0.222)}]
    }
    set coupling [expr {$eox*(0.03*$w/11.23e-6 + 0.83*3e-6/11.23e-6 - 0.07*(3e-6/11.23e-6)**0.222)*($s/11.23e-6)**(-1.34)}]
    set run [expr {8*tan($pi/8)*(($turns - 1)*($outer - 2*$w - $s) - ($turns - 1)*($turns - 2)*($w + $s))}]
    set cs [expr {max(3*($turns - 1)*$w*$w*$eox/2.8e-6/4 + $coupling*$run/$turns**2, 1e-18)}]
    set cox [expr {[lindex $ground 0]*$top2 + [lindex $ground 1]*$top1}]
    set area [expr {$w*($top2 + $top1)}]

    return [dict create l1 [inductance $w $s $d $turns ${-lead} ${-gap}] r1 $r1 cs $cs cox $cox \
        csub [expr {$esi*$area/2/$hsub}] rsub [expr {$rhosub*$hsub/($area/2)}] \
        top1 $top1 top2 $top2 crowd $crowd vias $vias]
}
