package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

set limits [file join $root signoff tia.limits.toml]
set benches [file join $root benches]

proc case {name} {
    global here
    file join $here cases $name
}

# NODE TARGET

# Each row once 0.1 mV inside the 30 mV and once 0.1 mV past it, above and
# below ngspice's 1 V
proc judged {row} {
    lmap predicted {1.0299 0.9701 1.0301 0.9699} {
        elavi::compare::missed $row [elavi::compare::error_of $row $predicted 1.0]
    }
}

test target-device-peak {29.9 mV either way is within for a device at the input peak, 30.1 mV misses} -body {
    judged vce_t3_peak
} -result {0 0 1 1}

test target-node {29.9 mV either way is within for a sink node, 30.1 mV misses} -body {
    judged node_outn
} -result {0 0 1 1}

test target-bench {29.9 mV either way is within for the vce bench's largest VCE, 30.1 mV misses} -body {
    judged vce_bench
} -result {0 0 1 1}

test target-largest {29.9 mV either way is within for the largest VCE, 30.1 mV misses} -body {
    judged vce
} -result {0 0 1 1}

test target-verdict {the verdict and the texts of a voltage row follow the node target} -body {
    list [elavi::compare::verdict node_f2_peak 0.0299] [elavi::compare::verdict vce_d6 -0.0301] \
        [expr {[elavi::compare::target_of vce_t1] == 0.030}] [elavi::compare::target_text node_tail] \
        [elavi::compare::error_text vce_t3_peak 0.0299] [elavi::compare::error_text node_outn -0.0301] \
        [elavi::compare::error_text vce_bench 0.0123]
} -result {within miss 1 {30 mV} {+29.9 mV} {-30.1 mV} {+12.3 mV}}

test target-largest-text {the largest VCE, held to the node target, prints its error in mV as the target is} -body {
    list [elavi::compare::target_text vce] [elavi::compare::error_text vce 0.0301]
} -result {{30 mV} {+30.1 mV}}

test target-none {supply current and sink margin have no target and never miss} -body {
    lmap row {supply_current sink_margin} {
        list [elavi::compare::target_of $row] [elavi::compare::missed $row 5.0] [elavi::compare::verdict $row -5.0] \
            [elavi::compare::target_text $row]
    }
} -result {{{} 0 {no target} none} {{} 0 {no target} none}}

test target-unknown-row {a row that is neither a figure nor a voltage has no error rule} -body {
    elavi::compare::error_of vcb_t3 1.0 1.0
} -returnCodes error -result {no error rule for vcb_t3}

test target-garbled {a voltage row with a value that is not a number fails} -body {
    elavi::compare::error_of vce_t1 0.8 0.8x
} -returnCodes error -result {vce_t1: 0.8x is not a number}

# OPERATING ROWS

# Half 2 differs from half 1 in every value, so a swap of halves shows
set one {vce_t1 0.61 vce_d1 0.91 vce_t3 1.21 vce_t5 1.31 vce_d5 0.92 tail 1.01 f 2.01 out 1.21 a 3.01 c 2.11 in 1.81}
set two {vce_t1 0.72 vce_d1 0.93 vce_t3 1.02 vce_t5 1.12 vce_d5 0.94 tail 1.01 f 1.92 out 1.32 a 2.92 c 2.02 in 1.72}
set probe {
    vce_t1 0.60 vce_d1 0.90 vce_t3 1.20 vce_t5 1.30 vce_d5 0.95
    vce_t2 0.70 vce_d2 0.96 vce_t4 1.00 vce_t6 1.10 vce_d6 0.97
    node_tail 1.00 node_f1 2.00 node_f2 1.90 node_outn 1.20 node_outp 1.30
}

test rows-halves {half 2 of the model is compared with t2 d2 t4 t6 d6 and each node with its own half} -body {
    elavi::compare::operating_rows [list $one $two] $probe _peak
} -result {vce_t1_peak 0.61 0.60 vce_d1_peak 0.91 0.90 vce_t3_peak 1.21 1.20 vce_t5_peak 1.31 1.30 vce_d5_peak 0.92 0.95 vce_t2_peak 0.72 0.70 vce_d2_peak 0.93 0.96 vce_t4_peak 1.02 1.00 vce_t6_peak 1.12 1.10 vce_d6_peak 0.94 0.97 node_tail_peak 1.01 1.00 node_f1_peak 2.01 2.00 node_f2_peak 1.92 1.90 node_outn_peak 1.21 1.20 node_outp_peak 1.32 1.30}

test rows-swapped {the halves given the other way round move every row of half 2} -body {
    set predicted [dict create]
    foreach {row model simulated} [elavi::compare::operating_rows [list $two $one] $probe ""] {
        dict set predicted $row $model
    }
    list [dict get $predicted vce_t2] [dict get $predicted node_f2] [dict get $predicted node_outp] \
        [dict get $predicted vce_t1] [dict get $predicted node_outn]
} -result {0.61 2.01 1.21 0.72 1.32}

test rows-probe-missing {a probe run without a value of half 2 fails} -body {
    elavi::compare::operating_rows [list $one $two] [dict remove $probe vce_t6] ""
} -returnCodes error -match glob -result {key "vce_t6" not known in dictionary*}

test rows-model-missing {a model half without a node fails} -body {
    elavi::compare::operating_rows [list $one [dict remove $two out]] $probe ""
} -returnCodes error -match glob -result {key "out" not known in dictionary*}

# MEASURED OPERATING POINT

# Every device at 0.8 V and every node 1 V over its class's floor, but the
# ones given
proc measured_point {} {
    set point [dict create idd 12.5e-3 vs_tail 0.2 vdss_tail 0.3 vs_feedback 0.15 vdss_feedback 0.25 \
        vs_output 0.1 vdss_output 0.2]
    foreach role {t1 d1 t3 t5 d5 t2 d2 t4 t6 d6 q1 q2 dh qh ds1 ds2} {
        dict set point vce_$role 0.8
    }
    foreach {node floor} {tail 0.5 f1 0.4 f2 0.4 outn 0.3 outp 0.3} {
        dict set point node_$node [expr {$floor + 1.0}]
    }
    return $point
}

proc measured {args} {
    elavi::compare::measured_dc [dict merge [measured_point] $args] {}
}

test measured-largest-half2 {a device of half 2 sets the largest VCE when its twin of half 1 is lower, and the reverse} -body {
    list [dict get [measured vce_t4 1.45 vce_t3 1.40] vce_idle_v] [dict get [measured vce_t4 1.40 vce_t3 1.45] vce_idle_v] \
        [dict get [measured vce_d6 1.2 vce_q2 1.1] vce_idle_v] [dict get [measured vce_d6 1.1 vce_ds2 1.2] vce_idle_v]
} -result {1.45 1.45 1.2 1.2}

test measured-least-half2 {a node of half 2 sets the least sink margin when its twin of half 1 is higher, and the reverse} -body {
    lmap nodes {{node_f2 0.45 node_f1 0.47} {node_f2 0.47 node_f1 0.45} {node_outp 0.32 node_outn 0.35}
            {node_outp 0.35 node_outn 0.32} {node_tail 0.51 node_outp 0.35}} {
        format %.3f [dict get [measured {*}$nodes] sink_idle_v]
    }
} -result {0.050 0.050 0.020 0.020 0.010}

test measured-floor-class {each node is held to its own class's floor} -body {
    list [format %.3f [dict get [measured node_f2 0.41 node_tail 0.52] sink_idle_v]] \
        [format %.3f [dict get [measured node_outp 0.31 node_f2 0.42] sink_idle_v]] \
        [format %.3f [dict get [measured] idd_ma]]
} -result {0.010 0.010 12.500}

test measured-missing {a probe run without a node of half 2 fails} -body {
    elavi::compare::measured_dc [dict remove [measured_point] node_outp] {}
} -returnCodes error -match glob -result {key "node_outp" not known in dictionary*}

test measured-missing-device {a probe run without a device of half 2 fails} -body {
    elavi::compare::measured_dc [dict remove [measured_point] vce_d6] {}
} -returnCodes error -match glob -result {key "vce_d6" not known in dictionary*}

test measured-garbled {a probe value that is not a number fails} -body {
    measured vce_t6 1.2x
} -returnCodes error -match glob -result {*expected floating-point number but got "1.2x"*}

# VCE BENCH

test values-order {values pair with devices in order} -body {
    elavi::compare::vce_values {dc2 1.1 peak2 1.3 low2 1.0 dc1 0.8 peak1 0.9 low1 0.7 dc3 0.7 peak3 0.75 low3 0.65} {xt1 xt5 xq1}
} -result {xt1 {0.8 0.9 0.7} xt5 {1.1 1.3 1.0} xq1 {0.7 0.75 0.65}}

test values-missing {a device without its peak fails} -body {
    elavi::compare::vce_values {dc1 0.8 peak1 0.9 low1 0.7 dc2 1.1 low2 1.0} {xt1 xt5}
} -returnCodes error -match glob -result {key "peak2" not known in dictionary*}

proc vce_deck {name analysis} {
    set folder [file join [temporaryDirectory] compare_$name]
    file delete -force $folder
    set result [elavi::compare::vce_deck $::limits tt_27 [case vce_two_npn.spice] $::benches $folder 400e-6 $analysis]
    list $folder {*}$result
}

test vce-deck-print {the print line of every device stands just before .endc, after each device's least, and the devices are named} -body {
    lassign [vce_deck print tran] folder deck names devices
    set lines [split [string trimright $deck \n] \n]
    set end [lsearch -exact $lines .endc]
    list [lrange $lines $end-3 $end-1] $names $devices [llength [lsearch -all -exact $lines .endc]] [lindex $lines end] \
        [regexp -all -line {^tran } $deck] [regexp -all -line {^echo "vce_device \d } $deck]
} -result {{{let low1 = vecmin(vce1)} {let low2 = vecmin(vce2)} {print dc1 peak1 low1 dc2 peak2 low2 > values.txt}} {dc1 peak1 low1 dc2 peak2 low2} {xt1 xt5} 1 .end 1 2}

test vce-deck-header {the header holds the corner's models, temperature and supply, and the deck includes it} -body {
    lassign [vce_deck header op] folder deck names devices
    set header [file join $folder header.spice]
    set lines [split [string trimright [elavi::spice::read_file $header] \n] \n]
    set models [elavi::kit::model_lines $limits tt_27]
    list [expr {[lrange $lines 0 end-2] eq $models}] [lrange $lines end-1 end] \
        [regexp -line "^\\.include \"[string map {. \\.} $header]\"\$" $deck] [regexp -all -line {^op$} $deck] \
        [string first {[0]} $deck]
} -result {1 {{.temp 27} {.param vdd=3.3}} 1 1 -1}

test vce-deck-analysis {an analysis other than tran or op fails} -body {
    vce_deck analysis ac
} -returnCodes error -result {analysis ac is not tran or op}

test vce-deck-no-npn {a netlist without npn13G2 fails} -body {
    elavi::compare::vce_deck $limits tt_27 [case vce_no_npn.spice] $benches \
        [file join [temporaryDirectory] compare_no_npn] 0 op
} -returnCodes error -match glob -result {no npn13G2 instance*}

test retry-lines {a peak probe's retry adds its nodesets and 10 GOhm from every node} -body {
    elavi::compare::retry_lines ".nodeset v(xdut.a1)=3.0100"
} -result ".nodeset v(xdut.a1)=3.0100\n.options rshunt=1e+10"

test retry-lines-garbled {a retry without a .nodeset line fails} -body {
    elavi::compare::retry_lines "v(xdut.a1)=3.0100"
} -returnCodes error -result {a peak probe's retry needs a .nodeset line, not 'v(xdut.a1)=3.0100'}

foreach name {print header analysis no_npn} {
    file delete -force [file join [temporaryDirectory] compare_$name]
}

cleanupTests
