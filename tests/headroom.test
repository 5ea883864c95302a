package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches headroom.tcl]

proc log {values} {
    set lines {}
    foreach {device value} $values {
        lappend lines "head_${device}_mv = $value"
    }
    return "[join $lines \n]\n"
}

proc full {args} {
    set values {}
    foreach device $headroom::devices {
        dict set values $device 300.0
    }
    foreach {device value} $args {
        dict set values $device $value
    }
    return $values
}

proc block {args} {
    set values {}
    foreach name [headroom::names {a b}] {
        dict set values $name 300.0
    }
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

proc run_main {folder args} {
    global root
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec tclsh [file join $root benches headroom.tcl] {*}$args 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output]
}

test least-last {the last device is the least} {
    headroom::smallest [log [full mrf 49.9]]
} {49.9 mrf}

test least-first {the first device is the least} {
    headroom::smallest [log [full mp1 49.9]]
} {49.9 mp1}

test two-low-one-order {two low values, the later one least} {
    headroom::smallest [log [full mn1 51.0 mrt 50.5]]
} {50.5 mrt}

test two-low-other-order {two low values, the earlier one least} {
    headroom::smallest [log [full mn1 50.5 mrt 51.0]]
} {50.5 mn1}

test negative-least {a device out of saturation is the least} {
    headroom::smallest [log [full mt -12.0 mrn 3.0]]
} {-12.0 mt}

test exponent-form {ngspice's exponent form is read} {
    headroom::smallest [string map {"head_mt_mv = 300.0" "head_mt_mv = 4.999e+01"} [log [full]]]
} {4.999e+01 mt}

test missing-device {a device without a figure fails} {
    set values [full]
    dict unset values mrr
    list [catch {headroom::smallest [log $values]} message] $message
} {1 {no headroom for mrr}}

test garbled-value {a value that is not a number fails} -body {
    list [catch {headroom::smallest [log [full mn2 nan?]]} message] $message
} -match glob -result {1 {*not a number*}}

test nan-value {nan fails} -body {
    list [catch {headroom::smallest [log [full mn2 nan]]} message] $message
} -match glob -result {1 {*not a number*}}

test unparsed-line {a head_ line without a value fails} -body {
    list [catch {headroom::smallest "[log [full]]head_mn1_mv 12\n"} message] $message
} -match glob -result {1 {unparsed*}}

test unknown-device {a device that the cell does not have fails} -body {
    list [catch {headroom::smallest "[log [full]]head_mz_mv = 10.0\n"} message] $message
} -match glob -result {1 {unknown device*}}

test repeated-device {a device printed twice fails} -body {
    list [catch {headroom::smallest "[log [full]]head_mn1_mv = 10.0\n"} message] $message
} -match glob -result {1 {*twice}}

test empty-log {an empty log fails} -body {
    list [catch {headroom::smallest ""} message] $message
} -match glob -result {1 {no headroom for*}}

test main-prints {the post-script prints the least and its device} -setup {
    set folder [makeDirectory main-prints]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel [log [full mrn 120.0]]
    close $channel
} -body {
    lassign [run_main $folder] status output
    list $status [regexp -line {^head_min_mv = 120$} $output] [regexp -line "^head_min_device = [expr {[lsearch $headroom::devices mrn] + 1}]$" $output]
} -cleanup {
    removeDirectory main-prints
} -result {0 1 1}

test main-without-log {a folder without run.log fails} -setup {
    set folder [makeDirectory main-without-log]
} -body {
    lassign [run_main $folder] status output
    list $status [string match "*cannot read*" $output]
} -cleanup {
    removeDirectory main-without-log
} -result {1 1}

test main-without-folder {no SIGNOFF_DIR fails} -body {
    lassign [run_main ""] status output
    list $status [string match "*SIGNOFF_DIR*" $output]
} -result {1 1}

test block-least-in-b {two pair cells, the least in the second} {
    headroom::smallest [log [block a_mt 60.0 b_mrf 49.9]] {a b}
} {49.9 b_mrf}

test block-least-in-a {two pair cells, the least in the first} {
    headroom::smallest [log [block a_mt 49.9 b_mrf 60.0]] {a b}
} {49.9 a_mt}

test block-same-device {the same device in both cells, the later least} {
    headroom::smallest [log [block a_mn1 50.5 b_mn1 50.4]] {a b}
} {50.4 b_mn1}

test block-same-device-other-order {the same device in both cells, the earlier least} {
    headroom::smallest [log [block a_mn1 50.4 b_mn1 50.5]] {a b}
} {50.4 a_mn1}

test block-missing-cell {a block log without the second cell fails} -body {
    set values [block]
    foreach device $headroom::devices {
        dict unset values b_$device
    }
    list [catch {headroom::smallest [log $values] {a b}} message] $message
} -match glob -result {1 {no headroom for b_mp1*}}

test block-unprefixed {an unprefixed line in a block log fails} -body {
    list [catch {headroom::smallest "[log [block]]head_mt_mv = 10.0\n" {a b}} message] $message
} -match glob -result {1 {unknown device*}}

test block-bad-prefix {a prefix that cannot name a device fails} -body {
    list [catch {headroom::smallest [log [block]] {a B-}} message] $message
} -match glob -result {1 {bad device prefix*}}

test main-block {the post-script takes the prefixes as arguments} -setup {
    set folder [makeDirectory main-block]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel [log [block b_mrn 120.0]]
    close $channel
} -body {
    lassign [run_main $folder a b] status output
    list $status [regexp -line {^head_min_mv = 120$} $output] [regexp -line {^head_min_device = 15$} $output]
} -cleanup {
    removeDirectory main-block
} -result {0 1 1}

cleanupTests
