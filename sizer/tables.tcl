package require Tcl 8.6
package require cmdline

namespace eval tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable devices {nmos pmos}
    variable temperatures {-40 27 125}
    variable fingers 10
    variable first 0.05
    variable last 1.2
    variable step 0.01
    variable points 116
    variable columns {ids gm gds cgg cdd cgsol cgdol cjd cgd cdg}
}

source [file join [file dirname [file normalize [info script]]] runs.tcl]

proc tables::fail {message} {
    puts stderr "tables: $message"
    exit 1
}

proc tables::options {arguments} {
    variable root
    set options {
        {jobs.arg 4 "ngspice runs at a time"}
        {out.arg "" "folder of the tables, sizer/tables by default"}
        {folder.arg "" "folder of the run folders, build/tables by default"}
        {corners.arg "tt ss ff" "process corners of cornerMOSlv.lib"}
    }
    set usage "?-jobs N? ?-out folder? ?-folder folder? ?-corners list?"
    set given $arguments
    if {[catch {cmdline::getoptions arguments $options $usage} settings]} {
        if {[lsearch -exact $given -help] >= 0 || [lsearch -exact $given -?] >= 0} {
            puts $settings
            exit 0
        }
        fail "the options \"$given\" are not understood\n$settings"
    }
    if {[llength $arguments]} {
        fail "unexpected arguments \"$arguments\""
    }

    set jobs [dict get $settings jobs]
    if {![string is entier -strict $jobs] || $jobs < 1} {
        fail "-jobs must be a whole number of at least 1, got \"$jobs\""
    }
    set corners [dict get $settings corners]
    if {[catch {llength $corners} count] || $count == 0} {
        fail "-corners must be a list of corner names, got \"$corners\""
    }
    foreach corner $corners {
        if {![regexp {^\w+$} $corner]} {
            fail "-corners must be a list of corner names, got \"$corner\""
        }
    }

    if {[dict get $settings out] eq ""} {
        dict set settings out [file join $root sizer tables]
    }
    if {[dict get $settings folder] eq ""} {
        dict set settings folder [file join $root build tables]
    }
    return $settings
}

proc tables::kit {} {
    if {[catch {runs::kit} found]} {
        fail $found
    }
    return $found
}

proc tables::parameters {device} {
    variable columns
    set names {}
    foreach column $columns {
        lappend names "@n.x1.nsg13_lv_$device\[$column\]"
    }
    return [join $names]
}

proc tables::deck {models device corner temp} {
    variable fingers
    variable first
    variable last
    variable step
    set width [format %gu [expr {1.2 * $fingers}]]
    set lines [list "tables $device $corner $temp" \
        ".lib [file join $models cornerMOSlv.lib] mos_$corner" \
        ".temp $temp"]

    if {$device eq "nmos"} {
        lappend lines \
            "VB B 0 0" \
            "VS S 0 0.2" \
            "VD D S 0.4" \
            "VG G S $first" \
            "X1 D G S B sg13_lv_nmos w=$width l=0.13u ng=$fingers"
        set sweep VG
    } else {
        lappend lines \
            "VS S 0 $first" \
            "X1 0 0 S S sg13_lv_pmos w=$width l=0.13u ng=$fingers"
        set sweep VS
    }

    set parameters [parameters $device]
    lappend lines \
        ".control" \
        "pre_set num_threads=1" \
        "save $parameters" \
        "dc $sweep $first $last $step" \
        "set wr_singlescale" \
        "wrdata sweep.txt $parameters" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc tables::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc tables::sweep {run} {
    variable points
    variable fingers
    variable first
    variable step
    lassign $run device corner temp folder
    set path [file join $folder sweep.txt]
    if {![file isfile $path]} {
        error "ngspice printed no data"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set index 0
    foreach line [split [string trim $text] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 11} {
            error "line [expr {$index + 1}] of sweep.txt has [llength $values] values, not 11"
        }
        foreach value $values {
            if {![finite $value]} {
                error "line [expr {$index + 1}] of sweep.txt has the non-numeric value \"$value\""
            }
        }
        lassign $values vgs ids gm gds cgg cdd cgsol cgdol cjd cgd cdg
        if {abs($vgs - ($first + $index * $step)) > 1e-6} {
            error "point $index of the sweep is at $vgs V"
        }
        if {$ids == 0} {
            error "the drain current is zero at $vgs V"
        }

        set id [expr {abs($ids) / $fingers}]
        lappend rows [list $temp $vgs $id [expr {$gm / $fingers / $id}] \
            [expr {$gm / $fingers}] [expr {$gds / $fingers}] \
            [expr {($cgg + $cgsol + $cgdol) / $fingers}] \
            [expr {($cdd + $cgdol + $cjd) / $fingers}] \
            [expr {($cgd + $cgdol) / $fingers}] [expr {($cdg + $cgdol) / $fingers}]]
        incr index
    }
    if {$index != $points} {
        error "ngspice printed $index points, not $points"
    }
    return $rows
}

proc tables::header {device corner version} {
    variable fingers
    variable temperatures
    set model sg13_lv_$device
    set lines [list \
        "# Generated by sizer/tables.tcl (make tables) from ngspice runs of the kit's $model; do not edit." \
        "# Device $model with fingers 1.2 um wide and 0.13 um long." \
        "# One device of $fingers fingers (w=[format %gu [expr {1.2 * $fingers}]] l=0.13u ng=$fingers) was simulated and every figure divided by $fingers."]
    if {$device eq "nmos"} {
        lappend lines "# Bias Vds = 0.4 V with the source 0.2 V above the bulk, Vgs swept from 0.05 to 1.2 V in 10 mV steps."
    } else {
        lappend lines "# Bias as a diode with Vsd = Vsg and the bulk on the source, Vsg swept from 0.05 to 1.2 V in 10 mV steps."
    }
    lappend lines \
        "# Corner mos_$corner of cornerMOSlv.lib at [join [lrange $temperatures 0 end-1] {, }] and [lindex $temperatures end] C." \
        "# Cgg = cgg + cgsol + cgdol, Cdd = cdd + cgdol + cjd, Cgd = cgd + cgdol and Cdg = cdg + cgdol of the PSP instance." \
        "# Simulated with $version." \
        "temp vgs id gm_id gm gds cgg cdd cgd cdg"
    return $lines
}

proc tables::main {arguments} {
    variable devices
    variable temperatures
    array set results {}

    set settings [options $arguments]
    lassign [kit] ngspice version
    set ::env(PDK) ihp-sg13g2

    set runs {}
    foreach device $devices {
        foreach corner [dict get $settings corners] {
            foreach temp $temperatures {
                set folder [runs::folder [file join [file normalize [dict get $settings folder]] $device-$corner-$temp] \
                    $ngspice [deck [file join $ngspice models] $device $corner $temp]]
                lappend runs [list $device $corner $temp $folder]
            }
        }
    }

    set outputs [runs::all [lmap run $runs {lindex $run end}] [dict get $settings jobs]]
    foreach run $runs {
        lassign $run device corner temp folder
        lassign [dict get $outputs $folder] status output
        if {$status} {
            fail "ngspice failed for $device $corner at $temp C in $folder:\n[string trim [string range $output end-1500 end]]\nno table was written"
        }
        if {[catch {sweep $run} rows]} {
            fail "$device $corner at $temp C in $folder: $rows\nno table was written"
        }
        set results($run) $rows
    }

    set out [dict get $settings out]
    file mkdir $out
    set written {}
    set status [catch {
        foreach device $devices {
            foreach corner [dict get $settings corners] {
                set lines [header $device $corner $version]
                foreach run $runs {
                    if {[lindex $run 0] ne $device || [lindex $run 1] ne $corner} {
                        continue
                    }
                    foreach row $results($run) {
                        set fields {}
                        foreach value $row {
                            lappend fields [format %.6g $value]
                        }
                        lappend lines [join $fields " "]
                    }
                }
                set path [file join $out ${device}_$corner.txt]
                set channel [open $path.new w]
                lappend written $path
                puts $channel [join $lines \n]
                close $channel
            }
        }
        foreach path $written {
            file rename -force $path.new $path
        }
    } message]
    if {$status} {
        foreach path $written {
            file delete $path.new
        }
        fail "writing the tables failed: $message"
    }
    puts "tables: wrote [llength $written] tables to $out"
}

tables::main $argv
