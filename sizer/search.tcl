# The spiral search of the architecture's section Sizer, step 1: every spiral
# of the calibrated family is screened on the tank alone, then sized whole, and
# the kept ones are ranked by their smaller window margin.

namespace eval search {
    variable root [file dirname [file normalize [info script]]]
    # the family that the model's calibration covers (review DR34)
    variable turns 2
    variable diameters {80 250 5}
    # printed with their tank figures and never chosen
    variable others {1 3 4}
    # four spirals with their keep-outs in 70 % of the 0.3 mm2 plan
    variable area 0.21e-6
    variable resonance 1.3
    variable ct_least 50e-15
    # margins closer than this are a tie, which the lower supply current breaks
    variable tie 0.001
    variable columns {turns d_um outer_um l_nh ct_ff resonance q0 area_mm2 nmos current_ua depth_pct upper_pct least_pct idd_ma status}
}

proc search::diameters {} {
    variable diameters
    lassign $diameters from to step
    set list {}
    for {set d $from} {$d <= $to} {incr d $step} {
        lappend list $d
    }
    return $list
}

# Side of the square that one spiral with its keep-out takes: half the gap
# between outer traces on each side
proc search::footprint {w s d turns} {
    return [expr {([spiral::outer $w $s $d $turns] + $block::gap)**2}]
}

# Resonance of the tank without Ct, with the pair on and the wiring: the first
# zero of the susceptance above fc, or inf when there is none below 4 fc
proc search::own_resonance {tank pair fc} {
    dict set tank ct 0
    set elements [tank::elements $tank]
    set low $fc
    if {[::math::complexnumbers::imag [tank::y $tank $pair $low $elements]] >= 0} {
        return $low
    }
    set high [expr {4*$fc}]
    if {[::math::complexnumbers::imag [tank::y $tank $pair $high $elements]] < 0} {
        return inf
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5*($low + $high)}]
        if {[::math::complexnumbers::imag [tank::y $tank $pair $middle $elements]] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5*($low + $high)}]
}

# The tank screen of a tank-and-pair sizing: area, own resonance over fc, Ct,
# Q0 and current, and the reasons it fails, if any
proc search::screen {result} {
    dict with result spiral {}
    set design [block::design $result 100e-15 0 open]
    lassign [dict get $design section spiral] sw ss sd sturns
    set used [expr {2*[footprint $w $s $d $turns] + 2*[footprint $sw $ss $sd $sturns]}]
    set fc [dict get $result tank fc]
    set tank [dict create spiral [list $w $s $d $turns $lead] ct [dict get $result tank ct] \
        wire [dict get $result tank wire] temp 27 metal typical]
    set pair [dict get $result pair]
    set state [pair::state [dict get $pair nmos] [dict get $pair pmos] [dict get $pair current] tt 27 \
        [dict get $pair ck] [dict get $pair rb]]
    set own [expr {[own_resonance $tank $state $fc]/$fc}]
    set ct [dict get $result tank ct_each]
    return [dict create area $used resonance $own ct $ct q0 [dict get $result tank q0] \
        nmos [dict get $pair nmos] current [dict get $pair current] reasons [reasons $used $own $ct]]
}

# Why a tank fails the screen: the area of four spirals with their keep-outs
# (m2), its own resonance over fc, and Ct (F)
proc search::reasons {used own ct} {
    variable area
    variable resonance
    variable ct_least
    foreach value [list $used $own $ct] {
        if {![string is double -strict $value] || !($value >= 0)} {
            error "search: the screen takes numbers, not $value"
        }
    }
    set reasons {}
    if {$used > $area} {
        lappend reasons [format "area %.4f mm2 over %.4f" [expr {$used*1e6}] [expr {$area*1e6}]]
    }
    if {$own < $resonance} {
        lappend reasons [format "own resonance %.3f fc, under %.2f" $own $resonance]
    }
    if {$ct < $ct_least} {
        lappend reasons [format "Ct %.1f fF, under %.0f" [expr {$ct*1e15}] [expr {$ct_least*1e15}]]
    }
    return $reasons
}

# The network and window of a tank-and-pair sizing (size::design)
proc search::whole {result} {
    set config [dict get $result config]
    set block::supplies [list [dict get $config vdd_low] 1.2 [dict get $config vdd_high]]
    set window::passband [dict get $config passband_db]
    set window::fc_target [expr {[dict get $config fc_ghz]*1e9}]
    set networks [network::choose $result $trim::reference $window::fc_target [dict get $config stopband_pct]]
    set chosen [dict get $networks chosen]
    set design [dict get $chosen design]
    dict set result network [dict create design $design chosen [dict remove $chosen design] \
        candidates [lmap row [dict get $networks candidates] {dict remove $row design}]]
    dict set result window [trim::window $design]
    return $result
}

# The window's margins of a whole sizing: depth, upper, open-port, the smaller
# of depth and upper, and the worst supply current (mA)
proc search::margins {result} {
    set window [dict get $result window]
    set depth [dict get $window depth_margin]
    set upper [dict get $window upper_margin]
    return [dict create depth $depth upper $upper open [dict get $window open_margin] \
        least [expr {min($depth, $upper)}] idd [lindex [dict get $window idd] 0]]
}

# One candidate: the tank screen, and for the calibrated family the whole
# sizing. A row of the ranking, as a dict of its columns.
proc search::candidate {config d count} {
    variable turns
    set row [dict create turns $count d_um $d status ""]
    set plan [size::plan $config [dict create diameter_um $d turns $count]]
    if {[catch {size::design $plan} result]} {
        dict set row status [string map {\n { }} $result]
        return $row
    }
    set screen [screen $result]
    dict set row outer_um [expr {[dict get $result spiral outer]*1e6}]
    dict set row l_nh [expr {[dict get $result spiral inductance]*1e9}]
    dict set row ct_ff [expr {[dict get $screen ct]*1e15}]
    dict set row resonance [dict get $screen resonance]
    dict set row q0 [dict get $screen q0]
    dict set row area_mm2 [expr {[dict get $screen area]*1e6}]
    dict set row nmos [dict get $screen nmos]
    dict set row current_ua [expr {[dict get $screen current]*1e6}]
    if {$count != $turns} {
        dict set row status "outside the calibration"
        return $row
    }
    if {[llength [dict get $screen reasons]]} {
        dict set row status [join [dict get $screen reasons] "; "]
        return $row
    }
    if {[catch {whole $result} sized]} {
        dict set row status "window: [lindex [split $sized \n] 0]"
        return $row
    }
    set margins [margins $sized]
    foreach {name key} {depth_pct depth upper_pct upper least_pct least} {
        dict set row $name [expr {100*[dict get $margins $key]}]
    }
    dict set row idd_ma [dict get $margins idd]
    dict set row status [expr {[dict get $margins least] >= $trim::margin ? "kept" : "window not closed"}]
    return $row
}

# Whether row a ranks before row b: the larger smaller margin, a tie broken
# by the lower worst supply current, then by the smaller spiral
proc search::before {a b} {
    variable tie
    set la [expr {[dict get $a least_pct]/100.0}]
    set lb [expr {[dict get $b least_pct]/100.0}]
    if {abs($la - $lb) > $tie + 1e-12} {
        return [expr {$la > $lb ? -1 : 1}]
    }
    if {[dict get $a idd_ma] != [dict get $b idd_ma]} {
        return [expr {[dict get $a idd_ma] < [dict get $b idd_ma] ? -1 : 1}]
    }
    return [expr {[dict get $a d_um] < [dict get $b d_um] ? -1 : ([dict get $a d_um] > [dict get $b d_um])}]
}

# The ranking of candidate rows: the kept ones in order, then the rest.
# Returns {kept rest note}; note says why no candidate was chosen, or why the
# best figures of another turn count were not.
proc search::rank {rows} {
    variable turns
    set kept {}
    set rest {}
    foreach row $rows {
        if {[dict get $row status] eq "kept"} {
            lappend kept $row
        } else {
            lappend rest $row
        }
    }
    set kept [lsort -command search::before $kept]
    set note ""
    set best_q0 {}
    foreach row $rows {
        if {[dict exists $row q0] && (![dict size $best_q0] || [dict get $row q0] > [dict get $best_q0 q0])} {
            set best_q0 $row
        }
    }
    if {[dict size $best_q0] && [dict get $best_q0 turns] != $turns} {
        set note [format "The highest Q0, %.2f, lies at %d turns and d %s um. The model is calibrated at two turns only (review DR34), so %s" \
            [dict get $best_q0 q0] [dict get $best_q0 turns] [dict get $best_q0 d_um] \
            [expr {[llength $kept] ? "two turns are chosen." : "no other turn count is chosen either."}]]
    }
    if {![llength $kept]} {
        set closest {}
        foreach row $rows {
            if {[dict exists $row least_pct] && (![dict size $closest] || [dict get $row least_pct] > [dict get $closest least_pct])} {
                set closest $row
            }
        }
        set message "no candidate closes the window with 3 % at both ends"
        if {[dict size $closest]} {
            append message [format "; the best is d %s um with a least margin of %+.1f %% (depth %+.1f %%, upper %+.1f %%)" \
                [dict get $closest d_um] [dict get $closest least_pct] [dict get $closest depth_pct] [dict get $closest upper_pct]]
        } else {
            append message "; none was sized whole"
        }
        set note [string trim "$message. $note"]
    }
    return [list $kept $rest $note]
}

proc search::value {row name} {
    if {![dict exists $row $name]} {
        return -
    }
    set value [dict get $row $name]
    switch -- $name {
        turns - d_um - nmos { return $value }
        status { return $value }
        resonance { return [expr {$value eq "inf" ? "inf" : [format %.3f $value]}] }
        area_mm2 { return [format %.4f $value] }
        idd_ma - l_nh { return [format %.4f $value] }
        default { return [format %.2f $value] }
    }
}

# The ranking file's text
proc search::text {config rows command} {
    variable columns
    lassign [rank $rows] kept rest note
    set lines [list "# Generated by sizer/shrnotch.tcl $command; do not edit." \
        "# specification [spec $config]"]
    if {$note ne ""} {
        lappend lines "# $note"
    }
    lappend lines [join [list rank {*}$columns] "\t"]
    set i 0
    foreach row $kept {
        lappend lines [join [list [incr i] {*}[lmap name $columns {value $row $name}]] "\t"]
    }
    foreach row [lsort -command search::order $rest] {
        lappend lines [join [list - {*}[lmap name $columns {value $row $name}]] "\t"]
    }
    return [join $lines \n]\n
}

proc search::order {a b} {
    foreach name {turns d_um} {
        if {[dict get $a $name] != [dict get $b $name]} {
            return [expr {[dict get $a $name] < [dict get $b $name] ? -1 : 1}]
        }
    }
    return 0
}

# The specification's words, as the ranking file records them
proc search::spec {config} {
    return [join [lmap name {fc_ghz stopband_pct passband_db vdd_low vdd_high} {list $name [dict get $config $name]}]]
}

proc search::path {name} {
    variable root
    return [file join $root ranking $name.txt]
}

# A committed ranking: the specification it was made for and its rows, the
# kept ones first in their order
proc search::read {path} {
    variable columns
    if {![file readable $path]} {
        error "search: no ranking at $path; make search makes it"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set spec ""
    set note ""
    set header ""
    set kept {}
    set rest {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "# specification *" $line]} {
            set spec [string range $line 16 end]
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {![string match "# Generated by *" $line]} {
                set note [string trim [string range $line 1 end]]
            }
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            if {$fields ne [list rank {*}$columns]} {
                error "search: the ranking $path has the header {$fields}"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "search: line $number of the ranking $path has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $columns value [lrange $fields 1 end] {
            if {$value ne "-"} {
                dict set row $name $value
            }
        }
        set rank [lindex $fields 0]
        if {$rank eq "-"} {
            lappend rest $row
            continue
        }
        if {$rank ne [llength $kept] + 1 || [dict get $row status] ne "kept"} {
            error "search: line $number of the ranking $path is rank $rank, status [dict get $row status]; the kept rows run 1, 2, 3 and so on"
        }
        foreach name {d_um turns least_pct idd_ma} {
            if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]} {
                error "search: line $number of the ranking $path has no number for $name"
            }
        }
        lappend kept $row
    }
    if {$header eq "" || $spec eq ""} {
        error "search: the ranking $path has no [expr {$header eq "" ? "header" : "specification line"}]"
    }
    return [dict create spec $spec note $note kept $kept rest $rest]
}

# Checks that rows sized again keep the committed order. committed and found
# are lists of rows in the committed order; an error names both orders.
proc search::same_order {committed found} {
    set sorted [lsort -command search::before $found]
    set was [lmap row $committed {dict get $row d_um}]
    set now [lmap row $sorted {dict get $row d_um}]
    if {$was ne $now} {
        error "search: the ranking changed: the committed order is d [join $was {, }] um, sized again it is d [join $now {, }] um; make search remakes it"
    }
    return $now
}

# Runs commands, jobs at a time, each a list of words for exec. Returns their
# outputs in order; a command that fails stops the search with its output.
proc search::pool {commands jobs} {
    variable pool
    array unset pool
    set pool(waiting) [lrange $commands $jobs end]
    set pool(running) 0
    set pool(failed) ""
    set i 0
    foreach command $commands {
        set pool(index,$command) $i
        incr i
    }
    foreach command [lrange $commands 0 [expr {$jobs - 1}]] {
        start $command
    }
    while {$pool(running) > 0} {
        vwait search::pool(running)
    }
    if {$pool(failed) ne ""} {
        error $pool(failed)
    }
    return [lmap command $commands {set pool(output,$command)}]
}

proc search::start {command} {
    variable pool
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set pool(output,$command) ""
    incr pool(running)
    fileevent $channel readable [list search::collect $command $channel]
}

proc search::collect {command channel} {
    variable pool
    append pool(output,$command) [::read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set pool(failed) "search: [lrange $command 2 end] failed: [string trim $pool(output,$command)]"
    }
    if {[llength $pool(waiting)]} {
        set next [lindex $pool(waiting) 0]
        set pool(waiting) [lrange $pool(waiting) 1 end]
        start $next
    }
    incr pool(running) -1
}
