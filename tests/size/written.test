package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require elavi

set written [file join $root build elavi sizing.tcl]
set confirmed [file join $root build elavi size confirm]
set reference [elavi::sizing::read [elavi::sizing::path]]

test written-form {the sizing's record reads as design/tia/sizing.tcl does, and names its command first} -body {
    set record [elavi::sizing::read $written]
    list [string match "# Written by bin/elavi size*" [lindex [split [elavi::spice::read_file $written] \n] 0]] \
        [lsort [dict keys $record]] [lsort [dict keys [dict get $record nx]]] [lsort [dict keys [dict get $record currents]]]
} -result [list 1 [lsort [dict keys $reference]] [lsort [dict keys [dict get $reference nx]]] \
    [lsort [dict keys [dict get $reference currents]]]]

test written-even {the input Nx is even and at least 2, for the common-centroid quad} -body {
    set nx [dict get [elavi::sizing::read $written] nx input]
    expr {$nx >= 2 && $nx % 2 == 0}
} -result 1

test written-simulated {the last schematic the sizing simulated is the one its record writes} -body {
    set record [elavi::sizing::read $written]
    set text [elavi::proof::netlist $record $reference [elavi::spice::read_file [file join $root design tia tia_start.spice]]]
    string equal $text [elavi::spice::read_file [file join $confirmed tia.spice]]
} -result 1

# The operating point is ngspice's, from the sizing's own run of the written
# schematic, so a wrong DC model in the engine can't hide here
test written-damping {the written record holds a damping of sqrt(3)/2 within 1 % at tt_27} -body {
    set record [elavi::sizing::read $written]
    set point [elavi::spice::parse_values [elavi::spice::read_file [file join $confirmed tt_27 op values.txt]]]
    set rows [elavi::hbt::read_rows [file join $root build elavi npn13G2 tt_27.tsv]]
    set zeta [dict get [elavi::halfcircuit::paper $point $rows $record] zeta]
    set error [expr {$zeta / (sqrt(3) / 2) - 1}]
    if {abs($error) > 0.01} {
        return [format "damping %.4f, %+.2f %% from sqrt(3)/2" $zeta [expr {$error * 100}]]
    }
    return held
} -result held

cleanupTests
