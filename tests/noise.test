package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set runs [file join $root build tests noise]

# ---- the noise figure measurement, on passive networks -----------------------

# benches/nf.ctl on tests/cases/nf_network.sp, with the series resistor and the
# lines that stand for the shunt branch and the noise command given
proc network {name rser shunt {command ""}} {
    global root runs
    set text [read_file [file join $root tests cases nf_network.sp]]
    set map [list {$ROOT} $root ".param rser = 50" ".param rser = $rser" "* shunt" [join $shunt \n]]
    if {$command ne ""} {
        lappend map "noise v(out_p, out_n) vsp lin 2 7g 9g 1" $command
    }
    set found [figures [run_deck [file join $runs $name] [string map $map $text]]]
    return [list [dict get $found nf_lo_db] [dict get $found nf_hi_db] [dict get $found nf_db]]
}

# F = 1/GA of a source of rs, a series rser and a shunt R + jX to ground, at one
# temperature; the output's available power over the source's
proc nf_by_hand {rser r x} {
    set rs 50.0
    # Zsh/(rs + rser + Zsh) and Re of (rs + rser) || Zsh
    set a [expr {$rs + $rser + $r}]
    set ratio [expr {($r*$r + $x*$x)/($a*$a + $x*$x)}]
    set g [expr {$rs + $rser}]
    set re_out [expr {$g*($r*($g + $r) + $x*$x)/(($g + $r)*($g + $r) + $x*$x)}]
    return [expr {-10*log10($ratio*$rs/$re_out)}]
}

proc near_db {value expected} {
    return [expr {abs($value - $expected) <= 0.01}]
}

test nf-series-resistor {50 ohm in series with each line of a 50 ohm source reads 3.010 dB, 10 log10 2} -body {
    lassign [network series 50 {}] lo hi worst
    list [near_db $lo 3.0103] [near_db $hi 3.0103]
} -result {1 1}

test nf-series-resistor-hand {the hand value of the same network is 10 log10 2} -body {
    near_db [nf_by_hand 50 1e15 0] 3.0103
} -result 1

# A shunt of 20 ohm and 2 pF loses more at 9 GHz than at 7 GHz, one of 20 ohm and
# 0.5 nH more at 7 GHz
proc shunt_rc {} {
    return {"CHP OUT_P HP 2p" "RHP HP 0 20" "CHN OUT_N HN 2p" "RHN HN 0 20"}
}
proc shunt_rl {} {
    return {"LHP OUT_P HP 0.5n" "RHP HP 0 20" "LHN OUT_N HN 0.5n" "RHN HN 0 20"}
}

test nf-worse-is-high {a capacitive shunt reads each point to its hand value, and the worse is 9 GHz} -body {
    lassign [network rc 10 [shunt_rc]] lo hi worst
    set x7 [expr {-1/(2*acos(-1)*7e9*2e-12)}]
    set x9 [expr {-1/(2*acos(-1)*9e9*2e-12)}]
    list [near_db $lo [nf_by_hand 10 20 $x7]] [near_db $hi [nf_by_hand 10 20 $x9]] [expr {$hi > $lo}] [expr {$worst == $hi}]
} -result {1 1 1 1}

test nf-worse-is-low {an inductive shunt reads each point to its hand value, and the worse is 7 GHz} -body {
    lassign [network rl 10 [shunt_rl]] lo hi worst
    set x7 [expr {2*acos(-1)*7e9*0.5e-9}]
    set x9 [expr {2*acos(-1)*9e9*0.5e-9}]
    list [near_db $lo [nf_by_hand 10 20 $x7]] [near_db $hi [nf_by_hand 10 20 $x9]] [expr {$lo > $hi}] [expr {$worst == $lo}]
} -result {1 1 1 1}

test nf-no-noise-plot {an AC sweep in place of the noise analysis fails} -body {
    network no-plot 50 {} "ac lin 2 7g 9g"
} -returnCodes error -match glob -result {*lacks the total, the source or the load*}

test nf-three-points {a noise analysis at three frequencies fails} -body {
    network three 50 {} "noise v(out_p, out_n) vsp lin 3 7g 9g 1"
} -returnCodes error -match glob -result {*lacks the total, the source or the load*}

test nf-no-source-resistors {a source without its own resistors fails} -body {
    set text [string map [list {$ROOT} $root "RSP SP IN_P 50" "VXP SP IN_P 0" "RSN SN IN_N 50" "VXN SN IN_N 0"] \
        [read_file [file join $root tests cases nf_network.sp]]]
    run_deck [file join $runs no-source] $text
} -returnCodes error -match glob -result {*lacks the total, the source or the load*}

# ---- the block's passive network against its available gain -------------------

# The notch without its two pair cells is passive at one temperature, so its noise
# figure is 1/GA, GA = |Sdd21|^2/(1 - |Sdd22|^2) with the source matched
proc passive_deck {name reversed body} {
    global root runs
    set folder [file join $runs $name]
    file mkdir $folder
    set cell {}
    foreach line [split [read_file [file join $root cells notch.spice]] \n] {
        if {![regexp {^XP[AB]\s} $line]} {
            lappend cell $line
        }
    }
    set channel [open [file join $folder notch_passive.spice] w]
    puts $channel [join $cell \n]
    close $channel
    set ports [expr {$reversed ? "OUT_P OUT_N IN_P IN_N" : "IN_P IN_N OUT_P OUT_N"}]
    return [join [list "passive notch, $name" {*}[point_lines tt 27 1.2] \
        ".include [file join $folder notch_passive.spice]" \
        ".param ports = 50" \
        ".include [file join $root benches block.inc]" \
        "XDUT $ports IREF_A IREF_B VDD 0 notch" \
        "RIA IREF_A 0 1k" "RIB IREF_B 0 1k" \
        ".control" "pre_set num_threads=1" {*}$body ".endc" ".end"] \n]
}

test nf-passive-block-is-its-gain-loss {the notch without its pairs reads a noise figure within 0.05 dB of 1/GA at 7 and 9.4 GHz} -body {
    set noise [figures [run_deck [file join $runs passive-noise run] [passive_deck passive-noise 0 [list \
        "noise v(out_p, out_n) vsp lin 2 7g 9.4g 1" "setplot previous" ".include [file join $root benches nf.ctl]"]]]]
    set sweep {"ac lin 3 7g 9.4g" "let s21 = mag(2*(v(out_p) - v(out_n)))" "let s11 = mag(2*(v(in_p) - v(in_n)) - 1)"
        "let f_hi = real(frequency[2])" {echo "f_hi = $&f_hi"} "let s21_lo = s21[0]" "let s21_hi = s21[2]" "let s11_lo = s11[0]" "let s11_hi = s11[2]"
        {echo "s21_lo = $&s21_lo"} {echo "s21_hi = $&s21_hi"} {echo "s11_lo = $&s11_lo"} {echo "s11_hi = $&s11_hi"}}
    set forward [figures [run_deck [file join $runs passive-forward run] [passive_deck passive-forward 0 $sweep]]]
    set backward [figures [run_deck [file join $runs passive-backward run] [passive_deck passive-backward 1 $sweep]]]
    set result {}
    foreach end {lo hi} {
        set s21 [dict get $forward s21_$end]
        set s22 [dict get $backward s11_$end]
        set loss [expr {10*log10((1 - $s22*$s22)/($s21*$s21))}]
        set nf [dict get $noise nf_${end}_db]
        puts "passive notch at $end: noise figure $nf dB, 1/GA $loss dB"
        lappend result [expr {abs($nf - $loss) <= 0.05 && $loss > 0.1}]
    }
    set result
} -result {1 1}

cleanupTests
