# Smallest headroom of the pair, from the per-device figures that pair_op.sp prints.
# A block bench prints one set for each pair cell under a prefix, head_a_mp1_mv and so
# on, and names its prefixes as the arguments.

namespace eval headroom {
    variable devices {mp1 mp2 mn1 mn2 mt mrn mrt mrr mrf}
}

proc headroom::names {prefixes} {
    variable devices
    if {[llength $prefixes] == 0} {
        return $devices
    }
    set names {}
    foreach prefix $prefixes {
        if {![regexp {^[a-z]\w*$} $prefix]} {
            error "bad device prefix: $prefix"
        }
        foreach device $devices {
            lappend names ${prefix}_$device
        }
    }
    return $names
}

proc headroom::smallest {text {prefixes {}}} {
    set devices [names $prefixes]
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match head_* $line]} {
            continue
        }
        if {![regexp {^head_(\w+?)_mv\s*=\s*(\S+)$} $line -> device value]} {
            error "unparsed headroom line: $line"
        }
        if {$device ni $devices} {
            error "unknown device in headroom line: $line"
        }
        if {[dict exists $found $device]} {
            error "headroom of $device printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "headroom of $device is not a number: $value"
        }
        dict set found $device $value
    }
    set missing {}
    foreach device $devices {
        if {![dict exists $found $device]} {
            lappend missing $device
        }
    }
    if {[llength $missing] > 0} {
        error "no headroom for [join $missing]"
    }
    set least ""
    dict for {device value} $found {
        if {$least eq "" || $value < [dict get $found $least]} {
            set least $device
        }
    }
    return [list [dict get $found $least] $least]
}

proc headroom::main {prefixes} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        puts stderr "headroom: SIGNOFF_DIR is not set"
        exit 1
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    if {[catch {open $path} channel]} {
        puts stderr "headroom: cannot read $path: $channel"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {[catch {smallest $text $prefixes} result]} {
        puts stderr "headroom: $result"
        exit 1
    }
    lassign $result value device
    puts "head_min_mv = [format %.6g $value]"
    puts "head_min_device = [expr {[lsearch [names $prefixes] $device] + 1}]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    headroom::main $argv
}
