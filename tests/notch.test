package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]
lappend auto_path [file join $root sizer]
package require shrnotch
source [file join $root tests sizing.tcl]
source [file join $root sizer kfile.tcl]

set runs [file join $root build tests notch]
file mkdir $runs

# ---- the cells against the sizer's wide output ---------------------------------

# SPICE value with a scale suffix
proc value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(f|p|n|u|m|k)?$} $text -> number scale]} {
        error "not a SPICE value: $text"
    }
    set factor [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} [string tolower $scale]]
    return [expr {$number*$factor}]
}

# instance -> {nodes params} of a subcircuit's X lines
proc instances {path} {
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key text]} {
                dict set params $key $text
            } else {
                lappend nodes $word
            }
        }
        dict set found [string tolower [lindex $words 0]] [list $nodes $params]
    }
    return $found
}

proc same {a b} {
    return [expr {abs($a - $b) <= 1e-6*abs($b) + 1e-18}]
}

# Instances whose model or a size differs from the sizer's, as {name what}
proc differences {path expected} {
    set cell [instances $path]
    set wrong {}
    dict for {name want} $expected {
        if {![dict exists $cell $name]} {
            lappend wrong [list $name missing]
            continue
        }
        lassign [dict get $cell $name] nodes params
        lassign $want model nets sizes
        if {[lindex $nodes end] ne $model} {
            lappend wrong [list $name "model [lindex $nodes end]"]
        }
        if {$nets ne "" && [lrange $nodes 0 [expr {[llength $nets] - 1}]] ne $nets} {
            lappend wrong [list $name "nodes [lrange $nodes 0 end-1]"]
        }
        dict for {key number} $sizes {
            if {![dict exists $params $key] || ![same [value [dict get $params $key]] $number]} {
                lappend wrong [list $name "$key [expr {[dict exists $params $key] ? [dict get $params $key] : {missing}}]"]
            }
        }
    }
    return $wrong
}

proc spiral_sizes {spiral} {
    lassign $spiral w s d turns lead
    return [dict create w $w s $s d $d nr_r $turns lead $lead]
}

proc square {side} {
    return [dict create w $side l $side]
}

# What the sizer's design says each instance of the notch cell is
proc expected_notch {design} {
    set tank [spiral_sizes [dict get $design tank spiral]]
    set section [spiral_sizes [dict get $design section spiral]]
    set ct [square [dict get $design tank ct]]
    set cc [square [dict get $design cc]]
    set cp [square [dict get $design cp]]
    set cs [square [dict get $design section cs]]
    if {[dict get $design cp_sense] eq "crossed"} {
        set cp_nets {{TA_P TB_N} {TA_N TB_P}}
    } else {
        set cp_nets {{TA_P TB_P} {TA_N TB_N}}
    }
    return [dict create \
        xla [list inductor2 {TA_P TA_N VSS} $tank] \
        xlb [list inductor2 {TB_P TB_N VSS} $tank] \
        xcta1 [list cap_cmim {TA_P TA_N} $ct] xcta2 [list cap_cmim {TA_N TA_P} $ct] \
        xctb1 [list cap_cmim {TB_P TB_N} $ct] xctb2 [list cap_cmim {TB_N TB_P} $ct] \
        xpa [list pair {TA_P TA_N IREF_A VDD VSS} {}] \
        xpb [list pair {TB_P TB_N IREF_B VDD VSS} {}] \
        xccap [list cap_cmim {IN_P TA_P} $cc] xccan [list cap_cmim {IN_N TA_N} $cc] \
        xccbp [list cap_cmim {OUT_P TB_P} $cc] xccbn [list cap_cmim {OUT_N TB_N} $cc] \
        xcp1 [list cap_cmim [lindex $cp_nets 0] $cp] xcp2 [list cap_cmim [lindex $cp_nets 1] $cp] \
        xlsp [list inductor2 {IN_P OUT_P VSS} $section] xlsn [list inductor2 {IN_N OUT_N VSS} $section] \
        xcs1 [list cap_cmim {IN_P IN_N} $cs] xcs2 [list cap_cmim {OUT_P OUT_N} $cs]]
}

# .param values of a file, lower-case names
proc params {path} {
    set found [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- name text} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
                dict set found [string tolower $name] $text
            }
        }
    }
    return $found
}

test notch-sizes-equal-the-sizer {every size of the notch cell, its Cp wiring and its instance count equal the sizer's wide output} -body {
    set design [dict get [whole wide] network design]
    set expected [expected_notch $design]
    list [differences [file join $root cells notch.spice] $expected] \
        [lsort [dict keys [instances [file join $root cells notch.spice]]]] 
} -result [list {} [lsort {xla xlb xcta1 xcta2 xctb1 xctb2 xpa xpb xccap xccan xccbp xccbn xcp1 xcp2 xlsp xlsn xcs1 xcs2}]]

test section-sizes-equal-the-sizer {the section cell holds the notch's section, at the sizer's sizes} -body {
    set expected [dict filter [expected_notch [dict get [whole wide] network design]] key xls* xcs*]
    list [differences [file join $root cells section.spice] $expected] [lsort [dict keys [instances [file join $root cells section.spice]]]]
} -result {{} {xcs1 xcs2 xlsn xlsp}}

test pair-fingers-equal-the-sizer {the pair cell's NMOS and PMOS finger counts equal the sizer's, at 1.2 um a finger} -body {
    set pair [dict get [whole wide] pair]
    set cell [instances [file join $root cells pair.spice]]
    set result {}
    foreach {name kind} {xmn1 nmos xmn2 nmos xmp1 pmos xmp2 pmos} {
        set params [lindex [dict get $cell $name] 1]
        lappend result [expr {[dict get $params ng] == [dict get $pair $kind] && [same [value [dict get $params w]] [expr {1.2e-6*[dict get $pair $kind]}]]}]
    }
    set result
} -result {1 1 1 1}

test pair-ck-rb-equal-the-sizer {the pair cell's Ck and Rb equal the sizer's} -body {
    set pair [dict get [whole wide] pair]
    set cell [instances [file join $root cells pair.spice]]
    list [same [value [dict get [lindex [dict get $cell xck1] 1] w]] [dict get $pair ck]] \
        [same [value [dict get [lindex [dict get $cell xrb1] 1] l]] [dict get $pair rb]]
} -result {1 1}

test standin-equals-the-sizer {the stand-in's a_cal, step and offset equal the sizer's to six digits, and its law is trim::g} -body {
    set window [dict get [whole wide] window]
    set text [read_file [file join $root benches standin.inc]]
    set values [params [file join $root benches standin.inc]]
    set close {}
    foreach {name key} {a_cal a_cal trim_step step trim_n0 n0} {
        lappend close [expr {abs([value [dict get $values $name]]/[dict get $window $key] - 1) < 5e-6}]
    }
    regexp {\.func gref\(t\) \{(.*)\}\n} $text -> law
    set law [string map {t $t} $law]
    set errors {}
    foreach t {-40 27 125} {
        lappend errors [expr {abs([expr $law]/[trim::g $t] - 1) < 1e-9}]
    }
    list $close $errors
} -result {{1 1 1} {1 1 1}}

test kfile-equals-the-sizer {cells/notch.k is what sizer/kfile.tcl writes from the wide output} -body {
    set written [kfile::text [whole wide] build/sizer/wide.tcl]
    expr {$written eq [read_file [file join $root cells notch.k]]}
} -result 1

# ---- the K file's generator ------------------------------------------------------

proc sizer_output {folder name text} {
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set couplings {{A SP} -0.013 {A SN} 0.001 {A B} 0.0005 {SP SN} 0.012 {SP B} 0.001 {SN B} -0.013}

test kfile-lines {six K lines on the spirals inside XDUT, in the row's order} -body {
    set text [kfile::text [dict create network [dict create design [dict create k $couplings]]] test]
    list [llength [regexp -all -inline -line {^K_} $text]] [regexp -line {^K_xla_xlsp L\.xdut\.xla\.l1 L\.xdut\.xlsp\.l1 \{k_xla_xlsp\}$} $text] \
        [regexp -line {^\.param k_xlsn_xlb = -0\.013000$} $text]
} -result {6 1 1}

test kfile-missing-file {a missing sizer output fails} -body {
    kfile::read_result [file join $runs no-such.tcl]
} -returnCodes error -match glob -result {kfile: cannot read*}

test kfile-not-sizer-output {a file that the sizer did not write fails} -body {
    kfile::read_result [sizer_output $runs garbled.tcl "name wide\n"]
} -returnCodes error -match glob -result {*is not the sizer's output}

test kfile-no-couplings {a sizer output without couplings fails} -body {
    kfile::read_result [sizer_output $runs bare.tcl "# Generated by sizer/shrnotch.tcl size\nname wide network {design {}}\n"]
} -returnCodes error -match glob -result {*holds no couplings*}

test kfile-k-one {a k of 1 fails} -body {
    kfile::text [dict create network [dict create design [dict create k [dict replace $couplings {A B} 1.0]]]] test
} -returnCodes error -match glob -result {*coupling of A and B is 1.0}

test kfile-k-minus-one {a k of -1 fails} -body {
    kfile::text [dict create network [dict create design [dict create k [dict replace $couplings {SP SN} -1.0]]]] test
} -returnCodes error -match glob -result {*coupling of SP and SN is -1.0}

test kfile-k-garbled {a k that is not a number fails} -body {
    kfile::text [dict create network [dict create design [dict create k [dict replace $couplings {A SP} 0.0x1]]]] test
} -returnCodes error -match glob -result {*coupling of A and SP is 0.0x1}

test kfile-pair-missing {a missing pair of spirals fails} -body {
    kfile::text [dict create network [dict create design [dict create k [dict remove $couplings {SN B}]]]] test
} -returnCodes error -match glob -result {*no coupling of SN and B}

# ---- the calibration's sweep lines ---------------------------------------------

proc sweep_lines {args} {
    set lines {}
    for {set i 1} {$i <= 6} {incr i} {
        set temp 27
        set supply 1.2
        set ports 50
        if {[dict exists $args $i]} {
            dict with args $i {}
        }
        lappend lines "calibration sweep $i: code 16, temp $temp C, supply $supply V, ports $ports ohm, fc 8.0E+09 Hz, a 400.5 MHz"
    }
    return [join $lines \n]
}

test sweeps-at-the-point {six sweeps at 27 C, 1.2 V and 50 ohm are all at the point} {
    off_point [calibration_sweeps [sweep_lines]]
} {}

test sweeps-just-off {a sweep at 27.001 C, one at 1.2001 V and one at 50.001 ohm are each off} {
    off_point [calibration_sweeps [sweep_lines 2 {temp 27.001} 4 {supply 1.2001} 6 {ports 50.001}]]
} {2 4 6}

test sweeps-five {five sweeps fail} -body {
    calibration_sweeps [join [lrange [split [sweep_lines] \n] 0 4] \n]
} -returnCodes error -result {5 calibration sweeps, not 6}

test sweeps-garbled {a garbled sweep line fails} -body {
    calibration_sweeps [string map {"supply 1.2 V" "supply 1.2V"} [sweep_lines]]
} -returnCodes error -match glob -result {unparsed calibration line*}

test sweeps-not-a-number {a value that is not a number fails} -body {
    calibration_sweeps [string map {"a 400.5 MHz" "a nan MHz"} [sweep_lines]]
} -returnCodes error -match glob -result {*not a number}

test sweeps-out-of-order {a sweep out of order fails} -body {
    calibration_sweeps [string map {"sweep 3:" "sweep 4:"} [sweep_lines]]
} -returnCodes error -result {calibration sweep 4 out of order}

# ---- the calibration on the block (design review DR31) ---------------------------

# The calibration of a run at 125 C, 1.08 V and 10 kohm ports: the ports change once
# before it, as a deck written at 10 kohm would have them. The ac figures that follow
# it are left out, since a -10 dB band at 10 kohm reaches the window's edge.
proc hot_run {folder project} {
    set deck [block_deck ac tt 125 1.08 $project {"alterparam rport = 10k" "reset"}]
    set deck [string map [list ".include $project/benches/sweep.ctl\n" "" ".include $project/benches/figures.ctl\n" ""] $deck]
    return [run_deck $folder $deck]
}

proc project_copy {folder patch} {
    global root
    file delete -force $folder
    file mkdir $folder
    foreach part {benches cells} {
        file copy [file join $root $part] [file join $folder $part]
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $root tests faults $patch]
    }
    return $folder
}

test calibration-reissues-the-point {a run at 125 C, 1.08 V and 10 kohm ports calibrates at 27 C, 1.2 V and 50 ohm in all six sweeps and comes back to its own point} -body {
    set text [hot_run [file join $runs hot] $root]
    regexp -line {^run point: code \S+, temp (\S+) C, supply (\S+) V, ports (\S+) ohm} $text -> temp supply ports
    list [off_point [calibration_sweeps $text]] $temp $supply $ports
} -result {{} 125 1.08 10000}

test calibration-planted-no-reissue {the copy without the re-issue (tests/faults/calibration_reissue_removed.patch) fails: its first sweep runs at 10 kohm, where the band reaches the window's edge} -body {
    set copy [project_copy [file join $runs planted project] calibration_reissue_removed.patch]
    hot_run [file join $runs planted run] $copy
} -returnCodes error -match glob -result {*a -10 dB band of |Sdd21| reaches the edge of the search window*}

test calibration-planted-no-reissue-ports-terminated {the same copy at 125 C and 1.08 V with 50 ohm ports runs all six sweeps off the point} -body {
    set copy [project_copy [file join $runs planted-50 project] calibration_reissue_removed.patch]
    off_point [calibration_sweeps [run_deck [file join $runs planted-50 run] [block_deck ac tt 125 1.08 $copy]]]
} -result {1 2 3 4 5 6}

# ---- the calibration's ends, on a passive case -----------------------------------

# The case's absorption falls with code: about 420 MHz at code 0 and 198 MHz at 31
proc passive {folder target {project ""}} {
    global root
    if {$project eq ""} {
        set project $root
    }
    set text [string map [list {$ROOT} $project "a_cal = 300" "a_cal = $target"] \
        [read_file [file join $root tests cases calibration_passive.sp]]]
    set lines [split $text \n]
    set deck [join [linsert $lines 1 ".param vdd=1.2"] \n]
    set figures [figures [run_deck $folder $deck]]
    return [list [dict get $figures code] [dict get $figures cal_ok] [dict get $figures cal_a_mhz]]
}

test passive-ends {targets just inside each end of the trim range give cal_ok 1, just past either end 0} -body {
    set bottom [lindex [passive [file join $runs passive high] 1e9] 2]
    set top [lindex [passive [file join $runs passive low] -1e9] 2]
    set result {}
    foreach {name target} [list top-inside [expr {$top*1.001}] top-past [expr {$top*0.999}] \
            bottom-inside [expr {$bottom*0.999}] bottom-past [expr {$bottom*1.001}]] {
        lappend result [lrange [passive [file join $runs passive $name] $target] 0 1]
    }
    list [expr {$bottom > $top}] $result
} -result {1 {{30 1} {31 0} {0 1} {0 0}}}

test passive-garbled-sweep {a calibration whose sweep misses the search window fails} -body {
    set copy [project_copy [file join $runs garbled project] ""]
    set path [file join $copy benches sweep.ctl]
    set text [read_file $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {"ac lin 1001 4g 14g" "ac lin 1001 6g 14g"} $text]
    close $channel
    passive [file join $runs garbled run] 300 $copy
} -returnCodes error -match glob -result {*does not hold the search window*}

test passive-missing-sweep {a calibration step whose sweep makes no plot fails} -body {
    set copy [project_copy [file join $runs missing project] ""]
    set path [file join $copy benches sweep.ctl]
    set text [read_file $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {"ac lin 1001 4g 14g" ""} $text]
    close $channel
    passive [file join $runs missing run] 300 $copy
} -returnCodes error -match glob -result {*made no plot*}

# ---- the ac bench at tt against acfig.tcl and the sizer ---------------------------

# The ac bench on the schematic at tt, 27 C and 1.2 V, with its last sweep written out
proc tt_run {} {
    global runs
    set folder [file join $runs tt]
    if {![file exists [file join $folder sweep.txt]]} {
        set deck [block_deck ac tt 27 1.2]
        set deck [string map [list "\n.endc" "\nlet m21 = mag(2*(v(out_p) - v(out_n)))\nlet m11 = mag(2*(v(in_p) - v(in_n)) - 1)\nset wr_singlescale\nset wr_vecnames\nwrdata sweep.txt m21 m11\n.endc"] $deck]
        run_deck $folder $deck
    }
    set figures [figures [read_file [file join $folder output.txt]]]
    set frequencies {}
    set s21 {}
    set s11 {}
    foreach row [lrange [split [string trim [read_file [file join $folder sweep.txt]]] \n] 1 end] {
        lassign [regexp -all -inline {\S+} $row] f m21 m11
        lappend frequencies $f
        lappend s21 $m21
        lappend s11 $m11
    }
    return [list $figures $frequencies $s21 $s11]
}

test bench-figures-against-acfig {the ac bench's own figures equal sizer/acfig.tcl's on its exported sweep, within 0.01 % and 0.01 dB} -body {
    lassign [tt_run] bench frequencies s21 s11
    set tcl [ac::figures $frequencies $s21 $s11]
    set wrong {}
    foreach name {fc_ghz stop10_pct a_mhz} {
        if {abs([dict get $bench $name]/[dict get $tcl $name] - 1) > 1e-4} {
            lappend wrong "$name [dict get $bench $name]/[dict get $tcl $name]"
        }
    }
    foreach name {s21_fc_db s21_lo_db s21_hi_db s11_pass_db s11_stop_db worst_stop_db} {
        if {abs([dict get $bench $name] - [dict get $tcl $name]) > 0.01} {
            lappend wrong "$name [dict get $bench $name]/[dict get $tcl $name]"
        }
    }
    list $wrong [dict get $bench bands10] [dict get $tcl bands10]
} -result {{} 1 1}

# The ac figures of a passive case with two notches, from figures.ctl and from
# sizer/acfig.tcl on the same exported sweep; an error where either fails
proc shunts {name args} {
    global root runs
    set values [dict merge {f1 7.9g r1 10 f2 8.1g r2 10} $args]
    set text [string map [list {$ROOT} $root ".param f1 = 7.9g r1 = 10 f2 = 8.1g r2 = 10" \
        ".param f1 = [dict get $values f1] r1 = [dict get $values r1] f2 = [dict get $values f2] r2 = [dict get $values r2]"] \
        [read_file [file join $root tests cases band_shunts.sp]]]
    set folder [file join $runs shunts $name]
    set bench [figures [run_deck $folder $text]]
    lassign [exported $folder] frequencies s21 s11
    return [list $bench [ac::figures $frequencies $s21 $s11]]
}

proc exported {folder} {
    set frequencies {}
    set s21 {}
    set s11 {}
    foreach row [lrange [split [string trim [read_file [file join $folder sweep.txt]]] \n] 1 end] {
        lassign [regexp -all -inline {\S+} $row] f m21 m11
        lappend frequencies $f
        lappend s21 $m21
        lappend s11 $m11
    }
    return [list $frequencies $s21 $s11]
}

# Figures on which the bench and acfig.tcl differ by more than 0.01 % or 0.01 dB
proc disagreements {bench tcl} {
    set wrong {}
    foreach name {fc_ghz stop10_pct a_mhz} {
        if {abs([dict get $bench $name] - [dict get $tcl $name]) > 1e-4*abs([dict get $tcl $name]) + 1e-9} {
            lappend wrong "$name [dict get $bench $name]/[dict get $tcl $name]"
        }
    }
    foreach name {s21_fc_db s21_lo_db s21_hi_db s11_pass_db s11_stop_db worst_stop_db bands10} {
        if {abs([dict get $bench $name] - [dict get $tcl $name]) > 0.01} {
            lappend wrong "$name [dict get $bench $name]/[dict get $tcl $name]"
        }
    }
    return $wrong
}

test band-two-bands {two notches far apart give two bands, in the bench as in acfig.tcl} -body {
    lassign [shunts two f1 6.5g f2 10g] bench tcl
    list [dict get $bench bands10] [disagreements $bench $tcl]
} -result {2 {}}

test band-unequal-dips {two close notches of unequal depth, in both orders, read as acfig.tcl reads them} -body {
    lassign [shunts deep-low r1 2 r2 15] bench1 tcl1
    lassign [shunts deep-high r1 15 r2 2] bench2 tcl2
    list [dict get $bench1 bands10] [disagreements $bench1 $tcl1] [dict get $bench2 bands10] [disagreements $bench2 $tcl2]
} -result {1 {} 1 {}}

test band-no-band {a shallow notch gives no band, fc at its minimum, as in acfig.tcl} -body {
    lassign [shunts shallow f1 8g r1 200 f2 8g r2 200] bench tcl
    list [dict get $bench bands10] [disagreements $bench $tcl]
} -result {0 {}}

test band-minimum-at-the-edge {a notch below the search window puts the minimum at its edge and fails} -body {
    shunts edge f1 4.3g r1 200 f2 4.3g r2 200
} -returnCodes error -match glob -result {*minimum of |Sdd21| lies at the edge*}

test band-outside-the-sweep {a notch at 11 GHz puts 1.3 fc outside the sweep and fails} -body {
    shunts high f1 11g f2 11.05g
} -returnCodes error -match glob -result {*1.3 fc lies outside the sweep*}

# The sizer's calibration and figures of the wide design at tt, 27 C and 1.2 V with
# no wiring capacitance, since the schematic has none
proc sizer_tt {} {
    set result [whole wide]
    set window [dict get $result window]
    set design [dict get $result network design]
    # the network refuses a capacitor of zero
    dict set design tank wire 1e-21
    set setup [window::setup $design tt 27 {} 0]
    set setup [window::recentre $setup [window::current_for $setup $trim::reference]]
    set curve [trim::curve $setup]
    set mirror [trim::mirror [trim::drift] tt 27 1.2]
    set step [dict get $window step]
    set n0 [dict get $window n0]
    lassign [trim::search [list trim::coded $curve $step $n0 $mirror] [dict get $window a_cal]] code ok
    set figures [window::figures $setup [expr {$mirror*$step*($code + $n0)}]]
    return [dict merge $figures [dict create code $code cal_ok $ok]]
}

test sizer-against-the-block {at tt, 27 C and 1.2 V the sizer's network against the ac bench on the transistor-level schematic: fc within 1 %, depth within 3 dB, a within 5 %, the code within 2 steps} -body {
    set bench [lindex [tt_run] 0]
    set sizer [sizer_tt]
    puts "sizer/bench at tt, no wiring: fc [format %.4f [dict get $sizer fc_ghz]]/[dict get $bench fc_ghz] GHz, s21_fc [format %.2f [dict get $sizer s21_fc_db]]/[dict get $bench s21_fc_db] dB, a [format %.1f [dict get $sizer a_mhz]]/[dict get $bench a_mhz] MHz, code [dict get $sizer code]/[dict get $bench code]"
    list [expr {abs([dict get $sizer fc_ghz]/[dict get $bench fc_ghz] - 1) <= 0.01}] \
        [expr {abs([dict get $sizer s21_fc_db] - [dict get $bench s21_fc_db]) <= 3}] \
        [expr {abs([dict get $sizer a_mhz]/[dict get $bench a_mhz] - 1) <= 0.05}] \
        [expr {abs([dict get $sizer code] - [dict get $bench code]) <= 2}] \
        [dict get $sizer cal_ok] [dict get $bench cal_ok]
} -result {1 1 1 1 1 1}

# ---- the stand-in's temperature law (design review DR33) -----------------------

test standin-law-against-a-beta-multiplier {the reference current of a transistor-level beta multiplier with K = 8 and 70 % rhigh follows trim::g within 3 % at -40 and 125 C} -body {
    set folder [file join $runs beta]
    set found [figures [run_deck $folder [bench_deck proof/beta_multiplier tt 27 1.2]]]
    set room [dict get $found iref_room]
    set cold [expr {[dict get $found iref_cold]/$room}]
    set hot [expr {[dict get $found iref_hot]/$room}]
    puts "beta multiplier over trim::g: [format %.4f [expr {$cold/[trim::g -40]}]] at -40 C, [format %.4f [expr {$hot/[trim::g 125]}]] at 125 C, rhigh share [format %.3f [dict get $found share]], gm/ID [format %.1f [dict get $found gm_id]]/V"
    list [expr {abs($cold/[trim::g -40] - 1) <= 0.03}] [expr {abs($hot/[trim::g 125] - 1) <= 0.03}] \
        [expr {abs([dict get $found share] - $trim::share) <= 0.01}] [expr {$trim::k == 8}]
} -result {1 1 1 1}

test block-twins-have-the-cell-sizes {every device of both pair cells has a twin of its size in benches/twins.inc} -body {
    set cell [devices [file join $root cells pair.spice]]
    set bench [devices [file join $root benches twins.inc]]
    set wrong {}
    foreach side {a b} {
        foreach {twin original} {p1 xmp1 p2 xmp2 n1 xmn1 n2 xmn2 t xmt rn xmrn rt xmrt rr xmrr rf xmrf} {
            set name x$side$twin
            if {![dict exists $bench $name] || [dict get $bench $name] ne [dict get $cell $original]} {
                lappend wrong $name
            }
        }
    }
    list [dict size $bench] $wrong
} -result {18 {}}

cleanupTests
