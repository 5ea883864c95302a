# The network's sizing (architecture, sections Sizer step 2 and fc centring):
# Cp from a short list, Cc for the configuration's 10-dB stopband and Ct for
# the tt fc target, all at tt and 27 C with the pair at the configuration's r.

namespace eval network {
    # Cp's candidates, sense and capacitance (F)
    variable candidates {open 0 crossed 2.1e-15 crossed 4e-15}
    # Cc's search range (F) and the least Ct (F) of the architecture's section Sizer
    variable cc_range {40e-15 400e-15}
    variable ct_least 50e-15
    variable tolerance 0.002
}

# The sizer's figures of a design at tt, 27 C and ratio r, on the part of the
# sweep that depth needs
proc network::measure {design r fc} {
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set band [list [expr {max(4e9, 0.7*$fc)}] [expr {min(14e9, 1.3*$fc)}]]
        set setup [window::setup $design tt 27 $band 0]
        dict set setup centre $fc
        set current [window::current_for $setup $r]
        set setup [window::centre_least $setup $current]
        set least [dict get $setup centre]
        if {0.75*$least >= [lindex $band 0] && 1.25*$least <= [lindex $band 1]} {
            set setup [window::recentre $setup $current]
            return [dict merge [window::depth $setup $current] [dict create current $current]]
        }
        set fc $least
    }
    error "network: the notch moved out of the solved band three times, last near [format %.4g [expr {$fc/1e9}]] GHz"
}

# Ct for the tt fc target at Cc and Cp, by a secant on the tank's capacitance
proc network::centre {result cc cp sense r target {ct ""}} {
    variable ct_least
    variable tolerance
    variable pi
    if {$ct eq ""} {
        set ct [dict get $result tank ct_each]
    }
    set inductance [dict get $result spiral inductance]
    set fc $target
    for {set step 0} {$step < 8} {incr step} {
        if {$ct < $ct_least} {
            error "network: Ct falls to [format %.1f [expr {$ct*1e15}]] fF, below the least of [expr {$ct_least*1e15}] fF, for fc [format %.4g [expr {$target/1e9}]] GHz with Cc [format %.1f [expr {$cc*1e15}]] fF"
        }
        set design [block::design $result $cc $cp $sense $ct]
        set figures [measure $design $r $fc]
        set fc [dict get $figures fc]
        if {abs($fc/$target - 1) < $tolerance} {
            return [dict merge $figures [dict create ct $ct design $design]]
        }
        # two antiparallel MIMs across the tank: each carries half of the change
        set total [expr {1/(pow(2*acos(-1)*$fc, 2)*$inductance)}]
        set ct [expr {$ct + 0.5*$total*(pow($fc/$target, 2) - 1)}]
    }
    error "network: Ct did not centre fc on [format %.4g [expr {$target/1e9}]] GHz in 8 steps (last [format %.4g [expr {$fc/1e9}]] GHz)"
}

# Cc for a 10-dB stopband share (percent) with Ct re-centred at each step:
# a bracket by steps of 1.3, then the Illinois form of false position on log Cc
proc network::coupling {result cp sense r target share} {
    variable cc_range
    lassign $cc_range least most
    set ct ""
    set tried {}
    set cc [expr {min($most, max($least, 33e-15*$share))}]
    for {set step 0} {$step < 16} {incr step} {
        set figures [centre $result $cc $cp $sense $r $target $ct]
        set ct [dict get $figures ct]
        set stop [dict get $figures stop10]
        if {abs($stop/$share - 1) < 0.01} {
            return [dict merge $figures [dict create cc $cc cp $cp sense $sense]]
        }
        set error [expr {$stop - $share}]
        if {$error < 0} {
            set low [list [expr {log($cc)}] $error]
        } else {
            set high [list [expr {log($cc)}] $error]
        }
        if {![info exists low]} {
            set next [expr {$cc/1.3}]
        } elseif {![info exists high]} {
            set next [expr {$cc*1.3}]
        } else {
            lassign $low x0 e0
            lassign $high x1 e1
            if {$step > 0 && [info exists side] && $side eq [expr {$error < 0 ? "low" : "high"}]} {
                # the same end moved twice: halve the other end's weight
                if {$side eq "low"} { set e1 [expr {$e1/2}]; set high [list $x1 $e1] } else { set e0 [expr {$e0/2}]; set low [list $x0 $e0] }
            }
            set side [expr {$error < 0 ? "low" : "high"}]
            set next [expr {exp($x0 - $e0*($x1 - $x0)/($e1 - $e0))}]
        }
        if {$next < $least || $next > $most} {
            error "network: Cc leaves its range of [expr {$least*1e15}] to [expr {$most*1e15}] fF with a stopband of [format %.2f $stop] % for [format %.2f $share] %"
        }
        set cc $next
    }
    error "network: Cc did not reach a stopband of $share % in 16 steps (last [format %.2f $stop] % at [format %.1f [expr {$cc*1e15}]] fF)"
}

# The window at tt and 27 C of a sized network: the lowest r (depth) and the
# highest (the least of kick, split and open port), and their ratio
proc network::width {design} {
    set setup [window::setup $design tt 27 $window::search]
    set setup [window::recentre $setup [window::current_for $setup $trim::reference]]
    set bounds [window::bounds $setup]
    set upper inf
    foreach name {kick split open} {
        set upper [expr {min($upper, [lindex [dict get $bounds $name] 0])}]
    }
    set lower [lindex [dict get $bounds depth] 0]
    return [dict create bounds $bounds lower $lower upper $upper width [expr {$upper/$lower}]]
}

# Cc and Ct sized for each of Cp's candidates, and the one with the widest
# window at tt and 27 C
proc network::choose {result r target share} {
    variable candidates
    set rows {}
    set best {}
    foreach {sense cp} $candidates {
        set sized [coupling $result $cp $sense $r $target $share]
        set sized [dict merge $sized [width [dict get $sized design]]]
        lappend rows $sized
        if {![dict size $best] || [dict get $sized width] > [dict get $best width]} {
            set best $sized
        }
    }
    return [dict create chosen $best candidates $rows]
}
