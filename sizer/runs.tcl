# ngspice runs of decks in their own folders, some at a time, for the
# generators of the sizer's tables. Each folder holds deck.sp and the kit's
# .spiceinit, and gets ngspice.log.

namespace eval runs {
    variable running 0
    variable waiting {}
    variable results
    array set results {}
}

# Runs every folder, jobs at a time. Returns a dict folder -> {status output},
# status 0 for a run that ended cleanly.
proc runs::all {folders jobs} {
    variable running
    variable waiting
    variable results
    array unset results
    set running 0
    set waiting [lrange $folders $jobs end]
    foreach folder [lrange $folders 0 [expr {$jobs - 1}]] {
        start $folder
    }
    if {$running > 0} {
        vwait ::runs::done
    }
    set found [dict create]
    foreach folder $folders {
        dict set found $folder $results($folder)
    }
    return $found
}

proc runs::start {folder} {
    variable running
    variable results
    # ngspice reads .spiceinit from its working folder
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        set results($folder) [list 1 $channel]
        finish $folder
        return
    }
    fconfigure $channel -blocking 0
    set results($folder) [list 0 ""]
    incr running
    fileevent $channel readable [list runs::collect $folder $channel]
}

proc runs::collect {folder channel} {
    variable running
    variable results
    lassign $results($folder) status output
    append output [read $channel]
    if {![eof $channel]} {
        set results($folder) [list $status $output]
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status 1
        append output \n$message
    }
    set results($folder) [list $status $output]
    incr running -1
    finish $folder
}

proc runs::finish {folder} {
    variable waiting
    variable running
    variable results
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log [lindex $results($folder) 1]
    close $log
    if {[llength $waiting]} {
        set next [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        start $next
    } elseif {$running == 0} {
        set ::runs::done 1
    }
}

# The kit's ngspice folder and the ngspice version; an error when either is missing
proc runs::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isfile [file join $ngspice models cornerMOSlv.lib]] || ![file isfile [file join $ngspice .spiceinit]]} {
        error "the ihp-sg13g2 kit's ngspice models are not under PDK_ROOT ($::env(PDK_ROOT))"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {[catch {exec ngspice -v 2>@1} text] || ![regexp {ngspice-\S+} $text version]} {
        error "ngspice -v did not print a version: [string range $text 0 500]"
    }
    return [list $ngspice $version]
}

# A fresh run folder with the deck and the kit's .spiceinit
proc runs::folder {folder ngspice deck} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $ngspice .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return $folder
}
