package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

source [file join $root tests deck.tcl]

proc run_noise {case {edit {}}} {
    run_deck benches/noise.sp $case $edit
}

# HAND CALCULATIONS
# ngspice runs the cases at 27 C. Q = 7.035, the average runs from 1 MHz to 7 GHz and the
# sensitivity integrates from 1 MHz to 14 GHz.
set kt4 [expr {4 * 1.380649e-23 * 300.15}]
set fstart 1e6
set fband 7e9
set fwide 14e9

proc average_pa {power_integral} {
    global fstart fband
    expr {sqrt($power_integral / ($fband - $fstart)) * 1e12}
}

proc sensitivity_uapp {power_integral} {
    expr {2 * 7.035 * sqrt($power_integral) * 1e6}
}

# Integral of 4kTR ((1/Rload)^2 + (2 pi f C)^2) from fstart to f
proc rising_integral {f} {
    global kt4 fstart
    set rsense 1e3
    set rload 1e6
    set c 100e-15
    set twopic [expr {2 * acos(-1) * $c}]
    expr {$kt4 * $rsense * (($f - $fstart) / ($rload * $rload) + $twopic * $twopic * (pow($f, 3) - pow($fstart, 3)) / 3)}
}

# ONE RESISTOR
set flat [run_noise tests/cases/noise_resistor.spice]
set density [expr {$kt4 / 1e3}]

test noise-sweep "the sweep starts on 1 MHz and runs past 14 GHz" -body {
    list [near [dict get $flat sweep_first] 1e6 1e-6] [expr {[dict get $flat sweep_last] >= $fwide}] \
        [dict get $flat sweep_points]
} -result {1 1 431}

test noise-resistor-average "averaged density within 2 % of sqrt(4kT/R), 4.071 pA" -body {
    near [dict get $flat in_avg_pa] [average_pa [expr {$density * ($fband - $fstart)}]] 0.02
} -result 1

test noise-resistor-sensitivity "sensitivity within 2 % of 2 Q sqrt(4kT/R 14 GHz), 6.778 uApp" -body {
    near [dict get $flat sens_uapp] [sensitivity_uapp [expr {$density * ($fwide - $fstart)}]] 0.02
} -result 1

# TWO HALVES ON THE DIFFERENTIAL OUTPUT
set halves [run_noise tests/cases/noise_halves.spice]

test noise-halves-average "both halves reach the output: averaged density within 2 % of sqrt(8kT/R), 5.758 pA" -body {
    near [dict get $halves in_avg_pa] [average_pa [expr {2 * $density * ($fband - $fstart)}]] 0.02
} -result 1

test noise-halves-sensitivity "sensitivity within 2 % of sqrt(2) times one resistor's, 9.585 uApp" -body {
    near [dict get $halves sens_uapp] [sensitivity_uapp [expr {2 * $density * ($fwide - $fstart)}]] 0.02
} -result 1

# DENSITY RISING AS F
set rising [run_noise tests/cases/noise_rising.spice]

test noise-rising-average "averaged density within 2 % of the hand integral, 10.34 pA" -body {
    near [dict get $rising in_avg_pa] [average_pa [rising_integral $fband]] 0.02
} -result 1

test noise-rising-sensitivity "sensitivity within 2 % of the hand integral, 34.42 uApp" -body {
    near [dict get $rising sens_uapp] [sensitivity_uapp [rising_integral $fwide]] 0.02
} -result 1

# The sweep's last points below 7 and 14 GHz lie 1.2 and 1.4 % short of them, which would read
# 1.8 and 2.1 % low on this case, so the edges are held to 0.3 %
test noise-rising-edges "both figures within 0.3 %, so each band ends on its edge" -body {
    list [near [dict get $rising in_avg_pa] [average_pa [rising_integral $fband]] 0.003] \
        [near [dict get $rising sens_uapp] [sensitivity_uapp [rising_integral $fwide]] 0.003]
} -result {1 1}

# SWEEP LIMITS, ON COPIES OF THE DECK
test noise-stop-past "a sweep whose last point is just past 14 GHz gives the same sensitivity" -body {
    set past [run_noise tests/cases/noise_rising.spice {"1e6 20e9" "1e6 14.2e9"}]
    list [expr {[dict get $past sweep_last] >= $fwide}] \
        [near [dict get $past sens_uapp] [sensitivity_uapp [rising_integral $fwide]] 0.003]
} -result {1 1}

test noise-stop-short "a sweep that ends below 14 GHz fails" -body {
    run_noise tests/cases/noise_rising.spice {"1e6 20e9" "1e6 13.9e9"}
} -returnCodes error -match glob -result {*sweep ends below 14 GHz*}

test noise-start-late "a sweep that starts above 1 MHz fails" -body {
    run_noise tests/cases/noise_rising.spice {"1e6 20e9" "1.1e6 20e9"}
} -returnCodes error -match glob -result {*does not start at 1 MHz*}

# BROKEN INPUTS
test noise-missing "a missing netlist fails" -body {
    run_noise tests/cases/no_such_file.spice
} -returnCodes error -match glob -result *

test noise-garbled "a resistor of no value fails: ngspice drops the line, no noise source is left and the bench refuses a zero" -body {
    run_noise tests/cases/noise_garbled.spice
} -returnCodes error -match glob -result {*no noise power in the band*}

test noise-dropped-line "a line that ngspice drops while the rest still gives a figure fails" -body {
    run_noise tests/cases/noise_dropped_line.spice
} -returnCodes error -match glob -result {*not a valid resistor instance line*}

test noise-no-tia "a netlist without tia fails" -body {
    run_noise tests/cases/ac_garbled.spice
} -returnCodes error -match glob -result *

test noise-dead "outputs with no gain fail rather than print a figure" -body {
    run_noise tests/cases/noise_dead.spice
} -returnCodes error -match glob -result {*no noise power in the band*}

clear_decks benches/noise.sp
cleanupTests
