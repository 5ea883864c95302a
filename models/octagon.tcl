namespace eval octagon {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable setup [file join $root tests fixtures octagon-2nh-field-solver-setup.m]
    variable dies [lmap die {x2y7 x5y8} {file join $root tests fixtures octagon-2nh-measured-differential-die-$die.s1p}]

    # the measured octagon, as its set-up draws it: two turns of TopMetal2, 12 um wide, 3 um apart, 200 um inside
    variable octagon {w 12e-6 s 3e-6 d 200e-6 turns 2}

    # bounds of the architecture, section Calibration on measured silicon
    variable bounds {l 0.01 rise 0.015 q 0.10 dc 0.03}
    variable bands {l {1e9 4e9} rise {1e9 8e9} q {6.8e9 9.2e9} dc 0.1e9}
    variable fskin 8e9
    variable typical {0.018 0.011}

    # A resistance wrong by a constant factor would hide in the dies' sheet, so the sheet must
    # lie inside the kit's range for both top metals (RSTM1 15 to 21, RSTM2 7.5 to 14.5 mohm/sq).
    variable sheets {{0.015 0.021} {0.0075 0.0145}}
}

# {f re im} rows of the differential impedance of a one-port Touchstone file
proc octagon::read {path} {
    variable root
    variable python
    if {[catch {exec $python [file join $root scripts zin.py] $path 2>@1} output]} {
        error "octagon: [string trim $output]"
    }
    set rows {}
    foreach line [split $output \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            error "octagon: unreadable line from zin.py for $path: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "octagon: $path gives [llength $rows] frequency points"
    }
    return $rows
}

# lead beyond the PCell's 31 um and the gap between the leads, from the set-up's polygons
proc octagon::leads {folder} {
    variable root
    variable python
    variable setup
    file mkdir $folder
    if {[catch {exec $python [file join $root layout octagon_setup.py] $setup [file join $folder setup.gds] 2>@1} output]} {
        error "octagon: [string trim $output]"
    }
    if {[catch {dict get $output lead} lead] || [catch {dict get $output gap} gap]
            || ![string is double -strict $lead] || ![string is double -strict $gap]} {
        error "octagon: unreadable line from octagon_setup.py: $output"
    }
    return [dict create lead [expr {$lead*1e-6}] gap [expr {$gap*1e-6}]]
}

# Z of the model at each frequency, the skin depth taken at fskin, or at each frequency with "follow"
proc octagon::model {model folder frequencies sheet leads {fskin 8e9}} {
    variable octagon
    variable typical
    file mkdir $folder
    dict with octagon {}
    lassign $typical tm1 tm2
    set geometry [format "w=%.6gu s=%.6gu d=%.6gu nr_r=%d lead=%.6gu gap=%.6gu" \
        [expr {$w*1e6}] [expr {$s*1e6}] [expr {$d*1e6}] $turns [expr {[dict get $leads lead]*1e6}] [expr {[dict get $leads gap]*1e6}]]
    set lines [list "* inductor2 at the measured octagon" ".include [file normalize $model]" \
        [format ".param rsh_tm1 = %.9g rsh_tm2 = %.9g" [expr {$tm1*$sheet}] [expr {$tm2*$sheet}]] ".temp 27"]
    set points {}
    if {$fskin eq "follow"} {
        set index 0
        foreach frequency $frequencies {
            incr index
            lappend lines "X$index p$index m$index 0 inductor2 $geometry fskin=$frequency" \
                "I$index m$index p$index dc 0 ac 1" "R$index m$index 0 1e12"
            lappend points $index $frequency
        }
    } else {
        lappend lines "X1 p1 m1 0 inductor2 $geometry fskin=$fskin" "I1 m1 p1 dc 0 ac 1" "R1 m1 0 1e12"
        foreach frequency $frequencies {
            lappend points 1 $frequency
        }
    }
    lappend lines ".control" "pre_set num_threads=1"
    foreach {index frequency} $points {
        lappend lines "ac lin 1 $frequency $frequency" "let zr = real(v(p$index) - v(m$index))" \
            "let zi = imag(v(p$index) - v(m$index))" "echo \"z $frequency \$&zr \$&zi\""
    }
    lappend lines ".endc" ".end" ""
    set channel [open [file join $folder model.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b model.sp 2>@1} output]
    cd $here
    if {$status} {
        error "octagon: ngspice failed in $folder: [string range $output end-1500 end]"
    }
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^z (\S+) (\S+) (\S+)$} $line -> frequency real imaginary]} {
            lappend rows [list $frequency $real $imaginary]
        }
    }
    if {[llength $rows] != [llength $frequencies]} {
        error "octagon: ngspice gave [llength $rows] of [llength $frequencies] points in $folder"
    }
    return $rows
}

# the row at frequency, within 1e-6 of it
proc octagon::at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= 1e-6*$frequency} {
            return $row
        }
    }
    error "octagon: no point at [format %g $frequency] Hz"
}

proc octagon::within {rows low high} {
    set found [lmap row $rows {expr {[lindex $row 0] >= $low*(1 - 1e-9) && [lindex $row 0] <= $high*(1 + 1e-9) ? $row : [continue]}}]
    if {[llength $found] == 0} {
        error "octagon: no point between [format %g $low] and [format %g $high] Hz"
    }
    return $found
}

proc octagon::inductance {row} {
    lassign $row frequency - imaginary
    return [expr {$imaginary/(2*acos(-1)*$frequency)}]
}

proc octagon::quality {row} {
    lassign $row - real imaginary
    return [expr {$imaginary/$real}]
}

# the largest error over a band, signed, and where it lies
proc octagon::worst {measured model figure low high} {
    set worst 0.0
    set where {}
    foreach row [within $measured $low $high] {
        set frequency [lindex $row 0]
        set error [expr {[$figure [at $model $frequency]]/[$figure $row] - 1}]
        if {$where eq "" || abs($error) > abs($worst)} {
            set worst $error
            set where $frequency
        }
    }
    return [list $worst $where]
}

proc octagon::rise {rows} {
    variable bands
    lassign [dict get $bands rise] low high
    return [expr {[inductance [at $rows $high]]/[inductance [at $rows $low]] - 1}]
}

# Every figure of one die against the model: model holds fixed (skin at 8 GHz) and dc (skin at 0.1 GHz).
proc octagon::judge {measured model} {
    variable bands
    variable bounds
    lassign [worst $measured [dict get $model fixed] inductance {*}[dict get $bands l]] l l_at
    lassign [worst $measured [dict get $model fixed] quality {*}[dict get $bands q]] q q_at
    set rise_measured [rise $measured]
    set rise_model [rise [dict get $model fixed]]
    set frequency [dict get $bands dc]
    set dc [expr {[lindex [at [dict get $model dc] $frequency] 1]/[lindex [at $measured $frequency] 1] - 1}]
    set rise [expr {$rise_model - $rise_measured}]
    set figures [dict create l $l l_at $l_at q $q q_at $q_at rise_measured $rise_measured rise_model $rise_model dc $dc]
    foreach {name value} [list l $l rise $rise q $q dc $dc] {
        dict set figures pass_$name [expr {abs($value) <= [dict get $bounds $name]}]
    }
    return $figures
}

proc octagon::passes {figures} {
    expr {[dict get $figures pass_l] && [dict get $figures pass_rise] && [dict get $figures pass_q] && [dict get $figures pass_dc]}
}

# The dies' sheet over typical, at which the model's resistance at 0.1 GHz is the dies' mean.
# It is solved on two runs, since the vias do not scale with the metal sheets.
proc octagon::sheet {model folder measured_dies leads} {
    variable bands
    set frequency [dict get $bands dc]
    set sum 0.0
    foreach measured $measured_dies {
        set sum [expr {$sum + [lindex [at $measured $frequency] 1]}]
    }
    set target [expr {$sum/[llength $measured_dies]}]
    foreach scale {1.0 0.5} {
        lappend resistances [lindex [at [octagon::model $model $folder [list $frequency] $scale $leads $frequency] $frequency] 1]
    }
    lassign $resistances full half
    if {!($full > $half)} {
        error "octagon: the model's resistance does not grow with the metal sheets ($half and $full ohm)"
    }
    return [expr {0.5 + 0.5*($target - $half)/($full - $half)}]
}

# Compare the model with each die; returns {sheet s dies {path figures ...} model rows}.
proc octagon::compare {model folder paths} {
    variable bands
    variable fskin
    set leads [leads $folder]
    set measured_dies [lmap path $paths {read $path}]
    set sheet [sheet $model [file join $folder typical] $measured_dies $leads]

    set frequencies [lmap row [lindex $measured_dies 0] {expr {[lindex $row 0] <= 20e9 ? [lindex $row 0] : [continue]}}]
    set fixed [octagon::model $model [file join $folder fixed] $frequencies $sheet $leads $fskin]
    set frequency [dict get $bands dc]
    set dc [octagon::model $model [file join $folder dc] [list $frequency] $sheet $leads $frequency]
    set results [dict create sheet $sheet sheet_ok [sheet_ok $sheet] leads $leads fixed $fixed measured $measured_dies dies {}]
    foreach path $paths measured $measured_dies {
        dict set results dies $path [judge $measured [dict create fixed $fixed dc $dc]]
    }
    return $results
}

proc octagon::sheet_ok {sheet} {
    variable typical
    variable sheets
    set inside 1
    foreach nominal $typical range $sheets {
        lassign $range low high
        set inside [expr {$inside && $sheet*$nominal >= $low && $sheet*$nominal <= $high}]
    }
    return $inside
}

# the dies that fail any bound; all of them when the dies' sheet lies outside the kit's range
proc octagon::failing {results} {
    if {![dict get $results sheet_ok]} {
        return [dict keys [dict get $results dies]]
    }
    lmap {path figures} [dict get $results dies] {expr {[passes $figures] ? [continue] : $path}}
}

proc octagon::report {results} {
    variable bounds
    set lines [list [format "dies' sheet %.4f of typical (TopMetal1 %.2f, TopMetal2 %.2f mohm/sq), lead %.2f um beyond the PCell's 31 um, gap %.2f um" \
        [dict get $results sheet] [expr {18*[dict get $results sheet]}] [expr {11*[dict get $results sheet]}] \
        [expr {[dict get $results leads lead]*1e6}] [expr {[dict get $results leads gap]*1e6}]] \
        "  dies' sheet inside the kit's range of both top metals: [expr {[dict get $results sheet_ok] ? "pass" : "FAIL"}]"]
    lappend lines "  f GHz   L nH measured, model      R ohm measured, model     Q measured, model (skin depth at 8 GHz)"
    foreach frequency {1e9 2e9 4e9 6.8e9 8e9 9.2e9} {
        set model [at [dict get $results fixed] $frequency]
        set line [format "  %5.1f  " [expr {$frequency/1e9}]]
        foreach {name scale format} {inductance 1e9 %.4f real 1 %.3f quality 1 %.2f} {
            foreach measured [dict get $results measured] {
                set point [at $measured $frequency]
                append line [format "$format " [expr {$scale*($name eq "real" ? [lindex $point 1] : [$name $point])}]]
            }
            append line [format "$format    " [expr {$scale*($name eq "real" ? [lindex $model 1] : [$name $model])}]]
        }
        lappend lines [string trimright $line]
    }
    dict for {path figures} [dict get $results dies] {
        dict with figures {}
        lappend lines "[file tail $path]:" \
            [format "  L 1 to 4 GHz: worst %+.2f %% at %.1f GHz, bound %.0f %%: %s" [expr {100*$l}] [expr {$l_at/1e9}] [expr {100*[dict get $bounds l]}] [expr {$pass_l ? "pass" : "FAIL"}]] \
            [format "  rise of L from 1 to 8 GHz: model %.2f %%, measured %.2f %%, bound %.1f points: %s" [expr {100*$rise_model}] [expr {100*$rise_measured}] [expr {100*[dict get $bounds rise]}] [expr {$pass_rise ? "pass" : "FAIL"}]] \
            [format "  Q 6.8 to 9.2 GHz: worst %+.2f %% at %.1f GHz, bound %.0f %%: %s" [expr {100*$q}] [expr {$q_at/1e9}] [expr {100*[dict get $bounds q]}] [expr {$pass_q ? "pass" : "FAIL"}]] \
            [format "  DC resistance at 0.1 GHz: %+.2f %%, bound %.0f %%: %s" [expr {100*$dc}] [expr {100*[dict get $bounds dc]}] [expr {$pass_dc ? "pass" : "FAIL"}]]
    }
    return [join $lines \n]
}

# Measured and model L, R and Q side by side from 0.5 to 20 GHz, one row a frequency; the model
# once with the skin depth at 8 GHz as the benches run it and once with it at each frequency.
proc octagon::table {model folder results measured_dies} {
    set frequencies [lmap row [dict get $results fixed] {expr {[lindex $row 0] >= 0.5e9 ? [lindex $row 0] : [continue]}}]
    set follow [octagon::model $model [file join $folder follow] $frequencies [dict get $results sheet] [dict get $results leads] follow]
    set lines [list "# f_ghz, then L_nh R_ohm Q of each die measured, of the model with the skin depth at 8 GHz, and of the model with it at f"]
    foreach frequency $frequencies {
        set line [format "%.2f" [expr {$frequency/1e9}]]
        foreach rows [list {*}$measured_dies [dict get $results fixed] $follow] {
            set point [at $rows $frequency]
            append line [format " %.4f %.4f %.3f" [expr {[inductance $point]*1e9}] [lindex $point 1] [quality $point]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set model [file join $octagon::root models inductor2.spice]
    set folder [file join $octagon::root build octagon]
    set table ""
    set paths {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -- $argument {
            --model { set model [lindex $argv [incr index]] }
            --folder { set folder [lindex $argv [incr index]] }
            --table { set table [lindex $argv [incr index]] }
            default { lappend paths $argument }
        }
    }
    if {$paths eq ""} {
        set paths $octagon::dies
    }
    if {[catch {octagon::compare $model $folder $paths} results]} {
        puts stderr $results
        exit 2
    }
    puts [octagon::report $results]
    if {$table ne ""} {
        file mkdir [file dirname $table]
        set channel [open $table w]
        puts $channel [octagon::table $model $folder $results [lmap path $paths {octagon::read $path}]]
        close $channel
    }
    set failed [octagon::failing $results]
    puts [expr {$failed eq "" ? "PASS" : "FAIL: [llength $failed] of [llength $paths] dies"}]
    exit [expr {$failed ne ""}]
}
