package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
source [file join $here .. benches vce.tcl]

proc case_text {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# WORST PICK

test worst-larger-last {the larger VCE is picked when it comes last} -body {
    vce::worst {XT1 0.8 XT3 1.2}
} -result {XT3 1.2}

test worst-larger-first {the larger VCE is picked when it comes first} -body {
    vce::worst {XT3 1.2 XT1 0.8}
} -result {XT3 1.2}

test worst-not-number {a VCE that is not a number is refused} -body {
    vce::worst {XT1 0.8 XT3 nan}
} -returnCodes error -match glob -result {VCE of XT3 is not a number*}

test report-exact {a value just past the limit is printed as given} -body {
    lrange [vce::report {XT1 {0.8 0.81} XT5 {1.2 1.5001}}] end-1 end
} -result {{# worst XT5} {vce_max_v = 1.5001}}

test report-dc-larger {the DC value counts when it is above the burst peak} -body {
    lindex [vce::report {XT1 {1.31 1.3} XT5 {1.2 1.25}}] end
} -result {vce_max_v = 1.31}

# NETLIST PARSING

test parse-two {collector and emitter of two devices, passives skipped} -body {
    vce::tia_devices [case_text vce_two_npn.spice]
} -result {{in inr outp outn vcc vss} {{XT1 c1 tail} {XT5 k5 outn}}}

test parse-no-npn {a tia without npn13G2 fails} -body {
    vce::tia_devices [case_text vce_no_npn.spice]
} -returnCodes error -match glob -result {no npn13G2 instance*}

test parse-garbled {a truncated netlist fails} -body {
    vce::tia_devices [case_text vce_garbled.spice]
} -returnCodes error -result {.subckt tia has no .ends}

test parse-short {a short npn13G2 line fails} -body {
    vce::tia_devices [case_text vce_short_npn.spice]
} -returnCodes error -match glob -result {*XT3 has 1 nodes*}

test parse-hidden {an npn13G2 that is not an X instance fails} -body {
    vce::tia_devices [case_text vce_hidden.spice]
} -returnCodes error -result {line 4 names npn13G2 but is not an npn13G2 instance}

test parse-nested {a device in a nested cell is found, its nets below the instance} -body {
    lindex [vce::tia_devices [case_text vce_nested.spice]] 1
} -result {{XQA vcc ea} {XQB cb vss} {xclamp.XQC xclamp.cc vss}}

test parse-comment {a device whose line ends in a ; comment is found} -body {
    lmap device [lindex [vce::tia_devices [case_text vce_comment.spice]] 1] {lindex $device 0}
} -result {XQA XQB XQC}

test parse-no-tia {a netlist without tia fails} -body {
    vce::tia_devices [case_text vce_no_tia.spice]
} -returnCodes error -result {no .subckt tia in the netlist}

test parse-continued {continuation lines are joined, in any case} -body {
    lindex [vce::tia_devices [case_text vce_continued.spice]] 1
} -result {{XT1 c1 tail} {XD1 a1 c1}}

test parse-extracted {split nets keep their names and cells that tia does not place are left out} -body {
    lindex [vce::tia_devices [case_text vce_extracted.spice]] 1
} -result {{XT1 NET__1 NET__3} {XT5 NET__4 outn} {XQ1 NET__6 vss}}

test probe-extracted {inner nets, ports and ground as the testbench sees them} -body {
    lassign [vce::tia_devices [case_text vce_extracted.spice]] ports devices
    lmap device $devices {vce::difference [lindex $device 1] [lindex $device 2] $ports}
} -result {{v(xdut.net__1) - v(xdut.net__3)} {v(xdut.net__4) - v(outn)} {v(xdut.net__6) - 0}}

test deck-probes {the deck saves the probed nets and the supply, and measures every device} -body {
    lassign [vce::tia_devices [case_text vce_two_npn.spice]] ports devices
    set deck [vce::deck /tmp/header.spice /tmp/cells.spice 400e-6 $ports $devices]
    list [regexp -line {^\.save i\(vcc\) v\(xdut\.c1\) v\(xdut\.tail\) v\(xdut\.k5\) v\(outn\)$} $deck] \
        [regexp -line {^Xdut in inr outp outn vcc 0 tia$} $deck] \
        [regexp -line {^Vcc vcc 0 \{vdd\}$} $deck] \
        [regexp -line {^Iin 0 in pwl\($} $deck] \
        [regexp -line {^Cpd in 0 100f$} $deck] \
        [regexp -line {^Cloadp outp 0 100f$} $deck] \
        [regexp -line {^Cloadn outn 0 100f$} $deck] \
        [regexp -all -line {^let peak\d+ = vecmax\(vce\d+\)$} $deck] \
        [regexp -all -line {^let dc\d+ = vce\d+\[0\]$} $deck] \
        [regexp -all -line {^tran 5p 13300p 0 5p$} $deck] \
        [regexp -all -line {uic} $deck]
} -result {1 1 1 1 1 1 1 2 2 1 0}

test deck-op {an operating point alone runs op, with no tran line and no index into a scalar} -body {
    lassign [vce::tia_devices [case_text vce_two_npn.spice]] ports devices
    set deck [vce::deck /tmp/header.spice /tmp/cells.spice 0 $ports $devices op]
    list [regexp -all -line {^op$} $deck] [regexp -all -line {^tran } $deck] [string first {[0]} $deck] \
        [regexp -all -line {^let dc\d+ = vce\d+$} $deck] [regexp -line {^let supply = -i\(vcc\)$} $deck] \
        [regexp -all -line {^let peak\d+ = vecmax\(vce\d+\)$} $deck]
} -result {1 0 -1 2 1 2}

test deck-tran-named {tran named outright writes the same deck as the default} -body {
    lassign [vce::tia_devices [case_text vce_two_npn.spice]] ports devices
    string equal [vce::deck /tmp/header.spice /tmp/cells.spice 400e-6 $ports $devices tran] \
        [vce::deck /tmp/header.spice /tmp/cells.spice 400e-6 $ports $devices]
} -result 1

test deck-analysis-unknown {an analysis other than tran or op fails} -body {
    lassign [vce::tia_devices [case_text vce_two_npn.spice]] ports devices
    vce::deck /tmp/header.spice /tmp/cells.spice 0 $ports $devices dc
} -returnCodes error -result {analysis dc is not tran or op}

# STIMULUS

test number-suffix {the at values are read with their prefixes} -body {
    list [near [vce::number 15u] 15e-6] [near [vce::number 400u] 400e-6] [vce::number 0]
} -result {1 1 0.0}

test prbs7-balance {one period of PRBS7 has 64 ones and 63 zeros} -body {
    set bits [vce::prbs7]
    list [llength $bits] [tcl::mathop::+ {*}$bits]
} -result {127 64}

test input-flat {with no photocurrent the input stays at zero} -body {
    lsort -unique -real [dict values [vce::input_points 0]]
} -result {0.0}

test input-mean-first {the operating point sees the mean photocurrent} -body {
    lrange [vce::input_points 400e-6] 0 3
} -result {0 0.0002 100p 0.0002}

test input-levels {the burst swings between zero and ipp, with times rising} -body {
    set points [vce::input_points 400e-6]
    set times [lmap {time value} $points {string trimright $time p}]
    list [lsort -unique -real [lmap {time value} $points {set value}]] \
        [expr {$times eq [lsort -integer -unique $times]}]
} -result {{0.0 0.0002 0.0004} 1}

# LOG

test log-errors {error lines are caught and ordinary ones are not} -body {
    vce::log_errors "Circuit: * vce\nError: no such vector v(xdut.c9)\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\nvce_device 1 0.8 0.9"
} -result {{Error: no such vector v(xdut.c9)} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

test log-gmin-recovered {a gmin step that fails and then completes is no error} -body {
    vce::log_errors "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nvce_device 1 0.8 0.9"
} -result {}

test log-missing {a device without a value fails} -body {
    vce::log_values "vce_device 1 0.65 0.83\nvce_device 2  \n" 2
} -returnCodes error -match glob -result {no VCE for device 2*}

test log-values {values are read in device order} -body {
    vce::log_values "vce_device 2 1.19 1.30\nvce_device 1 0.65 0.83\n" 2
} -result {{0.65 0.83} {1.19 1.30}}

test supply-just-above {a supply just above the floor is taken} -body {
    vce::log_supply "vce_supply 0.00101\nvce_device 1 0.8 0.9"
} -result 0.00101

test supply-just-below {a supply just below the floor is refused} -body {
    vce::log_supply "vce_supply 0.00099\nvce_device 1 0.8 0.9"
} -returnCodes error -match glob -result {supply current 0.99 mA at the operating point, below the 1 mA*}

test supply-missing {a log without the supply current fails} -body {
    vce::log_supply "vce_device 1 0.8 0.9"
} -returnCodes error -result {no supply current in the ngspice log}

test supply-garbled {a supply current that is not a number fails} -body {
    vce::log_supply "vce_supply nan\nvce_device 1 0.8 0.9"
} -returnCodes error -result {supply current is not a number: nan}

# WHOLE BENCH ON KNOWN NETLISTS

# Runs benches/vce.tcl on a case at tt_27 and returns {status output}
proc run_bench {name ipp} {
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
        SIGNOFF_DIR $work SIGNOFF_IPP $ipp SIGNOFF_VDD 3.3]
    catch {unset ::env(SPICE_USERINIT_DIR)}
    set status [catch {exec [info nameofexecutable] [file join $::here .. benches vce.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    file delete -force $work
    return [list $status $output]
}

test bench-known {the bench reports vdd - 2.0 V when QA is held there} -body {
    lassign [run_bench vce_known 0] status output
    if {$status} {
        error $output
    }
    regexp -line {^vce_max_v = (\S+)$} $output -> value
    expr {abs($value - 1.3) < 1e-3}
} -result 1

test bench-nested {a device in a nested cell sets the figure} -body {
    lassign [run_bench vce_nested 0] status output
    list $status [regexp -line {^vce_max_v = 1\.6\d*$} $output] [regexp -line {^# worst xclamp\.XQC$} $output]
} -result {0 1 1}

test bench-follow {VCE follows the photocurrent: the mean at the operating point, ipp at the peak} -body {
    lassign [run_bench vce_follow 400u] status output
    if {$status} {
        error $output
    }
    regexp -line {^# XQA vce \S+ V \(dc (\S+) V, peak (\S+) V\)$} $output -> dc peak
    list [expr {abs($dc - 0.2) < 1e-3}] [expr {abs($peak - 0.4) < 2e-3}]
} -result {1 1}

test bench-dead {an operating point that draws under the floor fails the run} -body {
    run_bench vce_dead 0
} -match glob -result {1 {*supply current 0.5* mA at the operating point, below the 1 mA of a live bias cell*}}

test bench-aborted {an operating point that ngspice can't find fails the run} -body {
    run_bench vce_aborted 400u
} -match glob -result {1 {*ngspice failed*}}

cleanupTests
