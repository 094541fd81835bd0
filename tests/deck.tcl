# Runs a bench deck from benches/ on a case netlist in its own folder under the test's
# temporary directory, and returns the figures it printed as a dict. A title line, vdd and
# an include of the case go in front of the deck's own lines, as signoff puts them. ngspice's
# errors are judged by the engine runner's rules.
source [file join [file dirname [file normalize [info script]]] .. lib elavi spice.tcl]

proc run_deck {bench case {edit {}}} {
    global root
    set name [file rootname [file tail $bench]]_[file rootname [file tail $case]]
    set work [file join [tcltest::temporaryDirectory] $name]
    file delete -force $work
    file mkdir $work
    set fd [open [file join $root $bench]]
    set lines [split [string trimright [read $fd] \n] \n]
    close $fd
    if {$edit ne ""} {
        set lines [split [string map $edit [join $lines \n]] \n]
    }
    set deck [open [file join $work run.sp] w]
    puts $deck [lindex $lines 0]
    puts $deck ".param vdd=3.3"
    puts $deck ".include [file join $root $case]"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck

    # Standard error goes to a file of its own: ngspice buffers its standard output and not its
    # standard error, so in one stream a note can land inside a printed figure
    set err [file join $work run.err]
    if {[catch {exec ngspice -b [file join $work run.sp] 2> $err} log]} {
        error "ngspice failed: $log"
    }
    set fd [open $err]
    set errors [read $fd]
    close $fd
    set found [elavi::spice::log_errors "$errors\n$log"]
    if {[llength $found]} {
        error "ngspice error: [lindex $found 0]"
    }
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    if {[regexp -line {^reference point at (\S+) Hz$} $log -> reference]} {
        dict set figures reference_hz $reference
    }
    if {[regexp -line {^sweep from (\S+) to (\S+) Hz, (\d+) points$} $log -> first last count]} {
        dict set figures sweep_first $first
        dict set figures sweep_last $last
        dict set figures sweep_points $count
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc clear_decks {bench} {
    set stem [file rootname [file tail $bench]]
    foreach folder [glob -nocomplain -directory [tcltest::temporaryDirectory] ${stem}_*] {
        file delete -force $folder
    }
}
