# The whole sizing of a configuration, made once and kept in build/tests/window,
# for the tests of the window and of the cells. The wide one that make size
# wrote is taken when it is newer than the sizer and the configuration. The
# sizer is loaded, for the ranking.

lappend auto_path [file join $root sizer]
package require shrnotch

proc newest {paths} {
    set newest 0
    foreach path $paths {
        if {[file isdirectory $path]} {
            set newest [expr {max($newest, [newest [glob -nocomplain -directory $path *]])}]
        } else {
            set newest [expr {max($newest, [file mtime $path])}]
        }
    }
    return $newest
}

# The configuration file to size: the committed one, or, when its search chose
# no spiral, a study at the best candidate of its ranking, written to build
proc config_file {config} {
    global root
    set path [file join $root configs $config.tcl]
    set ranking [search::read [search::path $config]]
    if {[llength [dict get $ranking kept]]} {
        return $path
    }
    set best {}
    foreach row [dict get $ranking rest] {
        if {[dict exists $row least_pct] && (![dict size $best] || [dict get $row least_pct] > [dict get $best least_pct])} {
            set best $row
        }
    }
    if {![dict size $best]} {
        error "the search for $config sized no candidate whole"
    }
    set study [file join $root build tests studies $config.tcl]
    file mkdir [file dirname $study]
    set channel [open $study w]
    puts $channel "[string trimright [read_file $path]]\nset diameter_um [dict get $best d_um]\nset turns [dict get $best turns]"
    close $channel
    return $study
}

proc whole {config} {
    global root
    set out [file join $root build tests window $config]
    set made [file join $root build sizer $config.tcl]
    if {![file exists [file join $out $config.tcl]] && [file exists $made]
            && [file mtime $made] > [newest [list [file join $root sizer] [file join $root configs $config.tcl]]]} {
        file mkdir $out
        file copy -force $made [file join $out $config.tcl]
    }
    if {![file exists [file join $out $config.tcl]]} {
        file delete -force $out
        set status [catch {exec tclsh [file join $root sizer shrnotch.tcl] size [config_file $config] -out $out 2>@1} output]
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
