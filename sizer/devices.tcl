package require math::interpolate

namespace eval devices {
    variable folder [file join [file dirname [file normalize [info script]]] tables]
    variable columns {temp vgs id gm_id gm gds cgg cdd cgd cdg}
    variable tables {}
}

# Rows of one table by temperature, each column a list in ascending current
proc devices::table {type corner} {
    variable folder
    variable columns
    variable tables
    if {[dict exists $tables $folder $type $corner]} {
        return [dict get $tables $folder $type $corner]
    }
    if {$type ni {nmos pmos}} {
        error "devices: no device type $type"
    }
    set path [file join $folder ${type}_$corner.txt]
    if {![file readable $path]} {
        error "devices: no table $path (make tables)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set header {}
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            foreach column $columns {
                if {$column ni $header} {
                    error "devices: $path has no column $column"
                }
            }
            continue
        }
        if {[catch {llength $line} count] || $count != [llength $header]} {
            error "devices: $path line $number is garbled"
        }
        set row {}
        foreach name $header value $line {
            if {![string is double -strict $value]} {
                error "devices: $path line $number is garbled"
            }
            dict set row $name $value
        }
        set temp [expr {double([dict get $row temp])}]
        foreach column $columns {
            set values [expr {[dict exists $found $temp $column] ? [dict get $found $temp $column] : {}}]
            lappend values [dict get $row $column]
            dict set found $temp $column $values
        }
    }
    if {![dict size $found]} {
        error "devices: $path holds no rows"
    }
    dict for {temp rows} $found {
        set last 0
        foreach current [dict get $rows id] {
            if {$current <= $last} {
                error "devices: $path at $temp C has a current that does not rise with vgs"
            }
            set last $current
        }
    }
    dict set tables $folder $type $corner $found
    return $found
}

proc devices::temperatures {type corner} {
    return [lsort -real [dict keys [table $type $corner]]]
}

# Every column at current density (A a finger), by log-linear interpolation
proc devices::at_temp {type corner temp density} {
    variable columns
    set rows [dict get [table $type $corner] [expr {double($temp)}]]
    set currents [dict get $rows id]
    if {$density < [lindex $currents 0] || $density > [lindex $currents end]} {
        error "devices: $density A a finger lies outside the $type table at $corner and $temp C"
    }
    set x [lmap current $currents {expr {log($current)}}]
    set point [dict create]
    foreach column $columns {
        if {$column eq "temp"} {
            continue
        }
        set pairs {}
        foreach position $x value [dict get $rows $column] {
            lappend pairs $position $value
        }
        dict set point $column [math::interpolate::interp-linear $pairs [expr {log($density)}]]
    }
    dict set point id $density
    dict set point temp $temp
    return $point
}

# The same between the tables' temperatures, linear in temperature
proc devices::at {type corner temp density} {
    set temps [temperatures $type $corner]
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        error "devices: $temp C lies outside the $type tables"
    }
    set upper [lsearch -exact -real $temps $temp]
    if {$upper >= 0} {
        return [at_temp $type $corner [lindex $temps $upper] $density]
    }
    set upper 0
    while {[lindex $temps $upper] < $temp} {
        incr upper
    }
    set high [lindex $temps $upper]
    set low [lindex $temps $upper-1]
    set a [at_temp $type $corner $low $density]
    set b [at_temp $type $corner $high $density]
    set weight [expr {($temp - $low)/($high - $low)}]
    set point [dict create]
    dict for {column value} $a {
        dict set point $column [expr {$value + $weight*([dict get $b $column] - $value)}]
    }
    return $point
}

# Current density at which gm/ID equals target, by bisection in log current
proc devices::density {type corner temp target} {
    set rows [dict get [table $type $corner] [expr {double($temp)}]]
    set low [expr {log([lindex [dict get $rows id] 0])}]
    set high [expr {log([lindex [dict get $rows id] end])}]
    set top [dict get [at_temp $type $corner $temp [lindex [dict get $rows id] 0]] gm_id]
    set bottom [dict get [at_temp $type $corner $temp [lindex [dict get $rows id] end]] gm_id]
    if {$target > $top || $target < $bottom} {
        error "devices: gm/ID $target lies outside the $type table at $corner and $temp C ($bottom to $top)"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[dict get [at_temp $type $corner $temp [expr {exp($middle)}]] gm_id] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high)/2)}]
}
