# ngspice runs of a bench on the schematic, for the bench tests

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root benches ngspice.tcl]

proc kit {} {
    return [ngspice::kit]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A bench's deck at one process corner, temperature and supply, on the pair's
# schematic or on the netlist given (the spiral model is included for a tank)
proc bench_deck {bench process temp vdd {netlist ""}} {
    global root
    if {$netlist eq ""} {
        set netlist [file join $root cells pair.spice]
    }
    set body [read_file [file join $root benches $bench.sp]]
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    return [join [list $title {*}[point_lines $process $temp $vdd] ".include $netlist" $rest] \n]
}

# The kit's corner at typical passives, the temperature, the supply and the spiral model
proc point_lines {process temp vdd} {
    global root
    set models [file join [kit] models]
    return [list ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".include [file join $root models inductor2.spice]"]
}

proc run_deck {folder deck} {
    return [ngspice::run $folder $deck]
}

# name = value lines, the last one of each name
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([\w.@\[\]]+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# instance name -> {model params}
proc devices {path} {
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^(x\w+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$} [string trim $line] -> name model rest]} {
            set params [dict create]
            foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
                dict set params $key $value
            }
            dict set found [string tolower $name] [list $model $params]
        }
    }
    return $found
}

proc close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

# A block bench's deck on the notch schematic, with $ROOT as the project given (a
# copy, for a planted bug) and lines put in at the start of its control block
proc block_deck {bench process temp vdd {project ""} {first {}}} {
    global root
    if {$project eq ""} {
        set project $root
    }
    set lines [split [read_file [file join $project benches $bench.sp]] \n]
    set rest {}
    foreach line [lrange $lines 1 end] {
        lappend rest [string map [list {$ROOT} $project] $line]
        if {[string trim $line] eq "pre_set num_threads=1"} {
            lappend rest {*}$first
        }
    }
    return [join [list [lindex $lines 0] {*}[point_lines $process $temp $vdd] \
        ".include [file join $project cells pair.spice]" \
        ".include [file join $project cells notch.spice]" \
        {*}$rest] \n]
}

# The six sweeps that calibrate.ctl prints, as dicts, in order
proc calibration_sweeps {text} {
    set sweeps {}
    foreach line [split $text \n] {
        if {![string match "calibration sweep*" $line]} {
            continue
        }
        if {![regexp {^calibration sweep (\d+): code (\S+), temp (\S+) C, supply (\S+) V, ports (\S+) ohm, fc (\S+) Hz, a (\S+) MHz$} \
                [string trim $line] -> number code temp supply ports fc a]} {
            error "unparsed calibration line: $line"
        }
        foreach value [list $code $temp $supply $ports $fc $a] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "calibration sweep $number: $value is not a number"
            }
        }
        if {$number != [llength $sweeps] + 1} {
            error "calibration sweep $number out of order"
        }
        lappend sweeps [dict create code $code temp $temp supply $supply ports $ports fc $fc a $a]
    }
    if {[llength $sweeps] != 6} {
        error "[llength $sweeps] calibration sweeps, not 6"
    }
    return $sweeps
}

# Sweeps of the calibration that did not run at 27 C, 1.2 V and 50 ohm
proc off_point {sweeps} {
    set off {}
    set number 0
    foreach sweep $sweeps {
        incr number
        dict with sweep {
            if {abs($temp - 27) > 1e-6 || abs($supply - 1.2) > 1e-6 || abs($ports - 50) > 1e-6} {
                lappend off $number
            }
        }
    }
    return $off
}
