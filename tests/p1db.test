package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

set runs [file join $root build tests p1db]

# ---- the P1dB measurement, on a memoryless cubic amplifier --------------------

# p1db.ctl without its large-signal part, which reads the block's devices
proc p1db_control {} {
    global root
    set lines {}
    foreach line [split [read_file [file join $root benches p1db.ctl]] \n] {
        if {[string trim $line] ne ".include large.ctl"} {
            lappend lines [string map [list ".include tone.ctl" ".include [file join $root benches tone.ctl]"] $line]
        }
    }
    return [join $lines \n]
}

proc cubic {name cubic args} {
    global root runs
    set folder [file join $runs $name]
    file mkdir $folder
    set channel [open [file join $folder p1db.ctl] w]
    puts $channel [p1db_control]
    close $channel
    set map [list {.include $ROOT/benches/p1db.ctl} ".include [file join $folder p1db.ctl]" \
        "cubic = 10" "cubic = $cubic" {*}$args]
    set deck [string map $map [read_file [file join $root tests cases tone_cubic.sp]]]
    return [figures [run_deck [file join $folder run] $deck]]
}

# The cubic term whose rise over the value at -40 dBm is 1 dB at p dBm; the
# amplitude of the source's difference is A, A^2 = 800 P
proc cubic_for {p} {
    set g [expr {pow(10, 0.05)}]
    set p1 [expr {1e-3*pow(10, $p/10.0)}]
    set p0 [expr {1e-3*pow(10, -4.0)}]
    return [expr {($g - 1)/($p1 - $g*$p0)/600.0}]
}

# The reading that the 2.5 dB steps from -40 dBm and their linear interpolation give
proc p1db_expected {cubic} {
    set power [expr {1e-3*pow(10, -4.0)}]
    set small [expr {1 + 600*$cubic*$power}]
    set before 0
    for {set dbm -37.5} {$dbm <= 10} {set dbm [expr {$dbm + 2.5}]} {
        set power [expr {1e-3*pow(10, $dbm/10.0)}]
        set rise [expr {20*log10((1 + 600*$cubic*$power)/$small)}]
        if {$rise >= 1} {
            return [expr {$dbm - 2.5 + 2.5*(1 - $before)/($rise - $before)}]
        }
        set before $rise
    }
    error "no crossing"
}

test p1db-just-inside {a rise of 1 dB at -14.9 dBm reads the interpolated crossing within 0.02 dB, above -15 dBm} -body {
    set cubic [cubic_for -14.9]
    set found [cubic inside $cubic]
    set value [dict get $found p1db_dbm]
    list [expr {abs($value - [p1db_expected $cubic]) <= 0.02}] [expr {$value >= -15}]
} -result {1 1}

test p1db-just-past {a rise of 1 dB at -15.1 dBm reads below -15 dBm} -body {
    set cubic [cubic_for -15.1]
    set found [cubic past $cubic]
    set value [dict get $found p1db_dbm]
    list [expr {abs($value - [p1db_expected $cubic]) <= 0.02}] [expr {$value < -15}]
} -result {1 1}

test p1db-small-signal {the cubic amplifier's |Sdd21| at -40 dBm is 2 gain, -20 dB, within 0.01 dB} -body {
    set found [cubic small [cubic_for -20]]
    expr {abs([dict get $found s21_small_db] + 20 - 20*log10(1 + 600*[cubic_for -20]*1e-7)) <= 0.01}
} -result 1

test p1db-no-rise {an amplifier that saturates never shrinks the rejection, and fails} -body {
    cubic saturating 0 "*(1 + cubic*(v(in_p) - v(in_n))^2)" "" "0.5*gain*(1 + start*exp(-time/lag))*(v(in_p) - v(in_n))" "0.5*gain*0.1*tanh((v(in_p) - v(in_n))/0.1)"
} -returnCodes error -match glob -result {*did not rise by 1 dB*}

# The two windows' centres at 26 and 30 ns see a gain 1 + exp(-t/lag) that differs by
# 0.008 dB for a lag of 4 ns and by 0.13 dB for 8 ns
test p1db-settled {an output whose gain settles with a time constant of 4 ns passes the settling check} -body {
    set found [cubic settling [cubic_for -20] "start = 0" "start = 1" "lag = 1n" "lag = 4n"]
    dict exists $found p1db_dbm
} -result 1

test p1db-not-settled {an output whose gain settles with a time constant of 8 ns fails} -body {
    cubic slow [cubic_for -20] "start = 0" "start = 1" "lag = 1n" "lag = 8n"
} -returnCodes error -match glob -result {*has not settled*}

test p1db-short-run {a transient that ends at 28 ns fails} -body {
    set folder [file join $runs short]
    file mkdir $folder
    set channel [open [file join $folder tone.ctl] w]
    puts $channel [string map {"tran 4p 32n 0 4p" "tran 4p 28n 0 4p"} [read_file [file join $root benches tone.ctl]]]
    close $channel
    set channel [open [file join $folder p1db.ctl] w]
    puts $channel [string map [list [file join $root benches tone.ctl] [file join $folder tone.ctl]] [p1db_control]]
    close $channel
    set deck [string map [list {.include $ROOT/benches/p1db.ctl} ".include [file join $folder p1db.ctl]"] \
        [read_file [file join $root tests cases tone_cubic.sp]]]
    run_deck [file join $folder run] $deck
} -returnCodes error -match glob -result {*ends before 32 ns*}

# ---- the block's small-signal |Sdd21| at the tone against the ac bench's ------

test p1db-small-signal-against-ac {at tt the block's |Sdd21| at fc from a -40 dBm tone lies within 0.5 dB of the ac sweep's} -body {
    set deck [block_deck p1db tt 27 1.2]
    set deck [string map [list ".include [file join $root benches p1db.ctl]" \
        "set tone_dbm = -40\n.include [file join $root benches tone.ctl]\necho \"s21_tone_db = \$&tone_db\"\necho \"s21_ac_db = \$p1_ac_db\""] $deck]
    set found [figures [run_deck [file join $runs block-small] $deck]]
    set tone [dict get $found s21_tone_db]
    set ac [dict get $found s21_ac_db]
    puts "block at tt: |Sdd21| at fc $tone dB from the tone, $ac dB from the ac sweep"
    list [expr {abs($tone - $ac) <= 0.5}] [expr {$ac < -20}]
} -result {1 1}

cleanupTests
