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

test parse-garbled {a short npn13G2 line fails} -body {
    vce::tia_devices [case_text vce_garbled.spice]
} -returnCodes error -match glob -result {*XT3 has 1 nodes*}

test parse-no-tia {a netlist without tia fails} -body {
    vce::tia_devices [case_text vce_no_tia.spice]
} -returnCodes error -result {no .subckt tia in the netlist}

test parse-continued {continuation lines are joined, in any case} -body {
    lindex [vce::tia_devices [case_text vce_continued.spice]] 1
} -result {{XT1 c1 tail} {XD1 a1 c1}}

test parse-extracted {split nets keep their names and other cells are left out} -body {
    lindex [vce::tia_devices [case_text vce_extracted.spice]] 1
} -result {{XT1 NET__1 NET__3} {XT5 NET__4 outn} {XQ1 NET__6 vss}}

test probe-extracted {inner nets, ports and ground as the testbench sees them} -body {
    lassign [vce::tia_devices [case_text vce_extracted.spice]] ports devices
    lmap device $devices {vce::difference [lindex $device 1] [lindex $device 2] $ports}
} -result {{v(xdut.net__1) - v(xdut.net__3)} {v(xdut.net__4) - v(outn)} {v(xdut.net__6) - 0}}

test deck-probes {the deck saves the probed nets and measures every device} -body {
    lassign [vce::tia_devices [case_text vce_two_npn.spice]] ports devices
    set deck [vce::deck /tmp/header.spice /tmp/cells.spice 400e-6 $ports $devices]
    list [regexp -line {^\.save v\(xdut\.c1\) v\(xdut\.tail\) v\(xdut\.k5\) v\(outn\)$} $deck] \
        [regexp -line {^Xdut in inr outp outn vcc 0 tia$} $deck] \
        [regexp -line {^Vcc vcc 0 pwl\(0 0 10000000p \{vdd\}\)$} $deck] \
        [regexp -all -line {^meas tran peak\d+ max} $deck] \
        [regexp -all -line {^tran .* uic$} $deck]
} -result {1 1 1 2 1}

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

test log-missing {a device without a value fails} -body {
    vce::log_values "vce_device 1 0.65 0.83\nvce_device 2  \n" 2
} -returnCodes error -match glob -result {no VCE for device 2*}

test log-values {values are read in device order} -body {
    vce::log_values "vce_device 2 1.19 1.30\nvce_device 1 0.65 0.83\n" 2
} -result {{0.65 0.83} {1.19 1.30}}

# WHOLE BENCH ON A KNOWN NETLIST
test bench-known {the bench reports vdd - 2.0 V when QA is held there} -body {
    set work [file join [tcltest::temporaryDirectory] vce_known]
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
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $::here cases vce_known.spice] \
        SIGNOFF_DIR $work SIGNOFF_IPP 0 SIGNOFF_VDD 3.3]
    catch {unset ::env(SPICE_USERINIT_DIR)}
    set status [catch {exec [info nameofexecutable] [file join $::here .. benches vce.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error $output
    }
    regexp -line {^vce_max_v = (\S+)$} $output -> value
    expr {abs($value - 1.3) < 1e-3}
} -result 1

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force [file join [tcltest::temporaryDirectory] vce_known]
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

