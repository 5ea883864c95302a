# Nodal solution of a linear network at one frequency, in plain complex
# arithmetic, for the sizer's model of the whole block. A network is a list of
# elements, each a list:
#   R name a b ohms | C name a b farads | L name a b henries | K name L1 L2 k
#   Y name a b {re im}     a fixed admittance in siemens, such as a tank's
#   S name a b {c r}       a capacitance in series with a resistance, such as a MIM
#   I name a b {re im}     a current source from a to b through the element
# Node 0 is ground. Inductor currents are unknowns of their own (modified nodal
# analysis), so that K lines couple them as ngspice does.

namespace eval nodal {
    variable pi [expr {acos(-1)}]
}

proc nodal::check {network} {
    set names {}
    set inductors {}
    foreach element $network {
        lassign $element kind name
        if {$kind ni {R C L K Y I S} || [llength $element] != 5} {
            error "nodal: unreadable element {$element}"
        }
        if {$name in $names} {
            error "nodal: two elements named $name"
        }
        lappend names $name
        set value [lindex $element 4]
        if {$kind in {Y I S}} {
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]] || ![string is double -strict [lindex $value 1]]} {
                error "nodal: $name needs a pair of values, not {$value}"
            }
            if {$kind eq "S" && !([lindex $value 0] > 0 && [lindex $value 1] >= 0)} {
                error "nodal: $name needs a capacitance above zero and a resistance not below, not {$value}"
            }
        } elseif {![string is double -strict $value] || !($value == $value)} {
            error "nodal: $name has the value $value, not a number"
        } elseif {$kind in {R C L} && !($value > 0)} {
            error "nodal: $name must be above zero, not $value"
        } elseif {$kind eq "K" && !(abs($value) < 1)} {
            error "nodal: $name couples by $value, not less than 1 in size"
        }
        if {$kind eq "L"} {
            lappend inductors $name
        }
    }
    foreach element $network {
        if {[lindex $element 0] eq "K"} {
            foreach inductor [lrange $element 2 3] {
                if {$inductor ni $inductors} {
                    error "nodal: [lindex $element 1] couples $inductor, which is no inductor of the network"
                }
            }
        }
    }
}

# Solves A x = b for complex A (a list of rows of {re im}) and b; Gaussian
# elimination with partial pivoting. A singular matrix, such as one from a node
# with no path to ground, is an error.
proc nodal::linear {a b} {
    set x [linear_many $a [list $b]]
    return [lindex $x 0]
}

# The same for several right-hand sides at once, each a vector of {re im}; one
# elimination serves them all. Returns the solutions in the same order.
proc nodal::linear_many {a columns} {
    set n [llength $a]
    set count [llength $columns]
    foreach column $columns {
        if {[llength $column] != $n} {
            error "nodal: a right-hand side of [llength $column] entries for a matrix of $n"
        }
    }
    # b as rows: row i holds entry i of every column
    set b {}
    for {set row 0} {$row < $n} {incr row} {
        set entries {}
        foreach column $columns {
            lappend entries [lindex $column $row]
        }
        lappend b $entries
    }
    for {set col 0} {$col < $n} {incr col} {
        set best $col
        set size -1.0
        for {set row $col} {$row < $n} {incr row} {
            lassign [lindex $a $row $col] re im
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > $size} {
                set size $magnitude
                set best $row
            }
        }
        if {!($size > 1e-300)} {
            error "nodal: the network's matrix is singular (a node without a path to ground?)"
        }
        if {$best != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $best]
            lset a $best $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $best]
            lset b $best $swap
        }
        lassign [lindex $a $col $col] pr pi
        set p2 [expr {$pr*$pr + $pi*$pi}]
        set pivotlist [lindex $a $col]
        set pivotb [lindex $b $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            lassign [lindex $a $row $col] er ei
            if {$er == 0 && $ei == 0} continue
            # factor = a[row][col] / pivot
            set fr [expr {($er*$pr + $ei*$pi)/$p2}]
            set fi [expr {($ei*$pr - $er*$pi)/$p2}]
            set rowlist [lindex $a $row]
            for {set k $col} {$k < $n} {incr k} {
                lassign [lindex $pivotlist $k] xr xi
                if {$xr == 0 && $xi == 0} continue
                lassign [lindex $rowlist $k] yr yi
                lset rowlist $k [list [expr {$yr - ($fr*$xr - $fi*$xi)}] [expr {$yi - ($fr*$xi + $fi*$xr)}]]
            }
            lset a $row $rowlist
            set rowb [lindex $b $row]
            for {set k 0} {$k < $count} {incr k} {
                lassign [lindex $pivotb $k] xr xi
                lassign [lindex $rowb $k] yr yi
                lset rowb $k [list [expr {$yr - ($fr*$xr - $fi*$xi)}] [expr {$yi - ($fr*$xi + $fi*$xr)}]]
            }
            lset b $row $rowb
        }
    }
    set solutions {}
    for {set c 0} {$c < $count} {incr c} {
        set x [lrepeat $n {0.0 0.0}]
        for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
            lassign [lindex $b $row $c] sr si
            set rowlist [lindex $a $row]
            for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
                lassign [lindex $rowlist $k] ar ai
                if {$ar == 0 && $ai == 0} continue
                lassign [lindex $x $k] xr xi
                set sr [expr {$sr - ($ar*$xr - $ai*$xi)}]
                set si [expr {$si - ($ar*$xi + $ai*$xr)}]
            }
            lassign [lindex $rowlist $row] pr pi
            set p2 [expr {$pr*$pr + $pi*$pi}]
            lset x $row [list [expr {($sr*$pr + $si*$pi)/$p2}] [expr {($si*$pr - $sr*$pi)/$p2}]]
        }
        lappend solutions $x
    }
    return $solutions
}

proc nodal::add {matrixName i j re im} {
    upvar 1 $matrixName m
    lassign [lindex $m $i $j] r0 i0
    lset m $i $j [list [expr {$r0 + $re}] [expr {$i0 + $im}]]
}

# The modified nodal matrix of a network at frequency: a dict of matrix, rhs
# (from its I elements) and index (node -> row)
proc nodal::stamp {network frequency} {
    variable pi
    return [stamp_s $network [list 0.0 [expr {2*$pi*$frequency}]]]
}

# The same at a complex frequency s {sigma omega}, for the network's modes
proc nodal::stamp_s {network s} {
    check $network
    lassign $s sigma omega
    set index [dict create]
    set inductors {}
    foreach element $network {
        lassign $element kind name a b
        if {$kind eq "K"} continue
        foreach node [list $a $b] {
            if {$node ne "0" && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
        if {$kind eq "L"} {
            lappend inductors $name
        }
    }
    set nodes [dict size $index]
    set size [expr {$nodes + [llength $inductors]}]
    set row [lrepeat $size {0.0 0.0}]
    set matrix [lrepeat $size $row]
    set rhs [lrepeat $size {0.0 0.0}]

    set position [dict create]
    foreach name $inductors {
        dict set position $name [expr {$nodes + [llength [dict keys $position]]}]
    }
    set value [dict create]
    foreach element $network {
        lassign $element kind name a b v
        dict set value $name $v
        if {$kind eq "K"} continue
        set ia [expr {$a eq "0" ? -1 : [dict get $index $a]}]
        set ib [expr {$b eq "0" ? -1 : [dict get $index $b]}]
        switch -- $kind {
            R - C - Y - S {
                switch -- $kind {
                    R { set yr [expr {1.0/$v}]; set yi 0.0 }
                    C { set yr [expr {$sigma*$v}]; set yi [expr {$omega*$v}] }
                    Y { lassign $v yr yi }
                    S {
                        lassign $v c r
                        # sC/(1 + sCR)
                        set dr [expr {1 + $sigma*$c*$r}]
                        set di [expr {$omega*$c*$r}]
                        set d2 [expr {$dr*$dr + $di*$di}]
                        set yr [expr {$c*($sigma*$dr + $omega*$di)/$d2}]
                        set yi [expr {$c*($omega*$dr - $sigma*$di)/$d2}]
                    }
                }
                if {$ia >= 0} { add matrix $ia $ia $yr $yi }
                if {$ib >= 0} { add matrix $ib $ib $yr $yi }
                if {$ia >= 0 && $ib >= 0} {
                    add matrix $ia $ib [expr {-$yr}] [expr {-$yi}]
                    add matrix $ib $ia [expr {-$yr}] [expr {-$yi}]
                }
            }
            I {
                lassign $v cr ci
                if {$ia >= 0} {
                    lassign [lindex $rhs $ia] r0 i0
                    lset rhs $ia [list [expr {$r0 - $cr}] [expr {$i0 - $ci}]]
                }
                if {$ib >= 0} {
                    lassign [lindex $rhs $ib] r0 i0
                    lset rhs $ib [list [expr {$r0 + $cr}] [expr {$i0 + $ci}]]
                }
            }
            L {
                set k [dict get $position $name]
                # current k flows from a to b through the inductor
                if {$ia >= 0} { add matrix $ia $k 1.0 0.0; add matrix $k $ia 1.0 0.0 }
                if {$ib >= 0} { add matrix $ib $k -1.0 0.0; add matrix $k $ib -1.0 0.0 }
                add matrix $k $k [expr {-$sigma*$v}] [expr {-$omega*$v}]
            }
        }
    }
    foreach element $network {
        lassign $element kind name first second k
        if {$kind ne "K"} continue
        set m [expr {$k*sqrt([dict get $value $first]*[dict get $value $second])}]
        set i [dict get $position $first]
        set j [dict get $position $second]
        add matrix $i $j [expr {-$sigma*$m}] [expr {-$omega*$m}]
        add matrix $j $i [expr {-$sigma*$m}] [expr {-$omega*$m}]
    }
    return [dict create matrix $matrix rhs $rhs index $index]
}

# Node voltages at frequency, as a dict node -> {re im}
proc nodal::solve {network frequency} {
    set stamped [stamp $network $frequency]
    dict with stamped {}
    set x [linear $matrix $rhs]
    set voltages [dict create 0 {0.0 0.0}]
    dict for {node i} $index {
        dict set voltages $node [lindex $x $i]
    }
    return $voltages
}

# Sdd21 and Sdd11 of a network between the differential ports IN_P, IN_N and
# OUT_P, OUT_N, each terminal on 50 ohm to ground (100 ohm differential). The
# input is driven by a balanced source of +1 and -1 V behind its two 50 ohm,
# as Norton currents; the network is taken to be balanced, so that no common
# mode is excited. Returns {{re im} {re im}} for Sdd21 and Sdd11.
proc nodal::sdd {network frequency {ports {IN_P IN_N OUT_P OUT_N}}} {
    lassign $ports inp inn outp outn
    set terminated $network
    foreach node $ports {
        lappend terminated [list R term_$node $node 0 50.0]
    }
    lappend terminated [list I drive_p 0 $inp {0.02 0.0}] [list I drive_n 0 $inn {-0.02 0.0}]
    set v [solve $terminated $frequency]
    lassign [dict get $v $inp] ar ai
    lassign [dict get $v $inn] br bi
    lassign [dict get $v $outp] cr ci
    lassign [dict get $v $outn] dr di
    # +1 and -1 V of EMF: Sdd21 = Vd(out)/1 V, Sdd11 = Vd(in)/1 V - 1
    set s21 [list [expr {$cr - $dr}] [expr {$ci - $di}]]
    set s11 [list [expr {$ar - $br - 1}] [expr {$ai - $bi}]]
    return [list $s21 $s11]
}
