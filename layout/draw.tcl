proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via_stack {x y bottom top {pad 0.4}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    set half [expr {$pad / 2.0}]
    for {set level $bottom} {$level <= $top} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        cut [lindex $vias [expr {$level - 1}]] $x $y
    }
}

proc top_via {x y} {
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psubdiff
        set contact psc
    } else {
        set diffusion nsubdiff
        set contact nsc
    }
    set width 0.36
    foreach layer [list $diffusion metal1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.26}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y2 - 0.26}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.46}] [expr {$x1 + 0.26}] [expr {$y2 - 0.46}]
    rect $contact [expr {$x2 - 0.26}] [expr {$y1 + 0.46}] [expr {$x2 - 0.1}] [expr {$y2 - 0.46}]
}

# Row of fingers on one diffusion. Each segment is {gate drain fingers};
# a segment whose gate is "rail" is a dummy, one whose gate is its drain a
# diode. A fourth word "drain" starts a segment on a drain contact. A dummy
# takes the net of the contact it shares with its neighbour, so that a
# segment of odd fingers ends on a dummy that is shorted. Returns a dict of
# where things are.
proc transistor_row {kind left bottom gate_side segments {width 1.2} {length 0.13}} {
    if {$kind eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    set pitch [expr {0.38 + $length}]
    set total 0
    foreach segment $segments { incr total [lindex $segment 2] }
    set y1 $bottom
    set y2 [expr {$bottom + $width}]

    rect $diffusion $left $y1 [expr {$left + 0.3 + $total * $pitch}] $y2

    if {$gate_side eq "s"} {
        set bar_y1 [expr {$y1 - 0.6}]
        set bar_y2 [expr {$y1 - 0.3}]
        set poly_y1 $bar_y1
        set poly_y2 [expr {$y2 + 0.18}]
    } else {
        set bar_y1 [expr {$y2 + 0.3}]
        set bar_y2 [expr {$y2 + 0.6}]
        set poly_y1 [expr {$y1 - 0.18}]
        set poly_y2 $bar_y2
    }

    set result [dict create bar_y1 $bar_y1 bar_y2 $bar_y2 y1 $y1 y2 $y2 pitch $pitch length $length]
    set finger 0
    set contact_nets {}
    set diodes {}
    set bars {}
    set previous_gate ""
    set next ""
    foreach segment $segments {
        lassign $segment gate drain count start
        set drain_first [expr {$start eq "drain"}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$left + 0.15 + $finger * $pitch}]
            set gate_x [expr {$x + 0.19}]
            rect poly $gate_x $poly_y1 [expr {$gate_x + $length}] $poly_y2
            if {$gate eq "rail"} {
                lappend contact_nets $next
            } elseif {($i % 2 == 0) != $drain_first} {
                lappend contact_nets rail
                set next $drain
            } else {
                lappend contact_nets $drain
                set next rail
                if {$gate eq $drain} {
                    lappend diodes $finger
                }
            }
            incr finger
        }
        set first_x [expr {$left + 0.15 + ($finger - $count) * $pitch + 0.19 - 0.085}]
        set last_x [expr {$left + 0.15 + ($finger - 1) * $pitch + 0.19 + $length + 0.085}]
        if {$gate ne "rail" && $gate eq $previous_gate} {
            set bars [lreplace $bars end end [list $gate [lindex $bars end 1] $last_x]]
        } else {
            lappend bars [list $gate $first_x $last_x]
        }
        set previous_gate $gate
    }
    lappend contact_nets $next

    # Dummies at the start take the net of the first device contact
    set first_net [lsearch -inline -not -exact $contact_nets ""]
    if {$first_net eq ""} {
        set first_net rail
    }
    set contact_nets [lmap net $contact_nets {expr {$net eq "" ? $first_net : $net}}]

    foreach bar $bars {
        lassign $bar gate bar_x1 bar_x2
        rect poly $bar_x1 $bar_y1 $bar_x2 $bar_y2
        rect metal1 [expr {$bar_x1 + 0.02}] $bar_y1 [expr {$bar_x2 - 0.02}] $bar_y2
        rect pc [expr {$bar_x1 + 0.07}] [expr {$bar_y1 + 0.07}] [expr {$bar_x2 - 0.07}] [expr {$bar_y2 - 0.07}]
    }

    # Drain stripes are only as wide as their contacts, and rail stripes as
    # their vias, to keep Metal1 coupling between drain and rail down.
    set contacts {}
    for {set index 0} {$index <= $total} {incr index} {
        set x [expr {$left + 0.15 + $index * $pitch}]
        lappend contacts $x
        set half [expr {[lindex $contact_nets $index] eq "rail" ? 0.105 : 0.08}]
        rect metal1 [expr {$x - $half}] [expr {$y1 + 0.02}] [expr {$x + $half}] [expr {$y2 - 0.02}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    }

    # Diode drains to their bar
    foreach index $diodes {
        set x [lindex $contacts $index]
        rect metal1 [expr {$x - 0.08}] [expr {min($bar_y1, $y1 + 0.02)}] [expr {$x + 0.08}] [expr {max($bar_y2, $y2 - 0.02)}]
    }

    # Dummy gates to their contacts. The tie spans both contacts of the dummy,
    # since a narrow rail stripe beside it would leave a notch. A dummy on a
    # diode's drain is bridged to the diode's bar, as nothing else reaches it.
    set first [lindex $bars 0]
    set last [lindex $bars end]
    set tie_y1 [expr {min($bar_y1, $y1 + 0.02)}]
    set tie_y2 [expr {max($bar_y2, $y2 - 0.02)}]
    if {[lindex $first 0] eq "rail"} {
        set x [lindex $contacts 0]
        rect metal1 [expr {$x - 0.13}] $tie_y1 [expr {[lindex $first 2] - 0.02}] $tie_y2
        rect metal1 $x [expr {$y1 + 0.02}] [expr {[lindex $contacts 1] + 0.105}] [expr {$y2 - 0.02}]
        if {[lindex $bars 1 0] ne "rail" && [lindex $contact_nets 0] eq [lindex $bars 1 0]} {
            set x [lindex $contacts 1]
            rect metal1 [expr {$x - 0.125}] $tie_y1 [expr {$x + 0.125}] $tie_y2
        }
    }
    if {[lindex $last 0] eq "rail"} {
        set x [lindex $contacts end]
        rect metal1 [expr {[lindex $last 1] + 0.02}] $tie_y1 [expr {$x + 0.13}] $tie_y2
        rect metal1 [expr {[lindex $contacts end-1] - 0.105}] [expr {$y1 + 0.02}] $x [expr {$y2 - 0.02}]
        if {[lindex $bars end-1 0] ne "rail" && [lindex $contact_nets end] eq [lindex $bars end-1 0]} {
            set x [lindex $contacts end-1]
            rect metal1 [expr {$x - 0.125}] $tie_y1 [expr {$x + 0.125}] $tie_y2
        }
    }

    dict set result contacts $contacts
    dict set result nets $contact_nets
    dict set result bars $bars
    return $result
}

# Metal2 over the rail contacts; full width unless given one
proc rail_strap {row x1 x2 {width ""}} {
    set y1 [dict get $row y1]
    set y2 [dict get $row y2]
    set middle [expr {($y1 + $y2) / 2.0}]
    if {$width eq ""} {
        rect metal2 $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    } else {
        horizontal metal2 $middle $x1 $x2 $width
    }
    foreach x [dict get $row contacts] net [dict get $row nets] {
        if {$net eq "rail"} {
            cut via1 $x $middle
        }
    }
}

proc ring_via {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via1 $x $y
}

# n+ tap ring in NWell, strapped to Metal2 at via_y on both sides
proc well_ring {x1 y1 x2 y2 via_y} {
    tap_ring n $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    ring_via [expr {$x1 + 0.18}] $via_y
    ring_via [expr {$x2 - 0.18}] $via_y
}

# A level is one y, or {left right} for buses that swap tracks at x = 0.
proc level_of {levels net x} {
    set level [dict get $levels $net]
    if {[llength $level] == 1 || $x < 0} {
        return [lindex $level 0]
    }
    return [lindex $level 1]
}

# Drain stripes of the nets in levels, out to reach
proc drain_stripes {row levels reach} {
    set y1 [dict get $row y1]
    set y2 [dict get $row y2]
    foreach x [dict get $row contacts] net [dict get $row nets] {
        if {![dict exists $levels $net]} continue
        if {$reach > $y2} {
            rect metal1 [expr {$x - 0.08}] [expr {$y2 - 0.02}] [expr {$x + 0.08}] $reach
        } else {
            rect metal1 [expr {$x - 0.08}] $reach [expr {$x + 0.08}] [expr {$y1 + 0.02}]
        }
        set y [level_of $levels $net $x]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        cut via1 $x $y
    }
}

proc gate_stub {row x reach y} {
    if {$reach < [dict get $row bar_y1]} {
        rect metal1 [expr {$x - 0.13}] $reach [expr {$x + 0.13}] [dict get $row bar_y1]
    } else {
        rect metal1 [expr {$x - 0.13}] [dict get $row bar_y2] [expr {$x + 0.13}] $reach
    }
    cut via1 $x $y
}

# Gate stubs of the nets in levels, every fourth finger
proc gate_stubs {row levels reach} {
    set pitch [dict get $row pitch]
    foreach bar [dict get $row bars] {
        lassign $bar gate bar_x1 bar_x2
        if {![dict exists $levels $gate]} continue
        for {set x [expr {$bar_x1 + 0.085 - 0.19 + 2 * $pitch}]} {$x < $bar_x2 - 0.2} {set x [expr {$x + 4 * $pitch}]} {
            gate_stub $row $x $reach [level_of $levels $gate $x]
        }
    }
}

proc place_label {name layer x y {port 0} {half_width 0.05} {half_height 0.05}} {
    box [snap [expr {$x - $half_width}]]um [snap [expr {$y - $half_height}]]um [snap [expr {$x + $half_width}]]um [snap [expr {$y + $half_height}]]um
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

proc contact_x {row index} {
    return [lindex [dict get $row contacts] $index]
}

# Kit MIM centred on x, y; its Metal5 plate reaches 0.6 past the MIM.
proc mim_cap {name x y w l} {
    set half_x [expr {$w / 2.0 + 0.6}]
    set half_y [expr {$l / 2.0 + 0.6}]
    box [snap [expr {$x - $half_x}]]um [snap [expr {$y - $half_y}]]um [snap [expr {$x - $half_x}]]um [snap [expr {$y - $half_y}]]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

# Kit rhigh centred on x, y, upright, with its Metal2 terminals at y +- (l / 2 + 0.24)
proc high_resistor {name x y w l} {
    box [snap [expr {$x - $w / 2.0}]]um [snap [expr {$y - $l / 2.0 - 0.43}]]um [snap [expr {$x - $w / 2.0}]]um [snap [expr {$y - $l / 2.0 - 0.43}]]um
    magic::gencell sg13g2::rhigh $name w $w l $l bar 0 guard 0
}
