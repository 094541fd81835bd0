package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
source [file join $here .. lib elavi spice.tcl]

# Every run must stand without a start-up file or a kit of the user's
set work [file join [temporaryDirectory] spice]
file delete -force $work
file mkdir [file join $work home]
set env(HOME) [file join $work home]
foreach name {PDK PDK_ROOT SPICE_USERINIT_DIR} {
    unset -nocomplain env($name)
}

# Stand-in ngspice first on PATH
set stub_bin [file join $work bin]
file mkdir $stub_bin
file link -symbolic [file join $stub_bin ngspice] [file join $here cases spice_stub.sh]
set real_path $env(PATH)
set stub_path "$stub_bin:$real_path"

proc case_text {name} {
    elavi::spice::read_file [file join $::here cases $name]
}

proc folder {name} {
    file join $::work $name
}

proc stub_deck {args} {
    set lines [list "* stand-in run"]
    foreach line $args {
        lappend lines "* stub: $line"
    }
    lappend lines ".end"
    return "[join $lines "\n"]\n"
}

# Runs with the stand-in ngspice
proc stub_run {name args} {
    set ::env(PATH) $::stub_path
    try {
        elavi::spice::run [folder $name] [stub_deck {*}$args]
    } finally {
        set ::env(PATH) $::real_path
    }
}

proc stub_many {jobs args} {
    set ::env(PATH) $::stub_path
    set ::env(SPICE_STUB_TRACE) [file join $::work trace.txt]
    file delete $::env(SPICE_STUB_TRACE)
    try {
        elavi::spice::run_many $jobs {*}$args
    } finally {
        set ::env(PATH) $::real_path
    }
}

proc trace_lines {} {
    split [string trim [elavi::spice::read_file [file join $::work trace.txt]]] "\n"
}

# Largest number of stand-in runs between their start and end lines
proc most_at_once {lines} {
    set now 0
    set most 0
    foreach line $lines {
        if {[string match "start *" $line]} {
            incr now
        } else {
            incr now -1
        }
        set most [expr {max($most, $now)}]
    }
    return $most
}

proc file_lines {path} {
    split [string trim [elavi::spice::read_file $path]] "\n"
}

# KNOWN DECKS

test run-known {1 V across 1 kOhm gives exactly 1 mA, and a 1 kOhm divider exactly 0.5 V} -body {
    set values [elavi::spice::run [folder known] [case_text spice_divider.sp]]
    list [expr {[dict get $values current] == 0.001}] [expr {[dict get $values half] == 0.5}] [dict size $values]
} -result {1 1 2}

test run-deck-lines {the seed and count limits follow the title line} -body {
    elavi::spice::run [folder lines] [case_text spice_divider.sp]
    lrange [file_lines [file join [folder lines] deck.sp]] 0 2
} -result {{* 1 V across 1 kOhm, and a 1 kOhm divider} {.options seed=1 itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1} {V1 a 0 1}}

test run-seed {a seed of the caller's is written} -body {
    elavi::spice::run [folder seed] [case_text spice_divider.sp] -seed 7
    lindex [file_lines [file join [folder seed] deck.sp]] 1
} -result {.options seed=7 itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1}

test run-seed-drawn {the same seed draws the same number, another seed another} -body {
    set deck [case_text spice_random.sp]
    set first [dict get [elavi::spice::run [folder draw_1] $deck] draw]
    set again [dict get [elavi::spice::run [folder draw_2] $deck] draw]
    set other [dict get [elavi::spice::run [folder draw_7] $deck -seed 7] draw]
    list [expr {$first == $again}] [expr {$first != $other}]
} -result {1 1}

test run-startup-file {the start-up file sets one thread and ten digits} -body {
    elavi::spice::run [folder init] [case_text spice_divider.sp]
    file_lines [file join [folder init] .spiceinit]
} -result {{set num_threads=1} {set numdgt=10}}

test run-folder-kept {the interpreter's working folder does not move} -body {
    set before [pwd]
    elavi::spice::run [folder kept] [case_text spice_divider.sp]
    expr {[pwd] eq $before}
} -result 1

test run-one-thread {ngspice sees OMP_NUM_THREADS=1} -body {
    stub_run threads threads
} -result {omp 1.0}

test run-osdi {each osdi path is loaded from the start-up file, and one that can't be loaded fails} -body {
    set status [catch {
        elavi::spice::run [folder osdi] [case_text spice_divider.sp] -osdi {/nonexistent/nokit.osdi}
    } message]
    list $status [lindex [file_lines [file join [folder osdi] .spiceinit]] end] \
        [string match "[folder osdi]: ngspice reported: *nokit.osdi*" $message]
} -result {1 {osdi '/nonexistent/nokit.osdi'} 1}

# NGSPICE FAILURES

test op-failed {an operating point that ngspice can't find fails} -body {
    elavi::spice::run [folder op_failed] [case_text spice_op_failed.sp]
} -returnCodes error -match glob -result "[folder op_failed]: ngspice exited with code 1; ngspice reported: *"

test op-failed-lines {the failed operating point's own lines are read as errors} -body {
    elavi::spice::run [folder op_lines] [case_text spice_op_failed.sp]
} -returnCodes error -match glob -result {*Error: Transient op failed, timestep too small*}

test op-singular {a singular matrix fails, though ngspice exits 0 with a value} -body {
    set status [catch {elavi::spice::run [folder singular] [case_text spice_singular.sp]} message]
    list $status [file exists [file join [folder singular] values.txt]] \
        [string match "[folder singular]: ngspice reported: Warning: singular matrix*" $message]
} -result {1 1 1}

test unknown-model {a device of an unknown model fails} -body {
    elavi::spice::run [folder unknown_model] [case_text spice_unknown_model.sp]
} -returnCodes error -match glob -result "[folder unknown_model]: ngspice exited with code 1;*can't find model 'nomodel'*"

test bad-line {a netlist line that ngspice ignores fails, though ngspice exits 0} -body {
    elavi::spice::run [folder bad_line] [case_text spice_bad_line.sp]
} -returnCodes error -match glob -result "[folder bad_line]: ngspice reported: *'r2 a 1k' is not a valid resistor instance line*"

test stderr-alone {an error on standard error alone fails} -body {
    stub_run stderr "values spice_values_good.txt" "stderr Error: no such vector half"
} -returnCodes error -match glob -result "[folder stderr]: ngspice reported: Error: no such vector half*"

test stdout-alone {an abort on standard output alone fails} -body {
    stub_run stdout "values spice_values_good.txt" "stdout op simulation(s) aborted"
} -returnCodes error -match glob -result "[folder stdout]: ngspice reported: op simulation(s) aborted*"

test exit-code {a non-zero exit fails, with every value written} -body {
    stub_run exit "values spice_values_good.txt" "exit 2"
} -returnCodes error -match glob -result "[folder exit]: ngspice exited with code 2 *"

test crash {an ngspice killed by a signal fails, with every value written} -body {
    stub_run crash "values spice_values_good.txt" "signal SEGV"
} -returnCodes error -match glob -result "[folder crash]: ngspice was killed by SIGSEGV *"

test gmin-recovered {gmin stepping that fails and then completes is no error} -body {
    elavi::spice::log_errors "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed"
} -result {}

# As ngspice 45 writes it for the engine's deck at 125 C
set searched "Note: Starting dynamic gmin stepping
The temperature limiting function received NaN.
Warning: singular matrix:  check node q.xb55.qnpn13g2#baseBI
Note: Dynamic gmin stepping completed"

test singular-in-search {a singular matrix inside gmin stepping that completes is no error} -body {
    elavi::spice::log_errors $searched
} -result {}

test singular-before-search {a singular matrix before any stepping is an error} -body {
    elavi::spice::log_errors "Warning: singular matrix:  check node a\n$searched"
} -result {{Warning: singular matrix:  check node a}}

test singular-in-failed-search {a singular matrix inside gmin stepping that fails is an error} -body {
    elavi::spice::log_errors "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node b\nWarning: Dynamic gmin stepping failed"
} -result {{Warning: singular matrix:  check node b}}

test singular-in-open-search {a singular matrix inside gmin stepping that never ends is an error} -body {
    elavi::spice::log_errors "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node c"
} -result {{Warning: singular matrix:  check node c}}

test singular-after-search {a singular matrix after a completed stepping is an error} -body {
    elavi::spice::log_errors "$searched\nWarning: singular matrix:  check node d"
} -result {{Warning: singular matrix:  check node d}}

test error-in-search {an error inside gmin stepping that completes is still an error} -body {
    elavi::spice::log_errors "Note: Starting dynamic gmin stepping\nError: no such vector x\nNote: Dynamic gmin stepping completed"
} -result {{Error: no such vector x}}

test index-past-end {an index past a vector's end, which ngspice clamps with a warning, fails} -body {
    elavi::spice::run [folder index] [case_text spice_index.sp]
} -returnCodes error -match glob -result "[folder index]: ngspice reported: Warning: upper limit 2 should be 1*"

test missing-tool {a run without ngspice on PATH fails} -body {
    set env(PATH) /usr/bin:/bin
    try {
        elavi::spice::run [folder no_tool] [case_text spice_divider.sp]
    } finally {
        set env(PATH) $real_path
    }
} -returnCodes error -match glob -result "[folder no_tool]: ngspice exited with code 127*"

# VALUES

test values-good {the stand-in's values are read} -body {
    stub_run good "values spice_values_good.txt"
} -result {current 0.001 half 0.5}

test values-missing {a run that writes no values.txt fails} -body {
    stub_run missing "stdout nothing"
} -returnCodes error -result "[folder missing]: ngspice wrote no values.txt"

test values-empty {an empty values.txt fails} -body {
    stub_run empty "values spice_values_empty.txt"
} -returnCodes error -result "[folder empty]: values.txt is empty"

test values-garbled {a line without = fails} -body {
    stub_run garbled "values spice_values_garbled.txt"
} -returnCodes error -result "[folder garbled]: values.txt line 2 is not name = value: half 5.0000000000e-01"

test values-complex {a complex value fails} -body {
    stub_run complex "values spice_values_complex.txt"
} -returnCodes error -result "[folder complex]: values.txt line 2: z is not a real number: 7.1695680032e-01,-4.504772434e-01"

test values-nan {nan fails} -body {
    stub_run nan "values spice_values_nan.txt"
} -returnCodes error -result "[folder nan]: values.txt line 2: half is not a real number: nan"

test values-cut {a file cut inside its last line fails, though the cut value reads as a number} -body {
    stub_run cut "values spice_values_cut.txt"
} -returnCodes error -result "[folder cut]: values.txt ends inside a line: half = 5.00000"

test values-twice {a name given twice fails} -body {
    stub_run twice "values spice_values_twice.txt"
} -returnCodes error -result "[folder twice]: values.txt line 3 gives current a second time"

test values-expect-absent {a name asked for and not written fails} -body {
    elavi::spice::run [folder expect] [case_text spice_divider.sp] -expect {current gain half}
} -returnCodes error -result "[folder expect]: values.txt has no gain"

test values-expect-present {names asked for and written pass} -body {
    dict keys [elavi::spice::run [folder expect_ok] [case_text spice_divider.sp] -expect {half current}]
} -result {current half}

test values-stale {a values.txt of an earlier run is not read} -body {
    file mkdir [folder stale]
    file copy -force [file join $here cases spice_values_good.txt] [file join [folder stale] values.txt]
    set status [catch {elavi::spice::run [folder stale] [case_text spice_no_values.sp]} message]
    list $status $message [file exists [file join [folder stale] values.txt]]
} -result [list 1 "[folder stale]: ngspice wrote no values.txt" 0]

test parse-complex-spaced {a complex value written with a space fails} -body {
    elavi::spice::parse_values "x = 1e-3, 2e-4\n"
} -returnCodes error -result {values.txt line 1: x is not a real number: 1e-3, 2e-4}

test parse-inf {inf fails} -body {
    elavi::spice::parse_values "big = inf\n"
} -returnCodes error -result {values.txt line 1: big is not a real number: inf}

test parse-text {a line of text fails} -body {
    elavi::spice::parse_values "vd = 0.7\nWarning: something\n"
} -returnCodes error -result {values.txt line 2 is not name = value: Warning: something}

test parse-blank {a blank line fails} -body {
    elavi::spice::parse_values "vd = 0.7\n\nva = 1\n"
} -returnCodes error -result {values.txt line 2 is not name = value: }

test parse-forms {plain, signed and tiny numbers are read} -body {
    elavi::spice::parse_values "one = 1\nsmall = -1.5e-300\nfraction = .5\nzero = -0.0000000000e+00\n"
} -result {one 1.0 small -1.5e-300 fraction 0.5 zero -0.0}

# JOB CHECKS

test job-seed-zero {a seed below 1 is refused} -body {
    elavi::spice::run [folder seed0] [case_text spice_divider.sp] -seed 0
} -returnCodes error -result "[folder seed0]: seed 0 is not a whole number of 1 or more"

test job-option {an unknown option is refused} -body {
    elavi::spice::run [folder option] [case_text spice_divider.sp] -timeout 10
} -returnCodes error -match glob -result "[folder option]: unknown option -timeout*"

test job-no-end {a deck without .end is refused} -body {
    elavi::spice::run [folder no_end] [string map {.end\n ""} [case_text spice_no_values.sp]]
} -returnCodes error -result "[folder no_end]: the deck does not end with .end"

test job-same-folder {two decks in one folder are refused before any runs} -body {
    set deck [case_text spice_divider.sp]
    elavi::spice::run_many [list [list [folder same] $deck] [list [folder same] $deck]]
} -returnCodes error -result "[folder same] holds more than one deck"

test job-workers-zero {no workers is refused} -body {
    elavi::spice::run_many [list [list [folder zero] [case_text spice_divider.sp]]] -workers 0
} -returnCodes error -result {workers 0 is not a whole number of 1 or more}

# The CPUs of the process's affinity, read from the kernel's own list
proc affinity {} {
    set handle [open /proc/self/status]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)$} $text -> list]} {
        error "no Cpus_allowed_list in /proc/self/status"
    }
    set cpus {}
    foreach range [split $list ,] {
        lassign [split $range -] first last
        if {$last eq ""} {
            set last $first
        }
        for {set cpu $first} {$cpu <= $last} {incr cpu} {
            lappend cpus $cpu
        }
    }
    return $cpus
}

test cores-count {cores is the count of the process's affinity} -body {
    expr {[elavi::spice::cores] == [llength [affinity]]}
} -result 1

test cores-omp-equal {with OMP_NUM_THREADS=1 the worker count equals the affinity's} -setup {
    set kept [array get env OMP_*]
    set env(OMP_NUM_THREADS) 1
} -body {
    expr {[elavi::spice::cores] == [llength [affinity]]}
} -cleanup {
    unset -nocomplain env(OMP_NUM_THREADS)
    array set env $kept
} -result 1

test cores-taskset {a child held to two CPUs counts two, whatever OMP_NUM_THREADS says} -body {
    set script [file join [temporaryDirectory] cores.tcl]
    set handle [open $script w]
    puts $handle "source [list [file join $here .. lib elavi spice.tcl]]"
    puts $handle {puts [elavi::spice::cores]}
    close $handle
    exec env OMP_NUM_THREADS=1 taskset -c [join [lrange [affinity] 0 1] ,] [info nameofexecutable] $script
} -cleanup {
    file delete $script
} -result 2

# MANY RUNS

test many-three {three decks on two workers give three results in job order} -body {
    elavi::spice::run_many [list [list [folder many_a] [case_text spice_source.sp]] \
        [list [folder many_b] [case_text spice_divider.sp]] \
        [list [folder many_c] [case_text spice_diode.sp]]] -workers 2
} -match glob -result {{va 1.0} {current 0.001 half 0.5} {vd 0.*}}

test many-workers {two workers run two decks at once and never three} -body {
    set jobs {}
    foreach name {w1 w2 w3} {
        lappend jobs [list [folder $name] [stub_deck "trace start $name" "sleep 0.3" "line $name = 1" "trace end $name"]]
    }
    set values [stub_many $jobs -workers 2]
    list $values [most_at_once [trace_lines]]
} -result {{{w1 1.0} {w2 1.0} {w3 1.0}} 2}

test many-one-worker {one worker runs the decks one at a time} -body {
    set jobs {}
    foreach name {o1 o2} {
        lappend jobs [list [folder $name] [stub_deck "trace start $name" "sleep 0.2" "line $name = 1" "trace end $name"]]
    }
    stub_many $jobs -workers 1
    most_at_once [trace_lines]
} -result 1

test many-slow-first {a slow deck then a fast one: results follow the jobs, not the finish} -body {
    set values [stub_many [list \
        [list [folder slow_a] [stub_deck "sleep 1" "line slow = 1" "trace end slow"]] \
        [list [folder fast_a] [stub_deck "line fast = 2" "trace end fast"]]] -workers 2]
    list $values [trace_lines]
} -result {{{slow 1.0} {fast 2.0}} {{end fast} {end slow}}}

test many-fast-first {a fast deck then a slow one: results follow the jobs} -body {
    set values [stub_many [list \
        [list [folder fast_b] [stub_deck "line fast = 2" "trace end fast"]] \
        [list [folder slow_b] [stub_deck "sleep 1" "line slow = 1" "trace end slow"]]] -workers 2]
    list $values [trace_lines]
} -result {{{fast 2.0} {slow 1.0}} {{end fast} {end slow}}}

test many-one-fails {one failing job fails the call, naming its folder, and the others finish} -body {
    set status [catch {
        elavi::spice::run_many [list [list [folder fail_a] [case_text spice_divider.sp]] \
            [list [folder fail_b] [case_text spice_unknown_model.sp]] \
            [list [folder fail_c] [case_text spice_diode.sp]]] -workers 2
    } message]
    list $status [lindex [split $message "\n"] 0] [string match "*\n[folder fail_b]: ngspice exited*" $message] \
        [string match "*fail_a*" $message] [string match "*fail_c*" $message] \
        [file exists [file join [folder fail_a] values.txt]] [file exists [file join [folder fail_c] values.txt]]
} -result {1 {1 of 3 ngspice runs failed:} 1 0 0 1 1}

test many-two-fail {every failed folder is named, not only the first} -body {
    set status [catch {
        stub_many [list [list [folder two_a] [stub_deck "signal SEGV"]] \
            [list [folder two_b] [stub_deck "values spice_values_good.txt"]] \
            [list [folder two_c] [stub_deck "values spice_values_nan.txt"]]] -workers 2
    } message]
    list $status [lrange [split $message "\n"] 0 0] [string match "*[folder two_a]: ngspice was killed by SIGSEGV*" $message] \
        [string match "*[folder two_c]: values.txt line 2: half is not a real number: nan*" $message] \
        [string match "*two_b*" $message]
} -result {1 {{2 of 3 ngspice runs failed:}} 1 1 0}

test many-default-workers {without -workers the runs still finish, in job order} -body {
    elavi::spice::run_many [list [list [folder default_a] [case_text spice_source.sp]] \
        [list [folder default_b] [case_text spice_source.sp] -seed 2]]
} -result {{va 1.0} {va 1.0}}

cleanupTests
