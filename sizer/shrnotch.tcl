lappend auto_path [file dirname [file normalize [info script]]]
package require shrnotch
package require cmdline

proc usage {} {
    return "usage: tclsh sizer/shrnotch.tcl size|trend|search CONFIG ?-out FOLDER? ?-tank? ?-ranking FILE? ?-jobs N?\n       tclsh sizer/shrnotch.tcl candidate CONFIG -diameter UM -turns N"
}

proc um {x} {
    return [regsub {\.?0+$} [format %.3f [expr {$x*1e6}]] ""]
}

proc show {result} {
    set spiral [dict get $result spiral]
    set tank [dict get $result tank]
    set pair [dict get $result pair]
    set critical [dict get $result critical]
    set lines [list "[dict get $result name]: tank and pair at tt, 27 C" ""]
    lappend lines [format "%-34s %s" "spiral" "w [um [dict get $spiral w]] s [um [dict get $spiral s]] d [um [dict get $spiral d]] um inside, [um [dict get $spiral outer]] um outside, [dict get $spiral turns] turns, lead [um [dict get $spiral lead]] um"]
    lappend lines [format "%-34s %.4f nH" "inductance with the lead" [expr {[dict get $spiral inductance]*1e9}]]
    lappend lines [format "%-34s 2 x cap_cmim %s um square, %.1f fF each" "Ct" [um [dict get $tank ct]] [expr {[dict get $tank ct_each]*1e15}]]
    lappend lines [format "%-34s %.1f fF" "wiring across the tank" [expr {[dict get $tank wire]*1e15}]]
    lappend lines [format "%-34s %d NMOS, %d PMOS fingers of 1.2 um at 0.13 um" "pair" [dict get $pair nmos] [dict get $pair pmos]]
    lappend lines [format "%-34s %.1f uA a side, tail %.1f uA" "pair current" [expr {[dict get $pair current]*1e6}] [expr {[dict get $pair tail]*1e6}]]
    lappend lines [format "%-34s %.3f mS NMOS, %.3f mS PMOS, gm/ID %.2f /V" "gm" [expr {[dict get $pair gm_n]*1e3}] [expr {[dict get $pair gm_p]*1e3}] [dict get $pair gm_id]]
    lappend lines [format "%-34s %.3f at 27 C, %.3f at 125 C with 1.72 times the current%s" "gm/ID over weak inversion, NMOS" \
        [dict get $pair weak_ratio 27] [dict get $pair weak_ratio 125] \
        [expr {[dict get $pair weak_ratio 125] < 0.618 ? ", below the 0.618 of pair_gm_id" : ""}]]
    lappend lines [format "%-34s cap_cmim %s um square, %.1f fF, divider %.3f" "Ck" [um [dict get $pair ck]] [expr {[dict get $pair ck_value]*1e15}] [dict get $pair divider]]
    lappend lines [format "%-34s rhigh 0.5 x %s um, %.1f kohm" "Rb" [um [dict get $pair rb]] [expr {[dict get $pair rb_value]/1e3}]]
    lappend lines [format "%-34s %.3f V" "BIAS" [dict get $pair bias]]
    lappend lines [format "%-34s %.1f fF on, %.1f fF off" "pair capacitance across the tank" [expr {[dict get $pair capacitance]*1e15}] [expr {[dict get $pair off_capacitance]*1e15}]]
    lappend lines ""
    lappend lines [format "%-34s %.4f GHz, Q0 %.2f" "pair off" [expr {[dict get $tank fc0]/1e9}] [dict get $tank q0]]
    lappend lines [format "%-34s %.4f GHz, Qe %.2f, r %.3f" "pair on" [expr {[dict get $tank fc]/1e9}] [dict get $tank qe] [dict get $tank ratio]]
    lappend lines [format "%-34s %.1f uA a side, gm %.3f mS" "critical" [expr {[dict get $critical current]*1e6}] [expr {[dict get $critical gm]*1e3}]]
    lappend lines [format "%-34s %s" "fc moved by the pair, by round" [join [lmap x [dict get $result moved] {format %+.3f%% [expr {$x*100}]}] " "]]
    lappend lines "" [format "%-10s %22s %22s %22s" "Q0 (fc0)" "-40 C" "27 C" "125 C"]
    dict for {metal temps} [dict get $tank q0_corners] {
        set row [format "%-10s" $metal]
        dict for {t figures} $temps {
            lassign $figures fc q
            append row [format " %11.2f (%.3f GHz)" $q [expr {$fc/1e9}]]
        }
        lappend lines $row
    }
    return [join $lines \n]
}

proc ff {x} {
    return [format %.1f [expr {$x*1e15}]]
}

# The network, the window and the fault predictions of a tank-and-pair sizing
proc whole {result} {
    if {![dict exists $result window]} {
        set result [search::whole $result]
    }
    set design [dict get $result network design]
    set window [dict get $result window]
    set doubled $design
    dict set doubled pair nmos [expr {2*[dict get $design pair nmos]}]
    set open $design
    dict set open cp 0
    dict set open cp_sense open
    set crossings [list {tt 27 1.2}]
    foreach name {depth_crossing open_crossing} {
        lappend crossings [list {*}[dict values [dict filter [dict get $window $name] key corner temp vdd]]]
    }
    set crossings [lsort -unique $crossings]
    dict set result faults [dict create cp_open [trim::predict $open $window $crossings] \
        nmos_fingers_doubled [trim::predict $doubled $window $crossings]]
    return $result
}

proc bound {value} {
    lassign $value r current where
    return [format "%s%.3f" [dict get {"" "" above ">" below "<"} $where] $r]
}

proc crossing {row} {
    return [format "%s, %d C, %.2f V (r %.3f, code %d)" [dict get $row corner] [dict get $row temp] [dict get $row vdd] \
        [dict get $row r] [dict get $row code]]
}

proc show_whole {result} {
    set network [dict get $result network]
    set design [dict get $network design]
    set chosen [dict get $network chosen]
    set window [dict get $result window]
    set lines [list "" "network at tt, 27 C, r [format %.2f $trim::reference]" ""]
    lappend lines [format "%-34s cap_cmim %s um square, %s fF" "Cc, at each tap line" [um [dict get $design cc]] [ff [kit::mim [dict get $design cc]]]]
    lappend lines [format "%-34s %s, cap_cmim %s um square, %s fF" "Cp" [dict get $design cp_sense] [um [dict get $design cp]] \
        [expr {[dict get $design cp] > 0 ? [ff [kit::mim [dict get $design cp]]] : 0}]]
    lappend lines [format "%-34s 2 x cap_cmim %s um square, %s fF each" "Ct, re-centred" [um [dict get $design tank ct]] [ff [kit::mim [dict get $design tank ct]]]]
    lassign [dict get $design section spiral] w s d turns lead
    lappend lines [format "%-34s d %s um, %.3f nH, cap_cmim %s um square at each end" "section spirals" [um $d] \
        [expr {[spiral::inductance $w $s $d $turns $lead]*1e9}] [um [dict get $design section cs]]]
    lappend lines [format "%-34s %s" "coupling, k" [join [lmap {names k} [dict get $design k] {format "%s %+.4f" [join $names -] $k}] ", "]]
    lappend lines [format "%-34s %.4f GHz, s21 %.1f dB, stopband %.2f %%, s21 %.2f and %.2f dB at 0.85 and 1.15 fc" "block" \
        [expr {[dict get $chosen fc]/1e9}] [dict get $chosen s21_fc] [dict get $chosen stop10] [dict get $chosen s21_lo] [dict get $chosen s21_hi]]
    lappend lines "" [format "%-10s %-8s %-10s %-10s %-10s %-10s %s" "Cp" "fF" "Cc (fF)" "Ct (fF)" "r low" "r high" "width"]
    foreach row [dict get $network candidates] {
        lappend lines [format "%-10s %-8s %-10s %-10s %-10.3f %-10.3f %.2f" [dict get $row sense] [ff [dict get $row cp]] \
            [ff [dict get $row cc]] [ff [dict get $row ct]] [dict get $row lower] [dict get $row upper] [dict get $row width]]
    }
    set step [dict get $window step]
    set n0 [dict get $window n0]
    lappend lines "" "calibration and trim" ""
    lappend lines [format "%-34s %.1f MHz at tt, 27 C, 1.2 V" "a_cal" [dict get $window a_cal]]
    lappend lines [format "%-34s %.2f nA a step, offset n0 %.2f, %.2f to %.2f uA over codes 0 to 31" "reference trim" \
        [expr {$step*1e9}] $n0 [expr {$step*$n0*1e6}] [expr {$step*($n0 + 31)*1e6}]]
    lappend lines [format "%-34s %d %% rhigh, %d %% rppd, K %d, weak inversion (given, not chosen); g(-40) %.3f, g(125) %.3f" "reference" \
        [expr {round($trim::share*100)}] [expr {round((1 - $trim::share)*100)}] $trim::k [trim::g -40] [trim::g 125]]
    lappend lines [format "%-34s %.2f V" "VTN target" [dict get $result config vtn]]
    set codes {}
    dict for {corner by} [dict get $window references] {
        lappend codes [format "%s %s" $corner [join [lmap {q ref} $by {format %.1f [expr {$ref/$step - $n0}]}] /]]
    }
    lappend lines [format "%-34s %s" "code needed, Q0 x1/x0.9/x1.1" [join $codes ", "]]
    lappend lines "" "window after calibration, 63 crossings" ""
    lappend lines [format "%-34s %+.1f %% at %s" "least depth margin" [expr {100*[dict get $window depth_margin]}] [crossing [dict get $window depth_crossing]]]
    lappend lines [format "%-34s %+.1f %% at %s, %s bound" "least upper margin" [expr {100*[dict get $window upper_margin]}] \
        [crossing [dict get $window upper_crossing]] [dict get $window upper_crossing upper_bound]]
    lappend lines [format "%-34s %+.1f %% at %s" "least open-port margin" [expr {100*[dict get $window open_margin]}] [crossing [dict get $window open_crossing]]]
    set least [expr {min([dict get $window depth_margin], [dict get $window upper_margin])}]
    lappend lines [format "%-34s %s" "window" [expr {$least >= $trim::margin ? "closed with 3 % margin at both ends" : \
        "NOT closed: the least margin is [format %.1f [expr {100*$least}]] %, below 3 %"}]]
    lassign [dict get $window idd] idd corner temp vdd
    lappend lines [format "%-34s %.3f mA at %s, %d C, %.2f V (two pair cells, no bias cell)" "worst supply current" $idd $corner $temp $vdd]
    lappend lines [format "%-34s %.4f GHz, %s %.3f to %.3f GHz" "tt fc target" [expr {$window::fc_target/1e9}] \
        [expr {$window::fc_target >= [lindex $window::fc_window 0] && $window::fc_target <= [lindex $window::fc_window 1] ? "inside" : "OUTSIDE"}] \
        [expr {[lindex $window::fc_window 0]/1e9}] [expr {[lindex $window::fc_window 1]/1e9}]]
    foreach row [dict get $window qualities] {
        lappend lines [format "%-34s depth %+.1f %%, upper %+.1f %% (%s), r %.3f to %.3f" \
            [format "Q0 x%.1f at %s, %d C, %.2f V" [dict get $row q] [dict get $row corner] [dict get $row temp] [dict get $row vdd]] \
            [expr {100*[dict get $row depth]}] [expr {100*[dict get $row upper]}] [dict get $row which] \
            [dict get $row r_low] [dict get $row r_high]]
    }
    set ok [lsort -unique [lmap row [dict get $window rows] {dict get $row cal_ok}]]
    lappend lines [format "%-34s %s" "cal_ok over the corners" [join $ok /]]
    set outside [dict get $window outside]
    lappend lines [format "%-34s %s" "codes off the falling a" [expr {[dict size $outside] ? \
        [join [lmap {corner codes} $outside {format "%s %s" $corner [join [lmap c $codes {join $c " "}] ", "]}] "; "] : "none"}]]
    lappend lines "" [format "%-8s %5s   %-9s %-9s %-9s %-9s" "corner" "temp" "depth" "kick" "split" "open"]
    dict for {corner temps} [dict get $window bounds] {
        dict for {temp bounds} $temps {
            lappend lines [format "%-8s %5d   %-9s %-9s %-9s %-9s" $corner $temp [bound [dict get $bounds depth]] \
                [bound [dict get $bounds kick]] [bound [dict get $bounds split]] [bound [dict get $bounds open]]]
        }
    }
    lappend lines "" "fault predictions after calibration, at tt and the two least-margin crossings" ""
    lappend lines [format "%-22s %-8s %5s %5s %5s %7s %8s %9s %8s %8s %8s" "fault" "corner" "temp" "vdd" "code" "cal_ok" "r" "fc (GHz)" "s21 (dB)" "kick" "open"]
    dict for {name rows} [dict get $result faults] {
        foreach row $rows {
            lappend lines [format "%-22s %-8s %5d %5.2f %5d %7d %8.3f %9.4f %8.1f %8s %8s" $name [dict get $row corner] \
                [dict get $row temp] [dict get $row vdd] [dict get $row code] \
                [dict get $row cal_ok] [dict get $row r] [expr {[dict get $row fc]/1e9}] [dict get $row s21_fc] \
                [expr {[dict get $row kick] ? "settles" : "fails"}] [expr {[dict get $row open] ? "settles" : "fails"}]]
        }
    }
    return [join $lines \n]
}

proc parameters {result command} {
    set spiral [dict get $result spiral]
    set tank [dict get $result tank]
    set pair [dict get $result pair]
    set config [dict get $result config]
    return [join [list \
        "* Generated by sizer/shrnotch.tcl $command; do not edit." \
        [format ".param spiral_w = %.4gu spiral_s = %.4gu spiral_d = %.6gu spiral_turns = %d spiral_lead = %.4gu" \
            [expr {[dict get $spiral w]*1e6}] [expr {[dict get $spiral s]*1e6}] [expr {[dict get $spiral d]*1e6}] \
            [dict get $spiral turns] [expr {[dict get $spiral lead]*1e6}]] \
        [format ".param ct_side = %.6gu wire = %.6gf" [expr {[dict get $tank ct]*1e6}] [expr {[dict get $tank wire]*1e15}]] \
        [format ".param nmos_fingers = %d pmos_fingers = %d ck_side = %.6gu rb_length = %.6gu" \
            [dict get $pair nmos] [dict get $pair pmos] [expr {[dict get $pair ck]*1e6}] [expr {[dict get $pair rb]*1e6}]] \
        [format ".param pair_current = %.6gu bias = %.4f vdd = %.3f vtn = %.3f tank_dc = %.4f" \
            [expr {[dict get $pair current]*1e6}] [dict get $pair bias] [dict get $config vdd] \
            [dict get $config vtn] [expr {[dict get $config vdd] - [dict get $pair vgs_p]}]] \
        {*}[expr {[dict exists $result network] ? [network_parameters $result] : {}}] \
        ""] \n]
}

proc network_parameters {result} {
    set design [dict get $result network design]
    set window [dict get $result window]
    lassign [dict get $design section spiral] w s d
    return [list \
        [format ".param cc_side = %.6gu cp_side = %.6gu cp_crossed = %d block_ct_side = %.6gu" \
            [expr {[dict get $design cc]*1e6}] [expr {[dict get $design cp]*1e6}] \
            [expr {[dict get $design cp_sense] eq "crossed"}] [expr {[dict get $design tank ct]*1e6}]] \
        [format ".param section_d = %.6gu section_cs_side = %.6gu" [expr {$d*1e6}] [expr {[dict get $design section cs]*1e6}]] \
        [format ".param a_cal = %.4f trim_step = %.6gn trim_n0 = %.4f" [dict get $window a_cal] \
            [expr {[dict get $window step]*1e9}] [dict get $window n0]]]
}

proc write {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# The specification and how the spiral came about, for the head of the report
proc show_spec {config choice} {
    set lines [list "specification of [dict get $config name]" ""]
    lappend lines [format "%-34s %.3f GHz at tt, 27 C" "notch" [dict get $config fc_ghz]]
    lappend lines [format "%-34s %.2f %%" "10-dB stopband" [dict get $config stopband_pct]]
    lappend lines [format "%-34s %.2f dB above the -3 dB rows" "passband margin" [dict get $config passband_db]]
    lappend lines [format "%-34s %.2f to %.2f V" "supply" [dict get $config vdd_low] [dict get $config vdd_high]]
    lappend lines "" {*}$choice ""
    return [join $lines \n]
}

proc show_rows {rows} {
    set lines [list [format "%-6s %-6s %-8s %-9s %-8s %-8s %-8s %-9s %-9s %-9s %s" rank turns "d (um)" "L (nH)" "Ct (fF)" "Q0" \
        "depth" "upper" "least" "idd (mA)" "sized again"]]
    set i 0
    foreach row $rows {
        lappend lines [format "%-6d %-6d %-8s %-9.4f %-8.1f %-8.2f %-8s %-9s %-9s %-9.3f %s" [incr i] [dict get $row turns] \
            [dict get $row d_um] [dict get $row l_nh] [dict get $row ct_ff] [dict get $row q0] \
            [format %+.1f%% [dict get $row depth_pct]] [format %+.1f%% [dict get $row upper_pct]] \
            [format %+.1f%% [dict get $row least_pct]] [dict get $row idd_ma] [dict get $row again]]
    }
    return $lines
}

# The committed ranking's top three sized whole, in the committed order, and
# the check that sizing them again keeps it
proc ranked {config tank {path ""}} {
    set name [dict get $config name]
    if {$path eq ""} {
        set path [search::path $name]
    }
    set ranking [search::read $path]
    if {[dict get $ranking spec] ne [search::spec $config]} {
        error "the ranking $path was made for {[dict get $ranking spec]}, not for {[search::spec $config]}; make search remakes it"
    }
    set kept [lrange [dict get $ranking kept] 0 2]
    if {![llength $kept]} {
        error "the search for $name chose no spiral: [dict get $ranking note]"
    }
    if {$tank} {
        set row [lindex $kept 0]
        set result [size::design [size::plan $config [dict create diameter_um [dict get $row d_um] turns [dict get $row turns]]]]
        return [list $result [list "spiral chosen by the search ([file tail $path]), rank 1 of [llength [dict get $ranking kept]] kept, sized here as tank and pair only"]]
    }
    set found {}
    set results {}
    foreach row $kept {
        set result [size::design [size::plan $config [dict create diameter_um [dict get $row d_um] turns [dict get $row turns]]]]
        set result [search::whole $result]
        set margins [search::margins $result]
        set again $row
        foreach {column key} {depth_pct depth upper_pct upper least_pct least} {
            dict set again $column [expr {100*[dict get $margins $key]}]
        }
        dict set again idd_ma [dict get $margins idd]
        dict set again again [format "%+.2f %% committed" [dict get $row least_pct]]
        lappend found $again
        lappend results $result
    }
    search::same_order $kept $found
    set lines [list "spiral chosen by the search ([file tail $path]) from [llength [dict get $ranking kept]] kept of [expr {[llength [dict get $ranking kept]] + [llength [dict get $ranking rest]]}]; the first [llength $kept] sized again whole, in the committed order" ""]
    lappend lines {*}[show_rows $found]
    if {[dict get $ranking note] ne ""} {
        lappend lines "" [dict get $ranking note]
    }
    return [list [lindex $results 0] $lines]
}

# The spiral of a configuration: a study's, or the search's
proc spiral {config tank {ranking ""}} {
    if {[dict exists $config inductance_nh] || [dict exists $config diameter_um]} {
        set given [expr {[dict exists $config inductance_nh] ? "L [dict get $config inductance_nh] nH" : "d [dict get $config diameter_um] um"}]
        set result [size::design [size::plan $config]]
        return [list $result [list "spiral given by the configuration ($given), not chosen by the search"]]
    }
    return [ranked $config $tank $ranking]
}

proc main {argv} {
    set options {{out.arg build/sizer "folder for the results"} {tank "the tank and pair only, without the network and window"}
        {jobs.arg 8 "candidates sized at once by search"} {diameter.arg "" "inner diameter of a candidate, um"}
        {turns.arg 2 "turns of a candidate"} {ranking.arg "" "ranking file in place of sizer/ranking/CONFIG.txt"}}
    set usage [usage]
    if {[llength $argv] < 2} {
        error $usage
    }
    lassign $argv action path
    set rest [lrange $argv 2 end]
    array set option [cmdline::getoptions rest $options $usage]
    if {[llength $rest]} {
        error "unexpected arguments: $rest\n$usage"
    }
    set config [config::read $path]
    set name [dict get $config name]
    set command "$action $path"
    switch -- $action {
        size {
            lassign [spiral $config $option(tank) $option(ranking)] result choice
            if {!$option(tank)} {
                set result [whole $result]
            }
            set files [dict create $name.tcl "# Generated by sizer/shrnotch.tcl $command; do not edit.\n$result\n" \
                $name.spice [parameters $result $command]]
            set text [show_spec $config $choice]\n[show $result]
            if {!$option(tank)} {
                append text \n[show_whole $result]
            }
        }
        candidate {
            if {![string is double -strict $option(diameter)] || ![string is integer -strict $option(turns)]} {
                error "candidate needs -diameter UM and -turns N\n$usage"
            }
            puts [search::candidate $config $option(diameter) $option(turns)]
            return
        }
        search {
            set script [file normalize [info script]]
            set commands {}
            foreach turns [list $search::turns {*}$search::others] {
                foreach d [search::diameters] {
                    lappend commands [list [info nameofexecutable] $script candidate $path -diameter $d -turns $turns]
                }
            }
            set rows {}
            foreach output [search::pool $commands $option(jobs)] {
                lappend rows [lindex [split [string trim $output] \n] end]
            }
            set ranking [search::text $config $rows "search $path"]
            write [search::path $name] $ranking
            lassign [search::rank $rows] kept rest note
            puts "[llength $kept] of [llength $rows] candidates kept, written to sizer/ranking/$name.txt"
            if {$note ne ""} {
                puts $note
            }
            return
        }
        trend {
            lassign [spiral $config 1] base
            set tank [dict create spiral [list {*}[dict values [dict filter [dict get $base spiral] key w s d turns lead]]] \
                ct [dict get $base tank ct] wire [dict get $base tank wire] temp 27 metal typical]
            set plan [size::plan $config [dict create diameter_um [expr {[dict get $base spiral d]*1e6}] turns [dict get $base spiral turns]]]
            set files {}
            set rows {}
            set text "[dict get $base name]: fc against NMOS fingers at a fixed tank, tt, 27 C\n"
            append text [format "\n%-8s %-8s %-12s %-12s %-10s %s" "NMOS" "PMOS" "current" "fc (GHz)" "fc0 (GHz)" "r"]
            foreach fingers {10 20 40} {
                set result [size::design $plan $fingers $tank]
                dict set files $name.trend-$fingers.spice [parameters $result "$command ($fingers NMOS fingers)"]
                dict set rows $fingers $result
                append text [format "\n%-8d %-8d %-12s %-12.4f %-10.4f %.3f" $fingers [expr {2*$fingers}] \
                    [format "%.1f uA" [expr {[dict get $result pair current]*1e6}]] \
                    [expr {[dict get $result tank fc]/1e9}] [expr {[dict get $result tank fc0]/1e9}] \
                    [dict get $result tank ratio]]
            }
            dict set files $name.trend.tcl "# Generated by sizer/shrnotch.tcl $command; do not edit.\n$rows\n"
        }
        default {
            error $usage
        }
    }
    file mkdir $option(out)
    dict for {file content} $files {
        write [file join $option(out) $file] $content
    }
    puts $text
}

if {[catch {main $argv} message]} {
    puts stderr "shrnotch: $message"
    exit 1
}
