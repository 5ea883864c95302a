# The sizer's block network with ideal elements against ngspice with the same
# elements: the pair in each tank is an ideal conductance and capacitance, the
# MIMs are C with their series R, the spirals R, L, C and K.

source [file join [file dirname [file dirname [file normalize [info script]]]] ngspice.tcl]

namespace eval proof {
    variable pi [expr {acos(-1)}]
    # fc within 1 %, s21 at fc within 1 dB, a within 3 %
    variable block_bounds {fc_ghz 0.01 s21_fc_db 1.0 a_mhz 0.03}
}

# SPICE lines of a nodal network
proc proof::spice {network} {
    variable pi
    set lines {}
    foreach element $network {
        lassign $element kind name a b value
        switch -- $kind {
            R - C - L { lappend lines "$name $a $b $value" }
            K { lappend lines "$name $a $b $value" }
            S {
                lassign $value c r
                lappend lines "$name $a ${name}_m $c" "R$name ${name}_m $b $r"
            }
            I {
                lassign $value re im
                lappend lines [format "%s %s %s DC 0 AC %.12g %.12g" $name $a $b [expr {hypot($re, $im)}] \
                    [expr {atan2($im, $re)*180/$pi}]]
            }
            default {
                error "proof: a $kind element ($name) has no ideal SPICE form"
            }
        }
    }
    return $lines
}

# The network with the ideal pair {G C} across both tanks
proc proof::ideal {network pair} {
    lassign $pair g c
    if {$g == 0} {
        error "proof: the ideal pair needs a conductance other than zero"
    }
    lappend network [list R RPAIRA TA_P TA_N [expr {1.0/$g}]] [list C CPAIRA TA_P TA_N $c] \
        [list R RPAIRB TB_P TB_N [expr {1.0/$g}]] [list C CPAIRB TB_P TB_N $c]
    return $network
}

# |Sdd21| and |Sdd11| from ngspice on the sweep's frequencies
proc proof::block_ngspice {network pair folder {sweep {4e9 14e9 1001}}} {
    lassign $sweep from to count
    set lines [list "proof of the block network with ideal elements" {*}[spice [ideal $network $pair]] \
        ".control" "pre_set num_threads=1" "ac lin $count $from $to" \
        "let m21 = mag(v(out_p) - v(out_n))" "let m11 = mag(v(in_p) - v(in_n) - 1)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata sweep.txt m21 m11" ".endc" ".end"]
    # negative resistors are fine in an ac analysis; ngspice only warns
    ngspice::run $folder [join $lines \n]\n
    set channel [open [file join $folder sweep.txt]]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set frequencies {}
    set s21 {}
    set s11 {}
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] < 3} {
            error "proof: unreadable line of the ngspice sweep: $row"
        }
        lappend frequencies [lindex $fields 0]
        lappend s21 [lindex $fields end-1]
        lappend s11 [lindex $fields end]
    }
    if {[llength $frequencies] != $count} {
        error "proof: ngspice wrote [llength $frequencies] points, not $count"
    }
    return [list $frequencies $s21 $s11]
}

# The same from the sizer: the passive kernel at each frequency and the
# pairs' rank-two update (sizer/block.tcl)
proc proof::block_sizer {design corner temp pair {sweep {4e9 14e9 1001}}} {
    variable pi
    lassign $sweep from to count
    lassign $pair g c
    set frequencies {}
    set s21 {}
    set s11 {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$from + $i*($to - $from)/($count - 1)}]
        set y [list $g [expr {2*$pi*$f*$c}]]
        lassign [block::respond [block::kernel $design $corner $temp $f 50.0] $y $y] out in
        lappend frequencies $f
        lappend s21 [expr {hypot([lindex $out 0], [lindex $out 1])}]
        lappend s11 [expr {hypot([lindex $in 0], [lindex $in 1])}]
    }
    return [list $frequencies $s21 $s11]
}

# Rows {figure sizer ngspice ok} for fc, s21 at fc and a
proc proof::block_compare {sizer bench} {
    variable block_bounds
    set rows {}
    dict for {name bound} $block_bounds {
        set a [dict get $sizer $name]
        set b [dict get $bench $name]
        if {$name eq "s21_fc_db"} {
            set ok [expr {abs($a - $b) <= $bound}]
        } else {
            set ok [expr {abs($a/$b - 1) <= $bound}]
        }
        lappend rows [list $name $a $b $ok]
    }
    return $rows
}
