namespace eval ::ngspice {}

proc ::ngspice::kit {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]]} {
        error "the ihp-sg13g2 kit is not under PDK_ROOT"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

# One ngspice run of a deck in its own folder, with the kit's .spiceinit beside it
proc ::ngspice::run {folder deck} {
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
    set channel [open [file join $folder output.txt] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "ngspice failed in $folder: [string range $output end-1500 end]"
    }
    return $output
}
