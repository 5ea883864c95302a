namespace eval spiral {
    variable mu0 [expr {4e-7*acos(-1)}]
    variable lead_pair 31e-6
    variable strip_pair 0.6e-6
}

# d is the PCell's inner diameter; this is the one place it becomes the outer.
proc spiral::outer {w s d turns} {
    return [expr {$d + 2*$turns*$w + 2*($turns - 1)*$s}]
}

# L1 of models/inductor2.spice: Mohan's current sheet for an octagon and the lead pair
proc spiral::inductance {w s d turns {lead 0}} {
    variable mu0
    variable lead_pair
    variable strip_pair
    set outer [outer $w $s $d $turns]
    set average [expr {($outer + $d)/2}]
    set fill [expr {($outer - $d)/($outer + $d)}]
    set sheet [expr {$mu0*$turns**2*$average*1.07/2*(log(2.29/$fill) + 0.19*$fill**2)}]
    return [expr {$sheet + $strip_pair*($lead_pair + $lead)}]
}
