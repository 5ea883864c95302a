namespace eval config {
    # key {least greatest kind what}
    variable keys {
        kit           {{} {} kit "kit name"}
        fc_ghz        {5 11.5 double "resonance of the tank with the pair on, GHz"}
        stopband_pct  {0.5 10 double "10-dB stopband over fc, %, for the network of part 2"}
        inductance_nh {0.3 3 double "spiral inductance with its lead, nH"}
        width_um      {2 20 double "spiral width, um"}
        spacing_um    {2.1 10 double "spiral spacing, um"}
        turns         {1 5 integer "spiral turns"}
        lead_um       {0 200 double "lead beyond the PCell's own, um"}
        ratio         {0.3 0.98 double "compensation ratio at tt, 27 C"}
        gm_id         {5 25 double "gm/ID of the NMOS pair at tt, 27 C, 1/V"}
        divider       {0.5 0.98 double "Ck over Ck + Cgg"}
        rb_share      {0.001 0.2 double "share of the tank loss taken by Rb"}
        wiring_ff     {0 500 double "wiring capacitance across the tank, fF"}
        vdd           {1.08 1.32 double "supply, V"}
        vtn           {0.1 0.5 double "target of the NMOS pair's source, V"}
    }
}

# The configuration is a Tcl file of set lines, run in a safe interpreter that has no other command.
proc config::read {path} {
    variable keys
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
        if {![dict exists $keys $name]} {
            error "configuration $path: unknown key $name"
        }
    }
    dict for {name rule} $keys {
        lassign $rule least greatest kind what
        if {![dict exists $values $name]} {
            error "configuration $path: no $name ($what)"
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
    dict set values name [file rootname [file tail $path]]
    return $values
}
