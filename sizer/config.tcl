namespace eval config {
    # The specification: key {least greatest kind what}
    variable keys {
        kit           {{} {} kit "kit name"}
        fc_ghz        {5 11.5 double "the block's notch at tt, 27 C, GHz"}
        stopband_pct  {0.5 10 double "10-dB stopband over fc, %"}
        passband_db   {0 2.5 double "margin kept to the -3 dB rows at 0.85 and 1.15 fc, dB"}
        vdd_low       {1.08 1.32 double "lowest supply, V"}
        vdd_high      {1.08 1.32 double "highest supply, V"}
    }
    # A study may also give the spiral, which the sizer otherwise chooses
    variable study {
        inductance_nh {0.3 3 double "spiral inductance with its lead, nH"}
        diameter_um   {20 600 double "spiral inner diameter, um"}
        turns         {1 5 integer "spiral turns"}
    }
}

# The configuration is a Tcl file of set lines, run in a safe interpreter that has no other command.
proc config::read {path} {
    variable keys
    variable study
    if {![file readable $path]} {
        error "configuration $path cannot be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set child [interp create -safe]
    foreach command [$child eval {info commands}] {
        if {$command ne "set"} {
            $child hide $command
        }
    }
    foreach name [$child invokehidden info vars] {
        $child invokehidden unset $name
    }
    set command ""
    set number 0
    set start 1
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set start $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {$child eval $command} message]} {
            interp delete $child
            error "configuration $path line $start: $message"
        }
        set command ""
    }
    if {[string trim $command] ne ""} {
        interp delete $child
        error "configuration $path line $start: the command does not end"
    }
    set values [dict create]
    foreach name [$child invokehidden info vars] {
        dict set values $name [$child eval [list set $name]]
    }
    interp delete $child

    foreach name [dict keys $values] {
        if {![dict exists $keys $name] && ![dict exists $study $name]} {
            error "configuration $path: unknown key $name"
        }
    }
    dict for {name rule} [dict merge $keys $study] {
        lassign $rule least greatest kind what
        if {![dict exists $values $name]} {
            if {[dict exists $keys $name]} {
                error "configuration $path: no $name ($what)"
            }
            continue
        }
        set value [dict get $values $name]
        if {$kind eq "kit"} {
            if {$value ne $::kit::name} {
                error "configuration $path: kit $value is not supported, only $::kit::name"
            }
            continue
        }
        if {![string is $kind -strict $value]} {
            error "configuration $path: $name is $value, not a number"
        }
        if {$value < $least || $value > $greatest} {
            error "configuration $path: $name is $value, outside $least to $greatest ($what)"
        }
    }
    if {!([dict get $values vdd_low] < 1.2 && [dict get $values vdd_high] > 1.2)} {
        error "configuration $path: the supply range [dict get $values vdd_low] to [dict get $values vdd_high] V does not hold 1.2 V, where the trim is set"
    }
    if {[dict exists $values inductance_nh] && [dict exists $values diameter_um]} {
        error "configuration $path: a study gives the inductance or the diameter, not both"
    }
    dict set values name [file rootname [file tail $path]]
    return $values
}
