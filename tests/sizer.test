package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

lappend auto_path [file join $root sizer]
package require shrnotch

set cases [file join $root tests cases]
set runs [file join $root build tests sizer]

proc with_tables {folder script} {
    set saved $::devices::folder
    set ::devices::folder $folder
    set ::devices::tables {}
    set status [catch {uplevel 1 $script} result options]
    set ::devices::folder $saved
    set ::devices::tables {}
    return -options $options $result
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance*abs($b)}]
}

# Configuration and command line

proc shrnotch {args} {
    global root
    set status [catch {exec tclsh [file join $root sizer shrnotch.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

foreach {name words} {
    missing {no passband_db}
    high {fc_ghz is 11.51, outside 5 to 11.5}
    low {fc_ghz is 4.99, outside 5 to 11.5}
    passband-high {passband_db is 2.51, outside 0 to 2.5}
    supply-high {vdd_high is 1.33, outside 1.08 to 1.32}
    supply-without-nominal {does not hold 1.2 V}
    garbled {line 4: invalid command name "passband_db"}
    extra {line 3: wrong # args}
    nokit {kit nokit is not supported}
    unknown {unknown key ratio}
    fraction {turns is 2.5, not a number}
    both {the inductance or the diameter, not both}
} {
    test config-$name "a configuration that is $name stops with a clear error" -body {
        config::read [file join $cases configs $name.tcl]
    } -returnCodes error -match glob -result "*$words*"

    test command-$name "the command line writes nothing for a configuration that is $name" -body {
        set out [file join $runs $name]
        file delete -force $out
        lassign [shrnotch size [file join $cases configs $name.tcl] -out $out] status output
        list $status [file exists $out] [string match "*$words*" $output]
    } -result {1 0 1}
}

test config-edge {a value on its bound is taken} -body {
    dict get [config::read [file join $cases configs edge.tcl]] passband_db
} -result 2.5

test config-study {a study's diameter is taken beside the specification} -body {
    dict get [config::read [file join $cases configs study.tcl]] diameter_um
} -result 130

test config-committed-specification-only {the committed configurations hold the specification and nothing else} -body {
    lmap name {narrow wide} {
        lsort [dict keys [dict remove [config::read [file join $root configs $name.tcl]] name]]
    }
} -result [lrepeat 2 [lsort [dict keys $config::keys]]]

test config-unreadable {a configuration that does not exist stops} -body {
    config::read [file join $cases configs none.tcl]
} -returnCodes error -match glob -result "*cannot be read*"

test command-usage {an unknown action stops with the usage} -body {
    lassign [shrnotch shrink [file join $cases configs good.tcl]] status output
    list $status [string match "*usage*" $output]
} -result {1 1}

# Device tables

set good [file join $cases tables good]

test table-row {a value on a row is the row's} -body {
    with_tables $good {format %.6g [dict get [devices::at nmos tt 27 1e-6] gm]}
} -result 1.2e-05

test table-between-rows {between rows the value is linear in log current} -body {
    with_tables $good {format %.4g [dict get [devices::at nmos tt 27 1e-7] gm_id]}
} -result 16

test table-between-temperatures {between temperatures the value is linear in temperature} -body {
    with_tables $good {format %.4g [dict get [devices::at nmos tt 76 1e-6] gm_id]}
} -result 11

test table-density {the current at a gm/ID on a row} -body {
    with_tables $good {format %.4g [devices::density nmos tt 27 12]}
} -result 1e-06

test table-density-outside {a gm/ID beyond the table stops} -body {
    with_tables $good {devices::density nmos tt 27 20.5}
} -returnCodes error -match glob -result "*outside*"

test table-below {a current just below the table stops} -body {
    with_tables $good {devices::at nmos tt 27 0.99e-8}
} -returnCodes error -match glob -result "*outside*"

test table-above {a current just above the table stops} -body {
    with_tables $good {devices::at nmos tt 27 1.01e-4}
} -returnCodes error -match glob -result "*outside*"

test table-missing {a missing table stops} -body {
    with_tables $good {devices::table pmos tt}
} -returnCodes error -match glob -result "*no table*"

test table-garbled-value {a word in place of a number stops} -body {
    with_tables [file join $cases tables garbled] {devices::table nmos tt}
} -returnCodes error -match glob -result "*line 8 is garbled*"

test table-short-row {a row short of a column stops} -body {
    with_tables [file join $cases tables garbled] {devices::table nmos ss}
} -returnCodes error -match glob -result "*line 9 is garbled*"

test table-missing-column {a table without the column cdg stops} -body {
    with_tables [file join $cases tables garbled] {devices::table pmos tt}
} -returnCodes error -match glob -result "*no column cdg*"

test table-falling {a current that falls as vgs rises stops} -body {
    with_tables [file join $cases tables falling] {devices::table nmos tt}
} -returnCodes error -match glob -result "*does not rise*"

# Kit numbers, by hand and by ngspice

test kit-mim {a 7.5 um cap_cmim is 1.5 fF/um2 over its area and 0.04 fF/um of edge} -body {
    format %.4g [expr {[kit::mim 7.5e-6]*1e15}]
} -result 85.57

test kit-mim-side {the side of a capacitance is the inverse of the capacitance} -body {
    format %.4g [expr {[kit::mim_side [kit::mim 12.34e-6]]*1e6}]
} -result 12.34

test kit-mim-side-even-steps {a capacitance whose side lies 1 nm either side of 10.585 um gets the nearest 10 nm, which the kit's PCell draws as given} -body {
    lmap side {10.584e-6 10.586e-6} {format %.3f [expr {[kit::mim_side [kit::mim $side]]*1e6}]}
} -result {10.580 10.590}

test kit-rhigh-ngspice {rhigh of 0.5 x 8 um against an ngspice run of the kit's model, 2 %} -body {
    set deck [join [list "rhigh" \
        ".lib [kit]/models/cornerRES.lib res_typ" \
        "V1 a 0 1" "X1 a 0 0 rhigh w=0.5u l=8u" \
        ".control" "pre_set num_threads=1" "op" "let r = -1/i(v1)" "print r" ".endc" ".end" ""] \n]
    set measured [dict get [figures [run_deck [file join $runs rhigh] $deck]] r]
    list [near [kit::rhigh 0.5e-6 8e-6] $measured 0.02] [format %.3g $measured]
} -match glob -result {1 *}

test kit-rhigh-length {20 kohm takes (20000 - 2 x 160) x 0.42 / 1360 = 6.078 um, rounded up to the 10 nm grid} -body {
    set length [kit::rhigh_length 0.5e-6 20e3]
    list [format %.2f [expr {$length*1e6}]] [near [kit::rhigh 0.5e-6 $length] 20e3 0.001]
} -result {6.08 1}

test kit-nokit {the models of a kit not under PDK_ROOT are not found} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $runs nokit]
    set ::kit::numbers {}
    set status [catch {kit::numbers} message]
    set ::env(PDK_ROOT) $saved
    list $status [string match "*no ihp-sg13g2 models*" $message]
} -result {1 1}

# Pair and tank admittances against hand values

proc synthetic {gm_n gm_p} {
    set state [dict create ck 2e-3 rb 1 corner tt temp 27 current 1e-4 mim 1 rhigh 1]
    dict set state nmos [dict create gm $gm_n gds 1e-4 cgg 0 cdd 0 cgd 0 cdg 0 vgs 0.5 gm_id 10]
    dict set state pmos [dict create gm $gm_p gds 2e-4 cgg 0 cdd 0 cgd 0 cdg 0 vgs 0.5 gm_id 10]
    return $state
}

test pair-conductance {with Ck far larger than the gate and Rb open, Re Y is (gds - gm)/2 summed} -body {
    set state [synthetic 3e-3 1e-3]
    dict set state rb 1e9
    set y [pair::y $state 8e9]
    format %.4g [::math::complexnumbers::real $y]
} -result -0.00185

test pair-conductance-other-order {the same with the NMOS and PMOS gm swapped} -body {
    set state [synthetic 1e-3 3e-3]
    dict set state rb 1e9
    format %.4g [::math::complexnumbers::real [pair::y $state 8e9]]
} -result -0.00185

test pair-capacitance-drain {a drain capacitance counts half across the tank} -body {
    set state [synthetic 0 0]
    dict set state rb 1e9
    dict set state nmos cdd 10e-15
    format %.4g [expr {[pair::capacitance $state 8e9]*1e15}]
} -result 5

test pair-capacitance-gate-drain {a gate-drain overlap of a cross-coupled device counts whole} -body {
    set state [synthetic 0 0]
    dict set state rb 1e9
    dict set state pmos cgd 10e-15
    dict set state pmos cdg 10e-15
    format %.4g [expr {[pair::capacitance $state 8e9]*1e15}]
} -result 10

test tank-resonance-by-hand {the tank's peak without the pair against 1/(2 pi sqrt(L C)) with the oxide in series with the substrate, 2 %} -body {
    set tank [dict create spiral {6e-6 2.1e-6 131.8e-6 2 4.25e-6} ct 7.5e-6 wire 18.5e-15 temp 27 metal typical]
    set elements [tank::elements $tank]
    set shunt [expr {[dict get $elements cox]/2*[dict get $elements csub]/([dict get $elements cox]/2 + [dict get $elements csub])}]
    set c [expr {2*[kit::mim 7.5e-6] + 18.5e-15 + [dict get $elements cs] + $shunt/2}]
    set hand [expr {1/(2*acos(-1)*sqrt([dict get $elements l1]*$c))}]
    set peak [tank::peak $tank {}]
    list [near [dict get $peak fc] $hand 0.02] [format %.4g [expr {$hand/1e9}]]
} -match glob -result {1 *}

test tank-q-by-hand {the spiral's series loss alone against omega L / R at the peak, 15 %} -body {
    set tank [dict create spiral {6e-6 2.1e-6 131.8e-6 2 4.25e-6} ct 7.5e-6 wire 18.5e-15 temp 27 metal typical]
    set elements [tank::elements $tank]
    set peak [tank::peak $tank {}]
    set hand [expr {2*acos(-1)*[dict get $peak fc]*[dict get $elements l1]/[dict get $elements r1]}]
    list [expr {[dict get $peak q] < $hand && [dict get $peak q] > 0.85*$hand}] [format %.3g $hand]
} -match glob -result {1 *}

# Spiral diameter

test diameter-inverse {the inner diameter gives back the inductance, 0.1 %} -body {
    set d [size::diameter 6e-6 2.1e-6 2 4.25e-6 1.14e-9]
    near [spiral::inductance 6e-6 2.1e-6 $d 2 4.25e-6] 1.14e-9 0.001
} -result 1

test diameter-too-large {an inductance that needs more than 1 mm stops} -body {
    size::diameter 6e-6 2.1e-6 1 0 30e-9
} -returnCodes error -match glob -result "*larger than 1 mm*"

cleanupTests
