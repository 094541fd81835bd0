namespace eval elavi::proof {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable configuration signoff/tia.toml     ;# where the bench entries are copied from
    variable benches {ac dc noise vce sinks}
    variable degeneration {MT RT M3 RS3 M4 RS4 M5 RS5 M6 RS6}
    variable grid 5e-9                          ;# rppd drawing grid, m
    variable whole 1e-6                         ;# relative, for a finger count
    variable ratio_rows {bandwidth noise}
    variable held {sink_headroom}               ;# stretch rows that a goal of signoff/tia.toml holds

    # TOML type of every key a [[bench]] may hold
    variable bench_keys {
        name string deck string command string cell string post string no_corners string
        minutes number may_fail strings as_printed strings
    }
    variable corner_keys {name string process string hbt string res string cap string vdd number temp number}
    variable spec_keys {
        name string figure string min number max number unit string about string cell string
        stretch boolean statistic string samples number reason string corners strings
    }

    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# VALUES AS WRITTEN

# A value of the base netlist as its mantissa and its scale, either a letter
# (240u) or an exponent (3.33e-6), so that a new value is written alike
proc elavi::proof::split_value {token} {
    if {![regexp {^(\d*\.?\d+)([eE][-+]?\d+|[fpnum])?$} $token -> mantissa suffix]} {
        error "$token is not a plain number"
    }
    list $mantissa $suffix
}

proc elavi::proof::scale {suffix} {
    variable scales
    if {$suffix eq ""} {
        return 1
    }
    if {[dict exists $scales $suffix]} {
        return [dict get $scales $suffix]
    }
    return 1$suffix
}

proc elavi::proof::number {token} {
    lassign [split_value $token] mantissa suffix
    expr {double($mantissa) * [scale $suffix]}
}

proc elavi::proof::written {value like} {
    set suffix [lindex [split_value $like] 1]
    set mantissa [format %.12g [expr {$value / [scale $suffix]}]]
    if {![regexp {^\d*\.?\d+$} $mantissa]} {
        error "$value can't be written in the style of $like"
    }
    return $mantissa$suffix
}

# INSTANCE LINES

proc elavi::proof::parameters {line} {
    set found [dict create]
    foreach {-> key value} [regexp -all -inline {(?:^|\s)(\w+)=(\S+)} $line] {
        if {[dict exists $found $key]} {
            error "$key is set twice in: $line"
        }
        dict set found $key $value
    }
    return $found
}

proc elavi::proof::parameter {line key} {
    set found [parameters $line]
    if {![dict exists $found $key]} {
        error "no $key= in: $line"
    }
    dict get $found $key
}

proc elavi::proof::with_parameter {line key value} {
    set text [written $value [parameter $line $key]]
    regsub "(^|\\s)$key=\\S+" $line "\\1$key=$text"
}

# Line index of each instance named, which must appear exactly once
proc elavi::proof::locate {lines names} {
    set where [dict create]
    set index 0
    foreach line $lines {
        set first [string toupper [lindex [regexp -inline {^\S+} $line] 0]]
        foreach name $names {
            if {$first ne [string toupper $name]} {
                continue
            }
            if {[dict exists $where $name]} {
                error "instance $name appears twice in the base netlist"
            }
            if {[string match +* [lindex $lines $index+1]]} {
                error "instance $name goes on over a + line, which is not edited"
            }
            dict set where $name $index
        }
        incr index
    }
    foreach name $names {
        if {![dict exists $where $name]} {
            error "instance $name is not in the base netlist"
        }
    }
    return $where
}

# NETLIST

# base_text with the record's values where it holds the reference's. A sink
# keeps its current density, so its fingers and its degeneration's width
# follow its current.
proc elavi::proof::netlist {record reference base_text} {
    variable degeneration
    variable grid
    variable whole
    elavi::sizing::check record $record
    elavi::sizing::check reference $reference
    set roles $elavi::sizing::roles

    set edits [dict create]
    dict for {class names} [dict get $roles nx] {
        foreach name $names {
            dict set edits X$name Nx [dict get $record nx $class]
        }
    }
    dict for {key names} [dict get $roles resistors] {
        foreach name $names {
            foreach dimension {w l} {
                dict set edits X$name $dimension [dict get $record resistors $key $dimension]
            }
        }
    }
    foreach dimension {w l} {
        dict set edits X[dict get $roles replica] $dimension [dict get $record replica $dimension]
    }

    set sinks [dict create]
    dict for {key transistor} [dict get $roles currents] {
        dict set sinks $key [list X$transistor X[dict get $degeneration $transistor]]
    }
    set lines [split $base_text \n]
    set where [locate $lines [concat [dict keys $edits] {*}[dict values $sinks]]]

    # sinks at their current density
    dict for {key pair} $sinks {
        lassign $pair transistor resistor
        set current [dict get $record currents $key]
        set line [lindex $lines [dict get $where $transistor]]
        set fingers [number [parameter $line ng]]
        set count [expr {$fingers * $current / [dict get $reference currents $key]}]
        set rounded [expr {round($count)}]
        if {$rounded < 1 || abs($count - $rounded) > $whole * $count} {
            error [format "sink %s (%s): %s A gives %.6g fingers, not a whole number" \
                $key $transistor $current $count]
        }
        dict set edits $transistor ng $rounded
        dict set edits $transistor w [expr {[number [parameter $line w]] / $fingers * $rounded}]
        set width [number [parameter [lindex $lines [dict get $where $resistor]] w]]
        dict set edits $resistor w [expr {round($width * $rounded / $fingers / $grid) * $grid}]
    }

    dict for {name values} $edits {
        set index [dict get $where $name]
        set line [lindex $lines $index]
        set found [parameters $line]
        if {[dict exists $found m] && [dict get $found m] ne "1"} {
            error "instance $name has m=[dict get $found m], and only m=1 is sized"
        }
        dict for {key value} $values {
            set line [with_parameter $line $key $value]
        }
        lset lines $index $line
    }
    join $lines \n
}

# CONFIGURATION

# Entries of a TOML array of tables that carry the name
proc elavi::proof::named {entries name} {
    set found {}
    foreach entry $entries {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            lappend found $entry
        }
    }
    return $found
}

proc elavi::proof::quoted {text} {
    if {[regexp {[\x00-\x1f]} $text]} {
        error "a control character in $text"
    }
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc elavi::proof::toml_value {kind value} {
    switch -- $kind {
        string { quoted $value }
        number {
            if {![string is double -strict $value]} {
                error "$value is not a number"
            }
            return $value
        }
        strings { return "\[[join [lmap item $value {quoted $item}] {, }]\]" }
        boolean {
            if {$value ni {true false}} {
                error "$value is not true or false"
            }
            return $value
        }
    }
}

proc elavi::proof::table_lines {header entry kinds what} {
    set lines [list $header]
    dict for {key value} $entry {
        if {![dict exists $kinds $key]} {
            error "$what: key $key is not one that is copied"
        }
        lappend lines "$key = [toml_value [dict get $kinds $key] $value]"
    }
    return $lines
}

# The bench entries named, and the [[spec]] rows of signoff/tia.toml on their
# figures, are copied, because a row such as sink_headroom stands beside its
# bench rather than in the limits file
proc elavi::proof::config {limits netlist crossings benches} {
    variable root
    variable configuration
    variable bench_keys
    variable corner_keys
    variable spec_keys

    set lines [list "include = [quoted $limits]" "" {[[cell]]} "name = \"tia\"" \
        "schematic = [quoted $netlist]" "layout = \"build/gds/tia.gds\"" "parasitics = \"rc\""]

    foreach crossing $crossings {
        if {[catch {dict size $crossing}]} {
            error "crossing $crossing is not a dict"
        }
        foreach key [dict keys $corner_keys] {
            if {![dict exists $crossing $key]} {
                error "crossing [dict get $crossing name] has no $key"
            }
        }
        lappend lines "" {*}[table_lines {[[corner]]} $crossing $corner_keys "crossing [dict get $crossing name]"]
    }

    set data [elavi::kit::limits [file join $root $configuration]]
    if {![dict exists $data bench]} {
        error "$configuration has no \[\[bench\]\]"
    }
    foreach name $benches {
        set matches [named [dict get $data bench] $name]
        if {[llength $matches] != 1} {
            error "$configuration holds [llength $matches] \[\[bench\]\] named $name, not one"
        }
        lappend lines "" {*}[table_lines {[[bench]]} [lindex $matches 0] $bench_keys "bench $name in $configuration"]
    }

    if {[dict exists $data spec]} {
        foreach spec [dict get $data spec] {
            set bench [lindex [split [dict get $spec figure] .] 0]
            if {$bench in $benches} {
                lappend lines "" {*}[table_lines {[[spec]]} $spec $spec_keys "row [dict get $spec name] in $configuration"]
            }
        }
    }
    return "[join $lines \n]\n"
}

# SIMULATION

# Entries of an array of tables in a configuration and the files it includes
proc elavi::proof::gathered {path key} {
    variable root
    set data [elavi::kit::limits $path]
    set found {}
    if {[dict exists $data include]} {
        foreach included [dict get $data include] {
            lappend found {*}[gathered [file join $root $included] $key]
        }
    }
    if {[dict exists $data $key]} {
        lappend found {*}[dict get $data $key]
    }
    return $found
}

proc elavi::proof::cases {path} {
    lmap entry [gathered $path corner] {dict get $entry name}
}

# The name signoff gives a configuration's runs
proc elavi::proof::run_name {path} {
    set data [elavi::kit::limits $path]
    if {![dict exists $data name]} {
        return [file rootname [file tail $path]]
    }
    set name [dict get $data name]
    if {[string first \$ $name] >= 0} {
        error "$path: a name with variables ($name) is not followed"
    }
    return $name
}

proc elavi::proof::tail {text} {
    join [lrange [split [string trimright $text \n] \n] end-14 end] \n
}

# Rows of one bench's values.csv as {values {row {where value}} units {row unit}}.
# A row given at only some of the cases is left out. A where of a row with
# parameters (vce at tt_27 ipp=400u) belongs to the case it begins with.
proc elavi::proof::values {path cases} {
    if {![file isfile $path]} {
        error "no values.csv at $path"
    }
    set values [dict create]
    set units [dict create]
    set seen [dict create]
    foreach item [elavi::compare::values_lines $path] {
        lassign $item number row where value unit netlist
        set case [lindex [split $where " "] 0]
        if {$case ni $cases} {
            error "$path:$number: $where is not one of the cases ([join $cases {, }])"
        }
        if {$netlist ne "schematic"} {
            error "$path:$number: $row at $where is from the $netlist netlist, not the schematic"
        }
        if {![elavi::spice::is_number $value]} {
            error "$path:$number: $row at $where is not a number: $value"
        }
        if {[dict exists $values $row $where]} {
            error "$path:$number: $row at $where a second time"
        }
        if {[dict exists $units $row] && [dict get $units $row] ne $unit} {
            error "$path:$number: $row in $unit here and in [dict get $units $row] before"
        }
        dict set values $row $where $value
        dict set units $row $unit
        dict set seen $case $row 1
    }
    if {![dict size $values]} {
        error "$path: no row"
    }
    foreach case $cases {
        if {![dict exists $seen $case]} {
            error "$path: nothing at $case"
        }
    }

    dict for {row -} $values {
        foreach case $cases {
            if {![dict exists $seen $case $row]} {
                set values [dict remove $values $row]
                set units [dict remove $units $row]
                break
            }
        }
    }
    dict create values $values units $units
}

# signoff sim exits with 1 both for a missed row and for a run that gave no
# value, so exit 1 is taken as a result only when every row it reports was
# measured and one of them was missed.
proc elavi::proof::only_misses {output} {
    set missed 0
    foreach line [split $output \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row \S+, (met|missed) on the schematic: } $line -> verdict]} {
            return 0
        }
        if {$verdict eq "missed"} {
            set missed 1
        }
    }
    return $missed
}

# Runs each bench at every case of the configuration on the schematic, from
# the project's root. Returns {values {row {case value}} units {row unit}
# seconds {bench wall time}}.
proc elavi::proof::run {config benches} {
    variable root
    set path [file join $root $config]
    set cases [cases $path]
    set name [run_name $path]

    set result [dict create values {} units {} seconds {}]
    foreach bench $benches {
        set values [file join $root build signoff $name.sim.$bench spec values.csv]
        file delete $values

        set start [clock milliseconds]
        set here [pwd]
        cd $root
        try {
            set status [catch {exec signoff sim $config $bench --schematic --samples 0 2>@1} output options]
        } finally {
            cd $here
        }
        if {$status} {
            lassign [dict get $options -errorcode] class code exit
            if {$class eq "POSIX" && $code eq "ENOENT"} {
                error "signoff is not on PATH"
            }
            if {$class ne "CHILDSTATUS"} {
                error "signoff sim $config $bench failed:\n[tail $output]"
            }
            regsub {\n?child process exited abnormally$} $output "" output
            if {$exit != 1 || ![only_misses $output]} {
                error "signoff sim $config $bench failed with exit $exit:\n[tail $output]"
            }
        }
        dict set result seconds $bench [expr {([clock milliseconds] - $start) / 1000.0}]

        set read [values $values $cases]
        dict for {row cells} [dict get $read values] {
            if {[dict exists $result values $row]} {
                error "row $row is printed by two benches"
            }
            dict set result values $row $cells
            dict set result units $row [dict get $read units $row]
        }
    }
    return $result
}

# TABLE

proc elavi::proof::limit {spec} {
    set texts {}
    if {[dict exists $spec min]} {
        lappend texts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend texts "at most [dict get $spec max]"
    }
    set text [join $texts " and "]
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Distance to the nearer limit, positive when it is met
proc elavi::proof::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# simulated is the result of run, predicted row -> case -> value, and specs
# the [[spec]] entries of the configuration with its includes
proc elavi::proof::table {simulated predicted specs} {
    variable ratio_rows
    set lines [list "| Row | Case | Simulated | Unit | Limit | Margin | Predicted | Error | Ratio |" \
        "|---|---|---|---|---|---|---|---|---|"]
    dict for {row cells} [dict get $simulated values] {
        set matches [named $specs $row]
        if {[llength $matches] != 1} {
            error "[llength $matches] \[\[spec\]\] rows are named $row, not one"
        }
        set spec [lindex $matches 0]
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "row $row has neither min nor max"
        }
        dict for {case value} $cells {
            set fields [list $row $case $value [dict get $simulated units $row] [limit $spec] \
                [format %.4g [margin $spec $value]]]
            if {[dict exists $predicted $row $case]} {
                set guess [dict get $predicted $row $case]
                lappend fields [format %.4g $guess] [format %+.4g [expr {$guess - $value}]]
                if {$row in $ratio_rows} {
                    lappend fields [format %.4f [expr {$guess / double($value)}]]
                } else {
                    lappend fields ""
                }
            } else {
                lappend fields "" "" ""
            }
            lappend lines "| [join $fields { | }] |"
        }
    }
    return "[join $lines \n]\n"
}

# The sizing's figures keyed as the table's rows and cases
proc elavi::proof::predicted {figures} {
    set predicted [dict create]
    dict for {name item} $figures {
        set values [dict get $item values]
        foreach {row figure} {transimpedance zt_dbohm bandwidth bw_ghz group_delay gd_var_ps noise in_avg_pa
                sensitivity sens_uapp supply_current idd_ma sink_headroom sink_margin_v} {
            dict set predicted $row $name [dict get $values $figure]
        }
        dict set predicted vce "$name ipp=0" [dict get $values vce_idle_v]
        dict set predicted vce "$name ipp=400u" [dict get $values vce_peak_v]
    }
    return $predicted
}

# Binding rows missed, as {key row case value}, the key as signoff/pending
# lists them (proof:CASE:ROW, the case without its parameter)
proc elavi::proof::misses {simulated specs} {
    variable held
    set misses {}
    dict for {row cells} [dict get $simulated values] {
        set spec [lindex [named $specs $row] 0]
        if {[dict exists $spec stretch] && [dict get $spec stretch] && $row ni $held} {
            continue
        }
        dict for {case value} $cells {
            if {[margin $spec $value] < 0} {
                lappend misses [list proof:[lindex $case 0]:$row $row $case $value]
            }
        }
    }
    return $misses
}

proc elavi::proof::listed {path} {
    set keys {}
    foreach line [split [elavi::spice::read_file $path] \n] {
        if {[regexp {^(proof:\S+)} $line -> key]} {
            lappend keys $key
        }
    }
    return [lsort -unique $keys]
}
