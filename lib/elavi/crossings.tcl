namespace eval elavi::crossings {
    variable keys {mos res cap hbt dio temp vdd}
    variable processes {tt ss ff sf fs}
    variable sections {typ bcs wcs}
    variable temp_range {-40 125}       ;# C, the specification's
    variable vdd_range {3.135 3.465}    ;# V, 3.3 V +/- 5 %
}

# CHECKS

proc elavi::crossings::within {path name key value range unit} {
    lassign $range low high
    if {![elavi::spice::is_number $value] || $value < $low || $value > $high} {
        error "$path: crossing $name: $key $value is not a number from $low to $high $unit"
    }
}

proc elavi::crossings::check {path limits corners name values} {
    variable keys
    variable processes
    variable sections
    variable temp_range
    variable vdd_range

    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "$path: crossing name $name must be a lower-case letter followed by lower-case letters, digits or underscores"
    }
    if {$name in $corners} {
        error "$path: crossing $name has the name of a corner of $limits"
    }
    if {[catch {dict size $values} size]} {
        error "$path: crossing $name is not a list of keys and values: $values"
    }
    if {[llength $values] != 2 * $size} {
        error "$path: crossing $name gives a key twice: $values"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path: crossing $name has no $key"
        }
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            error "$path: crossing $name: unknown key $key (the keys are [join $keys {, }])"
        }
    }

    set process [dict get $values mos]
    if {$process ni $processes} {
        error "$path: crossing $name: mos $process is not one of [join $processes {, }]"
    }
    foreach key {res cap hbt} {
        if {[dict get $values $key] ni $sections} {
            error "$path: crossing $name: $key [dict get $values $key] is not one of [join $sections {, }]"
        }
    }

    # A crossing goes to signoff as a [[corner]], which has no diode key, so
    # the diode section must be the one that signoff takes for the process
    set loaded [dict get [elavi::kit::sections [dict create process $process res typ cap typ hbt typ]] cornerDIO.lib]
    if {"dio_[dict get $values dio]" ne $loaded} {
        error "$path: crossing $name: dio [dict get $values dio], but signoff loads $loaded with mos $process"
    }

    within $path $name temp [dict get $values temp] $temp_range C
    within $path $name vdd [dict get $values vdd] $vdd_range V
}

# READING

# Returns the crossings as an ordered dict of name to {mos res cap hbt dio temp
# vdd}, in the file's order. The file is read as the sizing record is.
proc elavi::crossings::read {path limits} {
    if {![file isfile $path]} {
        error "$path: no crossings file there"
    }
    set record [elavi::sizing::load $path]
    foreach variable [dict keys $record] {
        if {$variable ne "crossings"} {
            error "$path: only dict set crossings is read, not dict set $variable"
        }
    }
    if {![dict exists $record crossings]} {
        error "$path: no crossing"
    }
    set crossings [dict get $record crossings]
    set corners [elavi::kit::corners $limits]
    dict for {name values} $crossings {
        check $path $limits $corners $name $values
    }
    return $crossings
}
