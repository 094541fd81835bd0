namespace eval elavi::sizing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable parts {nx resistors replica currents}
    variable nx_range {1 10}
    variable seconds 2                  ;# the child's time limit

    # The instances of tia that each key of the record sizes
    variable roles {
        nx {
            input             {T1 T2}
            load_diode        {D1 D2}
            feedback_follower {T3 T4}
            output_follower   {T5 T6}
            output_diode      {D5 D6}
            ptat_q1           Q1
            ptat_q2           Q2
            helper            QH
            helper_diode      DH
            stack_diode       {DS1 DS2}
        }
        resistors {
            rc {RC1 RC2}
            rf {RF1 RF2}
            r3 {R3 R4}
            r5 {R5 R6}
        }
        replica CR
        currents {
            tail            MT
            feedback_sink_1 M3
            feedback_sink_2 M4
            output_sink_1   M5
            output_sink_2   M6
        }
    }
    variable models {nx npn13G2 resistors rppd replica cap_cmim}

    variable entries
}

proc elavi::sizing::path {} {
    variable root
    return [file join $root design tia sizing.tcl]
}

# READING

# The child's only way to write is dict set, which lands here, so a key set
# twice is caught instead of the later line winning unseen.
proc elavi::sizing::entry {child args} {
    variable entries
    if {[lindex $args 0] ne "set" || [llength $args] < 4} {
        error "only dict set NAME KEY ?KEY ...? VALUE is read, not dict [join $args]"
    }
    set keys [lrange $args 1 end-1]
    if {[dict exists $entries($child) {*}$keys]} {
        error "key [join $keys] is set twice"
    }
    dict set entries($child) {*}$keys [lindex $args end]
    return
}

# Each command runs on its own, so an error names the line it starts on
proc elavi::sizing::evaluate {path child text} {
    set command ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set first $number
        }
        append command $line \n
        if {[info complete $command] && ![regexp {(^|[^\\])(\\\\)*\\$} $line]} {
            if {[catch {$child eval $command} message]} {
                error "$path line $first: $message"
            }
            set command ""
        }
    }
    if {[string trim $command] ne ""} {
        error "$path line $first: the command is not closed (a brace, bracket or quote is missing)"
    }
}

proc elavi::sizing::load {path} {
    variable entries
    variable seconds
    if {![file isfile $path]} {
        error "$path: no sizing record there"
    }
    set text [elavi::spice::read_file $path]

    set child [interp create -safe]
    set entries($child) [dict create]
    try {
        set before [$child eval {info vars}]
        interp alias $child dict {} [namespace current]::entry $child
        # A loop in the file would hang the engine
        interp limit $child time -seconds [expr {[clock seconds] + $seconds}]
        evaluate $path $child $text
        foreach name [$child eval {info vars}] {
            if {$name ni $before} {
                error "$path: variable $name is set outside dict set, and only dict set is read"
            }
        }
        return $entries($child)
    } finally {
        unset entries($child)
        interp delete $child
    }
}

# CHECKS

proc elavi::sizing::keys_of {path name value expected} {
    if {[catch {dict size $value}]} {
        error "$path: key $name is not a list of keys and values: $value"
    }
    foreach key $expected {
        if {![dict exists $value $key]} {
            error "$path: key [string trim "$name $key"] is missing"
        }
    }
    foreach key [dict keys $value] {
        if {$key ni $expected} {
            error "$path: unknown key [string trim "$name $key"]"
        }
    }
}

proc elavi::sizing::positive {path name value} {
    if {![elavi::spice::is_number $value] || $value <= 0} {
        error "$path: key $name is $value, not a positive number"
    }
}

proc elavi::sizing::check {path record} {
    variable parts
    variable roles
    variable nx_range
    keys_of $path "" $record $parts

    set nx [dict get $record nx]
    keys_of $path nx $nx [dict keys [dict get $roles nx]]
    lassign $nx_range low high
    dict for {key value} $nx {
        if {![regexp {^[1-9][0-9]*$} $value] || $value < $low || $value > $high} {
            error "$path: key nx $key is $value, not a whole number from $low to $high"
        }
    }

    set resistors [dict get $record resistors]
    keys_of $path resistors $resistors [dict keys [dict get $roles resistors]]
    dict for {key size} $resistors {
        keys_of $path "resistors $key" $size {w l}
        dict for {dimension value} $size {
            positive $path "resistors $key $dimension" $value
        }
    }

    set replica [dict get $record replica]
    keys_of $path replica $replica {w l}
    dict for {dimension value} $replica {
        positive $path "replica $dimension" $value
    }

    set currents [dict get $record currents]
    keys_of $path currents $currents [dict keys [dict get $roles currents]]
    dict for {key value} $currents {
        positive $path "currents $key" $value
    }
}

# Returns the record as a dict of nx, resistors, replica and currents
proc elavi::sizing::read {path} {
    set record [load $path]
    check $path $record
    return $record
}
