# The whole sizing of a configuration, made once and kept in build/tests/window,
# for the tests of the window and of the cells

proc whole {config} {
    global root
    set out [file join $root build tests window $config]
    if {![file exists [file join $out $config.tcl]]} {
        file delete -force $out
        set status [catch {exec tclsh [file join $root sizer shrnotch.tcl] size [file join $root configs $config.tcl] -out $out 2>@1} output]
        file mkdir $out
        set channel [open [file join $out report.txt] w]
        puts $channel $output
        close $channel
        if {$status} {
            error "the sizer stopped for $config: [lindex [split $output \n] end]"
        }
    }
    set lines [split [read_file [file join $out $config.tcl]] \n]
    return [join [lrange $lines 1 end] \n]
}
