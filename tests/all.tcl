# Runs every tests/*.test in its own tclsh and sums tcltest's counts
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    if {$total == 0 || $skip > 0} {
        lappend broken $name
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken $name
        incr failed
    }
}

foreach name $broken {
    puts "$name: no summary, a skip, no test or a crash"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
