package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

set reference [elavi::sizing::read [elavi::sizing::path]]
set base [elavi::spice::read_file [file join $root design tia tia_start.spice]]

set crossings {
    {name hbt_slow_passives_fast_m40 process ss hbt wcs res bcs cap bcs vdd 3.135 temp -40}
    {name fast_m40_low_supply process ff hbt bcs res bcs cap bcs vdd 3.135 temp -40}
}

# Lines of the sized netlist that differ from the base, as {index line}
proc changed {text} {
    set found {}
    set index 0
    foreach old [split $::base \n] new [split $text \n] {
        if {$old ne $new} {
            lappend found $index $new
        }
        incr index
    }
    return $found
}

proc sized {path value} {
    set record $::reference
    dict set record {*}$path $value
    elavi::proof::netlist $record $::reference $::base
}

proc base_line {name} {
    lsearch -inline -regexp [split $::base \n] "^$name "
}

# NETLIST

test netlist-reference {the reference record gives the base netlist exactly} -body {
    expr {[elavi::proof::netlist $reference $reference $base] eq $base}
} -result 1

test netlist-tail {a tail of 6.475 mA gives XMT 28 fingers and XRT its width at the same density} -body {
    dict values [changed [sized {currents tail} 6.475e-3]]
} -result {{XMT tail nb st vss sg13_hv_nmos w=280u l=0.5u ng=28 m=1} {XRT st vss vss rppd w=11.665e-6 l=0.95e-6 m=1 b=0}}

test netlist-output-sink {an output sink of twice the current doubles its fingers alone} -body {
    dict values [changed [sized {currents output_sink_2} 3.74e-3]]
} -result {{XM6 outp nb s6 vss sg13_hv_nmos w=160u l=0.5u ng=16 m=1} {XRS6 s6 vss vss rppd w=8e-6 l=1.17e-6 m=1 b=0}}

test netlist-fraction {a tail current that is not a whole number of fingers fails naming the sink} -body {
    sized {currents tail} 6e-3
} -returnCodes error -result {sink tail (XMT): 6e-3 A gives 25.9459 fingers, not a whole number}

test netlist-nx {a changed input Nx lands on T1 and T2 and nowhere else} -body {
    dict values [changed [sized {nx input} 5]]
} -result {{XT1 c1 in tail vss npn13G2 Nx=5} {XT2 c2 inr tail vss npn13G2 Nx=5}}

test netlist-rf {a changed RF lands on RF1 and RF2 and nowhere else} -body {
    dict values [changed [sized {resistors rf} {w 1.5e-6 l 4.005e-6}]]
} -result {{XRF1 f1 in vss rppd w=1.5e-6 l=4.005e-6 m=1 b=0} {XRF2 f2 inr vss rppd w=1.5e-6 l=4.005e-6 m=1 b=0}}

test netlist-replica {a changed replica lands on CR and nowhere else} -body {
    set record $reference
    dict set record replica {w 9.5e-6 l 7.2e-6}
    dict values [changed [elavi::proof::netlist $record $reference $base]]
} -result {{XCR inr vss cap_cmim w=9.5e-6 l=7.2e-6 m=1}}

test netlist-together {changes of Nx, RF and replica together touch their four lines} -body {
    set record $reference
    dict set record nx ptat_q2 6
    dict set record resistors rf {w 1e-6 l 3.5e-6}
    dict set record replica {w 9e-6 l 9e-6}
    dict values [changed [elavi::proof::netlist $record $reference $base]]
} -result {{XRF1 f1 in vss rppd w=1e-6 l=3.5e-6 m=1 b=0} {XRF2 f2 inr vss rppd w=1e-6 l=3.5e-6 m=1 b=0} {XCR inr vss cap_cmim w=9e-6 l=9e-6 m=1} {XQ2 q2c vb rpe vss npn13G2 Nx=6}}

test netlist-no-rf2 {a base without XRF2 fails} -body {
    set text [join [lsearch -all -inline -not -regexp [split $base \n] {^XRF2 }] \n]
    elavi::proof::netlist $reference $reference $text
} -returnCodes error -result {instance XRF2 is not in the base netlist}

test netlist-twice {a base with XRT twice fails} -body {
    elavi::proof::netlist $reference $reference "$base[base_line XRT]\n"
} -returnCodes error -result {instance XRT appears twice in the base netlist}

test netlist-multiplier {a sized line with m other than 1 fails} -body {
    set text [string map {"l=1.87e-6 m=1" "l=1.87e-6 m=2"} $base]
    elavi::proof::netlist $reference $reference $text
} -returnCodes error -result {instance XR3 has m=2, and only m=1 is sized}

test netlist-bad-record {a record without a key fails} -body {
    elavi::proof::netlist [dict remove $reference replica] $reference $base
} -returnCodes error -result {record: key replica is missing}

# CONFIGURATION

test config-validate {the configuration passes signoff validate} -body {
    set text [elavi::proof::config signoff/tia.limits.toml build/elavi/proof/tia.spice $crossings {ac dc noise vce sinks}]
    set path [makeFile $text proof_validate.toml]
    set saved [pwd]
    cd $root
    try {
        exec signoff validate $path 2>@1
    } finally {
        cd $saved
    }
} -result {The keys, types and limits are valid. No check was run.}

test config-text {crossings and benches are written key for key} -body {
    set text [elavi::proof::config signoff/tia.limits.toml build/elavi/proof/tia.spice [lrange $crossings 1 1] {vce}]
    lrange [split $text \n] 0 end
} -result {{include = "signoff/tia.limits.toml"} {} {[[cell]]} {name = "tia"} {schematic = "build/elavi/proof/tia.spice"} {layout = "build/gds/tia.gds"} {parasitics = "rc"} {} {[[corner]]} {name = "fast_m40_low_supply"} {process = "ff"} {hbt = "bcs"} {res = "bcs"} {cap = "bcs"} {vdd = 3.135} {temp = -40} {} {[[bench]]} {name = "vce"} {command = "tclsh benches/vce.tcl"} {cell = "tia"} {}}

test config-sinks-row {the sinks bench brings its headroom row from signoff/tia.toml} -body {
    set text [elavi::proof::config signoff/tia.limits.toml build/elavi/proof/tia.spice {} {sinks}]
    lrange [split $text \n] 13 end
} -result {{[[spec]]} {name = "sink_headroom"} {figure = "sinks.sink_margin_v"} {min = 0} {unit = "V"} {about = "least VDS - vdss of any sink finger, with no input and with 400 uA into in"} {cell = "tia"} {stretch = true} {}}

test config-unknown-bench {a bench that signoff/tia.toml lacks fails} -body {
    elavi::proof::config signoff/tia.limits.toml build/elavi/proof/tia.spice $crossings {ac eye}
} -returnCodes error -result {signoff/tia.toml holds 0 [[bench]] named eye, not one}

test config-crossing-key {a crossing without its temperature fails} -body {
    elavi::proof::config signoff/tia.limits.toml x.spice [list [dict remove [lindex $crossings 0] temp]] {ac}
} -returnCodes error -result {crossing hbt_slow_passives_fast_m40 has no temp}

# VALUES

set header row,where,value,unit,netlist

# The header and the given lines, each trimmed
proc csv_text {lines} {
    set kept [list $::header]
    foreach line [split $lines \n] {
        if {[string trim $line] ne ""} {
            lappend kept [string trim $line]
        }
    }
    join $kept \n
}

proc values_of {name lines} {
    elavi::proof::values [makeFile [csv_text $lines] $name] {tt_27 fast_m40}
}

test values-rows {rows at every case are read, a where with parameters under its case} -body {
    values_of values_good.csv {
        transimpedance,tt_27,57.2393,dBOhm,schematic
        transimpedance,fast_m40,58.1,dBOhm,schematic
        "vce","tt_27 ipp=0",1.14889,V,schematic
        vce,tt_27 ipp=400u,1.30673,V,schematic
        vce,fast_m40 ipp=0,1.2,V,schematic
    }
} -result {values {transimpedance {tt_27 57.2393 fast_m40 58.1} vce {{tt_27 ipp=0} 1.14889 {tt_27 ipp=400u} 1.30673 {fast_m40 ipp=0} 1.2}} units {transimpedance dBOhm vce V}}

test values-partial-row {a row given at only some cases is left out} -body {
    values_of values_partial.csv {
        transimpedance,tt_27,57.2393,dBOhm,schematic
        transimpedance,fast_m40,58.1,dBOhm,schematic
        bandwidth,tt_27,10.1337,GHz,schematic
    }
} -result {values {transimpedance {tt_27 57.2393 fast_m40 58.1}} units {transimpedance dBOhm}}

test values-garbled {a value that is not a number fails} -body {
    values_of values_garbled.csv {
        transimpedance,tt_27,57.2x,dBOhm,schematic
        transimpedance,fast_m40,58.1,dBOhm,schematic
    }
} -returnCodes error -match glob -result {*values_garbled.csv:2: transimpedance at tt_27 is not a number: 57.2x}

test values-quote {a line with a stray quote fails} -body {
    values_of values_quote.csv {
        transimpedance,tt_27,57"2,dBOhm,schematic
    }
} -returnCodes error -match glob -result {*values_quote.csv:2: a quote inside an unquoted field*}

test values-fields {a line of four fields fails} -body {
    values_of values_short.csv {
        transimpedance,tt_27,57.2,dBOhm
    }
} -returnCodes error -match glob -result {*values_short.csv:2: 4 fields, not 5}

test values-missing-case {a file with nothing at a case fails} -body {
    values_of values_one_case.csv {
        transimpedance,tt_27,57.2393,dBOhm,schematic
    }
} -returnCodes error -match glob -result {*values_one_case.csv: nothing at fast_m40}

test values-unknown-case {a where that is no case fails} -body {
    values_of values_unknown.csv {
        transimpedance,tt_27,57.2393,dBOhm,schematic
        transimpedance,slow_27,56.0,dBOhm,schematic
    }
} -returnCodes error -match glob -result {*values_unknown.csv:3: slow_27 is not one of the cases (tt_27, fast_m40)}

test values-layout {a figure of the extracted netlist fails} -body {
    values_of values_layout.csv {
        transimpedance,tt_27,57.2393,dBOhm,layout
    }
} -returnCodes error -match glob -result {*: transimpedance at tt_27 is from the layout netlist, not the schematic}

test values-no-row {a file with its header alone fails} -body {
    values_of values_empty.csv {}
} -returnCodes error -match glob -result {*values_empty.csv: no row}

# RUNS WITH A STAND-IN SIGNOFF

set stub_bin [makeDirectory proof_bin]
file delete [file join $stub_bin signoff]
file link -symbolic [file join $stub_bin signoff] [file join $here cases proof_signoff_stub.sh]

# Runs the stand-in in a project of its own with two corners, the benches
# given as name and CSV lines
proc stub_run {name benches {code 0} {says ""}} {
    set project [makeDirectory proof_$name]
    file delete -force [file join [temporaryDirectory] proof_$name.values]
    set values [makeDirectory proof_$name.values]
    foreach {bench lines} $benches {
        if {$lines ne "missing"} {
            elavi::spice::write_file [file join $values $bench.csv] [csv_text $lines]
        }
    }
    set config [file join $project proof.toml]
    elavi::spice::write_file $config "\[\[corner\]\]\nname = \"tt_27\"\n\n\[\[corner\]\]\nname = \"fast_m40\"\n"

    set path $::env(PATH)
    set root $elavi::proof::root
    set ::env(PATH) "$::stub_bin:$path"
    set ::env(PROOF_STUB_VALUES) $values
    set ::env(PROOF_STUB_EXIT) $code
    set ::env(PROOF_STUB_SAYS) $says
    set elavi::proof::root $project
    try {
        elavi::proof::run proof.toml [dict keys $benches]
    } finally {
        set elavi::proof::root $root
        set ::env(PATH) $path
        unset ::env(PROOF_STUB_VALUES) ::env(PROOF_STUB_EXIT) ::env(PROOF_STUB_SAYS)
    }
}

set ac_lines {
    transimpedance,tt_27,57.2393,dBOhm,schematic
    transimpedance,fast_m40,58.1,dBOhm,schematic
}
set dc_lines {
    supply_current,tt_27,12.7544,mA,schematic
    supply_current,fast_m40,14.2,mA,schematic
}

test run-two {two benches are read from the folders signoff names after the configuration} -body {
    dict remove [stub_run two [list ac $ac_lines dc $dc_lines]] seconds
} -result {values {transimpedance {tt_27 57.2393 fast_m40 58.1} supply_current {tt_27 12.7544 fast_m40 14.2}} units {transimpedance dBOhm supply_current mA}}

test run-missing {a bench that leaves no values.csv fails} -body {
    stub_run missing [list ac $ac_lines dc missing]
} -returnCodes error -match glob -result {no values.csv at *build/signoff/proof.sim.dc/spec/values.csv}

test run-stale {a values.csv left by an earlier run is not read} -body {
    stub_run stale [list ac $ac_lines]
    stub_run stale {ac missing}
} -returnCodes error -match glob -result {no values.csv at *proof.sim.ac/spec/values.csv}

test run-exit {a run that exits non-zero and reports no miss fails with its output} -body {
    stub_run exit [list ac $ac_lines] 1
} -returnCodes error -match glob -result "signoff sim proof.toml ac failed with exit 1:\nac: stand-in run at *proof_exit"

test run-missed {a run that exits with 1 for a missed row is read} -body {
    dict get [stub_run missed [list ac $ac_lines] 1 [join {
        "row transimpedance, met on the schematic: 57.2393 dBOhm (at least 55) at tt_27"
        "row group_delay, missed on the schematic: 12.4218 ps (at most 10) at fast_m40"
    } \n]] values
} -result {transimpedance {tt_27 57.2393 fast_m40 58.1}}

test run-not-measured {a run with a row not measured fails though it also has a miss} -body {
    stub_run not_measured [list ac $ac_lines] 1 [join {
        "row transimpedance, not measured: 1 of 2 runs gave no value: at tt_27, ngspice: Error: unknown subckt"
        "row group_delay, missed on the schematic: 12.4218 ps (at most 10) at fast_m40"
    } \n]
} -returnCodes error -match glob -result "signoff sim proof.toml ac failed with exit 1:\n*row transimpedance, not measured*"

test run-exit-two {a run that exits with 2 fails whatever it reports} -body {
    stub_run exit_two [list ac $ac_lines] 2 "row group_delay, missed on the schematic: 12.4 ps (at most 10) at tt_27"
} -returnCodes error -match glob -result "signoff sim proof.toml ac failed with exit 2:*"

test run-twice {a row printed by two benches fails} -body {
    stub_run twice [list ac $ac_lines noise $ac_lines]
} -returnCodes error -result {row transimpedance is printed by two benches}

test run-no-signoff {a PATH without signoff fails saying so} -body {
    set project [makeDirectory proof_no_signoff]
    elavi::spice::write_file [file join $project proof.toml] "\[\[corner\]\]\nname = \"tt_27\"\n"
    # python3 may be a shim that needs more of PATH, so the interpreter itself is linked
    set bin [makeDirectory proof_python_only]
    file delete [file join $bin python3]
    file link -symbolic [file join $bin python3] [exec python3 -c "import sys; print(sys.executable)"]
    set path $::env(PATH)
    set root $elavi::proof::root
    set ::env(PATH) $bin
    set elavi::proof::root $project
    try {
        elavi::proof::run proof.toml ac
    } finally {
        set elavi::proof::root $root
        set ::env(PATH) $path
    }
} -returnCodes error -result {signoff is not on PATH}

# TABLE

set specs {
    {name transimpedance figure ac.zt_dbohm min 55 unit dBOhm}
    {name noise figure noise.in_avg_pa max 15 unit pA/sqrt(Hz)}
    {name sink_headroom figure sinks.sink_margin_v min 0 unit V stretch true}
}

test table-lines {each case and row has its margin, and a prediction its error and ratio} -body {
    set simulated {
        values {transimpedance {tt_27 57.25} noise {tt_27 8.0 fast_m40 7.5}}
        units {transimpedance dBOhm noise pA/sqrt(Hz)}
    }
    elavi::proof::table $simulated {transimpedance {tt_27 57.0} noise {fast_m40 9.0}} $specs
} -result {| Row | Case | Simulated | Unit | Limit | Margin | Predicted | Error | Ratio |
|---|---|---|---|---|---|---|---|---|
| transimpedance | tt_27 | 57.25 | dBOhm | at least 55 | 2.25 | 57 | -0.25 |  |
| noise | tt_27 | 8.0 | pA/sqrt(Hz) | at most 15 | 7 |  |  |  |
| noise | fast_m40 | 7.5 | pA/sqrt(Hz) | at most 15 | 7.5 | 9 | +1.5 | 1.2000 |
}

test table-stretch {a stretch row says so beside its limit} -body {
    lindex [split [elavi::proof::table {values {sink_headroom {tt_27 -0.02}} units {sink_headroom V}} {} $specs] \n] 2
} -result {| sink_headroom | tt_27 | -0.02 | V | at least 0 (stretch) | -0.02 |  |  |  |}

test table-no-spec {a row without a [[spec]] fails} -body {
    elavi::proof::table {values {bandwidth {tt_27 10}} units {bandwidth GHz}} {} $specs
} -returnCodes error -result {0 [[spec]] rows are named bandwidth, not one}

# MISSES

lappend specs {name sensitivity figure noise.sens_uapp max 15 unit uApp stretch true}

test misses-edges {a binding row just past its limit misses and one just inside holds, either bound} -body {
    set simulated {values {transimpedance {tt_27 54.99 fast_m40 55.01} noise {tt_27 15.01 slow_125 14.99}}}
    elavi::proof::misses $simulated $specs
} -result {{proof:tt_27:transimpedance transimpedance tt_27 54.99} {proof:tt_27:noise noise tt_27 15.01}}

test misses-stretch {a stretch row past its limit is no miss, but the sink headroom that a goal holds is} -body {
    set simulated {values {sensitivity {tt_27 22.0} sink_headroom {slow_125 -0.001 tt_27 0.3}}}
    elavi::proof::misses $simulated $specs
} -result {{proof:slow_125:sink_headroom sink_headroom slow_125 -0.001}}

test misses-parameter {a case with a parameter is keyed by its case alone} -body {
    set simulated {values {noise {{slow_125 ipp=400u} 15.2}}}
    lindex [elavi::proof::misses $simulated $specs] 0 0
} -result {proof:slow_125:noise}

test listed-keys {only proof: rows of the pending list are taken, once each} -body {
    set path [makeFile "proof:slow_125:noise        reason\nengine:tt_27:noise   other\nproof:slow_125:noise  again\n" pending_proof]
    elavi::proof::listed $path
} -result {proof:slow_125:noise}

cleanupTests
