package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
source [file join $here .. benches startup.tcl]

proc case_text {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Judges a waveform case against a reference of 10 mA and 300 mV on rs
proc judge_case {name event hold} {
    startup::judge $name [startup::read_waveform [case_text $name]] 0.01 0.3 $event $hold
}

# SETTLE TIME

test settle-just-past {a supply that enters the band 5.001 us after the ramp fails the row} -body {
    set result [judge_case startup_past.txt 10e-6 0]
    lindex [lindex [startup::report [list ramp_10us $result]] 0] end
} -result {settle_us = 5.001}

test settle-just-within {a supply that enters the band 4.999 us after the ramp is printed as such} -body {
    set result [judge_case startup_within.txt 10e-6 0]
    lindex [lindex [startup::report [list ramp_10us $result]] 0] end
} -result {settle_us = 4.999}

test settle-never {a supply still outside the band at the end is a failure} -body {
    judge_case startup_unsettled.txt 10e-6 0
} -result {failure {startup_unsettled.txt: the supply current is still outside 2 % at the end of the run}}

test settle-before-event {a supply already in the band at the event settles in 0} -body {
    expr {[startup::settle_time {0 0 0 5e-6 0.0099 0.3 10e-6 0.01 0.3 20e-6 0.01 0.3} 0.01 10e-6] == 0}
} -result 1

test settle-after-end {a waveform that ends before the event fails} -body {
    startup::settle_time {0 0 0 5e-6 0.01 0.3} 0.01 10e-6
} -returnCodes error -result {waveform ends before the event at 1e-05 s}

# DEAD AND STARTED

test dead-after-ramp {a run whose v(rs) ends under half its live value stayed dead} -body {
    judge_case startup_dead.txt 10e-6 0
} -match glob -result {failure {*the cell stayed dead (v(rs) 140 mV at the end against a floor of 150 mV)}}

test started-unaided {a cell that passes the floor while su is held low started without the device} -body {
    judge_case startup_unaided.txt 30e-6 1
} -match glob -result {failure {*the cell started with su held low (v(rs) 160 mV against a floor of 150 mV)}}

test released {a cell held dead and released settles from the release} -body {
    lassign [judge_case startup_released.txt 30e-6 1] kind value
    list $kind [format %.3f [expr {$value * 1e6}]]
} -result {settle 0.490}

test levels {largest and last v(rs) before the event and v(rs) at the end} -body {
    lmap level [startup::rs_levels [startup::read_waveform [case_text startup_unaided.txt]] 30e-6] {
        expr {double($level)}
    }
} -result {0.16 0.16 0.3}

# WORST PICK

test worst-later {the longer settle time is picked when it comes last} -body {
    lindex [startup::report {ramp_10us {settle 1e-6} release {settle 2e-6}}] 0
} -result {{# ramp_10us settle 1.000 us} {# release settle 2.000 us} {# worst release} {settle_us = 2.000}}

test worst-earlier {the longer settle time is picked when it comes first} -body {
    lrange [lindex [startup::report {release {settle 2e-6} ramp_10us {settle 1e-6}}] 0] end-1 end
} -result {{# worst release} {settle_us = 2.000}}

test report-failure {any failed run prints the failing value with its reason} -body {
    startup::report {ramp_10us {settle 1e-6} ramp_1ms {failure {ramp_1ms: the transient aborted (x)}}}
} -result {{{# ramp_10us settle 1.000 us} {# ramp_1ms failed: ramp_1ms: the transient aborted (x)} {settle_us = 1000}} {{ramp_1ms: the transient aborted (x)}}}

test report-garbled {a result that is not a settle time fails} -body {
    startup::report {ramp_10us {settle abc}}
} -returnCodes error -result {result of ramp_10us is not a settle time: settle abc}

test report-empty {no run to judge fails} -body {
    startup::report {}
} -returnCodes error -result {no run to judge}

# WAVEFORM AND LOG

test waveform-garbled {a waveform with a broken number fails} -body {
    startup::read_waveform [case_text startup_garbled.txt]
} -returnCodes error -result {waveform line 3 holds 1.0000000#e-03, not a number}

test waveform-backwards {a waveform whose time goes back fails} -body {
    startup::read_waveform [case_text startup_backwards.txt]
} -returnCodes error -result {waveform line 4 goes back in time}

test waveform-header {a waveform without its header fails} -body {
    startup::read_waveform " 0 0 0\n 1e-6 0.01 0.3\n"
} -returnCodes error -result {waveform has no header of time, supply and rs}

test log-aborted {a transient that ngspice gave up is an abort, not an error} -body {
    startup::log_abort [case_text startup_aborted_log.txt]
} -match glob -result {doAnalyses: TRAN:  Timestep too small; time = 0.000369452*}

test log-error {any other error fails the bench} -body {
    startup::log_abort "Circuit: * startup\nError: no such vector v(xdut.rs)\n"
} -returnCodes error -result {ngspice reported: Error: no such vector v(xdut.rs)}

test log-clean {a clean log has no abort} -body {
    startup::log_abort "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test reference-live {the operating point is read from the log} -body {
    startup::log_reference [case_text startup_aborted_log.txt]
} -result {1.472664e-02 3.435328e-01}

test reference-dead {an operating point on the dead state is refused} -body {
    startup::log_reference "startup_reference 4.0e-06 1.0e-05\n"
} -returnCodes error -match glob -result {v(rs) 0.01 mV at the operating point, below the 50 mV of a live cell*}

test reference-garbled {an operating point that is not a number fails} -body {
    startup::log_reference "startup_reference 1.2e-02 nan\n"
} -returnCodes error -result {operating point is not a number: 1.2e-02 nan}

test reference-missing {a log without the operating point fails} -body {
    startup::log_reference "startup_reference 1.0e-02\n"
} -returnCodes error -result {no operating point in the ngspice log}

# NETLIST CHECKS

test nets-split {split nets pass when su, pg and rs are on their devices} -body {
    startup::check_nets [startup::tia_instances [case_text startup_split.spice]]
} -result {}

test nets-label {su that only reaches MSU through a wire piece fails} -body {
    startup::check_nets [startup::tia_instances [case_text startup_label.spice]]
} -returnCodes error -result {net su is not the gate of an sg13_hv_nmos (MSU) in tia}

test nets-no-tia {a netlist without tia fails} -body {
    startup::tia_instances [case_text startup_no_tia.spice]
} -returnCodes error -result {no .subckt tia in the netlist}

test nets-continued {a continued instance line is read whole} -body {
    lindex [startup::tia_instances [case_text startup_split.spice]] 1
} -result {x27 sg13_hv_pmos {vcc__label4xt8 pg__a_8068_6344t6 pg vcc__label4xt6}}

# DECKS

test deck-ramp {the 10 us ramp takes the operating point at the default reltol and saves only the supply and rs} -body {
    set deck [startup::deck /tmp/header.spice /tmp/cells.spice ramp_10us 10e-6 10e-6 0]
    list [regexp -line {^Vcc vcc 0 dc \{vdd\} pwl\(0 0 1e-05 \{vdd\}\)$} $deck] \
        [regexp -line {^Dleak xdut\.pg vcc dleak$} $deck] \
        [regexp -line {^\.model dleak d is=3e-08 n=1 xti=0 eg=1e-6$} $deck] \
        [regexp -line {^\.save i\(vcc\) v\(xdut\.rs\)$} $deck] \
        [regexp -line {^op$} $deck] \
        [regexp -line {^tran 1e-07 3e-05 0 1e-07$} $deck] \
        [regexp -line {^option maxord=1$} $deck] \
        [regexp -line {^option reltol=1e-5$} $deck] \
        [regexp {hold} $deck] [regexp {uic} $deck] \
        [expr {[string first "\nop\n" $deck] < [string first "option reltol=1e-5" $deck]}]
} -result {1 1 1 1 1 1 1 1 0 0 1}

test deck-release {the release holds su low through the ramp and lets go 20 us later} -body {
    set deck [startup::deck /tmp/header.spice /tmp/cells.spice release 10e-6 30e-6 1]
    list [regexp -line {^Vhold hold 0 pwl\(0 1 3e-05 1 3\.001e-05 0\)$} $deck] \
        [regexp -line {^Bhold xdut\.su 0 i = v\(hold\) \* v\(xdut\.su\) \* 0\.001$} $deck] \
        [regexp -line {^tran 1e-07 5e-05 0 1e-07$} $deck] \
        [regexp -line {^op$} $deck]
} -result {1 1 1 0}

test deck-slow {the slow ramp lasts 1 ms} -body {
    set deck [startup::deck /tmp/header.spice /tmp/cells.spice ramp_1ms 1e-3 1e-3 0]
    list [regexp -line {^Vcc vcc 0 dc \{vdd\} pwl\(0 0 0\.001 \{vdd\}\)$} $deck] \
        [regexp -line {^tran 1e-07 0\.00102 0 1e-07$} $deck]
} -result {1 1}

# WHOLE BENCH ON KNOWN NETLISTS

# Runs benches/startup.tcl on a case at tt_27 and returns {status output}
proc run_bench {name} {
    set work [file join [tcltest::temporaryDirectory] $name]
    file delete -force $work
    file mkdir $work
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [file join $work header.spice]
    set handle [open $header w]
    foreach {file section} {cornerRES.lib res_typ cornerMOShv.lib mos_tt} {
        puts $handle ".lib [file join $models $file] $section"
    }
    puts $handle ".temp 27\n.param vdd=3.3"
    close $handle
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $::here cases $name.spice] \
        SIGNOFF_DIR $work SIGNOFF_VDD 3.3]
    catch {unset ::env(SPICE_USERINIT_DIR)}
    set status [catch {exec [info nameofexecutable] [file join $::here .. benches startup.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    file delete -force $work
    return [list $status $output]
}

test bench-known {su charged through 1 us sets the release's settle time near 0.7 us} -body {
    lassign [run_bench startup_known] status output
    if {$status} {
        error $output
    }
    regexp -line {^settle_us = (\S+)$} $output -> value
    list [expr {$value > 0.65 && $value < 0.75}] [regexp -line {^# worst release$} $output] \
        [regexp -line {^# ramp_10us settle 0\.000 us$} $output] [regexp -line {^# ramp_1ms settle 0\.000 us$} $output]
} -result {1 1 1 1}

test bench-unaided {a cell that starts with su held low prints the failing value} -body {
    lassign [run_bench startup_unaided] status output
    list $status [regexp -line {^settle_us = 1000$} $output] [regexp -line {^startup: release: the cell started with su held low} $output]
} -result {0 1 1}

cleanupTests
