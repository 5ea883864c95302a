# The pair's drift with temperature and supply, from benches/pair_op.sp on the
# pair's schematic at every process corner, -40, 27 and 125 C and 1.08, 1.2 and
# 1.32 V. Writes sizer/tables/drift.txt, which the window reads.
#
#     tclsh sizer/drift.tcl -jobs 2

package require Tcl 8.6
package require cmdline

namespace eval drift {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable supplies {1.08 1.2 1.32}
    variable columns {itail_ua iref_ua gm_n_ms gm_p_ms idd_ma}
    variable running 0
    variable waiting {}
    variable failure ""
    variable results
    array set results {}
}

proc drift::fail {message} {
    puts stderr "drift: $message"
    exit 1
}

proc drift::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc drift::deck {models process temp vdd} {
    variable root
    set body [split [read_file [file join $root benches pair_op.sp]] \n]
    return [join [list [lindex $body 0] \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp $temp" \
        ".param vdd=$vdd" \
        ".include [file join $root cells pair.spice]" \
        {*}[lrange $body 1 end]] \n]
}

proc drift::start {run} {
    variable running
    variable results
    set folder [lindex $run end]
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        set results($run) [list 1 $channel]
        finish $run
        return
    }
    fconfigure $channel -blocking 0
    set results($run) [list 0 ""]
    incr running
    fileevent $channel readable [list drift::collect $run $channel]
}

proc drift::collect {run channel} {
    variable running
    variable results
    lassign $results($run) status output
    append output [read $channel]
    if {![eof $channel]} {
        set results($run) [list $status $output]
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status 1
        append output \n$message
    }
    set results($run) [list $status $output]
    incr running -1
    finish $run
}

proc drift::figures {output} {
    variable columns
    set row {}
    foreach column $columns {
        if {![regexp -line "^\\s*$column\\s*=\\s*(\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
            error "no $column in the output"
        }
        lappend row $value
    }
    return $row
}

proc drift::finish {run} {
    variable waiting
    variable running
    variable failure
    variable results
    lassign $run process temp vdd folder
    lassign $results($run) status output
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log $output
    close $log
    if {$failure eq ""} {
        if {$status} {
            set failure "ngspice failed at $process, $temp C, $vdd V in $folder"
        } elseif {[catch {figures $output} row]} {
            set failure "$process, $temp C, $vdd V in $folder: $row"
        } else {
            set results($run) $row
        }
    }
    if {$failure eq "" && [llength $waiting]} {
        set next [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        start $next
    } elseif {$running == 0} {
        set ::drift::done 1
    }
}

proc drift::main {arguments} {
    variable root
    variable processes
    variable temperatures
    variable supplies
    variable columns
    variable waiting
    variable running
    variable failure
    variable results
    set options {
        {jobs.arg 2 "ngspice runs at a time"}
        {processes.arg "tt ss ff sf fs" "process corners of cornerMOSlv.lib"}
        {out.arg "" "the table, sizer/tables/drift.txt by default"}
        {folder.arg "" "run folders, build/drift by default"}
    }
    if {[catch {cmdline::getoptions arguments $options "tclsh sizer/drift.tcl"} settings]} {
        fail $settings
    }
    foreach {key default} [list out [file join $root sizer tables drift.txt] folder [file join $root build drift]] {
        if {[dict get $settings $key] eq ""} {
            dict set settings $key $default
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isfile [file join $ngspice .spiceinit]] || [auto_execok ngspice] eq ""} {
        fail "the ihp-sg13g2 kit's ngspice setup or ngspice itself is missing"
    }
    if {[catch {exec ngspice -v 2>@1} text] || ![regexp {ngspice-\S+} $text version]} {
        fail "ngspice -v did not print a version"
    }
    set ::env(PDK) ihp-sg13g2

    set runs {}
    foreach process [dict get $settings processes] {
        foreach temp $temperatures {
            foreach vdd $supplies {
                set folder [file join [file normalize [dict get $settings folder]] $process-$temp-$vdd]
                file delete -force $folder
                file mkdir $folder
                file copy [file join $ngspice .spiceinit] [file join $folder .spiceinit]
                set channel [open [file join $folder deck.sp] w]
                puts -nonewline $channel [deck [file join $ngspice models] $process $temp $vdd]
                close $channel
                lappend runs [list $process $temp $vdd $folder]
            }
        }
    }
    set jobs [dict get $settings jobs]
    set waiting [lrange $runs $jobs end]
    foreach run [lrange $runs 0 [expr {$jobs - 1}]] {
        start $run
    }
    if {$running > 0} {
        vwait ::drift::done
    }
    if {$failure ne ""} {
        fail "$failure\nno table was written"
    }

    set lines [list \
        "# Generated by sizer/drift.tcl from ngspice runs of benches/pair_op.sp on cells/pair.spice; do not edit." \
        "# The reference is the bench's stand-in source, 40u/6*2.5^((T+40)/165) A. The tail current is read on its twin." \
        "# Corners mos_PROCESS of cornerMOSlv.lib with res_typ and cap_typ, simulated with $version." \
        "process temp vdd [join $columns]"]
    foreach run $runs {
        lappend lines [join [concat [lrange $run 0 2] [lmap value $results($run) {format %.6g $value}]]]
    }
    set out [dict get $settings out]
    set channel [open $out.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.new $out
    puts "drift: wrote [llength $runs] points to $out"
}

drift::main $argv
