# CI does not run this fit. After a change of the model's form, run it and put the
# numbers it prints into models/inductor2.spice:
#   tclsh models/fit.tcl
package require math::optimize
source [file join [file dirname [file normalize [info script]]] octagon.tcl]

set names {c1 crowding corner hsub}
set model [file join $octagon::root models inductor2.spice]
set folder [file join $octagon::root build octagon fit]
file mkdir $folder

set channel [open $model]
set text [read $channel]
close $channel
source [file join $octagon::root sizer spiral.tcl]
set start [lmap name $names {dict get [spiral::constants] $name}]
foreach name $names {
    if {![regexp -line "^\\.param $name = \\S+$" $text]} {
        error "fit: $model sets $name on a line with others"
    }
}

proc copy {values} {
    global names text folder
    set copy $text
    foreach name $names value $values {
        regsub -line "^(\\.param $name = )\\S+$" $copy "\\1[format %.6g $value]" copy
    }
    set path [file join $folder inductor2.spice]
    set channel [open $path w]
    puts -nonewline $channel $copy
    close $channel
    return $path
}

set leads [octagon::leads $folder]
set dies [lmap path $octagon::dies {octagon::read $path}]
set sheet [octagon::sheet $model [file join $folder sheet] $dies $leads]
set fixed_points [lmap row [lindex $dies 0] {expr {[lindex $row 0] >= 1e9 && [lindex $row 0] <= 9.2e9 ? [lindex $row 0] : [continue]}}]
set follow_points [lmap step {2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {$step*0.5e9}}]

# Each figure is weighted by its bound; the resistance with the skin depth at each
# frequency, weighted by 5 %, sets how the crowding term grows with frequency.
proc residuals {values} {
    global dies sheet leads fixed_points follow_points folder
    set path [copy $values]
    set fixed [octagon::model $path [file join $folder fixed] $fixed_points $sheet $leads 8e9]
    set follow [octagon::model $path [file join $folder follow] $follow_points $sheet $leads follow]
    set terms {}
    foreach measured $dies {
        foreach row [octagon::within $measured 1e9 4e9] {
            lappend terms [expr {([octagon::inductance [octagon::at $fixed [lindex $row 0]]]/[octagon::inductance $row] - 1)/0.01}]
        }
        lappend terms [expr {([octagon::rise $fixed] - [octagon::rise $measured])/0.015}]
        foreach row [octagon::within $measured 6.8e9 9.2e9] {
            lappend terms [expr {([octagon::quality [octagon::at $fixed [lindex $row 0]]]/[octagon::quality $row] - 1)/0.10}]
        }
        foreach row $follow {
            lappend terms [expr {([lindex $row 1]/[lindex [octagon::at $measured [lindex $row 0]] 1] - 1)/0.05}]
        }
    }
    return $terms
}

proc objective {args} {
    global start
    set values [lmap scale $args value $start {expr {$scale*$value}}]
    if {[lsearch -exact [lmap value $values {expr {$value > 0}}] 0] >= 0} {
        return 1e9
    }
    set sum 0.0
    foreach term [residuals $values] {
        set sum [expr {$sum + $term*$term}]
    }
    return $sum
}

set result [math::optimize::nelderMead objective [lrepeat [llength $names] 1.0] -scale [lrepeat [llength $names] 0.2] -ftol 1e-6 -maxiter 400]
set values [lmap scale [dict get $result x] value $start {expr {$scale*$value}}]
set terms [residuals $values]
puts [format "dies' sheet %.4f of typical; %d iterations, %s; sum of squares %.4f, largest term %.3f" \
    $sheet [dict get $result nIter] [dict get $result status] [dict get $result y] \
    [tcl::mathfunc::max {*}[lmap term $terms {expr {abs($term)}}]]]
foreach name $names value $values {
    puts [format ".param %s = %.4g" $name $value]
}
