# Magic exits with 0 after an error in a script, so run the body under catch
# and exit 1 ourselves for make to see it.
if {![info exists extracting]} {
    set extracting 1
    if {[catch {source [info script]} problem]} {
        puts stderr "pex.tcl: $problem"
        exit 1
    }
    exit 0
}

if {![info exists ::env(CELL)]} {
    error "give the cell as CELL=name"
}
set cell $::env(CELL)
set layout build/gds/$cell.gds
set schematic_path cells/$cell.spice
set netlist build/pex/$cell.spice
set couplings build/pex/$cell.k
# A test case names its own layout, schematic and netlist
foreach {key name} {GDS layout SCHEMATIC schematic_path NETLIST netlist} {
    if {[info exists ::env($key)]} {
        set $name $::env($key)
    }
}
if {![file isfile $layout]} {
    error "no layout $layout"
}
if {![file isfile $schematic_path]} {
    error "no schematic $schematic_path"
}
# Fingers of one device are merged into one instance with M=, which the kit's
# MOS subcircuits take as m. MERGE=none keeps one instance a finger, for the
# tests that compare the two netlists; it writes $cell.fingers.spice.
set merge [expr {[info exists ::env(MERGE)] ? $::env(MERGE) : "aggressive"}]
if {$merge ni {aggressive none}} {
    error "MERGE is aggressive or none, not $merge"
}
if {$merge eq "none"} {
    set netlist [file rootname $netlist].fingers.spice
    set couplings [file rootname $couplings].fingers.k
}
set spiral_cell inductor2

# Ports and spirals of the schematic

set channel [open $schematic_path r]
set schematic [split [read $channel] "\n"]
close $channel
set ports [lrange [lsearch -inline $schematic ".subckt $cell *"] 2 end]
if {$ports eq ""} {
    error "$schematic_path has no .subckt $cell"
}
set named [dict create]
foreach line $schematic {
    if {[lindex $line 4] eq $spiral_cell} {
        lassign $line name p m sub
        dict set named [list $p $m] [list $name $sub]
    }
}

# Spiral geometry and lead ends, from the PCell label and shapes

set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set spirals {}
set placements [expr {[dict size $named] > 0 ? [exec $python layout/spiral_place.py $layout $cell] : ""}]
foreach line [split [string trim $placements] "\n"] {
    foreach key {pin w s d nr_r LA LB lead} {
        if {![dict exists $line $key]} {
            error "spiral_place.py gave no $key: $line"
        }
    }
    lappend spirals $line
}
if {[llength $spirals] != [dict size $named]} {
    error "$layout places [llength $spirals] spirals, cells/$cell.spice [dict size $named]"
}

# Nets of our leads, past the PCell's lead ends

gds read $layout
load $cell
units microns
select top cell
foreach instance [instance list children] {
    if {[instance list celldef $instance] eq $spiral_cell} {
        select cell $instance
        delete
    }
}

set placed {}
foreach spiral $spirals {
    set leads {}
    foreach pin {LA LB} {
        lassign [dict get $spiral $pin] end_x end_y direction_x direction_y length
        set probe_x [expr {$end_x + 0.5 * $direction_x}]
        set probe_y [expr {$end_y + 0.5 * $direction_y}]
        box [expr {$probe_x - 0.01}]um [expr {$probe_y - 0.01}]um [expr {$probe_x + 0.01}]um [expr {$probe_y + 0.01}]um
        select clear
        select area metal6,via5
        lappend leads [getnode]
        select clear
    }
    if {![dict exists $named $leads]} {
        error "the spiral with its LA lead at [lrange [dict get $spiral LA] 0 1] is on $leads, which no inductor2 of cells/$cell.spice joins in that order"
    }
    lassign [dict get $named $leads] name sub
    foreach other $placed {
        if {[dict get $other name] eq $name} {
            error "two spirals are on $leads"
        }
    }
    lappend placed [dict merge $spiral [dict create name $name nodes [concat $leads $sub]]]
}

# Extraction

set scratch build/pex/ext_${cell}_$merge
file mkdir $scratch
extract path $scratch
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge $merge
# Ports shorted in the layout come out as a zero-ohm resistor, so that both names stay ports
ext2spice short resistor
ext2spice -p $scratch -o $scratch/$cell.magic.spice

set channel [open $scratch/$cell.magic.spice r]
set lines [split [read $channel] "\n"]
close $channel

set body {}
set header ""
foreach line $lines {
    if {[string match ".subckt *" $line]} {
        set header $line
    } elseif {[string match ".ends*" $line] || [string match "\\**" $line] || [string trim $line] eq "" || $line eq ".end"} {
        continue
    } else {
        lappend body $line
    }
}
# Labels for probing (the pair's BIAS, VTN and the like) come out as ports too;
# they stay nets inside the cell. Every port of the schematic must be there.
foreach port $ports {
    if {$port ni [lrange $header 2 end]} {
        error "Magic's $cell has ports [lrange $header 2 end], without $port of the schematic"
    }
}

# A node that only capacitors reach, such as the body of an rhigh, has no DC
# path and stops ngspice's operating point, so its capacitors are left out.

proc farads {value} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afp]?)$} $value -> number unit]} {
        error "unreadable capacitance $value in Magic's netlist"
    }
    return [expr {$number * [dict get {a 1e-18 f 1e-15 p 1e-12 {} 1.0} $unit]}]
}

set terminals [dict create]
foreach port $ports {
    dict set terminals $port 1
}
foreach line $body {
    if {[string index $line 0] ni {X C R}} {
        error "unexpected line in Magic's netlist: $line"
    }
    if {[string index $line 0] eq "R"} {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]] || [lindex $line 3] != 0} {
            error "a resistor other than a short between ports in Magic's netlist: $line"
        }
        dict set terminals [lindex $line 1] 1
        dict set terminals [lindex $line 2] 1
    }
    if {[string index $line 0] eq "X"} {
        set nodes {}
        foreach token [lrange $line 1 end] {
            if {[string first = $token] >= 0} break
            lappend nodes $token
        }
        foreach node [lrange $nodes 0 end-1] {
            dict set terminals $node 1
        }
    }
}
set kept {}
set dropped 0.0
foreach line $body {
    lassign $line name first second value
    if {[string index $name 0] eq "C" && !([dict exists $terminals $first] && [dict exists $terminals $second])} {
        set dropped [expr {$dropped + [farads $value]}]
        continue
    }
    if {[string index $name 0] eq "R"} {
        # ngspice would raise a zero-ohm resistor to 1e-12 ohm, which upsets its solution
        set line [list $name $first $second 1m]
    }
    lappend kept [string map {/ _} $line]
}

set channel [open $netlist w]
puts $channel "* $cell: generated by layout/pex.tcl from $layout"
puts $channel "* Magic's capacitance extraction without the spirals; each spiral's lead is the longer of its pair beyond the PCell's leads"
puts $channel "* [format %.2f [expr {$dropped * 1e15}]] fF on nodes without a DC path left out"
puts $channel ".subckt $cell $ports"
foreach line $kept {
    puts $channel $line
}
foreach spiral $placed {
    set geometry [lmap key {w s d} {format %g [dict get $spiral $key]}]
    lassign $geometry w s d
    puts $channel "[dict get $spiral name] [join [dict get $spiral nodes] { }] $spiral_cell w=${w}u s=${s}u d=${d}u nr_r=[dict get $spiral nr_r] lead=[format %g [dict get $spiral lead]]u"
}
puts $channel ".ends $cell"
close $channel
file delete $scratch/$cell.magic.spice

# Mutual inductance of every pair of spirals, as K lines on the inductor inside
# each instance; a bench places the cell as XDUT.

if {[llength $placed] == 0} {
    file delete $couplings
    return
}

source sizer/mutual.tcl
set drawn [mutual::drawn $layout $cell]
set traced {}
foreach spiral $placed {
    set match [mutual::at $drawn LA {*}[dict get $spiral pin]]
    if {$match eq ""} {
        error "no traced spiral has its LA pin at [dict get $spiral pin], where [dict get $spiral name] has it"
    }
    lassign [lmap key {w s d lead} {expr {[dict get $spiral $key] * 1e-6}}] w s d lead
    set inductance [spiral::inductance $w $s $d [dict get $spiral nr_r] $lead]
    lappend traced [dict merge $match [dict create name [dict get $spiral name] inductance $inductance]]
}

set channel [open $couplings w]
puts $channel "* $cell: mutual inductance of its spirals, generated by layout/pex.tcl from $layout"
puts $channel "* Greenhouse segment sum on the drawn centre lines from P to N; k over the model's L1; dipole estimate beside it"
set count [llength $traced]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set first [lindex $traced $i]
        set second [lindex $traced $j]
        set names [lmap spiral [list $first $second] {string tolower [dict get $spiral name]}]
        set scale [expr {sqrt([dict get $first inductance] * [dict get $second inductance])}]
        set segment_sum [mutual::segment_sum $first $second]
        set dipole [mutual::dipole $first $second]
        set parameter k_[join $names _]
        puts $channel "* [join $names { and }]: M [format %.3f [expr {$segment_sum * 1e12}]] pH, dipole [format %.3f [expr {$dipole * 1e12}]] pH"
        puts $channel ".param $parameter = [format %.6f [expr {$segment_sum / $scale}]]"
        puts $channel "K_[join $names _] [join [lmap name $names {string cat L.xdut. $name .l1}] { }] {$parameter}"
    }
}
close $channel
