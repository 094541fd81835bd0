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

test started-unaided {a cell that rises while su is held low started without the device} -body {
    judge_case startup_unaided.txt 30e-6 1
} -match glob -result {failure {*the cell started with su held low (v(rs) 160 mV against a limit of 15 mV)}}

test held-just-past {a held cell that peaks just past 5 % of its live v(rs) and falls back has started} -body {
    judge_case startup_held_peak.txt 30e-6 1
} -match glob -result {failure {*the cell started with su held low (v(rs) 15 mV against a limit of 15 mV)}}

test held-just-within {a held cell that stays just under 5 % of its live v(rs) is dead} -body {
    lindex [judge_case startup_held_within.txt 30e-6 1] 0
} -result settle

test started-then-collapsed {a cell that starts during the ramp and falls back under the floor stayed dead} -body {
    judge_case startup_collapse.txt 10e-6 0
} -match glob -result {failure {*the cell stayed dead (v(rs) 140 mV at the end against a floor of 150 mV)}}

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

test log-aborted-line {a run that ngspice reports as aborted is an abort} -body {
    startup::log_abort "doAnalyses: TRAN: iteration limit reached\ntran simulation(s) aborted\n"
} -result {doAnalyses: TRAN: iteration limit reached}

test log-interrupted {a run that ngspice interrupted is an abort} -body {
    startup::log_abort "Circuit: * startup\ntran simulation interrupted\n"
} -result {tran simulation interrupted}

test log-clean {a clean log has no abort} -body {
    startup::log_abort "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test operating-live {the operating point and the seeded nets are read from the log} -body {
    startup::log_operating "startup_op 1.2e-02 3.0e-01\nstartup_node pg 2.5\nstartup_node nb 1.3\n"
} -result {1.2e-02 3.0e-01 {pg 2.5 nb 1.3}}

test operating-garbled {an operating point that is not a number fails} -body {
    startup::log_operating "startup_op 1.2e-02 nan\n"
} -returnCodes error -result {operating point is not a number: 1.2e-02 nan}

test operating-node-garbled {a seeded net that is not a number fails} -body {
    startup::log_operating "startup_op 1.2e-02 3.0e-01\nstartup_node pg 2.5x\n"
} -returnCodes error -result {net pg is not a number at the operating point: 2.5x}

test operating-missing {a log without the operating point fails} -body {
    startup::log_operating "startup_op 1.0e-02\n"
} -returnCodes error -result {no operating point in the ngspice log}

test reference-live {a live reference that agrees with the dc bench serves} -body {
    startup::judge_reference 0.3 0.3 0.01 0.01001
} -result {}

test reference-kick-dead {a cell that stays dead with the kick can't give a reference} -body {
    startup::judge_reference 0.04 0.04 0.0001 0.0001
} -match glob -result {the cell stays dead at full supply even with 10 uA pulled from pg (v(rs) 40 mV*}

test reference-fell-dead {an operating point that falls to the dead state from the nodesets can't serve} -body {
    startup::judge_reference 0.3 0.00001 0.0001 0.0001
} -match glob -result {the operating point fell to the dead state from the live nodesets (v(rs) 0.01 mV*}

test reference-dc-past-high {a reference just over 0.5 % above the dc bench's fails} -body {
    startup::judge_reference 0.3 0.3 0.010051 0.01
} -match glob -result {the reference 10.0510 mA differs from the dc bench's 10.0000 mA by more than 0.5 %}

test reference-dc-past-low {a reference just over 0.5 % below the dc bench's fails} -body {
    startup::judge_reference 0.3 0.3 0.009949 0.01
} -match glob -result {the reference 9.9490 mA differs*}

test reference-dc-within {a reference just within 0.5 % of the dc bench's serves} -body {
    list [startup::judge_reference 0.3 0.3 0.010049 0.01] [startup::judge_reference 0.3 0.3 0.009951 0.01]
} -result {{} {}}

test ends-early {a waveform that stops short of its run's end is cut} -body {
    startup::ends_early {0 0 0 1e-5 0.01 0.3 2.9e-5 0.01 0.3} 3e-5
} -result {the waveform ends at 29 us, before the stop at 30 us}

test ends-complete {a waveform that reaches its run's end is whole} -body {
    startup::ends_early {0 0 0 1e-5 0.01 0.3 3e-5 0.01 0.3} 3e-5
} -result {}

test runs {the three runs: the 10 us ramp, the release 20 us after it, and the 1 ms ramp} -body {
    lmap value [startup::runs] {
        if {[string is double $value]} {
            format %g $value
        } else {
            set value
        }
    }
} -result {ramp_10us 1e-05 1e-05 0 release 1e-05 3e-05 1 ramp_1ms 0.001 0.001 0}

test runs-chosen-none {no choice keeps all three runs} -body {
    expr {[startup::chosen_runs ""] eq [startup::runs]}
} -result 1

test runs-chosen-zero {ramp_only 0 keeps all three runs} -body {
    expr {[startup::chosen_runs 0] eq [startup::runs]}
} -result 1

test runs-chosen-one {ramp_only 1 keeps the 10 us ramp alone} -body {
    lassign [startup::chosen_runs 1] name ramp event hold
    list [llength [startup::chosen_runs 1]] $name [format %g $ramp] [format %g $event] $hold
} -result {4 ramp_10us 1e-05 1e-05 0}

test runs-chosen-past {ramp_only 2 fails} -body {
    startup::chosen_runs 2
} -returnCodes error -result {SIGNOFF_RAMP_ONLY is '2', not 0 or 1}

test runs-chosen-leading-zero {a ramp_only of 01 is not taken for 1} -body {
    startup::chosen_runs 01
} -returnCodes error -result {SIGNOFF_RAMP_ONLY is '01', not 0 or 1}

test runs-chosen-garbled {a ramp_only that is not a number fails} -body {
    startup::chosen_runs ramp_10us
} -returnCodes error -result {SIGNOFF_RAMP_ONLY is 'ramp_10us', not 0 or 1}

# NETLIST CHECKS

test nets-split {split nets pass when pg and rs are on their devices} -body {
    startup::check_nets [startup::tia_instances [case_text startup_split.spice]]
} -result {}

test nets-su-free {su is not checked, so a start-up wired elsewhere still gets judged} -body {
    startup::check_nets [startup::tia_instances [case_text startup_label.spice]]
} -result {}

test nets-label-pg {pg that only reaches MP1 through a wire piece fails} -body {
    startup::check_nets [startup::tia_instances [case_text startup_label_pg.spice]]
} -returnCodes error -result {net pg is not a drain or source of an sg13_hv_pmos (MP1) in tia}

test nets-label-rs {rs that only reaches RR through a wire piece fails} -body {
    startup::check_nets [startup::tia_instances [case_text startup_label_rs.spice]]
} -returnCodes error -result {net rs is not a terminal of an rppd (RR) in tia}

test nets-all {every node of tia is known, resistors' included} -body {
    lsort [startup::nets [startup::tia_instances [case_text startup_label_rs.spice]]]
} -result {pg rs rs__a_16600_1800t0 su vcc vss}

test nets-no-tia {a netlist without tia fails} -body {
    startup::tia_instances [case_text startup_no_tia.spice]
} -returnCodes error -result {no .subckt tia in the netlist}

test nets-continued {a continued instance line is read whole} -body {
    lindex [startup::tia_instances [case_text startup_split.spice]] 1
} -result {x27 sg13_hv_pmos {vcc__label4xt8 pg__a_8068_6344t6 pg vcc__label4xt6}}

# DECKS

test deck-ramp {the 10 us ramp carries the leakage, saves only the supply and rs and takes no operating point} -body {
    set deck [startup::deck /tmp/header.spice /tmp/cells.spice ramp_10us 10e-6 10e-6 0]
    list [regexp -line {^Vcc vcc 0 dc \{vdd\} pwl\(0 0 1e-05 \{vdd\}\)$} $deck] \
        [regexp -line {^Dleak xdut\.pg vcc dleak$} $deck] \
        [regexp -line {^\.model dleak d is=3e-08 n=1 xti=0 eg=1e-6$} $deck] \
        [regexp -line {^\.save i\(vcc\) v\(xdut\.rs\)$} $deck] \
        [regexp -line {^op$} $deck] \
        [regexp -line {^tran 1e-07 3e-05 0 1e-07$} $deck] \
        [regexp -line {^option maxord=1$} $deck] \
        [regexp -line {^option reltol=1e-5$} $deck] \
        [regexp {hold|Ikick|nodeset} $deck] [regexp {uic} $deck]
} -result {1 1 1 1 0 1 1 1 0 0}

test deck-kick {the first operating point pulls 10 uA from pg and prints the seeded nets} -body {
    set deck [startup::operating_deck /tmp/header.spice /tmp/cells.spice reference_kick 1 1 {} {pg nb}]
    list [regexp -line {^Ikick xdut\.pg 0 dc 1e-05$} $deck] [regexp -line {^Dleak xdut\.pg vcc dleak$} $deck] \
        [regexp -line {^Vcc vcc 0 dc \{vdd\}$} $deck] [regexp -line {^op$} $deck] \
        [regexp -line {^echo "startup_node nb \$&node"$} $deck] [regexp {nodeset|tran|reltol} $deck]
} -result {1 1 1 1 1 0}

test deck-reference {the reference starts from the kicked nets, and the dc bench's point has no leakage} -body {
    set reference [startup::operating_deck /tmp/header.spice /tmp/cells.spice reference 0 1 {pg 2.5 nb 1.3}]
    set dc [startup::operating_deck /tmp/header.spice /tmp/cells.spice reference_dc 0 0 {pg 2.5 nb 1.3}]
    list [regexp -line {^\.nodeset v\(xdut\.pg\)=2\.5 v\(xdut\.nb\)=1\.3$} $reference] \
        [regexp {Ikick} $reference] [regexp -line {^Dleak} $reference] \
        [regexp -line {^\.nodeset v\(xdut\.pg\)=2\.5 v\(xdut\.nb\)=1\.3$} $dc] [regexp {Dleak|Ikick} $dc]
} -result {1 0 1 1 0}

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

# Runs benches/startup.tcl on a case at tt_27 and returns {status output}.
# With a stub, the bench finds that script first on PATH as its ngspice.
proc run_bench {name {stub ""} {settings {}}} {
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
        SIGNOFF_DIR $work SIGNOFF_VDD 3.3 {*}$settings]
    catch {unset ::env(SPICE_USERINIT_DIR)}
    if {$stub ne ""} {
        file mkdir [file join $work bin]
        file link -symbolic [file join $work bin ngspice] [file join $::here cases $stub]
        set ::env(PATH) "[file join $work bin]:$::env(PATH)"
    }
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

# su is charged from vcc through 1 MOhm into MSU's gate alone, so it sits at the full 3.3 V,
# where pg, pulled down by MSU, sits near ground
test bench-su {v(su) at the dc bench's operating point is printed} -body {
    lassign [run_bench startup_known] status output
    if {$status} {
        error $output
    }
    regexp -line {^su_v = (\S+)$} $output -> value
    expr {abs($value - 3.3) < 1e-3}
} -result 1

test bench-su-missing {an operating point that prints no v(su) stops the bench} -body {
    lassign [run_bench startup_known startup_stub_no_su.sh] status output
    list $status [regexp -line {^startup: reference printed no v\(su\)$} $output] [regexp {settle_us|su_v} $output]
} -result {1 1 0}

test bench-runs-one {SIGNOFF_RAMP_ONLY=1 runs the 10 us ramp alone} -body {
    lassign [run_bench startup_known "" {SIGNOFF_RAMP_ONLY 1}] status output
    if {$status} {
        error $output
    }
    list [regexp -line {^# ramp_10us settle 0\.000 us$} $output] [regexp {release|ramp_1ms} $output] \
        [regexp -line {^settle_us = 0\.000$} $output] [regexp -line {^su_v = } $output] \
        [regexp -line {^# runs: ramp_10us alone \(SIGNOFF_RAMP_ONLY=1\)$} $output]
} -result {1 0 1 1 1}

test bench-runs-garbled {a garbled SIGNOFF_RAMP_ONLY stops the bench before any run} -body {
    lassign [run_bench startup_known "" {SIGNOFF_RAMP_ONLY yes}] status output
    list $status [regexp -line {^startup: SIGNOFF_RAMP_ONLY is 'yes', not 0 or 1$} $output] [regexp {settle_us|su_v} $output]
} -result {1 1 0}

test bench-unaided {a cell that starts with su held low prints the failing value} -body {
    lassign [run_bench startup_unaided] status output
    list $status [regexp -line {^settle_us = 1000$} $output] [regexp -line {^startup: release: the cell started with su held low} $output]
} -result {0 1 1}

test bench-aborted {transients that ngspice gives up print the failing value, they don't stop the bench} -body {
    lassign [run_bench startup_known startup_stub_abort.sh] status output
    list $status [regexp -line {^settle_us = 1000$} $output] \
        [regexp -all -line {^startup: \S+: the transient aborted \(doAnalyses: TRAN:  Timestep too small} $output]
} -result {0 1 3}

test bench-aborted-stderr {an abort said on standard error alone is still an abort} -body {
    lassign [run_bench startup_known startup_stub_abort_stderr.sh] status output
    list $status [regexp -line {^settle_us = 1000$} $output] \
        [regexp -all -line {^startup: \S+: the transient aborted \(doAnalyses: TRAN:  Timestep too small} $output]
} -result {0 1 3}

test bench-cut {transients whose waveforms stop short print the failing value} -body {
    lassign [run_bench startup_known startup_stub_cut.sh] status output
    list $status [regexp -line {^settle_us = 1000$} $output] \
        [regexp -all -line {^startup: \S+: the transient aborted \(the waveform ends at} $output]
} -result {0 1 3}

cleanupTests
