package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

lappend auto_path [file join $root sizer]
package require shrnotch

set cases [file join $root tests cases]
set runs [file join $root build tests search]
file mkdir $runs

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc row {d least idd {status kept} {turns 2} {q0 15}} {
    return [dict create turns $turns d_um $d outer_um [expr {$d + 28.2}] l_nh 1.1 ct_ff 60 resonance 1.6 q0 $q0 \
        area_mm2 0.18 nmos 24 current_ua 50 depth_pct [expr {$least + 1}] upper_pct $least least_pct $least \
        idd_ma $idd status $status]
}

proc first {rows} {
    lassign [search::rank $rows] kept
    return [dict get [lindex $kept 0] d_um]
}

proc shrnotch {args} {
    global root
    set status [catch {exec tclsh [file join $root sizer shrnotch.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# ---- ranking ------------------------------------------------------------------

test rank-larger-margin {of two kept spirals the larger smaller margin wins, in either order} -body {
    set a [row 120 10.0 0.5]
    set b [row 140 20.0 0.6]
    list [first [list $a $b]] [first [list $b $a]]
} -result {140 140}

test rank-tie-lower-current {margins 0.1 % apart tie, and the lower supply current wins, in either order} -body {
    set a [row 120 20.0 0.6]
    set b [row 140 20.1 0.7]
    list [first [list $a $b]] [first [list $b $a]]
} -result {120 120}

test rank-just-past-tie {margins 0.11 % apart do not tie, and the larger wins despite its current, in either order} -body {
    set a [row 120 20.0 0.6]
    set b [row 140 20.11 0.7]
    list [first [list $a $b]] [first [list $b $a]]
} -result {140 140}

test rank-not-kept-never-first {a spiral whose window does not close ranks after every kept one, whatever its figures} -body {
    set a [row 120 5.0 0.6]
    set b [row 140 2.9 0.4 {window not closed}]
    lassign [search::rank [list $b $a]] kept rest
    list [lmap row $kept {dict get $row d_um}] [lmap row $rest {dict get $row d_um}]
} -result {120 140}

test rank-none-closes {with no spiral that closes, the search chooses none and names the best figures} -body {
    set a [row 120 -6.0 0.6 {window not closed}]
    set b [row 140 -4.8 0.6 {window not closed}]
    set c [dict remove [row 250 0 0 {area 0.3134 mm2 over 0.2100}] depth_pct upper_pct least_pct idd_ma]
    lassign [search::rank [list $a $b $c]] kept rest note
    list [llength $kept] [string match "no candidate closes the window*best is d 140 um with a least margin of -4.8 %*" $note]
} -result {0 1}

test rank-other-turns {the best Q0 at three turns still leaves two turns chosen, and the note says why} -body {
    set a [row 130 20.0 0.5 kept 2 15.4]
    set b [row 130 0 0 {outside the calibration} 3 18.3]
    dict unset b least_pct
    lassign [search::rank [list $b $a]] kept rest note
    list [lmap row $kept {dict get $row turns}] [string match "*highest Q0, 18.30, lies at 3 turns*calibrated at two turns only*two turns are chosen*" $note]
} -result {2 1}

# ---- the screen -----------------------------------------------------------------

test screen-inside {a tank just inside each bound passes the screen} -body {
    search::reasons 0.2099e-6 1.301 50.1e-15
} -result {}

foreach {name used own ct words} {
    area 0.2101e-6 1.5 60e-15 "area 0.2101 mm2 over 0.2100"
    resonance 0.18e-6 1.299 60e-15 "own resonance 1.299 fc, under 1.30"
    ct 0.18e-6 1.5 49.9e-15 "Ct 49.9 fF, under 50"
} {
    test screen-past-$name "a tank just past the $name bound fails the screen and says so" -body {
        search::reasons $used $own $ct
    } -result [list $words]
}

test screen-garbled {a screen figure that is not a number fails} -body {
    search::reasons 0.18e-6 nan 60e-15
} -returnCodes error -match glob -result "*takes numbers*"

test own-resonance-second-calculation {the tank's own resonance from the zero of its susceptance agrees with the peak of |Z| of the same tank within 1 %} -body {
    set tank [dict create spiral {6e-6 2.1e-6 130e-6 2 4.25e-6} ct 0 wire 18.5e-15 temp 27 metal typical]
    set pair [pair::state 24 48 50e-6 tt 27 11.6e-6 5.25e-6]
    set own [search::own_resonance $tank $pair 8e9]
    set peak [dict get [tank::peak $tank $pair 8e9 30e9] fc]
    puts "own resonance of a 130 um tank with a pair of 24 NMOS fingers: [format %.4f [expr {$own/1e9}]] GHz, peak of |Z| [format %.4f [expr {$peak/1e9}]] GHz"
    expr {abs($own/$peak - 1) < 0.01}
} -result 1

test footprint-hand {a 130 um spiral of two turns, 6 um wide with 2.1 um space, takes (158.2 + 61.02) um squared with its keep-out} -body {
    format %.1f [expr {[search::footprint 6e-6 2.1e-6 130e-6 2]*1e12}]
} -result [format %.1f [expr {(130 + 4*6 + 2*2.1 + 61.02)**2}]]

# ---- the ranking file -----------------------------------------------------------

set spec_config [dict create fc_ghz 7.96 stopband_pct 5 passband_db 0.5 vdd_low 1.08 vdd_high 1.32 name case]

test ranking-round-trip {a ranking written by the search reads back with its kept rows in order} -body {
    set rows [list [row 120 10.0 0.5] [row 140 20.0 0.6] [row 250 0 0 {area 0.3134 mm2 over 0.2100}]]
    set path [file join $runs round.txt]
    write_file $path [search::text $spec_config $rows "search case"]
    set ranking [search::read $path]
    list [lmap row [dict get $ranking kept] {dict get $row d_um}] [llength [dict get $ranking rest]] [dict get $ranking spec]
} -result {{140 120} 1 {fc_ghz 7.96 stopband_pct 5 passband_db 0.5 vdd_low 1.08 vdd_high 1.32}}

test ranking-missing {a ranking that is not there fails} -body {
    search::read [file join $runs none.txt]
} -returnCodes error -match glob -result "*no ranking*make search*"

foreach {name edit words} {
    short {regsub {\t0.6000\t} $text "\t"} "fields, not"
    header {string map {least_pct smallest} $text} "header"
    order {string map [list "1\t2\t140" "2\t2\t140"] $text} "is rank 2"
    number {string map {0.6000 many} $text} "no number for idd_ma"
    spec {regsub {# specification [^\n]*\n} $text ""} "no specification line"
} {
    test ranking-garbled-$name "a ranking that is garbled ($name) fails" -body {
        set rows [list [row 120 10.0 0.5] [row 140 20.0 0.6]]
        set text [search::text $spec_config $rows "search case"]
        set path [file join $runs $name.txt]
        write_file $path [eval $edit]
        search::read $path
    } -returnCodes error -match glob -result "*$words*"
}

test order-kept {rows sized again in the committed order pass} -body {
    search::same_order [list [row 140 20.0 0.6] [row 120 10.0 0.5]] [list [row 140 20.0 0.6] [row 120 10.0 0.5]]
} -result {140 120}

test order-swapped {rows whose margins, sized again, put the second first fail and name both orders} -body {
    search::same_order [list [row 140 20.0 0.6] [row 120 10.0 0.5]] [list [row 140 10.0 0.6] [row 120 20.0 0.5]]
} -returnCodes error -match glob -result "*committed order is d 140, 120 um, sized again it is d 120, 140 um*"

test command-none-closes {size on a ranking in which no spiral closes ends with the message and the best figures, and writes nothing} -body {
    set out [file join $runs none-closes]
    file delete -force $out
    lassign [shrnotch size [file join $cases configs good.tcl] -ranking [file join $cases ranking none-closes.txt] -out $out] status output
    list $status [file exists $out] [string match "*chose no spiral: no candidate closes the window*best is d 105 um*" $output]
} -result {1 0 1}

test command-other-specification {size on a ranking made for another specification fails} -body {
    set out [file join $runs other]
    file delete -force $out
    lassign [shrnotch size [file join $cases configs edge.tcl] -ranking [file join $cases ranking none-closes.txt] -out $out] status output
    list $status [file exists $out] [string match "*was made for*make search*" $output]
} -result {1 0 1}

# The first two rows of the committed wide ranking swapped: size sizes both
# again whole and must find that their order is not the committed one.
test command-swapped-ranking {size on the committed wide ranking with its first two spirals swapped fails} -body {
    set text [read_file [search::path wide]]
    set lines [split $text \n]
    set one [lsearch -regexp $lines "^1\t"]
    set two [lsearch -regexp $lines "^2\t"]
    set first [lindex $lines $one]
    set second [lindex $lines $two]
    lset lines $one [regsub {^2\t} $second "1\t"]
    lset lines $two [regsub {^1\t} $first "2\t"]
    set kept [lsearch -all -regexp $lines {^[0-9]+\t}]
    set lines [lreplace $lines [lindex $kept 2] [lindex $kept end]]
    set path [file join $runs swapped.txt]
    write_file $path [join $lines \n]
    set out [file join $runs swapped]
    file delete -force $out
    lassign [shrnotch size [file join $root configs wide.tcl] -ranking $path -out $out] status output
    list $status [file exists $out] [string match "*the ranking changed*" $output]
} -result {1 0 1}

cleanupTests
