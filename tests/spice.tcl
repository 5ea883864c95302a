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
    set models [file join [kit] models]
    set body [read_file [file join $root benches $bench.sp]]
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    return [join [list $title \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".include [file join $root models inductor2.spice]" \
        ".include $netlist" \
        $rest] \n]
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
