package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require elavi

set limits [file join $root signoff tia.limits.toml]
set cases [elavi::kit::cases $limits]
set reference [elavi::sizing::read [elavi::sizing::path]]
set probes [file join $root build elavi size probe]
set drawn {tail 24 feedback 6 output 8}

# The sizing's probe of the drawn block at a case, and its table
proc probe {name} {
    elavi::spice::parse_values [elavi::spice::read_file [file join $::probes $name values.txt]]
}

proc table {name} {
    elavi::halves::index [elavi::hbt::read_rows [file join $::root build elavi npn13G2 $name.tsv]]
}

# A sink of a class at the most fingers of the candidate list, at a case
proc widest {values class} {
    set most [tcl::mathfunc::max {*}[dict get $elavi::size::choices $class]]
    expr {[dict get $values ids_$class] / [dict get $values ng_$class] * $most}
}

# The least and greatest current of an Nx over every VCE level of a table
proc span {table nx} {
    set currents {}
    dict for {level rows} [dict get $table $nx] {
        lappend currents [dict get [lindex $rows 0] ic_a] [dict get [lindex $rows end] ic_a]
    }
    list [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents]
}

test range-vce {every table reaches down to VCE(T1)'s floor at the peak and up to the VCE row less its least margin} -body {
    set short {}
    foreach name $cases {
        set levels [lsort -real [dict keys [dict get [table $name] 4]]]
        if {[lindex $levels 0] > $elavi::halves::vce_t1_floor
                || [lindex $levels end] < $elavi::size::vce_limit - $elavi::size::vce_floor} {
            lappend short $name $levels
        }
    }
    return $short
} -result {}

# T1 and D1 carry at most the whole tail, with 400 uA into in; input Nx 2
# stops at the kit's 3 mA per emitter, which refuses the candidate
test range-input {the whole tail of the widest candidate lies within the table of every input and load-diode Nx from 4} -body {
    set short {}
    foreach name $cases {
        set table [table $name]
        set tail [widest [probe $name] tail]
        foreach nx {4 6 8 10} {
            lassign [span $table $nx] least greatest
            if {$tail > $greatest} {
                lappend short [format "%s Nx %d: %.3g mA over %.3g mA" $name $nx [expr {$tail * 1e3}] [expr {$greatest * 1e3}]]
            }
        }
    }
    return $short
} -result {}

test range-followers {the followers' largest sinks lie within the table of the record's follower Nx} -body {
    set short {}
    foreach name $cases {
        set values [probe $name]
        set table [table $name]
        foreach {class key} {feedback feedback_follower output output_follower} {
            set current [widest $values $class]
            lassign [span $table [dict get $reference nx $key]] least greatest
            if {$current > $greatest || $current < $least} {
                lappend short [format "%s %s: %.3g mA" $name $class [expr {$current * 1e3}]]
            }
        }
    }
    return $short
} -result {}

test range-refused {a lookup past the table stops with the device and the case, and is not extrapolated} -body {
    set table [table slow_125]
    lassign [span $table 2] least greatest
    set above [catch {elavi::halves::junction $table 2 [expr {$greatest * 1.01}] 0.85 "T1 (Nx 2) at slow_125"} message options]
    list $above [dict get $options -errorcode] [string match "T1 (Nx 2) at slow_125: Nx 2 at *" $message]
} -result {1 {ELAVI RANGE} 1}

cleanupTests
