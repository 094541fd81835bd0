package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
source [file join $here .. benches hbt_wires.tcl]

proc case_path {name} {
    file join $::here cases $name
}

proc devices_of {name} {
    hbt_wires::devices [vce::read_file [case_path $name]]
}

# DEVICES

test devices-four {the four devices are picked by their nets among the other npn13G2} -body {
    devices_of hbt_wires_four.spice
} -result {t1 {14 XT1 c1 in tail vss} t2 {6 XT2 c2 INR tail vss} t5 {5 XT5 k5 f1 outn vss} t6 {8 XT6 k6 f2 outp__label2xt0 vss}}

test devices-missing {a netlist without the follower from f1 to outn fails} -body {
    devices_of hbt_wires_missing.spice
} -returnCodes error -result {no npn13G2 with its base on f1 and emitter on outn (T5) in .subckt tia}

test devices-twice {a second device with its base on a piece of in fails} -body {
    devices_of hbt_wires_twice.spice
} -returnCodes error -result {2 npn13G2 with their base on in (T1): XT1, X7}

test devices-garbled {a netlist cut in the middle of a line fails} -body {
    devices_of hbt_wires_garbled.spice
} -returnCodes error -result {.subckt tia has no .ends}

test devices-short {a device line without its substrate node fails} -body {
    devices_of hbt_wires_short.spice
} -returnCodes error -result {line 6: npn13G2 instance XT6 has 3 nodes, not 4}

test devices-nested {a device inside a nested cell fails, since only a flat line can be rewritten} -body {
    devices_of hbt_wires_nested.spice
} -returnCodes error -result {line 3: x5.XT has its base on f1 and emitter on outn (T5) inside a nested cell}

test devices-no-tia {a netlist without tia fails} -body {
    devices_of vce_no_tia.spice
} -returnCodes error -result {no .subckt tia in the netlist}

# NETLIST COPY

test wired-four {each of the eight pins gets its own node and resistor, and every other line stays} -body {
    set text [vce::read_file [case_path hbt_wires_four.spice]]
    set copy [hbt_wires::wired $text [hbt_wires::devices $text]]
    expr {$copy eq [vce::read_file [case_path hbt_wires_four_wired.spice]] ? "same" : $copy}
} -result same

test wired-parses {the copy still holds the four devices, now on the new nodes} -body {
    set text [vce::read_file [case_path hbt_wires_four.spice]]
    set copy [hbt_wires::wired $text [hbt_wires::devices $text]]
    lmap instance [vce::instances [lindex [vce::tia_cell $copy] 0] tia "" [dict create] {} npn13G2] {
        lassign $instance number name path nodes
        if {![string match wire_* [lindex $nodes 1]]} {
            continue
        }
        list $name {*}[lrange $nodes 1 2]
    }
} -result {{XT5 wire_t5_base wire_t5_emitter} {XT2 wire_t2_base wire_t2_emitter} {XT6 wire_t6_base wire_t6_emitter} {XT1 wire_t1_base wire_t1_emitter}}

test wired-taken {a netlist that already uses one of the new names fails} -body {
    set text [vce::read_file [case_path hbt_wires_taken.spice]]
    hbt_wires::wired $text [hbt_wires::devices $text]
} -returnCodes error -result {wire_t5_base is already in the netlist}

test listing-four {each device is listed with its name, the nets it lands on and its wires} -body {
    hbt_wires::listing [devices_of hbt_wires_four.spice]
} -result {{# T1 XT1: base in + 3.24 Ohm, emitter tail + 0.68 Ohm} {# T2 XT2: base INR + 2.21 Ohm, emitter tail + 0.68 Ohm} {# T5 XT5: base f1 + 7.45 Ohm, emitter outn + 3.11 Ohm} {# T6 XT6: base f2 + 7.45 Ohm, emitter outp__label2xt0 + 3.11 Ohm}}

# DECKS AND FIGURES

test deck-order {the bench's title comes first, then the models, the copy and the rest of the bench} -body {
    set lines [split [hbt_wires::deck ac /run/header.spice /run/hbt_wires.spice] "\n"]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {[lrange $lines 3 end] eq [lrange [split [vce::read_file [file join $here .. benches ac.sp]] "\n"] 1 end]}]
} -result {{* tia ac: transimpedance, bandwidth and group delay} {.include "/run/header.spice"} {.include "/run/hbt_wires.spice"} 1}

test deck-noise {the noise deck is built from the noise bench} -body {
    set lines [split [hbt_wires::deck noise /run/header.spice /run/hbt_wires.spice] "\n"]
    list [string match "* tia noise:*" [lindex $lines 0]] [lsearch -inline $lines {noise v(outp,outn) Iin *}]
} -result {1 {noise v(outp,outn) Iin dec 100 1e6 20e9}}

test figures-read {figures are read by name from their own lines} -body {
    hbt_wires::log_figures "reference point at 1e8 Hz\nbw_ghz = 10.2056\nzt_dbohm = 5.751430e+01\n" {zt_dbohm bw_ghz} ac
} -result {zt_dbohm 5.751430e+01 bw_ghz 10.2056}

test figures-missing {a figure the deck did not print fails} -body {
    hbt_wires::log_figures "zt_dbohm = 57.5\nno -3 dB crossing below 50 GHz\nbw_ghz = 0\n" {zt_dbohm bw_ghz gd_var_ps} ac_wires
} -returnCodes error -result {no gd_var_ps in the ac_wires log}

test figures-twice {a figure printed twice fails} -body {
    hbt_wires::log_figures "in_avg_pa = 7.95\nin_avg_pa = 8.07\n" in_avg_pa noise_wires
} -returnCodes error -result {in_avg_pa printed 2 times in the noise_wires log}

test figures-nan {a figure that is not a number fails} -body {
    hbt_wires::log_figures "in_avg_pa = nan\n" in_avg_pa noise_extracted
} -returnCodes error -result {in_avg_pa of the noise_extracted log is not a number: nan}

test report-differences {the copy's figures keep their names and the differences are copy minus extracted} -body {
    set extracted {zt_dbohm 57.5 bw_ghz 10.2 gd_var_ps 7.44 gd_var_lf_ps 8.80 in_avg_pa 7.95 sens_uapp 17.79}
    set copy {zt_dbohm 57.45 bw_ghz 10.0 gd_var_ps 7.5 gd_var_lf_ps 8.96 in_avg_pa 8.07 sens_uapp 18.18}
    lrange [hbt_wires::report $extracted $copy] 1 end
} -result {{zt_dbohm = 57.45} {bw_ghz = 10.0} {gd_var_ps = 7.5} {gd_var_lf_ps = 8.96} {in_avg_pa = 8.07} {sens_uapp = 18.18} {d_zt_db = -0.05} {d_bw_ghz = -0.2} {d_gd_ps = 0.06} {d_noise_pa = 0.12}}

# WHOLE BENCH ON IDEAL NETLISTS

# Runs benches/hbt_wires.tcl on a case with a header of temperature and supply alone,
# since the cases bring their own npn13G2, and returns {status output}
proc run_bench {name} {
    set work [file join [tcltest::temporaryDirectory] hbt_wires_$name]
    file delete -force $work
    file mkdir $work
    set header [file join $work header.spice]
    set handle [open $header w]
    puts $handle ".temp 27\n.param vdd=3.3"
    close $handle

    set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [case_path $name]
    set ::env(SIGNOFF_DIR) $work
    catch {unset ::env(SPICE_USERINIT_DIR)}
    set status [catch {exec [info nameofexecutable] [file join $::here .. benches hbt_wires.tcl] 2>@1} output]
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $work
    return [list $status $output]
}

test bench-known {every figure is printed, the differences match both runs and the wires add noise} -body {
    lassign [run_bench hbt_wires_known.spice] status output
    if {$status} {
        error $output
    }
    regexp -line {^# extracted: (.*)$} $output -> listed
    set extracted [dict create]
    foreach pair [split $listed ","] {
        dict set extracted {*}$pair
    }
    set copy [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set copy $name $value
    }
    set agree [lmap {difference name} $hbt_wires::differences {
        expr {abs([dict get $copy $difference] - ([dict get $copy $name] - [dict get $extracted $name])) < 1e-3}
    }]
    list [lsort [dict keys $copy]] $agree [expr {[dict get $copy d_noise_pa] > 0}] [expr {[dict get $copy d_zt_db] < 0}]
} -result {{bw_ghz d_bw_ghz d_gd_ps d_noise_pa d_zt_db gd_var_lf_ps gd_var_ps in_avg_pa sens_uapp zt_dbohm} {1 1 1 1} 1 1}

test bench-no-figure {a deck that leaves a figure out fails the run} -body {
    run_bench hbt_wires_flat.spice
} -match glob -result {1 {*hbt_wires: no gd_var_ps in the ac_extracted log*}}

test bench-ngspice-error {a netlist that ngspice refuses fails the run} -body {
    run_bench hbt_wires_error.spice
} -match glob -result {1 {*hbt_wires: ngspice *ac_extracted.log*}}

test bench-missing-device {a netlist without one of the four fails before ngspice runs} -body {
    run_bench hbt_wires_missing.spice
} -match glob -result {1 {hbt_wires: no npn13G2 with its base on f1 and emitter on outn (T5) in .subckt tia
child process exited abnormally}}

test bench-no-netlist {a netlist that is not there fails} -body {
    run_bench hbt_wires_absent.spice
} -match glob -result {1 {hbt_wires: can't read the netlist: couldn't open *hbt_wires_absent.spice": no such file or directory*}}

cleanupTests
