package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
source [file join $here .. benches sinks.tcl]

proc case_text {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# LEAST PICK

test least-smaller-last {the smaller margin is picked when it comes last} -body {
    sinks::least {{XMT tail} 0.3 {XM5 outn} 0.1}
} -result {{XM5 outn} 0.1}

test least-smaller-first {the smaller margin is picked when it comes first} -body {
    sinks::least {{XM5 outn} 0.1 {XMT tail} 0.3}
} -result {{XM5 outn} 0.1}

test least-negative {a negative margin is below a small positive one} -body {
    sinks::least {{XM6 outp} 0.0001 {XM5 outn} -0.0001}
} -result {{XM5 outn} -0.0001}

test least-not-number {a margin that is not a number is refused} -body {
    sinks::least {{XMT tail} 0.3 {XM5 outn} nan}
} -returnCodes error -match glob -result {margin of XM5 outn is not a number*}

test least-empty {no margin at all fails} -body {
    sinks::least {}
} -returnCodes error -result {no margin to compare}

test report-just-above {a drain 0.1 mV above vdss gives a positive figure} -body {
    lindex [sinks::report {0 {{XMT tail 0.5001 0.5 0.007}} 400e-6 {{XMT tail 0.6 0.5 0.007}}}] end
} -result {sink_margin_v = 0.0001}

test report-just-below {a drain 0.1 mV below vdss gives a negative figure} -body {
    lindex [sinks::report {0 {{XMT tail 0.6 0.5 0.007}} 400e-6 {{XMT tail 0.4999 0.5 0.007}}}] end
} -result {sink_margin_v = -0.0001}

test report-over-inputs {the least is taken over both inputs and named with its device, net and input} -body {
    set lines [sinks::report {
        0 {{XM5 outn 0.62 0.47 0.0023} {XM6 outp 0.62 0.47 0.0023}}
        400e-6 {{XM5 outn 0.50 0.47 0.0023} {XM6 outp 0.76 0.46 0.0024}}
    }]
    lrange $lines end-1 end
} -result {{# least XM5 outn at 400 uA} {sink_margin_v = 0.03}}

test report-lines {each device has its line, and each drain net its least} -body {
    set lines [sinks::report {0 {{X1 outp 0.7868 0.4493 0.0002746} {X7 outp 0.70 0.45 0.00027}}}]
    list [lindex $lines 0] [lsearch -all -inline $lines {# 0 uA least on *}]
} -result {{# 0 uA X1 outp: vds 0.7868 V, vdss 0.4493 V, margin 0.3375 V, id 274.6 uA} {{# 0 uA least on outp: X7 0.25 V}}}

# NETLIST PARSING

test parse-five {one sink per drain net; the diode, the start-up device and other gates are left out} -body {
    sinks::tia_sinks [case_text sinks_five.spice]
} -result {{in inr outp outn vcc vss} {{XMT tail tail st} {XM3 f1 f1 s3} {XM4 f2 f2 s4} {XM5 outn outn s5} {XM6 outp outp s6}}}

test parse-extracted {split nets are known by their base name, and a finger drawn source first is turned round} -body {
    lindex [sinks::tia_sinks [case_text sinks_extracted.spice]] 1
} -result {{X0 tail tail__emitter17xt8 st__a_11858_11100t6} {X1 outp outp__label2xt0 s6__a_20566_11100t1} {X2 f1 f1__emitter31xt0 s3__a_9782_11100t0} {X3 f2 f2__emitter37xt2 s4} {X4 outn outn__label3xt0 s5}}

test parse-nested {sinks in a nested cell are found on the nets of their ports} -body {
    lindex [sinks::tia_sinks [case_text sinks_nested.spice]] 1
} -result {{XMT tail tail st} {XM3 f1 f1 s3} {XM4 f2 f2 s4} {xout.XM5 outn outn xout.s5} {xout.XM6 outp outp xout.s6}}

test parse-no-sink {a tia without sinks fails} -body {
    sinks::tia_sinks [case_text sinks_no_sink.spice]
} -returnCodes error -match glob -result {no sink in .subckt tia*}

test parse-no-tail {a drain net without a sink fails} -body {
    sinks::tia_sinks [case_text sinks_no_tail.spice]
} -returnCodes error -result {no sink drives tail}

test parse-hidden {an sg13_hv_nmos that is not an X instance fails} -body {
    sinks::tia_sinks [case_text sinks_hidden.spice]
} -returnCodes error -result {line 4 names sg13_hv_nmos but is not an sg13_hv_nmos instance}

test parse-short {a sink line without its bulk node fails} -body {
    sinks::tia_sinks [case_text sinks_short.spice]
} -returnCodes error -match glob -result {*XMT has 3 nodes, not 4}

test parse-both-ends {an nmos on nb between two sink drains fails} -body {
    sinks::tia_sinks [case_text sinks_both_ends.spice]
} -returnCodes error -match glob -result {line 4: XMB has both ends on sink drains*}

test parse-no-tia {a netlist without tia fails} -body {
    sinks::tia_sinks [case_text vce_no_tia.spice]
} -returnCodes error -result {no .subckt tia in the netlist}

test deck-probes {the deck runs both inputs and reads every sink from its PSP instance} -body {
    lassign [sinks::tia_sinks [case_text sinks_nested.spice]] ports devices
    set deck [sinks::deck /tmp/header.spice /tmp/cells.spice $devices]
    list [regexp -line {^Xdut in inr outp outn vcc 0 tia$} $deck] \
        [regexp -line {^Vcc vcc 0 \{vdd\}$} $deck] \
        [regexp -line {^Iin 0 in dc 0$} $deck] \
        [regexp -line {^Cpd in 0 100f$} $deck] \
        [regexp -line {^Cloadp outp 0 100f$} $deck] \
        [regexp -line {^Cloadn outn 0 100f$} $deck] \
        [regexp -all -line {^op$} $deck] \
        [regexp -line {^alter @iin\[dc\] = 0$} $deck] \
        [regexp -line {^alter @iin\[dc\] = 400e-6$} $deck] \
        [regexp -all -line {^let vdss4 = @n\.xdut\.xout\.xm5\.nsg13_hv_nmos\[vdss\]$} $deck] \
        [regexp -all -line {^echo "sinks_device \S+ \d+ } $deck]
} -result {1 1 1 1 1 1 2 1 1 2 10}

# LOG

test log-values {values are read in device order, for the input asked} -body {
    sinks::log_values "sinks_device 0 2 0.9 0.4 1e-3\nsinks_device 400e-6 1 0.5 0.47 2e-3\nsinks_device 0 1 0.6 0.47 2e-3\n" 0 2
} -result {{0.6 0.47 2e-3} {0.9 0.4 1e-3}}

test log-missing {a sink without values fails} -body {
    sinks::log_values "sinks_device 0 1 0.6 0.47 2e-3\nsinks_device 0 2 \nsinks_device 400e-6 2 0.5 0.47 2e-3\n" 0 2
} -returnCodes error -result {no values for sink 2 at 0 uA in the ngspice log}

test log-garbled {a value that is not a number fails} -body {
    sinks::log_values "sinks_device 400e-6 1 0.5 nan 2e-3\n" 400e-6 1
} -returnCodes error -result {values of sink 1 at 400 uA are not numbers: 0.5 nan 2e-3}

test log-other-input {a value printed at 0 uA doesn't stand for 400 uA} -body {
    sinks::log_values "sinks_device 0 1 0.6 0.47 2e-3\n" 400e-6 1
} -returnCodes error -result {no values for sink 1 at 400 uA in the ngspice log}

test supply-just-above {a supply just above the floor is taken} -body {
    sinks::log_supply "sinks_supply 0 0.00101\n" 0
} -result 0.00101

test supply-just-below {a supply just below the floor is refused} -body {
    sinks::log_supply "sinks_supply 0 0.012\nsinks_supply 400e-6 0.00099\n" 400e-6
} -returnCodes error -match glob -result {supply current 0.99 mA at 400 uA, below the 1 mA*}

test supply-missing {a log without the supply current fails} -body {
    sinks::log_supply "sinks_supply 0 0.012\n" 400e-6
} -returnCodes error -result {no supply current at 400 uA in the ngspice log}

test supply-garbled {a supply current that is not a number fails} -body {
    sinks::log_supply "sinks_supply 0 nan\n" 0
} -returnCodes error -result {supply current at 0 uA is not a number: nan}

# WHOLE BENCH ON KNOWN NETLISTS

# Runs benches/sinks.tcl on a case at tt_27 and returns {status output}.
# With a stub, the bench finds that script first on PATH as its ngspice.
proc run_bench {name {stub ""}} {
    set work [file join [tcltest::temporaryDirectory] $name]
    file delete -force $work
    file mkdir $work
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [file join $work header.spice]
    set handle [open $header w]
    foreach {file section} {cornerHBT.lib hbt_typ cornerRES.lib res_typ cornerCAP.lib cap_typ cornerMOShv.lib mos_tt} {
        puts $handle ".lib [file join $models $file] $section"
    }
    puts $handle ".temp 27\n.param vdd=3.3"
    close $handle
    set saved [array get ::env]
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $::here cases $name.spice] \
        SIGNOFF_DIR $work SIGNOFF_VDD 3.3]
    catch {unset ::env(SPICE_USERINIT_DIR)}
    if {$stub ne ""} {
        file mkdir [file join $work bin]
        file link -symbolic [file join $work bin ngspice] [file join $::here cases $stub]
        set ::env(PATH) "[file join $work bin]:$::env(PATH)"
    }
    set status [catch {exec [info nameofexecutable] [file join $::here .. benches sinks.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    file delete -force $work
    return [list $status $output]
}

# Margin of one device line of the output: {vds vdss margin}
proc device_line {output input name} {
    if {![regexp -line "^# $input $name \\S+: vds (\\S+) V, vdss (\\S+) V, margin (\\S+) V, id \\S+ uA\$" $output -> vds vdss margin]} {
        error "no line for $name at $input in: $output"
    }
    return [list $vds $vdss $margin]
}

test bench-known {outn leaves saturation at 400 uA and sets the figure; the others stay in} -body {
    lassign [run_bench sinks_known] status output
    if {$status} {
        error $output
    }
    regexp -line {^sink_margin_v = (\S+)$} $output -> figure
    lassign [device_line $output "400 uA" XM5] vds vdss margin
    list [regexp -line {^# least XM5 outn at 400 uA$} $output] [expr {$figure == $margin}] \
        [expr {abs($vds - 0.1) < 1e-6}] [expr {$margin < 0}] \
        [expr {[lindex [device_line $output "0 uA" XM5] 2] > 0}] \
        [expr {[lindex [device_line $output "400 uA" XMT] 2] > 0.5}] \
        [regexp -all -line {^# (0|400) uA X\S+ \S+: vds } $output]
} -result {1 1 1 1 1 1 12}

test bench-swapped {a sink drawn source first reads the same as its twin} -body {
    lassign [run_bench sinks_known] status output
    if {$status} {
        error $output
    }
    lassign [device_line $output "0 uA" XM3] vds vdss
    lassign [device_line $output "0 uA" XM3B] vds_swapped vdss_swapped
    list [expr {abs($vds - 1.5) < 1e-6}] [expr {abs($vds_swapped - $vds) < 1e-6}] \
        [expr {abs($vdss_swapped - $vdss) < 1e-6}]
} -result {1 1 1}

test bench-nested {a sink in a nested cell is read through its instance path and sets the figure} -body {
    lassign [run_bench sinks_known_nested] status output
    if {$status} {
        error $output
    }
    regexp -line {^sink_margin_v = (\S+)$} $output -> figure
    list [regexp -line {^# least xout\.XM5 outn at 400 uA$} $output] \
        [expr {$figure == [lindex [device_line $output "400 uA" xout.XM5] 2]}] [expr {$figure < 0}]
} -result {1 1 1}

test bench-dead {an operating point that draws under the floor fails the run} -body {
    run_bench sinks_dead
} -match glob -result {1 {*supply current 0.33* mA at 0 uA, below the 1 mA of a live bias cell*}}

test bench-aborted {an operating point that ngspice can't find fails the run} -body {
    run_bench sinks_aborted
} -match glob -result {1 {sinks: ngspice*}}

test bench-log-error {an error in the ngspice log fails the run even when every value is there} -body {
    run_bench sinks_known sinks_stub_ngspice.sh
} -match glob -result {1 {sinks: ngspice reported: Error: no such vector*}}

test bench-crash {an ngspice that exits with an error fails the run even when every value is there} -body {
    run_bench sinks_known sinks_stub_crash.sh
} -match glob -result {1 {sinks: ngspice failed*}}

test bench-split-line {a note on standard error in the middle of a printed line leaves the values whole} -body {
    lassign [run_bench sinks_known sinks_stub_split.sh] status output
    if {$status} {
        error $output
    }
    list [regexp -line {^# least XM5 outn at 400 uA$} $output] [regexp -all -line {^# (0|400) uA X\S+ \S+: vds } $output]
} -result {1 12}

test bench-stderr-error {an error on standard error alone fails the run even when every value is there} -body {
    run_bench sinks_known sinks_stub_stderr.sh
} -match glob -result {1 {sinks: ngspice reported: Error: no such vector*}}

test bench-no-sink {a netlist without sinks fails before ngspice runs} -body {
    run_bench sinks_no_sink
} -match glob -result {1 {sinks: no sink in .subckt tia*}}

cleanupTests
