# Calibration, trim and the window over every crossing (architecture, sections
# Bias and trim, Compensation window). The trim sets the reference current
# I = step (code + n0) g(T); the tail is a fixed mirror of it, whose drift with
# temperature and supply comes from pair_op (sizer/tables/drift.txt).

namespace eval trim {
    variable root [file dirname [file normalize [info script]]]
    variable bits 5
    # beta multiplier in weak inversion, series rhigh and rppd
    variable share 0.7
    variable k 8
    variable tc {rhigh -2300e-6 rppd 170e-6}
    # sigma of the tail current over its mean under mismatch, tt, 27 C, 1.2 V:
    # 2.67 uA of 116.98 uA in 200 samples (doc/merge.md)
    variable sigma [expr {2.67/116.98}]
    # Q0 of the model's, either side (review DR30)
    variable qualities {0.9 1.1}
    variable reference 0.78
    variable margin 0.03
    variable outside {}
}

# The reference current's temperature law over its value at 27 C: T/R(T) of a
# beta multiplier in weak inversion with share of its resistance in rhigh
proc trim::g {temp {share ""}} {
    variable tc
    if {$share eq ""} {
        set share $::trim::share
    }
    set dt [expr {$temp - 27.0}]
    set r [expr {$share*(1 + [dict get $tc rhigh]*$dt) + (1 - $share)*(1 + [dict get $tc rppd]*$dt)}]
    return [expr {(($temp + 273.15)/300.15)/$r}]
}

# The drift table: process temp vdd -> tail over reference current
proc trim::drift {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root tables drift.txt]
    }
    if {![file isfile $path]} {
        error "trim: no drift table at $path; tclsh sizer/drift.tcl makes it"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set table [dict create]
    set supplies [dict create]
    set header ""
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {[lrange $header 0 4] ne {process temp vdd itail_ua iref_ua} || "idd_ma" ni $header} {
                error "trim: the drift table's header is {$header}"
            }
            continue
        }
        lassign $line process temp vdd itail iref
        if {[llength $line] != [llength $header] || ![string is double -strict $itail] || ![string is double -strict $iref] || !($iref > 0)} {
            error "trim: unreadable line of the drift table: $line"
        }
        set supply [lindex $line [lsearch -exact $header idd_ma]]
        if {![string is double -strict $supply]} {
            error "trim: unreadable line of the drift table: $line"
        }
        dict set table [list $process [expr {double($temp)}] [expr {double($vdd)}]] [expr {$itail/$iref}]
        dict set supplies [list $process [expr {double($temp)}] [expr {double($vdd)}]] [expr {$supply/$itail}]
    }
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            foreach vdd {1.08 1.2 1.32} {
                if {![dict exists $table [list $process [expr {double($temp)}] [expr {double($vdd)}]]]} {
                    error "trim: the drift table has no $process at $temp C and $vdd V"
                }
            }
        }
    }
    dict set table supply $supplies
    return $table
}

# A drift table's entry at a supply, linear between the table's supplies
proc trim::between {table key process temp vdd} {
    set supplies {1.08 1.2 1.32}
    if {$vdd < 1.08 - 1e-9 || $vdd > 1.32 + 1e-9} {
        error "trim: $vdd V lies outside the drift table's 1.08 to 1.32 V"
    }
    set part [expr {$key eq "" ? $table : [dict get $table $key]}]
    set i [expr {$vdd <= 1.2 ? 0 : 1}]
    set v0 [lindex $supplies $i]
    set v1 [lindex $supplies [expr {$i + 1}]]
    set y0 [dict get $part [list $process [expr {double($temp)}] $v0]]
    set y1 [dict get $part [list $process [expr {double($temp)}] $v1]]
    return [expr {$y0 + ($y1 - $y0)*($vdd - $v0)/($v1 - $v0)}]
}

# Supply current (mA) of two pair cells at a crossing with current a side, from
# the pair cell's supply over tail current in pair_op; the bias cell is not in it
proc trim::supply {table corner temp vdd current} {
    set process [lindex [split $corner _] 0]
    set per [between $table supply $process $temp $vdd]
    return [expr {2*$per*2*$current*1e6}]
}

# Pair current a side over reference current at a crossing
proc trim::mirror {table corner temp vdd} {
    set process [lindex [split $corner _] 0]
    return [expr {0.5*[between $table "" $process $temp $vdd]}]
}

# The setup of a corner on the passive solutions of another of the same
# passive corner and temperature
proc trim::rebase {setup corner} {
    dict set setup corner $corner
    set tank [dict get $setup tank]
    dict set setup fc0 [dict get [tank::peak $tank [window::state $setup 0]] fc]
    dict set setup net0 [size::net $tank [window::state $setup 0] [dict get $setup fc0]]
    return $setup
}

# Every corner's setup at every temperature, centred at the reference r
proc trim::setups {design} {
    variable reference
    set base {}
    set setups {}
    foreach {corner passive} $block::corners {
        foreach temp $block::temps {
            if {[dict exists $base $passive $temp]} {
                set setup [rebase [dict get $base $passive $temp] $corner]
            } else {
                set setup [window::setup $design $corner $temp $window::search]
                dict set base $passive $temp $setup
            }
            set setup [window::recentre $setup [window::current_for $setup $reference]]
            dict set setups $corner $temp [window::settling $setup]
        }
    }
    return $setups
}

# Log-spaced currents between two values
proc trim::spaced {low high count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [expr {$low*pow($high/$low, double($i)/($count - 1))}]
    }
    return $list
}

# The absorption a against the pair current at 27 C and 1.2 V, with fc kept
# from the reference current as a search keeps it. a rises with r up to the
# tanks' critical coupling to the line and falls above it; the curve is the
# falling part, from its greatest a up to r 2, as far as the pair reaches, or
# to where a rises again, as it does once the tanks' net gain passes the
# line's loading.
proc trim::curve {setup {count 17}} {
    variable reference
    set fc [dict get [window::depth $setup [window::current_for $setup $reference]] fc]
    set top [window::reachable $setup 2.0]
    set curve {}
    foreach current [spaced [window::current_for $setup 0.2] [window::current_for $setup $top] $count] {
        lappend curve [list $current [window::absorption $setup $current $fc]]
    }
    set greatest 0
    for {set i 1} {$i < [llength $curve]} {incr i} {
        if {[lindex $curve $i 1] > [lindex $curve $greatest 1]} {
            set greatest $i
        }
    }
    set falling [list [lindex $curve $greatest]]
    foreach point [lrange $curve [expr {$greatest + 1}] end] {
        if {!([lindex $point 1] < [lindex $falling end 1])} {
            break
        }
        lappend falling $point
    }
    if {[llength $falling] < 4} {
        error "trim: a falls over fewer than 4 points of the curve at [dict get $setup corner], [dict get $setup temp] C"
    }
    return $falling
}

# The current at which a reaches target, between the curve's points in log I
proc trim::current_at {curve target} {
    if {$target > [lindex $curve 0 1] || $target < [lindex $curve end 1]} {
        error "trim: a_cal [format %.1f $target] MHz lies outside [format %.1f [lindex $curve end 1]] to [format %.1f [lindex $curve 0 1]] MHz"
    }
    for {set i 1} {$i < [llength $curve]} {incr i} {
        lassign [lindex $curve [expr {$i - 1}]] i0 a0
        lassign [lindex $curve $i] i1 a1
        if {$target >= $a1} {
            return [expr {$i0*pow($i1/$i0, ($target - $a0)/($a1 - $a0))}]
        }
    }
}

# a at a current from the curve, the inverse of current_at
proc trim::absorption_at {curve current} {
    if {$current < [lindex $curve 0 0] || $current > [lindex $curve end 0]} {
        error "trim: [format %.3g $current] A lies outside the absorption curve"
    }
    for {set i 1} {$i < [llength $curve]} {incr i} {
        lassign [lindex $curve [expr {$i - 1}]] i0 a0
        lassign [lindex $curve $i] i1 a1
        if {$current <= $i1} {
            return [expr {$a0 + ($a1 - $a0)*log($current/$i0)/log($i1/$i0)}]
        }
    }
}

# The 5-step search from the top bit down: a bit is kept when a with it set is
# still at least a_cal. a is a command prefix that takes a code. Returns
# {code cal_ok}; the sixth look at code 0 tells a search that ends there.
proc trim::search {a target} {
    variable bits
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[{*}$a $trial] >= $target} {
            set code $trial
        }
    }
    set top [expr {(1 << $bits) - 1}]
    set ok 1
    if {$code == $top && [{*}$a $top] > $target} {
        set ok 0
    }
    if {$code == 0 && [{*}$a 0] < $target} {
        set ok 0
    }
    return [list $code $ok]
}

# a at a code. A code whose current lies past either end of the falling part
# of a is noted in outside, and taken as a above every a_cal below the curve
# and below every a_cal above it.
proc trim::coded {curve step n0 mirror code} {
    variable outside
    set current [expr {$mirror*$step*($code + $n0)}]
    if {$current < [lindex $curve 0 0]} {
        lappend outside [list $code below]
        return inf
    }
    if {$current > [lindex $curve end 0]} {
        lappend outside [list $code above]
        return -inf
    }
    return [absorption_at $curve $current]
}

# The trim's step and offset (reference current, A) that hold every
# calibration current inside codes 1 to 30
proc trim::range {needed} {
    set low [tcl::mathfunc::min {*}$needed]
    set high [tcl::mathfunc::max {*}$needed]
    set step [expr {($high - $low)/29.0}]
    set n0 [expr {$low/$step - 1}]
    if {!($n0 > 0)} {
        error "trim: the calibration currents spread [format %.2f [expr {$high/$low}]] to 1, more than a 5-bit trim with an offset holds"
    }
    return [list $step $n0]
}

# The window for a design: calibration, bounds and the r of every crossing
proc trim::window {design {a_cal ""}} {
    variable qualities
    variable sigma
    variable margin
    variable reference
    set table [drift]
    set setups [setups $design]

    # absorption curves at 27 C, for the model's Q0 and either side of it
    set curves {}
    dict for {corner temps} $setups {
        set setup [dict get $temps 27]
        dict set curves $corner 1.0 [curve $setup]
        foreach q $qualities {
            dict set curves $corner $q [curve [window::quality $setup $q] 9]
        }
    }
    # bounds, and the ratio against the current, at every corner and temperature
    set bounds {}
    dict for {corner temps} $setups {
        dict for {temp setup} $temps {
            dict set bounds $corner $temp [window::bounds $setup]
        }
    }
    set tt [dict get $curves tt 1.0]
    if {$a_cal eq ""} {
        set a_cal [balance $setups $curves $bounds $table]
    }
    set result [crossings $setups $curves $bounds $table $a_cal]
    dict set result bounds $bounds
    dict set result qualities [qualities $setups $result $table]
    return $result
}

# Parts whose tanks have Q0 10 % off the model's, calibrated to the same a_cal,
# at the two crossings of least margin, each against its own bounds
proc trim::qualities {setups window table} {
    variable qualities
    variable sigma
    set spread [expr {3*$sigma/sqrt(2)}]
    set rows {}
    foreach name {depth_crossing open_crossing} {
        dict with window $name {}
        set factor [expr {[mirror $table $corner $temp $vdd]*[g $temp]}]
        foreach q $qualities {
            set setup [window::quality [dict get $setups $corner $temp] $q]
            set bound [window::bounds $setup]
            set need [dict get $window references $corner $q]
            lappend rows [dict merge [dict create corner $corner temp $temp vdd $vdd q $q] \
                [margins $setup $bound $factor $need [dict get $window step] $spread]]
        }
    }
    return $rows
}

# a_cal where the worst depth margin equals the worst upper margin, by
# bisection on a between r 0.5 and 1.1 at tt
proc trim::balance {setups curves bounds table} {
    set tt [dict get $setups tt 27]
    set curve [dict get $curves tt 1.0]
    set high [absorption_at $curve [window::current_for $tt 0.5]]
    set low [absorption_at $curve [window::current_for $tt 1.1]]
    for {set i 0} {$i < 10} {incr i} {
        set middle [expr {0.5*($low + $high)}]
        set result [crossings $setups $curves $bounds $table $middle]
        if {[dict get $result depth_margin] > [dict get $result upper_margin]} {
            # r too high: a higher a_cal lowers it
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5*($low + $high)}]
}

# r at the lowest and the highest current of a crossing and the margins to its
# bounds. A part lands anywhere in one step below its own need, need being its
# reference current at 27 C and 1.2 V, and factor takes it to the crossing.
proc trim::margins {setup bound factor need step spread} {
    set r_low [window::ratio $setup [expr {$factor*($need - $step)*(1 - $spread)}]]
    set r_high [window::ratio $setup [expr {$factor*$need*(1 + $spread)}]]
    set upper inf
    set which ""
    foreach name {kick split open} {
        set value [expr {1 - $r_high/[lindex [dict get $bound $name] 0]}]
        if {$value < $upper} {
            set upper $value
            set which $name
        }
    }
    return [dict create r_low $r_low r_high $r_high depth [expr {$r_low/[lindex [dict get $bound depth] 0] - 1}] \
        upper $upper which $which open [expr {1 - $r_high/[lindex [dict get $bound open] 0]}]]
}

# The r of every crossing after calibration to a_cal, and the margins
proc trim::crossings {setups curves bounds table a_cal} {
    variable qualities
    variable sigma
    # calibration currents (reference, A) of every corner and quality
    set needed {}
    dict for {corner by} $curves {
        set mirror [mirror $table $corner 27 1.2]
        dict for {q curve} $by {
            dict set references $corner $q [expr {[current_at $curve $a_cal]/$mirror}]
            lappend needed [dict get $references $corner $q]
        }
    }
    lassign [range $needed] step n0
    set spread [expr {3*$sigma/sqrt(2)}]
    set rows {}
    set worst_depth {inf}
    set worst_upper {inf}
    dict for {corner temps} $setups {
        set mirror27 [mirror $table $corner 27 1.2]
        set trim::outside {}
        lassign [search [list trim::coded [dict get $curves $corner 1.0] $step $n0 $mirror27] $a_cal] code ok
        if {[llength $trim::outside]} {
            dict set outsides $corner [lsort -unique $trim::outside]
        }
        dict for {temp setup} $temps {
            set bound [dict get $bounds $corner $temp]
            set g [g $temp]
            foreach vdd $block::supplies {
                set mirror [mirror $table $corner $temp $vdd]
                set high [expr {$mirror*$g*[dict get $references $corner 1.0]*(1 + $spread)}]
                set nominal [expr {$mirror*$g*$step*($code + $n0)}]
                set found [margins $setup $bound [expr {$mirror*$g}] [dict get $references $corner 1.0] $step $spread]
                dict with found {}
                set idd [supply $table $corner $temp $vdd $high]
                if {![info exists worst_idd] || $idd > [lindex $worst_idd 0]} {
                    set worst_idd [list $idd $corner $temp $vdd]
                }
                set row [dict create corner $corner temp $temp vdd $vdd code $code cal_ok $ok idd $idd \
                    current $nominal r [window::ratio $setup $nominal] r_low $r_low r_high $r_high \
                    depth_margin $depth upper_margin $upper upper_bound $which open_margin $open]
                lappend rows $row
                if {$depth < [lindex $worst_depth 0]} {
                    set worst_depth [list $depth $row]
                }
                if {$upper < [lindex $worst_upper 0]} {
                    set worst_upper [list $upper $row]
                }
                if {![info exists worst_open] || $open < [lindex $worst_open 0]} {
                    set worst_open [list $open $row]
                }
            }
        }
    }
    return [dict create a_cal $a_cal step $step n0 $n0 references $references rows $rows \
        depth_margin [lindex $worst_depth 0] depth_crossing [lindex $worst_depth 1] \
        upper_margin [lindex $worst_upper 0] upper_crossing [lindex $worst_upper 1] \
        open_margin [lindex $worst_open 0] open_crossing [lindex $worst_open 1] idd $worst_idd \
        outside [expr {[info exists outsides] ? $outsides : {}}]]
}

# What a faulted design does after the same calibration, at the crossings
# given ({corner temp vdd} each): the code and cal_ok of the search at the
# corner's 27 C and 1.2 V, then fc, depth and r at the crossing, and whether
# the terminated and open-port modes settle there
proc trim::predict {design window crossings} {
    set table [drift]
    set step [dict get $window step]
    set n0 [dict get $window n0]
    set a_cal [dict get $window a_cal]
    set rows {}
    foreach crossing $crossings {
        lassign $crossing corner temp vdd
        set setups {}
        foreach t [lsort -unique [list 27 $temp]] {
            set setup [window::setup $design $corner $t $window::search]
            set setup [window::recentre $setup [window::current_for $setup $trim::reference]]
            dict set setups $t [window::settling $setup]
        }
        set curve [curve [dict get $setups 27]]
        lassign [search [list trim::coded $curve $step $n0 [mirror $table $corner 27 1.2]] $a_cal] code ok
        set setup [dict get $setups $temp]
        set current [expr {[mirror $table $corner $temp $vdd]*[g $temp]*$step*($code + $n0)}]
        set depth [window::depth $setup $current]
        lappend rows [dict create corner $corner temp $temp vdd $vdd code $code cal_ok $ok current $current \
            r [window::ratio $setup $current] fc [dict get $depth fc] s21_fc [dict get $depth s21_fc] \
            bands [dict get $depth bands] kick [window::settles $setup kick $current] \
            open [window::settles $setup open $current]]
    }
    return $rows
}
