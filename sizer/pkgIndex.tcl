package ifneeded shrnotch 0.1 [list apply {{dir} {
    foreach file {spiral mutual kit devices tank pair acfig nodal block config size window network trim search} {
        source [file join $dir $file.tcl]
    }
    package provide shrnotch 0.1
}} $dir]
