source [file join [file dirname [file dirname [file normalize [info script]]]] ngspice.tcl]

namespace eval proof {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    # figure {sizer key, bench figure, scale of the sizer's value, kind, bound}
    variable figures {
        fc      {{tank fc}      fc_ghz     1e-9 within 0.03}
        q0      {{tank q0}      q0         1    ratio {0.8 1.25}}
        qe      {{tank qe}      qe         1    ratio {0.8 1.25}}
        gm_crit {{critical gm}  gm_crit_ms 1e3  ratio {0.8 1.25}}
    }
}

proc proof::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One proof bench at tt and 27 C in its own folder, with the sizer's .param file
proc proof::run {parameters bench folder} {
    variable here
    variable root
    set kit [ngspice::kit]
    if {![file readable $parameters]} {
        error "proof: no sizer parameters $parameters"
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $here tank.cir] [file join $folder tank.cir]
    set lines [split [slurp [file join $here $bench.sp]] \n]
    set deck [join [list [lindex $lines 0] \
        ".lib $kit/models/cornerMOSlv.lib mos_tt" \
        ".lib $kit/models/cornerRES.lib res_typ" \
        ".lib $kit/models/cornerCAP.lib cap_typ" \
        ".include [file join $root models inductor2.spice]" \
        ".temp 27" \
        [slurp $parameters] \
        {*}[lrange $lines 1 end]] \n]
    set output [ngspice::run $folder $deck]
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "proof: $bench printed $name = $value"
            }
            dict set found $name $value
        }
    }
    return $found
}

# Rows {figure sizer bench measure bound ok}; a missing or garbled figure is an error
proc proof::compare {sizer bench} {
    variable figures
    set rows {}
    dict for {figure rule} $figures {
        lassign $rule key name scale kind bound
        if {![dict exists $sizer {*}$key]} {
            error "proof: the sizer gives no $key"
        }
        if {![dict exists $bench $name]} {
            error "proof: the bench gives no $name"
        }
        set predicted [dict get $sizer {*}$key]
        set measured [dict get $bench $name]
        foreach value [list $predicted $measured] {
            if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
                error "proof: $figure is $value"
            }
        }
        set predicted [expr {$predicted*$scale}]
        if {$kind eq "within"} {
            set measure [expr {$predicted/$measured - 1}]
            set ok [expr {abs($measure) <= $bound}]
        } else {
            set measure [expr {$predicted/$measured}]
            lassign $bound least greatest
            set ok [expr {$measure >= $least && $measure <= $greatest}]
        }
        lappend rows [list $figure $predicted $measured $measure $bound $ok]
    }
    return $rows
}

proc proof::table {rows} {
    set lines [list [format "%-8s %10s %10s %10s %12s %s" figure sizer ngspice measure bound ""]]
    foreach row $rows {
        lassign $row figure predicted measured measure bound ok
        lappend lines [format "%-8s %10.4g %10.4g %10.4f %12s %s" $figure $predicted $measured $measure $bound \
            [expr {$ok ? "" : "FAILS"}]]
    }
    return [join $lines \n]
}

# Sizer result and both benches for one configuration's files
proc proof::prove {result parameters folder} {
    set bench [run $parameters tank_ac [file join $folder tank_ac]]
    set bench [dict merge $bench [run $parameters critical [file join $folder critical]]]
    return [list $bench [compare $result $bench]]
}

if {[info script] eq $::argv0} {
    package require cmdline
    set options {
        {sizer.arg build/sizer "folder of the sizer's results"}
        {folder.arg build/proof "run folders"}
    }
    set usage "usage: tclsh benches/proof/proof.tcl ?-sizer FOLDER? ?-folder FOLDER? NAME"
    if {[catch {
        array set option [cmdline::getoptions ::argv $options $usage]
        if {[llength $::argv] != 1} {
            error $usage
        }
        set name [lindex $::argv 0]
        set result [proof::slurp [file join $option(sizer) $name.tcl]]
        set result [join [lrange [split $result \n] 1 end] \n]
        lassign [proof::prove $result [file join $option(sizer) $name.spice] [file join $option(folder) $name]] bench rows
        puts [proof::table $rows]
        set failed [llength [lsearch -all -index 5 $rows 0]]
        exit [expr {$failed > 0}]
    } message]} {
        puts stderr $message
        exit 1
    }
}
