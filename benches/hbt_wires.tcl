source [file join [file dirname [file normalize [info script]]] vce.tcl]

namespace eval hbt_wires {
    variable benches [file dirname [file normalize [info script]]]

    # Wires estimated from the drawn layout: role, base net, emitter net (empty for any),
    # base and emitter wire in Ohm
    variable wires {
        t1 in  {}   3.24 0.68
        t2 inr {}   2.21 0.68
        t5 f1  outn 7.45 3.11
        t6 f2  outp 7.45 3.11
    }

    # The bias cell's Q1 emitter stays on vss: its landing on the rail moves the supply current
    # by 0.007 mA at tt_27, which neither deck measures.

    variable figures {
        ac {zt_dbohm bw_ghz gd_var_ps gd_var_lf_ps}
        noise {in_avg_pa sens_uapp}
    }
    variable differences {d_zt_db zt_dbohm d_bw_ghz bw_ghz d_gd_ps gd_var_ps d_noise_pa in_avg_pa}
}

# NETLIST PARSING

# What picks a role out, such as "base on f1 and emitter on outn (T5)"
proc hbt_wires::describe {role} {
    variable wires
    set index [lsearch -exact $wires $role]
    lassign [lrange $wires $index+1 $index+2] base emitter
    set text "base on $base"
    if {$emitter ne ""} {
        append text " and emitter on $emitter"
    }
    return "$text ([string toupper $role])"
}

# Returns {role {number name collector base emitter substrate} ...} for T1, T2, T5 and T6
proc hbt_wires::devices {text} {
    variable wires
    lassign [vce::tia_cell $text] cells ports
    set found [dict create]
    foreach {role base emitter base_ohms emitter_ohms} $wires {
        dict set found $role {}
    }
    foreach instance [vce::instances $cells tia "" [dict create] {} npn13G2] {
        lassign $instance number name path nodes
        if {[llength $nodes] != 4} {
            error "line $number: npn13G2 instance $name has [llength $nodes] nodes, not 4"
        }
        foreach {role base emitter base_ohms emitter_ohms} $wires {
            if {[vce::base_net [lindex $nodes 1]] ne $base} {
                continue
            }
            if {$emitter ne "" && [vce::base_net [lindex $nodes 2]] ne $emitter} {
                continue
            }
            if {$path ne $name} {
                error "line $number: $path has its [describe $role] inside a nested cell"
            }
            dict lappend found $role [list $number $name {*}$nodes]
        }
    }
    dict for {role matches} $found {
        if {[llength $matches] == 0} {
            error "no npn13G2 with its [describe $role] in .subckt tia"
        }
        if {[llength $matches] > 1} {
            set names [lmap match $matches {lindex $match 1}]
            error "[llength $matches] npn13G2 with their [describe $role]: [join $names {, }]"
        }
        dict set found $role [lindex $matches 0]
    }
    return $found
}

# NETLIST COPY

# The element lines of the wires at one device and its line with the new inner nodes
proc hbt_wires::wired_lines {role line base_ohms emitter_ohms} {
    set words [vce::words $line]
    set base [lindex $words 2]
    set emitter [lindex $words 3]
    lset words 2 wire_${role}_base
    lset words 3 wire_${role}_emitter
    return [list [join $words] \
        "Rwire_${role}_base wire_${role}_base $base $base_ohms" \
        "Rwire_${role}_emitter wire_${role}_emitter $emitter $emitter_ohms"]
}

# The netlist with each device's line rewritten in place and its wires after it. The
# continuation lines of a rewritten device are dropped, and comments between them are kept.
proc hbt_wires::wired {text found} {
    variable wires
    foreach {role base emitter base_ohms emitter_ohms} $wires {
        foreach name [list wire_${role}_base wire_${role}_emitter rwire_${role}_base rwire_${role}_emitter] {
            if {[regexp -nocase "(^|\\s)${name}(\\s|\$)" $text]} {
                error "$name is already in the netlist"
            }
        }
    }

    set logical [vce::logical_lines $text]
    set starts [lmap entry $logical {lindex $entry 0}]
    set physical [split [string map {"\r" ""} $text] "\n"]
    set replaced [dict create]
    set dropped {}
    foreach {role base emitter base_ohms emitter_ohms} $wires {
        set number [lindex [dict get $found $role] 0]
        set index [lsearch -exact -integer $starts $number]
        set line [lindex $logical $index 1]
        dict set replaced $number [wired_lines $role $line $base_ohms $emitter_ohms]
        set next [expr {$index + 1 < [llength $starts] ? [lindex $starts $index+1] : [llength $physical] + 1}]
        for {set later [expr {$number + 1}]} {$later < $next} {incr later} {
            if {[string index [string trim [lindex $physical $later-1]] 0] eq "+"} {
                lappend dropped $later
            }
        }
    }

    set lines {}
    set number 0
    foreach line $physical {
        incr number
        if {[dict exists $replaced $number]} {
            lappend lines {*}[dict get $replaced $number]
        } elseif {$number ni $dropped} {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# DECKS AND FIGURES

# A bench deck with its title first, then the models and the netlist
proc hbt_wires::deck {bench header netlist} {
    variable benches
    set lines [split [vce::read_file [file join $benches $bench.sp]] "\n"]
    set title [lindex $lines 0]
    if {[string index $title 0] ne "*"} {
        error "$bench.sp has no title line"
    }
    return [join [list $title ".include \"$header\"" ".include \"$netlist\"" {*}[lrange $lines 1 end]] "\n"]
}

# Takes a log and the figure names and returns {name value ...}, each printed exactly once
proc hbt_wires::log_figures {text names label} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "no $name in the $label log"
        }
        if {[llength $found] > 2} {
            error "$name printed [expr {[llength $found] / 2}] times in the $label log"
        }
        set value [lindex $found 1]
        if {![vce::is_number $value]} {
            error "$name of the $label log is not a number: $value"
        }
        lappend values $name $value
    }
    return $values
}

# Takes {name value ...} of the extracted netlist and of the copy and returns the printed lines
proc hbt_wires::report {extracted copy} {
    variable differences
    set lines [list "# extracted: [join [lmap {name value} $extracted {string cat $name " " $value}] {, }]"]
    foreach {name value} $copy {
        lappend lines "$name = $value"
    }
    foreach {difference name} $differences {
        set change [expr {[dict get $copy $name] - [dict get $extracted $name]}]
        lappend lines "$difference = [format %.6g $change]"
    }
    return $lines
}

# One line for each device: its name and the wires put at its pins
proc hbt_wires::listing {found} {
    variable wires
    set lines {}
    foreach {role base emitter base_ohms emitter_ohms} $wires {
        lassign [dict get $found $role] number name collector base_node emitter_node
        lappend lines "# [string toupper $role] $name: base $base_node + $base_ohms Ohm, emitter $emitter_node + $emitter_ohms Ohm"
    }
    return $lines
}

# RUN

proc hbt_wires::main {} {
    set header [file normalize [vce::setting SIGNOFF_HEADER]]
    set extracted [file normalize [vce::setting SIGNOFF_NETLIST]]
    set folder [file normalize [vce::setting SIGNOFF_DIR]]
    if {[catch {vce::read_file $extracted} text]} {
        error "can't read the netlist: $text"
    }

    set found [devices $text]
    set copy [file join $folder hbt_wires.spice]
    set handle [open $copy w]
    puts -nonewline $handle [wired $text $found]
    close $handle
    puts [join [listing $found] "\n"]

    variable figures
    set results [dict create extracted {} wires {}]
    foreach {label netlist} [list extracted $extracted wires $copy] {
        foreach {bench names} $figures {
            set output [vce::simulate $folder ${bench}_$label [deck $bench $header $netlist]]
            dict lappend results $label {*}[log_figures $output $names "${bench}_$label"]
        }
    }
    puts [join [report [dict get $results extracted] [dict get $results wires]] "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch hbt_wires::main message]} {
        puts stderr "hbt_wires: $message"
        exit 1
    }
}
