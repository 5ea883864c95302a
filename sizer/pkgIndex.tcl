package ifneeded shrnotch 0.1 [list apply {{dir} {
    foreach file {spiral kit devices tank pair acfig nodal config size} {
        source [file join $dir $file.tcl]
    }
    package provide shrnotch 0.1
}} $dir]
