# The whole block as the sizer sees it (architecture, sections Block, Tank and
# pair, Compensation window): the low-pass pi section with its two spirals, the
# taps with Cc, both tanks with Ct, wiring and the pair, Cp straight or crossed,
# the mutual inductances of the four spirals at the planned floorplan, and the
# port terminations. The passive part is solved with sizer/nodal.tcl on a grid
# of frequencies; the two pairs enter afterwards as a rank-two update of that
# solution, so that a change of the pair current costs no new solution.
package require math::complexnumbers

namespace eval block {
    variable pi [expr {acos(-1)}]
    # Passive corners: the top metal's sheet corner, and the factors of the kit's
    # cornerCAP (cap_carea and cap_cpara) and cornerRES (rsh_rhigh 1020 and 1700
    # over 1360 ohm) that move MIM and rhigh
    variable passive {
        typical {metal typical mim 1.0 rhigh 1.0}
        bcs     {metal bcs mim 0.9 rhigh 0.75}
        wcs     {metal wcs mim 1.1 rhigh 1.25}
    }
    # The specification's corners and their passive corner
    variable corners {tt typical ss_wcs wcs ff_bcs bcs ss_bcs bcs ff_wcs wcs sf typical fs typical}
    variable temps {-40 27 125}
    variable supplies {1.08 1.2 1.32}
    # Outer trace to outer trace between spirals: the kit's decks need more
    # than 60 um (doc/mutual.md), and the test cell drew 61.02 um
    variable gap 61.02e-6
    # The spirals in their planned order along the block, each with its winding
    # sense from p to m (1 as the PCell draws it, -1 mirrored)
    variable order {A 1 SP 1 SN -1 B -1}
}

proc block::passive_corner {corner} {
    variable corners
    variable passive
    if {![dict exists $corners $corner]} {
        error "block: no corner $corner"
    }
    return [dict get $passive [dict get $corners $corner]]
}

# ---- floorplan and mutual inductance ----------------------------------------

# Closed centre-line octagons of a spiral's turns, in um, centred at x, wound
# in sense (1 or -1); the lead and crossovers are left out
proc block::turns {x w s d turns sense} {
    variable pi
    set outer [spiral::outer $w $s $d $turns]
    set loops {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set across [expr {($outer - $w - 2*$turn*($w + $s))*1e6}]
        set radius [expr {$across/2/cos($pi/8)}]
        set path {}
        for {set i 0} {$i <= 8} {incr i} {
            set angle [expr {$pi/8 - $sense*$i*$pi/4}]
            lappend path [expr {$x + $radius*cos($angle)}] [expr {$radius*sin($angle)}]
        }
        lappend loops [dict create path $path]
    }
    return $loops
}

# Centres (m) of the four spirals in a row with the gap between outer traces
proc block::centres {tank_spiral section_spiral} {
    variable order
    variable gap
    set x 0.0
    set previous {}
    set centres {}
    foreach {name sense} $order {
        set geometry [expr {$name in {A B} ? $tank_spiral : $section_spiral}]
        lassign $geometry w s d turns
        set half [expr {[spiral::outer $w $s $d $turns]/2}]
        if {$previous ne ""} {
            set x [expr {$x + $previous + $gap + $half}]
        }
        dict set centres $name $x
        set previous $half
    }
    return $centres
}

# Coupling coefficients of every pair of the four spirals: the segment sum of
# their turns' octagons over the geometric mean of their L1
proc block::couplings {tank_spiral section_spiral} {
    variable order
    set centres [centres $tank_spiral $section_spiral]
    set names [dict keys $order]
    set k {}
    for {set i 0} {$i < 4} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 4} {incr j} {
            set a [lindex $names $i]
            set b [lindex $names $j]
            set inductances {}
            set loops {}
            foreach name [list $a $b] {
                set geometry [expr {$name in {A B} ? $tank_spiral : $section_spiral}]
                lassign $geometry w s d turns lead
                lappend inductances [spiral::inductance $w $s $d $turns $lead]
                lappend loops [turns [expr {[dict get $centres $name]*1e6}] $w $s $d $turns [dict get $order $name]]
            }
            set m 0.0
            foreach one [lindex $loops 0] {
                foreach other [lindex $loops 1] {
                    set m [expr {$m + [mutual::segment_sum $one $other]}]
                }
            }
            dict set k [list $a $b] [expr {$m/sqrt([lindex $inductances 0]*[lindex $inductances 1])}]
        }
    }
    return $k
}

# ---- the network --------------------------------------------------------------

# The spiral model of models/inductor2.spice between p and m, substrate on ground
proc block::spiral {name p m elements} {
    dict with elements {}
    set half [expr {$cox/2}]
    return [list \
        [list L L$name $p ${name}_x $l1] \
        [list R R$name ${name}_x $m $r1] \
        [list C CS$name $p $m $cs] \
        [list C COXP$name $p ${name}_p $half] \
        [list C CSUBP$name ${name}_p 0 $csub] \
        [list R RSUBP$name ${name}_p 0 $rsub] \
        [list C COXM$name $m ${name}_m $half] \
        [list C CSUBM$name ${name}_m 0 $csub] \
        [list R RSUBM$name ${name}_m 0 $rsub]]
}

# One cap_cmim of side a with its series resistance, as tank::mim has it
proc block::mim {name a b side frequency scale} {
    return [list S $name $a $b [list [expr {$scale*[kit::mim $side]}] [dict get [kit::numbers] mim_series]]]
}

# Every element of the block but the two pairs, at one corner and temperature.
# design: tank (a tank dict), cc, cp (MIM sides, m), cp_sense (straight,
# crossed or open), section {spiral {w s d turns lead} cs side}, k (from
# couplings). ports: ohms on each port terminal.
proc block::passive {design corner temp frequency ports} {
    set corner_values [passive_corner $corner]
    set metal [dict get $corner_values metal]
    set scale [dict get $corner_values mim]
    set tank [dict merge [dict get $design tank] [dict create metal $metal temp $temp]]
    set tank_elements [tank::elements $tank]
    lassign [dict get $design section spiral] w s d turns lead
    set sheets [dict get $tank::sheets $metal]
    set section_elements [spiral::elements $w $s $d $turns -lead $lead -temp $temp \
        -rsh1 [lindex $sheets 0] -rsh2 [lindex $sheets 1]]

    set network {}
    foreach side {A B} {
        lappend network {*}[spiral $side T${side}_P T${side}_N $tank_elements]
        lappend network [mim CT1$side T${side}_P T${side}_N [dict get $tank ct] $frequency $scale]
        lappend network [mim CT2$side T${side}_N T${side}_P [dict get $tank ct] $frequency $scale]
        lappend network [list C CW$side T${side}_P T${side}_N [dict get $tank wire]]
    }
    foreach line {P N} {
        lappend network [mim CCA$line IN_$line TA_$line [dict get $design cc] $frequency $scale]
        lappend network [mim CCB$line OUT_$line TB_$line [dict get $design cc] $frequency $scale]
    }
    switch -- [dict get $design cp_sense] {
        straight {
            lappend network [mim CP1 TA_P TB_P [dict get $design cp] $frequency $scale]
            lappend network [mim CP2 TA_N TB_N [dict get $design cp] $frequency $scale]
        }
        crossed {
            lappend network [mim CP1 TA_P TB_N [dict get $design cp] $frequency $scale]
            lappend network [mim CP2 TA_N TB_P [dict get $design cp] $frequency $scale]
        }
        open {}
        default {
            error "block: Cp is straight, crossed or open, not [dict get $design cp_sense]"
        }
    }
    lappend network {*}[spiral SP IN_P OUT_P $section_elements]
    lappend network {*}[spiral SN IN_N OUT_N $section_elements]
    set cs [dict get $design section cs]
    lappend network [mim CSI IN_P IN_N $cs $frequency $scale]
    lappend network [mim CSO OUT_P OUT_N $cs $frequency $scale]
    dict for {names k} [dict get $design k] {
        lassign $names a b
        if {$k != 0} {
            lappend network [list K K$a$b L$a L$b $k]
        }
    }
    foreach node {IN_P IN_N OUT_P OUT_N} {
        lappend network [list R RT$node $node 0 [expr {double($ports)}]]
    }
    # a balanced source of +1 and -1 V behind the input terminations, as Norton currents
    lappend network [list I IDP 0 IN_P [list [expr {1.0/$ports}] 0.0]] [list I IDN 0 IN_N [list [expr {-1.0/$ports}] 0.0]]
    return $network
}

proc block::diff {x index a b} {
    lassign [lindex $x [dict get $index $a]] ar ai
    lassign [lindex $x [dict get $index $b]] br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

# The passive solution at one frequency: the input and output differential
# voltages for the source (g), for a unit current into each tank (h), and the
# tank voltages for the source (w) and for each tank current (m, the passive
# impedance matrix between the two tanks)
proc block::kernel {design corner temp frequency ports {shift 0.0}} {
    variable pi
    set stamped [nodal::stamp_s [passive $design $corner $temp $frequency $ports] [list [expr {-$shift}] [expr {2*$pi*$frequency}]]]
    dict with stamped {}
    set columns [list $rhs]
    foreach side {A B} {
        set column [lrepeat [llength $rhs] {0.0 0.0}]
        lset column [dict get $index T${side}_P] {1.0 0.0}
        lset column [dict get $index T${side}_N] {-1.0 0.0}
        lappend columns $column
    }
    lassign [nodal::linear_many $matrix $columns] source a b
    set result [dict create frequency $frequency]
    foreach name {g ha hb} x [list $source $a $b] {
        dict set result $name [list [diff $x $index OUT_P OUT_N] [diff $x $index IN_P IN_N] \
            [diff $x $index TA_P TA_N] [diff $x $index TB_P TB_N]]
    }
    return $result
}

# Kernels on a list of frequencies, at s = -shift + j omega
proc block::kernels {design corner temp frequencies ports {shift 0.0}} {
    set kernels {}
    foreach frequency $frequencies {
        lappend kernels [kernel $design $corner $temp $frequency $ports $shift]
    }
    return $kernels
}

# Complex helpers on {re im} lists
proc block::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc block::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc block::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc block::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# With pair admittances ya and yb across the tanks: Sdd21, Sdd11, and the
# impedance matrix between the tanks {zaa zab zba zbb}.
# The update: with U the two tank incidences and D = diag(ya, yb), the pair
# currents are c = D (I + M D)^-1 w, and every voltage is the source's less H c.
proc block::respond {kernel ya yb} {
    set g [dict get $kernel g]
    set ha [dict get $kernel ha]
    set hb [dict get $kernel hb]
    set maa [lindex $ha 2]
    set mba [lindex $ha 3]
    set mab [lindex $hb 2]
    set mbb [lindex $hb 3]
    set wa [lindex $g 2]
    set wb [lindex $g 3]
    # P = I + M D
    set p11 [cadd {1.0 0.0} [cmul $maa $ya]]
    set p12 [cmul $mab $yb]
    set p21 [cmul $mba $ya]
    set p22 [cadd {1.0 0.0} [cmul $mbb $yb]]
    set det [csub [cmul $p11 $p22] [cmul $p12 $p21]]
    set za [cdiv [csub [cmul $p22 $wa] [cmul $p12 $wb]] $det]
    set zb [cdiv [csub [cmul $p11 $wb] [cmul $p21 $wa]] $det]
    set ca [cmul $ya $za]
    set cb [cmul $yb $zb]
    set out [csub [csub [lindex $g 0] [cmul [lindex $ha 0] $ca]] [cmul [lindex $hb 0] $cb]]
    set in [csub [csub [lindex $g 1] [cmul [lindex $ha 1] $ca]] [cmul [lindex $hb 1] $cb]]
    # tank impedances with the pairs in: M (I + D M)^-1
    set q11 [cadd {1.0 0.0} [cmul $ya $maa]]
    set q12 [cmul $ya $mab]
    set q21 [cmul $yb $mba]
    set q22 [cadd {1.0 0.0} [cmul $yb $mbb]]
    set qdet [csub [cmul $q11 $q22] [cmul $q12 $q21]]
    # inverse of Q times, on the left, M
    set i11 [cdiv $q22 $qdet]
    set i12 [cdiv [csub {0.0 0.0} $q12] $qdet]
    set i21 [cdiv [csub {0.0 0.0} $q21] $qdet]
    set i22 [cdiv $q11 $qdet]
    set zaa [cadd [cmul $maa $i11] [cmul $mab $i21]]
    set zab [cadd [cmul $maa $i12] [cmul $mab $i22]]
    set zba [cadd [cmul $mba $i11] [cmul $mbb $i21]]
    set zbb [cadd [cmul $mba $i12] [cmul $mbb $i22]]
    return [list $out [csub $in {1.0 0.0}] [list $zaa $zab $zba $zbb] $det]
}

# A kernel at a fractional position on a uniform grid of kernels: the
# four-point Lagrange cubic through the nearest points, linear on a grid of
# fewer than four
proc block::at {kernels position} {
    set count [llength $kernels]
    set nearest [expr {int(round($position))}]
    if {abs($position - $nearest) < 1e-9 && $nearest >= 0 && $nearest < $count} {
        return [lindex $kernels $nearest]
    }
    set f0 [dict get [lindex $kernels 0] frequency]
    set f1 [dict get [lindex $kernels end] frequency]
    set frequency [expr {$f0 + $position*($f1 - $f0)/($count - 1)}]
    if {$count < 4} {
        set i [expr {min($count - 2, max(0, int(floor($position))))}]
        return [between [lindex $kernels $i] [lindex $kernels [expr {$i + 1}]] $frequency]
    }
    set first [expr {min($count - 4, max(0, int(floor($position)) - 1))}]
    set x [expr {$position - $first}]
    set weights [list [expr {-($x - 1)*($x - 2)*($x - 3)/6.0}] [expr {$x*($x - 2)*($x - 3)/2.0}] \
        [expr {-$x*($x - 1)*($x - 3)/2.0}] [expr {$x*($x - 1)*($x - 2)/6.0}]]
    set points [lrange $kernels $first [expr {$first + 3}]]
    set result [dict create frequency $frequency]
    foreach name {g ha hb} {
        lassign [lmap kernel $points {dict get $kernel $name}] p0 p1 p2 p3
        lassign $weights w0 w1 w2 w3
        set values {}
        foreach a $p0 b $p1 c $p2 d $p3 {
            lappend values [list \
                [expr {$w0*[lindex $a 0] + $w1*[lindex $b 0] + $w2*[lindex $c 0] + $w3*[lindex $d 0]}] \
                [expr {$w0*[lindex $a 1] + $w1*[lindex $b 1] + $w2*[lindex $c 1] + $w3*[lindex $d 1]}]]
        }
        dict set result $name $values
    }
    return $result
}

# Linear interpolation of two kernels at frequency
proc block::between {k0 k1 frequency} {
    set f0 [dict get $k0 frequency]
    set f1 [dict get $k1 frequency]
    set t [expr {($frequency - $f0)/($f1 - $f0)}]
    set result [dict create frequency $frequency]
    foreach name {g ha hb} {
        set values {}
        foreach a [dict get $k0 $name] b [dict get $k1 $name] {
            lappend values [list [expr {[lindex $a 0] + $t*([lindex $b 0] - [lindex $a 0])}] \
                [expr {[lindex $a 1] + $t*([lindex $b 1] - [lindex $a 1])}]]
        }
        dict set result $name $values
    }
    return $result
}

# ---- the design ----------------------------------------------------------------

# The block's design dict from a tank-and-pair sizing (size::design), with Cc,
# Cp and Ct given as capacitances (F) and Cp's sense. The section's spirals
# have the tank spiral's width, space, turns and lead and L = 50/omega at the
# tank's own frequency, and its shunt MIMs 1/(100 omega).
proc block::design {result cc cp sense {ct ""}} {
    variable pi
    set omega [expr {2*$pi*[dict get $result config tank_ghz]*1e9}]
    dict with result spiral {}
    set section [list $w $s [size::diameter $w $s $turns $lead [expr {50.0/$omega}]] $turns $lead]
    set tank [dict create spiral [list $w $s $d $turns $lead] ct [dict get $result tank ct] \
        wire [dict get $result tank wire] temp 27 metal typical]
    if {$ct ne ""} {
        dict set tank ct [kit::mim_side $ct]
    }
    set pair [dict filter [dict get $result pair] key nmos pmos ck rb]
    return [dict create tank $tank cc [kit::mim_side $cc] cp [expr {$sense eq "open" ? 0 : [kit::mim_side $cp]}] \
        cp_sense $sense section [dict create spiral $section cs [kit::mim_side [expr {1/(100*$omega)}]]] \
        k [couplings [dict get $tank spiral] $section] pair $pair]
}
