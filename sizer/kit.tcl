namespace eval kit {
    variable name ihp-sg13g2
    variable numbers {}
}

proc kit::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "kit: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "kit: no ihp-sg13g2 models under PDK_ROOT ($folder)"
    }
    return $folder
}

proc kit::find {file section pattern what} {
    set channel [open [file join [models] $file]]
    set text [read $channel]
    close $channel
    if {$section ne ""} {
        lassign $section kind name
        if {![regexp -nocase "\\n\\.$kind $name\\M(.*?)\\n\\.(?:end|model)" $text -> text]} {
            error "kit: no $kind $name in $file"
        }
    }
    if {![regexp -line $pattern $text -> value]} {
        error "kit: $file gives no $what"
    }
    return $value
}

# MIM and rhigh at their typical corner, read from the kit so that they stand in one place
proc kit::numbers {} {
    variable numbers
    if {[dict size $numbers]} {
        return $numbers
    }
    set number {([0-9.]+(?:[eE][+-]?[0-9]+)?)}
    dict set numbers mim_area [expr {[find cornerCAP.lib {lib cap_typ} "cap_carea\\s*=\\s*$number" "MIM area capacitance"]*1e12}]
    dict set numbers mim_edge [expr {[find capacitors_mod.lib "" "model cmim_core.*CJSW=$number" "MIM edge capacitance"]*1e6}]
    dict set numbers mim_series [find capacitors_mod.lib {subckt cap_cmim} "R1 PLUS 1 r=$number\[m\]" "MIM series resistance"]
    dict set numbers mim_series [expr {[dict get $numbers mim_series]*1e-3}]
    dict set numbers rhigh_sheet [find cornerRES.lib {lib res_typ} "rsh_rhigh\\s*=\\s*$number" "rhigh sheet"]
    dict set numbers rhigh_ends [find resistors_mod.lib {subckt rhigh} "rzspec=$number" "rhigh end resistance"]
    dict set numbers rhigh_narrowing [find resistors_mod.lib {subckt rhigh} "weff=w-$number" "rhigh width loss"]
    set model [find resistors_mod.lib {model rmod_rhigh} "xw=(-?\[0-9.\]+)" "rhigh model width"]
    dict set numbers rhigh_narrowing [expr {[dict get $numbers rhigh_narrowing] - $model*1e-6}]
    return $numbers
}

# one cap_cmim of side a (m), F
proc kit::mim {side} {
    set numbers [numbers]
    return [expr {[dict get $numbers mim_area]*$side**2 + [dict get $numbers mim_edge]*4*$side}]
}

# side of the square cap_cmim that gives capacitance c, on a 10 nm grid: the
# kit's PCell centres its plate on the 5 nm grid, so an odd count of 5 nm steps
# is drawn one step larger
proc kit::mim_side {c} {
    set numbers [numbers]
    set area [dict get $numbers mim_area]
    set edge [expr {4*[dict get $numbers mim_edge]}]
    set side [expr {(-$edge + sqrt($edge**2 + 4*$area*$c))/(2*$area)}]
    return [expr {round($side/10e-9)*10e-9}]
}

# rhigh of width w and length l (m), ohm
proc kit::rhigh {w l} {
    set numbers [numbers]
    dict with numbers {}
    set weff [expr {$w - $rhigh_narrowing}]
    return [expr {$rhigh_sheet*$l/$weff + 2*$rhigh_ends/$w}]
}

# length of the rhigh of width w that gives r, on the 10 nm grid and at least 1 um
proc kit::rhigh_length {w r} {
    set numbers [numbers]
    dict with numbers {}
    set length [expr {($r - 2*$rhigh_ends/$w)*($w - $rhigh_narrowing)/$rhigh_sheet}]
    return [expr {max(1e-6, ceil($length/10e-9)*10e-9)}]
}
