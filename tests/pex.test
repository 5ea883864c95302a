package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# The tank's netlist from make pex, which make check builds before the tests
set netlist [file join $root build pex tank.spice]

proc netlist_lines {} {
    global netlist
    if {![file exists $netlist]} {
        error "$netlist is missing; run make pex first"
    }
    return [lmap line [split [read_file $netlist] \n] {string trim $line}]
}

test pex-ports-in-schematic-order {the subcircuit's ports are the schematic's, in its order} -body {
    set header [lsearch -inline [netlist_lines] ".subckt tank *"]
    set schematic [lsearch -inline [split [read_file [file join $root cells tank.spice]] \n] ".subckt tank *"]
    expr {$header eq [string trim $schematic]}
} -result 1

test pex-one-spiral-with-its-lead {exactly one inductor2, on the tank nets and VSS, with a lead length} -body {
    set spirals [lsearch -all -inline [netlist_lines] "* inductor2 *"]
    list [llength $spirals] [lrange [lindex $spirals 0] 1 3] [regexp {lead=[0-9.]+u} [lindex $spirals 0]]
} -result {1 {TANK_P TANK_N VSS} 1}

test pex-every-node-has-a-dc-path {every node of a capacitor is a port or a device terminal} -body {
    set terminals [dict create TANK_P 1 TANK_N 1 IREF 1 VDD 1 VSS 1]
    set capacitors {}
    foreach line [netlist_lines] {
        switch -- [string index $line 0] {
            X {
                set nodes {}
                foreach token [lrange $line 1 end] {
                    if {[string first = $token] >= 0} break
                    lappend nodes $token
                }
                foreach node [lrange $nodes 0 end-1] {
                    dict set terminals $node 1
                }
            }
            C { lappend capacitors [lrange $line 1 2] }
        }
    }
    set floating {}
    foreach pair $capacitors {
        foreach node $pair {
            if {![dict exists $terminals $node]} {
                lappend floating $node
            }
        }
    }
    list [expr {[llength $capacitors] > 0}] [lsort -unique $floating]
} -result {1 {}}

test pex-spirals-named-as-in-the-schematic {spiral_pair's two inductor2 carry the schematic's names and nets} -body {
    set path [file join $root build pex spiral_pair.spice]
    if {![file exists $path]} {
        error "$path is missing; run make pex first"
    }
    set spirals [lsearch -all -inline [lmap line [split [read_file $path] \n] {string trim $line}] "* inductor2 *"]
    lmap spiral $spirals {lrange $spiral 0 3}
} -result {{XLA A_P A_N VSS} {XLB B_P B_N VSS}}

cleanupTests
