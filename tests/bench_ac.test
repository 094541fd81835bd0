package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

source [file join $root tests deck.tcl]

proc run_ac {case} {
    run_deck benches/ac.sp $case
}

# SINGLE POLE, 1 KOHM AT 5 GHZ
set figures [run_ac tests/cases/ac_single_pole.spice]

test ac-reference "the reference point is the 100 MHz grid point" -body {
    near [dict get $figures reference_hz] 100e6 1e-6
} -result 1

test ac-zt "in-phase transimpedance within 2 % of 999.6 Ohm" -body {
    near [expr {pow(10, [dict get $figures zt_dbohm] / 20.0)}] 999.6 0.02
} -result 1

test ac-bw "bandwidth within 2 % of 5.002 GHz" -body {
    near [dict get $figures bw_ghz] 5.002 0.02
} -result 1

test ac-gd "group-delay variation within 2 % of 15.91 ps" -body {
    near [dict get $figures gd_var_ps] 15.909 0.02
} -result 1

test ac-gd-lf "low-frequency group-delay variation within 2 % of 15.92 ps" -body {
    near [dict get $figures gd_var_lf_ps] 15.922 0.02
} -result 1

# TWO POLES, Q = 1: THE DELAY PEAKS INSIDE THE BAND
set peaked [run_ac tests/cases/ac_two_pole.spice]

test ac-peaked-zt "in-phase transimpedance within 2 % of 1000 Ohm" -body {
    near [expr {pow(10, [dict get $peaked zt_dbohm] / 20.0)}] 1000.0 0.02
} -result 1

test ac-peaked-bw "bandwidth within 2 % of 6.359 GHz, past the peaking" -body {
    near [dict get $peaked bw_ghz] 6.359 0.02
} -result 1

test ac-peaked-gd "group-delay variation within 2 % of 36.73 ps, largest inside the band" -body {
    near [dict get $peaked gd_var_ps] 36.730 0.02
} -result 1

# SWAPPED OUTPUTS
test ac-swapped "swapped outputs print a failing transimpedance" -body {
    set swapped [run_ac tests/cases/ac_swapped.spice]
    expr {[dict get $swapped zt_dbohm] < 55}
} -result 1

# BROKEN INPUTS
test ac-missing "a missing netlist fails" -body {
    run_ac tests/cases/no_such_file.spice
} -returnCodes error -match glob -result *

test ac-garbled "a netlist without tia fails" -body {
    run_ac tests/cases/ac_garbled.spice
} -returnCodes error -match glob -result *

clear_decks benches/ac.sp
cleanupTests
