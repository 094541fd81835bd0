package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require elavi

# The block as drawn with its replica at four sides, simulated by the ac bench
# and predicted by the sizing's model of both halves, at the corners where
# the MIM section makes the replica small (fast_m40) and large (slow_m40)
set sides {7.7e-6 8.1e-6 8.5e-6 8.9e-6}
set corners {fast_m40 slow_m40}
set limits [file join $root signoff tia.limits.toml]
set reference [elavi::sizing::read [elavi::sizing::path]]
set base [elavi::spice::read_file [file join $root design tia tia_start.spice]]
set folder [file join $root build elavi size replica]
set benches [file join $root benches]
set tables [dict create]
foreach name $corners {
    dict set tables $name [elavi::hbt::read_rows [file join $root build elavi npn13G2 $name.tsv]]
}

set jobs {}
set netlists {}
foreach side $sides {
    set record $reference
    dict set record replica [dict create w $side l $side]
    set path [file join $folder [format %.1f [expr {$side * 1e6}]] tia.spice]
    file mkdir [file dirname $path]
    elavi::spice::write_file $path [elavi::proof::netlist $record $reference $base]
    dict set netlists $side [list $path $record]
}
set runs [dict create]
foreach side $sides {
    lassign [dict get $netlists $side] path record
    dict set runs $side [elavi::compare::simulate $limits $corners [file normalize $path] $record $benches \
        [file join [file dirname $path] runs] 0 ac]
}

set table {}
foreach name $corners {
    foreach side $sides {
        lassign [dict get $netlists $side] path record
        set run [dict get $runs $side $name]
        set predicted [dict get [elavi::compare::predict $limits $name [dict get $run point] \
            [dict get $tables $name] $record 0] extended gd_var_ps]
        lappend table [list $name $side $predicted [dict get $run ac gd_var_ps]]
        puts [format "%s side %.1f um: replica %.1f fF, group delay %.2f ps predicted, %.2f ps ngspice" $name \
            [expr {$side * 1e6}] [expr {[dict get $run point cap_cr] * 1e15}] $predicted [dict get $run ac gd_var_ps]]
    }
}

proc series {table name column} {
    lmap item $table {
        if {[lindex $item 0] ne $name} continue
        lindex $item $column
    }
}

# The side of least delay, by ngspice and by the model
proc best {values} {
    set least 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $least]} {
            set least $index
        }
    }
    return $least
}

test replica-fast {at fast_m40 the model and ngspice find the least delay at the same replica side} -body {
    expr {[best [series $table fast_m40 2]] == [best [series $table fast_m40 3]]}
} -result 1

test replica-slow {at slow_m40 the model and ngspice find the least delay at the same replica side} -body {
    expr {[best [series $table slow_m40 2]] == [best [series $table slow_m40 3]]}
} -result 1

test replica-sees {the model's group delay moves by more than 2 ps over the four sides at both corners, as ngspice's does} -body {
    lmap name $corners {
        set model [series $table $name 2]
        set simulated [series $table $name 3]
        list [expr {[tcl::mathfunc::max {*}$model] - [tcl::mathfunc::min {*}$model] > 2}] \
            [expr {[tcl::mathfunc::max {*}$simulated] - [tcl::mathfunc::min {*}$simulated] > 2}]
    }
} -result {{1 1} {1 1}}

# The MIM corners move the replica by 10 %, so sides within 12 fF of the
# photodiode are the ones a sized block meets
test replica-near {within 12 fF of the photodiode the model is within 2 ps of ngspice} -body {
    set worst 0.0
    foreach item $table {
        lassign $item name side predicted simulated
        set run [dict get $runs $side $name]
        if {abs([dict get $run point cap_cr] - 100e-15) <= 12e-15} {
            set worst [expr {max($worst, abs($predicted - $simulated))}]
        }
    }
    expr {$worst <= 2.0 ? "within" : [format "%.2f ps" $worst]}
} -result within

test replica-spread {the model follows ngspice's rise away from the match within 2 ps at every side} -body {
    set worst 0.0
    foreach item $table {
        lassign $item name side predicted simulated
        set worst [expr {max($worst, abs($predicted - $simulated))}]
    }
    expr {$worst <= 2.0 ? "within" : [format "%.2f ps" $worst]}
} -result within

cleanupTests
