package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

# The engine's figures for npn13G2 at Nx 4, 1 mA, VCE 0.85 V and tt_27, each
# against a hand calculation or a second simulation of its own. Each check is
# also given a wrong input that it must refuse.
set folder [file join $root build tests hand]
file delete -force $folder
set measured [elavi::check::measure [file join $root signoff tia.limits.toml] tt_27 4 1e-3 0.85 $folder]
set row [dict get $measured row]

proc verdict {check {changes {}}} {
    elavi::check::verdict $::measured $check [dict merge $::row $changes]
}

# GM

test gm-textbook {gm within 5 % of IC/(VT + IC re)} -body {
    verdict gm_textbook
} -result pass

test gm-textbook-without-re {gm taken without re misses IC/(VT + IC re)} -body {
    verdict gm_textbook [list gm_s [dict get $row gm_op_s]]
} -result MISS

test gm-operating {gm within 5 % of the intrinsic gm in series with re} -body {
    verdict gm_operating
} -result pass

test gm-operating-without-re {gm taken without re misses the intrinsic gm in series with re} -body {
    verdict gm_operating [list gm_s [dict get $row gm_op_s]]
} -result MISS

# FT

test ft-gain {the fT of gm, Cpi and Cmu within 20 % of an AC current-gain run} -body {
    verdict ft
} -result pass

test ft-intrinsic {the fT of the intrinsic gm and capacitances misses the current-gain run} -body {
    set ft [expr {[dict get $row gm_op_s] / (2 * acos(-1) * ([dict get $row cpi_op_f] + [dict get $row cmu_op_f]))}]
    verdict ft [list ft_hz $ft]
} -result MISS

# fT sees only the sum, which is why Cmu has a check of its own
test ft-blind-to-swap {Cpi swapped with Cmu gives the same fT} -body {
    set ft [expr {[dict get $row gm_s] / (2 * acos(-1) * ([dict get $row cmu_f] + [dict get $row cpi_f]))}]
    verdict ft [list ft_hz $ft cpi_f [dict get $row cmu_f] cmu_f [dict get $row cpi_f]]
} -result pass

# CMU

test cmu-miller {Cmu within 15 % of the common-emitter stage's input capacitance at two loads} -body {
    verdict cmu
} -result pass

test cmu-swapped {Cpi taken for Cmu misses} -body {
    verdict cmu [list cmu_f [dict get $row cpi_f]]
} -result MISS

# CCS

test ccs-substrate {Ccs within 10 % of the substrate-lead current with the collector driven} -body {
    verdict ccs
} -result pass

test ccs-collector {the whole collector admittance taken for Ccs misses} -body {
    verdict ccs [list ccs_f [dict get $row cout_f]]
} -result MISS

test ccs-follow {Ccs within 10 % of the collector admittance that a substrate following the collector takes away} -body {
    verdict ccs_follow
} -result pass

test ccs-follow-collector {the whole collector admittance taken for Ccs misses the second route too} -body {
    verdict ccs_follow [list ccs_f [dict get $row cout_f]]
} -result MISS

# BIAS OF THE HAND RUNS

test hand-bias {the engine's point sits at 1 mA within 0.01 %} -body {
    elavi::hbt::agrees [dict get $row ic_a] 1e-3 1e-4
} -result 1

cleanupTests
