# Runs every tests/*.test in its own tclsh and sums tcltest's counts.
# A test listed in signoff/pending as test:FILE:NAME is a listed miss: its
# failure is printed and not counted, and it fails the run once it passes.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
set misses {}

set listed [dict create]
set handle [open [file join $here .. signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^test:(\S+):(\S+)\s+(.*)$} $line -> file name reason]} {
        dict set listed $file:$name $reason
    }
}
close $handle

# Passed tests are printed too, so that a listed miss that now passes is seen
set env(TCLTEST_OPTIONS) {-verbose {body pass error}}

set seen {}
# A folder under tests/ may be named, for the files that need a built project
set folder [expr {[llength $argv] ? [file join $here [lindex $argv 0]] : $here}]
foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    set stem [file rootname $name]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    if {$total == 0 || $skip > 0} {
        lappend broken $name
    }
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend seen $stem:$test
        if {[dict exists $listed $stem:$test]} {
            lappend misses $stem:$test
            incr fail -1
        }
    }
    foreach {-> test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        lappend seen $stem:$test
        if {[dict exists $listed $stem:$test]} {
            puts "$stem:$test passes now: take its row off signoff/pending"
            incr fail
        }
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken $name
        incr failed
    }
}

set stems [lmap file [glob -directory $folder *.test] {file rootname [file tail $file]}]
set known [lmap file [glob -directory $here *.test */*.test] {file rootname [file tail $file]}]
foreach key [dict keys $listed] {
    set stem [lindex [split $key :] 0]
    if {$stem ni $known} {
        puts "test:$key is listed in signoff/pending but no such test file exists"
        incr failed
    } elseif {$stem in $stems && $key ni $seen} {
        puts "test:$key is listed in signoff/pending but no such test ran"
        incr failed
    }
}
foreach name $broken {
    puts "$name: no summary, a skip, no test or a crash"
}
foreach key $misses {
    puts "listed miss test:$key: [dict get $listed $key]"
}
puts "$passed passed, $failed failed, [llength $misses] listed misses"
exit [expr {$failed > 0 || [llength $broken] > 0}]
