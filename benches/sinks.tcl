source [file join [file dirname [file normalize [info script]]] vce.tcl]

namespace eval sinks {
    variable drain_nets {tail f1 f2 outn outp}
    variable gate_net nb
    variable inputs {0 400e-6}    ;# DC current into in, in A
}

proc sinks::current {input} {
    return "[format %g [expr {$input * 1e6}]] uA"
}

# NETLIST PARSING

# {name drain_net drain source} of an sg13_hv_nmos instance that is a sink, or nothing
proc sinks::sink {number name path nodes} {
    variable drain_nets
    variable gate_net
    if {[llength $nodes] != 4} {
        error "line $number: sg13_hv_nmos instance $name has [llength $nodes] nodes, not 4"
    }
    lassign $nodes drain gate source
    if {[vce::base_net $gate] ne $gate_net} {
        return {}
    }
    if {[vce::base_net $drain] in $drain_nets && [vce::base_net $source] in $drain_nets} {
        error "line $number: $name has both ends on sink drains, $drain and $source"
    }

    # Extraction orders drain and source either way round
    if {[vce::base_net $source] in $drain_nets} {
        lassign [list $source $drain] drain source
    }
    if {[vce::base_net $drain] in $drain_nets} {
        return [list $path [vce::base_net $drain] $drain $source]
    }
    return {}
}

# Returns {ports devices}, where each device is {name drain_net drain source}
proc sinks::tia_sinks {text} {
    variable drain_nets
    lassign [vce::tia_cell $text] cells ports
    set devices {}
    foreach instance [vce::instances $cells tia "" [dict create] {} sg13_hv_nmos] {
        set device [sink {*}$instance]
        if {[llength $device]} {
            lappend devices $device
        }
    }
    if {[llength $devices] == 0} {
        error "no sink in .subckt tia (sg13_hv_nmos with its gate on nb and its drain on [join $drain_nets {, }])"
    }
    set found [lsort -unique [lmap device $devices {lindex $device 1}]]
    foreach net $drain_nets {
        if {$net ni $found} {
            error "no sink drives $net"
        }
    }
    return [list $ports $devices]
}

# The PSP instance inside the kit's sg13_hv_nmos subcircuit
proc sinks::instance {name} {
    return "n.xdut.[string tolower $name].nsg13_hv_nmos"
}

# DECK

proc sinks::deck {header netlist devices} {
    variable inputs
    set lines [list "* sinks: saturation margin of every sink in tia"]
    lappend lines ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "Xdut in inr outp outn vcc 0 tia"
    lappend lines "Vcc vcc 0 {vdd}"
    lappend lines "Cpd in 0 100f" "Cloadp outp 0 100f" "Cloadn outn 0 100f"
    lappend lines "Iin 0 in dc 0" ""

    # PSP reports vds, vdss and ids in its own orientation, so a finger whose
    # source and drain are swapped in the netlist reads the same as the others.
    lappend lines ".control" "set num_threads=1"
    foreach input $inputs {
        lappend lines "alter @iin\[dc\] = $input" "op"
        lappend lines "let supply = -i(vcc)" "echo \"sinks_supply $input \$&supply\""
        set index 0
        foreach device $devices {
            incr index
            set instance [instance [lindex $device 0]]
            foreach parameter {vds vdss ids} {
                lappend lines "let $parameter$index = @$instance\[$parameter\]"
            }
            lappend lines "echo \"sinks_device $input $index \$&vds$index \$&vdss$index \$&ids$index\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# LOG

# Supply current at each operating point. A bias cell that sits on its zero-current
# state still has an operating point, so a run below the floor is refused.
proc sinks::log_supply {text input} {
    set live_floor $vce::live_floor
    set found [regexp -all -inline -line "^sinks_supply [string map {. \\.} $input] (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "no supply current at [current $input] in the ngspice log"
    }
    set supply [lindex $found 1]
    if {![vce::is_number $supply]} {
        error "supply current at [current $input] is not a number: $supply"
    }
    if {$supply < $live_floor} {
        error "supply current [format %.4g [expr {$supply * 1e3}]] mA at [current $input],\
            below the [format %g [expr {$live_floor * 1e3}]] mA of a live bias cell"
    }
    return $supply
}

# Takes the log, one input and the device count, and returns {vds vdss ids} per device, in order
proc sinks::log_values {text input count} {
    set values [dict create]
    set pattern "^sinks_device [string map {. \\.} $input] (\\d+) (\\S+) (\\S+) (\\S+)\\s*\$"
    foreach {-> index vds vdss ids} [regexp -all -inline -line $pattern $text] {
        dict set values $index [list $vds $vdss $ids]
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {
            error "no values for sink $index at [current $input] in the ngspice log"
        }
        foreach value [dict get $values $index] {
            if {![vce::is_number $value]} {
                error "values of sink $index at [current $input] are not numbers: [dict get $values $index]"
            }
        }
        lappend result [dict get $values $index]
    }
    return $result
}

# LEAST PICK

# Takes {label margin ...} and returns {label margin} of the smallest, its value as given
proc sinks::least {margins} {
    set best {}
    foreach {label margin} $margins {
        if {![vce::is_number $margin]} {
            error "margin of $label is not a number: $margin"
        }
        if {[llength $best] == 0 || $margin < [lindex $best 1]} {
            set best [list $label $margin]
        }
    }
    if {[llength $best] == 0} {
        error "no margin to compare"
    }
    return $best
}

# Takes {input {{name drain_net vds vdss ids} ...} ...} and returns the lines printed for signoff
proc sinks::report {results} {
    variable drain_nets
    set lines {}
    set every {}
    foreach {input rows} $results {
        set by_net [dict create]
        foreach row $rows {
            lassign $row name net vds vdss ids
            set margin [format %.6g [expr {$vds - $vdss}]]
            lappend lines [format "# %s %s %s: vds %.6g V, vdss %.6g V, margin %s V, id %.4g uA" \
                [current $input] $name $net $vds $vdss $margin [expr {$ids * 1e6}]]
            dict lappend by_net $net "$name $net" $margin
            lappend every "$name $net at [current $input]" $margin
        }
        foreach net $drain_nets {
            if {[dict exists $by_net $net]} {
                lassign [least [dict get $by_net $net]] label margin
                lappend lines "# [current $input] least on $net: [lindex $label 0] $margin V"
            }
        }
    }
    lassign [least $every] label margin
    lappend lines "# least $label" "sink_margin_v = $margin"
    return $lines
}

# RUN

proc sinks::main {} {
    variable inputs
    set header [file normalize [vce::setting SIGNOFF_HEADER]]
    set netlist [file normalize [vce::setting SIGNOFF_NETLIST]]
    set folder [file normalize [vce::setting SIGNOFF_DIR]]

    lassign [tia_sinks [vce::read_file $netlist]] ports devices

    set output [vce::simulate $folder sinks [deck $header $netlist $devices]]

    set results {}
    foreach input $inputs {
        set supply [log_supply $output $input]
        puts "# supply [format %.4f [expr {$supply * 1e3}]] mA at [current $input]"
        set rows {}
        foreach device $devices values [log_values $output $input [llength $devices]] {
            lappend rows [list {*}[lrange $device 0 1] {*}$values]
        }
        lappend results $input $rows
    }
    puts [join [report $results] "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch sinks::main message]} {
        puts stderr "sinks: $message"
        exit 1
    }
}
