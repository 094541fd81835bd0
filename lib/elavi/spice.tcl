namespace eval elavi::spice {
    # ngspice's own defaults, written out so that a new default can't move a result.
    # ngspice raises an itl1 below 100 to 100, so a smaller one has no effect.
    variable limits {itl1 100 itl2 50 itl4 10 gminsteps 1 srcsteps 1}

    variable error_patterns {
        {\mError\M} {\mERROR\M} {\merror:} {^\s*Fatal} {simulation\(s\) aborted} {Timestep too small}
        {(?i)singular matrix} {(?i)no convergence} {(?i)iteration limit} {DC solution failed}
        {could not be simulated} {interrupted due to error} {(?i)undefined parameter}
        {(?i)unknown (parameter|subckt|model)} {can't find model} {(?i)could not find}
        {not a valid .* line} {unrecognized parameter} {no such (vector|command)}
        {is not available} {Too (few|many) parameters} {(?i)limit \S+ should be}
    }

    variable calls 0
    variable finished
    variable outcome
}

# ENVIRONMENT

# nproc takes OMP_NUM_THREADS and OMP_THREAD_LIMIT as a cap, and the runner
# sets one thread for each ngspice run anyway, so only the affinity counts
proc elavi::spice::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        error "can't count the cores this process may use: $count"
    }
    return $count
}

proc elavi::spice::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc elavi::spice::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# JOB OPTIONS

# Returns the job as a dict: folder deck osdi expect seed
proc elavi::spice::job {folder deck options} {
    set job [dict create folder [file normalize $folder] deck $deck osdi {} expect {} seed 1]
    if {[llength $options] % 2} {
        error "$folder: option [lindex $options end] has no value"
    }
    foreach {option value} $options {
        switch -- $option {
            -osdi {
                dict set job osdi [lmap path $value {file normalize $path}]
            }
            -expect {
                dict set job expect $value
            }
            -seed {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$folder: seed $value is not a whole number of 1 or more"
                }
                dict set job seed $value
            }
            default {
                error "$folder: unknown option $option, not one of -osdi, -expect, -seed"
            }
        }
    }
    foreach path [dict get $job osdi] {
        if {[string first ' $path] >= 0} {
            error "$folder: osdi path $path holds a quote, which .spiceinit can't carry"
        }
    }
    check_deck $folder $deck
    return $job
}

proc elavi::spice::check_deck {folder deck} {
    set lines [split [string trimright $deck] "\n"]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$folder: the deck has no title line"
    }
    if {[llength $lines] < 2 || [string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "$folder: the deck does not end with .end"
    }
}

# FOLDER

proc elavi::spice::options_line {seed} {
    variable limits
    set words [list .options seed=$seed]
    dict for {name value} $limits {
        lappend words $name=$value
    }
    return [join $words]
}

proc elavi::spice::prepare {job} {
    set folder [dict get $job folder]
    file mkdir $folder
    foreach name {values.txt deck.log deck.err} {
        file delete [file join $folder $name]
    }

    set lines [split [dict get $job deck] "\n"]
    set lines [linsert $lines 1 [options_line [dict get $job seed]]]
    write_file [file join $folder deck.sp] "[string trimright [join $lines "\n"]]\n"

    set init [list "set num_threads=1" "set numdgt=10"]
    foreach path [dict get $job osdi] {
        lappend init "osdi '$path'"
    }
    write_file [file join $folder .spiceinit] "[join $init "\n"]\n"
}

# RUN

# The shell takes the folder as its working directory, so the interpreter's own stays where it is
proc elavi::spice::start {call index folder} {
    variable outcome
    set script {cd "$1" || exit 1; export OMP_NUM_THREADS=1; exec ngspice -b deck.sp < /dev/null}
    if {[catch {
        set log [open [file join $folder deck.log] w]
        set pipe [open |[list sh -c $script sh $folder 2> [file join $folder deck.err]] r]
    } message]} {
        if {[info exists log]} {
            close $log
        }
        set outcome($call,$index) [list 1 "can't start ngspice: $message" NONE]
        stopped $call $index
        return
    }
    chan configure $pipe -blocking 0 -translation binary
    chan configure $log -translation binary
    chan copy $pipe $log -command [list [namespace current]::ended $call $index $pipe $log]
}

# A copy that fails stops ngspice, so the blocking close can't wait on a full pipe
proc elavi::spice::ended {call index pipe log bytes {message ""}} {
    variable outcome
    catch {close $log}
    if {$message ne ""} {
        catch {exec kill {*}[pid $pipe]}
    }
    chan configure $pipe -blocking 1
    set status [catch {close $pipe} closed options]
    if {$message ne ""} {
        set outcome($call,$index) [list 1 "standard output was cut: $message" NONE]
    } elseif {$status} {
        set outcome($call,$index) [list 1 $closed [dict get $options -errorcode]]
    } else {
        set outcome($call,$index) [list 0 "" NONE]
    }
    stopped $call $index
}

proc elavi::spice::stopped {call index} {
    variable finished
    lappend finished($call) $index
}

proc elavi::spice::exit_problem {outcome} {
    lassign $outcome status message code
    if {!$status} {
        return ""
    }
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return "ngspice exited with code [lindex $code 2]"
        }
        CHILDKILLED {
            return "ngspice was killed by [lindex $code 2]"
        }
        default {
            return $message
        }
    }
}

# CHECKS

# A singular matrix met while dynamic gmin stepping searches for the operating
# point is part of that search when the stepping completes; VBIC's self-heating
# node puts such a step in most runs at 125 C. One anywhere else, or in a
# stepping that fails, is an error.
proc elavi::spice::log_errors {text} {
    variable error_patterns
    set found {}
    set searching 0
    set held {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^Note: Starting dynamic gmin stepping} $line]} {
            set searching 1
            set held {}
            continue
        }
        if {$searching && [regexp {^Note: Dynamic gmin stepping completed} $line]} {
            set searching 0
            set held {}
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                if {$searching && [regexp {(?i)singular matrix} $line]} {
                    lappend held $line
                } elseif {$line ni $found} {
                    lappend found $line
                }
                break
            }
        }
        if {$searching && [regexp {(?i)stepping failed} $line]} {
            set searching 0
            foreach kept $held {
                if {$kept ni $found} {
                    lappend found $kept
                }
            }
            set held {}
        }
    }
    foreach kept $held {
        if {$kept ni $found} {
            lappend found $kept
        }
    }
    return $found
}

# A finite decimal number, as ngspice and format print it
proc elavi::spice::is_number {text} {
    expr {[regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text] && abs($text) < 1e300}
}

# Reads the text of values.txt into a dict name -> double
proc elavi::spice::parse_values {text} {
    if {$text eq ""} {
        error "values.txt is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "values.txt ends inside a line: [lindex [split $text "\n"] end]"
    }
    set values [dict create]
    set number 0
    foreach line [split [string range $text 0 end-1] "\n"] {
        incr number
        if {![regexp {^([^=\s]+)\s*=(.*)$} [string trim $line] -> name value]} {
            error "values.txt line $number is not name = value: $line"
        }
        set value [string trim $value]
        if {![is_number $value]} {
            error "values.txt line $number: $name is not a real number: $value"
        }
        if {[dict exists $values $name]} {
            error "values.txt line $number gives $name a second time"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Returns the values of a finished run, or fails with a message that names the folder
proc elavi::spice::result {job outcome} {
    set folder [dict get $job folder]
    set log [file join $folder deck.log]
    set err [file join $folder deck.err]
    set output [expr {[file exists $log] ? [read_file $log] : ""}]
    set errors [expr {[file exists $err] ? [read_file $err] : ""}]

    set problems {}
    set problem [exit_problem $outcome]
    if {$problem ne ""} {
        lappend problems $problem
    }
    set found [concat [log_errors $errors] [log_errors $output]]
    if {[llength $found]} {
        lappend problems "ngspice reported: [join [lrange $found 0 2] " / "]"
    }
    if {[llength $problems]} {
        error "$folder: [join $problems {; }] (see deck.log and deck.err)"
    }

    set path [file join $folder values.txt]
    if {![file exists $path]} {
        error "$folder: ngspice wrote no values.txt"
    }
    if {[catch {parse_values [read_file $path]} message]} {
        error "$folder: $message"
    }
    set values $message
    foreach name [dict get $job expect] {
        if {![dict exists $values $name]} {
            error "$folder: values.txt has no $name"
        }
    }
    return $values
}

# Runs every job and returns a list of {status result}, in job order
proc elavi::spice::schedule {jobs workers} {
    variable calls
    variable finished
    variable outcome
    set call [incr calls]
    set finished($call) {}
    set count [llength $jobs]

    set next 0
    while {[llength $finished($call)] < $count} {
        while {$next < $count && $next - [llength $finished($call)] < $workers} {
            start $call $next [dict get [lindex $jobs $next] folder]
            incr next
        }
        if {[llength $finished($call)] < $count} {
            vwait [namespace current]::finished($call)
        }
    }

    set results {}
    for {set index 0} {$index < $count} {incr index} {
        set status [catch {result [lindex $jobs $index] $outcome($call,$index)} value]
        lappend results [list $status $value]
        unset outcome($call,$index)
    }
    unset finished($call)
    return $results
}

proc elavi::spice::jobs {items} {
    set jobs {}
    set folders {}
    foreach item $items {
        if {[llength $item] < 2} {
            error "a job needs a folder and a deck: $item"
        }
        set job [job [lindex $item 0] [lindex $item 1] [lrange $item 2 end]]
        set folder [dict get $job folder]
        if {$folder in $folders} {
            error "$folder holds more than one deck"
        }
        lappend folders $folder
        lappend jobs $job
    }
    return $jobs
}

# COMMANDS

proc elavi::spice::run {folder deck args} {
    set jobs [jobs [list [list $folder $deck {*}$args]]]
    prepare [lindex $jobs 0]
    lassign [lindex [schedule $jobs 1] 0] status value
    if {$status} {
        error $value
    }
    return $value
}

proc elavi::spice::run_many {items args} {
    set values {}
    set failures {}
    foreach outcome [run_each $items {*}$args] {
        lassign $outcome status value
        if {$status} {
            lappend failures $value
        }
        lappend values $value
    }
    if {[llength $failures]} {
        error "[llength $failures] of [llength $items] ngspice runs failed:\n[join $failures "\n"]"
    }
    return $values
}

# As run_many, but each run's {status values-or-message}, in job order, and no error for a failed run
proc elavi::spice::run_each {items args} {
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    set workers ""
    foreach {option value} $args {
        if {$option ne "-workers"} {
            error "unknown option $option, not -workers"
        }
        if {![string is integer -strict $value] || $value < 1} {
            error "workers $value is not a whole number of 1 or more"
        }
        set workers $value
    }
    if {$workers eq ""} {
        set workers [cores]
    }

    set jobs [jobs $items]
    foreach job $jobs {
        prepare $job
    }
    schedule $jobs $workers
}
