# ngspice runs of a bench on the schematic, for the bench tests

set root [file dirname [file dirname [file normalize [info script]]]]

proc kit {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]]} {
        error "the ihp-sg13g2 kit is not under PDK_ROOT"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_deck {bench process temp vdd} {
    global root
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
        ".include [file join $root cells pair.spice]" \
        $rest] \n]
}

proc run_deck {folder deck} {
    file mkdir $folder
    file copy -force [file join [kit] .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    unset ::env(PDK)
    array set ::env $saved
    if {$status} {
        error "ngspice failed in $folder: [string range $output end-1500 end]"
    }
    return $output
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
