package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -tmpdir [file join $here .. build tests]
lappend auto_path [file join $here .. lib]
package require elavi

set limits [file join $here .. signoff tia.limits.toml]
set caller_pdk $::env(PDK_ROOT)
set kit [file join $caller_pdk ihp-sg13g2]
set models ihp-sg13g2/libs.tech/ngspice/models

proc case_path {name} {
    file join $::here cases $name
}

proc fixture_lines {name} {
    set handle [open [file join $::here fixtures $name]]
    set text [read $handle]
    close $handle
    return [split [string trimright $text "\n"] "\n"]
}

# Model lines of a signoff deck, its kit path replaced by the kit under our PDK_ROOT
proc fixture_models {name} {
    set lines [lsearch -all -inline -regexp [fixture_lines $name] {^\.(lib|include) }]
    if {![regexp {^\.lib (\S+)/libs\.tech/} [lindex $lines 0] -> deck_kit]} {
        error "no .lib line in fixture $name"
    }
    lmap line $lines {string map [list $deck_kit $::kit] $line}
}

proc fixture_value {name pattern} {
    foreach line [fixture_lines $name] {
        if {[regexp $pattern $line -> value]} {
            return $value
        }
    }
    error "no $pattern in fixture $name"
}

# ENVIRONMENT

proc restore_env {name saved} {
    unset -nocomplain ::env($name)
    if {[llength $saved]} {
        set ::env($name) [lindex $saved 1]
    }
}

proc with_env {name value body} {
    set saved [array get ::env $name]
    set ::env($name) $value
    try {
        uplevel 1 $body
    } finally {
        restore_env $name $saved
    }
}

proc without_env {name body} {
    set saved [array get ::env $name]
    unset -nocomplain ::env($name)
    try {
        uplevel 1 $body
    } finally {
        restore_env $name $saved
    }
}

# A PDK_ROOT of our own under build/tests, with the given folders and files of the real kit
proc fake_pdk {name folders files} {
    set root [makeDirectory $name]
    foreach folder $folders {
        file mkdir [file join $root $folder]
    }
    foreach file $files {
        file mkdir [file dirname [file join $root $file]]
        file copy -force [file join $::env(PDK_ROOT) $file] [file join $root $file]
    }
    return $root
}

# LIMITS FILE

test limits-kit {the limits file is read into a dict} -body {
    dict get [elavi::kit::limits $limits] kit
} -result ihp-sg13g2

test limits-missing {a missing limits file fails} -body {
    elavi::kit::limits [case_path kit_missing.toml]
} -returnCodes error -result "cannot read limits file [case_path kit_missing.toml]: No such file or directory"

test limits-folder {a folder in place of the limits file fails} -body {
    elavi::kit::limits [file join $here cases]
} -returnCodes error -result "cannot read limits file [file join $here cases]: Is a directory"

test limits-garbled {an unclosed string fails with its line} -body {
    elavi::kit::limits [case_path kit_garbled.toml]
} -returnCodes error -match glob -result "cannot read limits file [case_path kit_garbled.toml]: *line 6*"

test limits-no-python {a missing python3 fails} -setup {
    set empty [makeDirectory kit_empty_path]
} -body {
    with_env PATH $empty {
        elavi::kit::limits $limits
    }
} -returnCodes error -result "python3 is not on PATH, and the limits file $limits is read through its tomllib"

# CORNERS

test corners-order {nine corners in file order} -body {
    elavi::kit::corners $limits
} -result {tt_27 tt_m40 tt_125 slow_27 slow_m40 slow_125 fast_27 fast_m40 fast_125}

test corner-slow {values of slow_125} -body {
    elavi::kit::corner $limits slow_125
} -result {name slow_125 process ss vdd 3.135 temp 125 hbt wcs res wcs cap wcs}

test corner-defaults {a corner without hbt, res and cap takes typ} -body {
    elavi::kit::corner $limits tt_27
} -result {name tt_27 process tt vdd 3.3 temp 27 hbt typ res typ cap typ}

test corner-one-default {a corner that gives cap alone takes typ for hbt and res} -body {
    elavi::kit::corner [case_path kit_skewed.toml] sf_27
} -result {name sf_27 process sf vdd 3.3 temp 27 hbt typ res typ cap wcs}

test corner-decks {vdd and temp of three corners equal those of signoff's decks} -body {
    lmap name {tt_27 slow_125 fast_m40} {
        set corner [elavi::kit::corner $limits $name]
        expr {[dict get $corner vdd] == [fixture_value $name.sp {^\.param vdd=(\S+)}]
            && [dict get $corner temp] == [fixture_value $name.sp {^\.temp (\S+)}]}
    }
} -result {1 1 1}

test corner-unknown {an unknown corner fails, naming the known ones} -body {
    elavi::kit::corner $limits slow_85
} -returnCodes error -result "no corner slow_85 in $limits (known: tt_27, tt_m40,\
    tt_125, slow_27, slow_m40, slow_125, fast_27, fast_m40, fast_125)"

test corners-none {a limits file without corners fails} -body {
    elavi::kit::corners [case_path kit_no_corner.toml]
} -returnCodes error -result "limits file [case_path kit_no_corner.toml] has no \[\[corner\]\]"

test corner-no-process {a corner without process fails, even when another is asked for} -body {
    elavi::kit::corner [case_path kit_no_process.toml] tt_27
} -returnCodes error -result "corner slow_125 in [case_path kit_no_process.toml] has no process"

test corner-no-temp {a corner without temp fails} -body {
    elavi::kit::corners [case_path kit_no_temp.toml]
} -returnCodes error -result "corner fast_m40 in [case_path kit_no_temp.toml] has no temp"

test corner-no-name {a corner without a name fails} -body {
    elavi::kit::corners [case_path kit_no_name.toml]
} -returnCodes error -result "corner 2 of [case_path kit_no_name.toml] has no name"

test corner-twice {a corner name used twice fails} -body {
    elavi::kit::corners [case_path kit_twice.toml]
} -returnCodes error -result "corner tt_27 appears twice in [case_path kit_twice.toml]"

test corner-vdd-text {a vdd that is not a number fails} -body {
    elavi::kit::corner [case_path kit_vdd_text.toml] tt_27
} -returnCodes error -result "corner tt_27 in [case_path kit_vdd_text.toml]: vdd is not a number (3.3 V)"

# KIT FOLDER

test root-kit {the kit folder under PDK_ROOT} -body {
    elavi::kit::root $limits
} -result $kit

test root-unset {PDK_ROOT unset fails} -body {
    without_env PDK_ROOT {
        elavi::kit::root $limits
    }
} -returnCodes error -result {PDK_ROOT is not set}

test root-empty {PDK_ROOT empty fails} -body {
    with_env PDK_ROOT "" {
        elavi::kit::root $limits
    }
} -returnCodes error -result {PDK_ROOT is not set}

test root-restored {PDK_ROOT is back after the tests that change it} -body {
    set ::env(PDK_ROOT)
} -result $caller_pdk

test root-nokit {a kit that is not under PDK_ROOT fails} -body {
    elavi::kit::root [case_path kit_nokit.toml]
} -returnCodes error -result "kit nokit is not under PDK_ROOT ($::env(PDK_ROOT))"

test root-unknown-kit {a kit folder without known model sections fails} -setup {
    set pdk [fake_pdk kit_pdk_nokit nokit {}]
} -body {
    with_env PDK_ROOT $pdk {
        elavi::kit::root [case_path kit_nokit.toml]
    }
} -returnCodes error -result {the engine knows no model sections for kit nokit}

test root-no-kit {a limits file that names no kit fails} -body {
    elavi::kit::root [case_path kit_no_kit.toml]
} -returnCodes error -result "limits file [case_path kit_no_kit.toml] names no kit"

# MODEL LINES

test sections-defined {only one-word .lib lines define a section, in any case} -body {
    elavi::kit::defined_sections [case_path kit_library.lib]
} -result {hbt_typ hbt_wcs}

foreach name {tt_27 slow_125 fast_m40} {
    test model-lines-$name "the model lines of $name are those of signoff's deck" -body {
        elavi::kit::model_lines $limits $name
    } -result [fixture_models $name.sp]
}

test model-lines-skewed {a skewed process takes its own mos sections and dio_tt, as signoff's deck} -body {
    elavi::kit::model_lines [case_path kit_skewed.toml] sf_27
} -result [fixture_models sf_27.sp]

test model-lines-odd {a section that the kit's library lacks fails} -body {
    elavi::kit::model_lines [case_path kit_odd_section.toml] odd_27
} -returnCodes error -result "corner odd_27: section hbt_odd is not in\
    [file join $kit libs.tech ngspice models cornerHBT.lib]"

test model-lines-no-library {a missing model library fails} -setup {
    set pdk [fake_pdk kit_pdk_bare [list $models] {}]
} -body {
    with_env PDK_ROOT $pdk {
        elavi::kit::model_lines $limits tt_27
    }
} -returnCodes error -result "corner tt_27: model library\
    [file join [temporaryDirectory] kit_pdk_bare $models cornerMOSlv.lib] is missing"

test model-lines-no-pads {a missing bondpad library fails} -setup {
    set pdk [fake_pdk kit_pdk_no_pads {} [lmap part {MOSlv MOShv RES CAP HBT DIO} {string cat $models/corner$part.lib}]]
} -body {
    with_env PDK_ROOT $pdk {
        elavi::kit::model_lines $limits slow_125
    }
} -returnCodes error -result "corner slow_125:\
    [file join [temporaryDirectory] kit_pdk_no_pads $models sg13g2_bondpad.lib] is missing"

# OSDI

test osdi-signoff {the OSDI models of signoff's start-up file, in its order} -body {
    elavi::kit::osdi $limits
} -result [lmap line [lsearch -all -inline [fixture_lines spiceinit] {osdi *}] {
    string map [list /opt/pdk/ihp-sg13g2 $kit] [lindex $line 1]
}]

test osdi-kit {the OSDI models that the kit's own start-up file loads} -body {
    set loaded {}
    foreach {-> model} [regexp -all -inline -line {^\s*osdi\s+'([^']+)'} [elavi::spice::read_file \
            [file join $kit libs.tech ngspice .spiceinit]]] {
        lappend loaded [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] $model]
    }
    expr {[llength $loaded] > 0 && [lsort $loaded] eq [lsort [elavi::kit::osdi $limits]]}
} -result 1

test osdi-missing {a missing OSDI model fails} -setup {
    set pdk [fake_pdk kit_pdk_no_osdi [list ihp-sg13g2/libs.tech/ngspice] {}]
} -body {
    with_env PDK_ROOT $pdk {
        elavi::kit::osdi $limits
    }
} -returnCodes error -result "OSDI model\
    [file join [temporaryDirectory] kit_pdk_no_osdi ihp-sg13g2 libs.tech ngspice osdi mosvar.osdi] is missing"

cleanupTests
