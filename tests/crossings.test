package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

set limits [file join $root signoff tia.limits.toml]
set real_file [file join $root design tia crossings.tcl]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set names {hbt_slow_passives_fast_m40 fast_m40_low_supply}

proc case_path {name} {
    file join $::here cases $name
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc fixture_lines {name} {
    split [string trimright [read_text [file join $::here fixtures $name]] "\n"] "\n"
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

proc with_crossings {path body} {
    set saved $elavi::kit::crossings_file
    set elavi::kit::crossings_file $path
    try {
        uplevel 1 $body
    } finally {
        set elavi::kit::crossings_file $saved
    }
}

# EDITED COPIES

# A copy of the real file with one edit, in a folder of the test's own
proc edited_file {name old new} {
    set text [read_text $::real_file]
    if {[string first $old $text] != [string last $old $text] || [string first $old $text] < 0} {
        error "the crossings file holds no single \"$old\" to edit"
    }
    set path [file join [makeDirectory crossings_files] $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return $path
}

set first_values {mos ss res bcs cap bcs hbt wcs dio ss temp -40 vdd 3.135}
set second_values {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}

# The real file with the values of fast_m40_low_supply replaced
proc second_case {name values} {
    edited_file $name "{$::second_values}" "{$values}"
}

proc added_line {name line} {
    set text [read_text $::real_file]
    set path [file join [makeDirectory crossings_files] $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle "$text$line\n"
    close $handle
    return $path
}

proc outcome {path} {
    list [catch {elavi::crossings::read $path $::limits} message] $message
}

set real_lines [split [read_text $real_file] \n]
set first_line [expr {[lsearch -glob $real_lines {dict set crossings hbt_slow_passives_fast_m40 *}] + 1}]
set second_line [expr {[lsearch -glob $real_lines {dict set crossings fast_m40_low_supply *}] + 1}]
set added_number [llength $real_lines]

# THE FILE

test file-path {the kit reads design/tia/crossings.tcl} -body {
    set elavi::kit::crossings_file
} -result $real_file

test file-cases {the file holds the two crossings with their sections, in order} -body {
    elavi::crossings::read $real_file $limits
} -result [list hbt_slow_passives_fast_m40 $first_values fast_m40_low_supply $second_values]

test file-lines {the two crossings are set on lines of their own} -body {
    list [expr {$first_line > 0}] [expr {$second_line > $first_line}]
} -result {1 1}

test ranges-corners {the temperature and supply ranges are those that the limits file's corners span} -body {
    set temps {}
    set supplies {}
    foreach name [elavi::kit::corners $limits] {
        lappend temps [dict get [elavi::kit::corner $limits $name] temp]
        lappend supplies [dict get [elavi::kit::corner $limits $name] vdd]
    }
    list [expr {[list [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]] == $elavi::crossings::temp_range}] \
        [expr {[list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]] == $elavi::crossings::vdd_range}] \
        $elavi::crossings::temp_range $elavi::crossings::vdd_range
} -result {1 1 {-40 125} {3.135 3.465}}

# KIT

test kit-crossings {the crossings in file order} -body {
    elavi::kit::crossings $limits
} -result $names

test kit-cases {the limits file's corners, then the crossings} -body {
    elavi::kit::cases $limits
} -result [list tt_27 tt_m40 tt_125 slow_27 slow_m40 slow_125 fast_27 fast_m40 fast_125 {*}$names]

test kit-corners {corners still gives the limits file's nine alone} -body {
    elavi::kit::corners $limits
} -result {tt_27 tt_m40 tt_125 slow_27 slow_m40 slow_125 fast_27 fast_m40 fast_125}

test corner-hbt-slow {a crossing as a corner} -body {
    elavi::kit::corner $limits hbt_slow_passives_fast_m40
} -result {name hbt_slow_passives_fast_m40 process ss vdd 3.135 temp -40 hbt wcs res bcs cap bcs}

test corner-fast-low {the other crossing as a corner} -body {
    elavi::kit::corner $limits fast_m40_low_supply
} -result {name fast_m40_low_supply process ff vdd 3.135 temp -40 hbt bcs res bcs cap bcs}

test corner-keys {a crossing has the keys of a limits corner, in their order} -body {
    expr {[dict keys [elavi::kit::corner $limits fast_m40_low_supply]] eq [dict keys [elavi::kit::corner $limits fast_m40]]}
} -result 1

test corner-decks {vdd and temp of both crossings equal those of signoff's decks} -body {
    lmap name $names {
        set corner [elavi::kit::corner $limits $name]
        expr {[dict get $corner vdd] == [fixture_value $name.sp {^\.param vdd=(\S+)}]
            && [dict get $corner temp] == [fixture_value $name.sp {^\.temp (\S+)}]}
    }
} -result {1 1}

test corner-unknown {a name that is neither a corner nor a crossing fails} -body {
    elavi::kit::corner $limits slow_85
} -returnCodes error -result "no corner slow_85 in $limits (known: tt_27, tt_m40,\
    tt_125, slow_27, slow_m40, slow_125, fast_27, fast_m40, fast_125)"

foreach name $names {
    test model-lines-$name "the model lines of $name are those of signoff's deck" -body {
        elavi::kit::model_lines $limits $name
    } -result [fixture_models $name.sp]
}

test section-parameter {parameters of the HBT, resistor and MIM sections of each crossing} -body {
    lmap name $names {
        lmap {library parameter} {cornerHBT.lib vbic_re cornerRES.lib rsh_rppd cornerCAP.lib cap_cpara} {
            elavi::kit::section_parameter $limits $name $library $parameter
        }
    }
} -result {{1.27 234.0 0.9} {0.73 234.0 0.9}}

test hbt-deck {the characterisation deck of a crossing loads signoff's sections at -40 C} -body {
    set name hbt_slow_passives_fast_m40
    set lines [split [elavi::hbt::deck [elavi::kit::corner $limits $name] \
        [elavi::kit::model_lines $limits $name] {{4 1e-3 0.85}}] \n]
    list [expr {[lrange $lines 1 7] eq [fixture_models $name.sp]}] [lindex $lines 8]
} -result {1 {.temp -40}}

test stamp-whole {only a run of every corner and crossing over the whole grid writes make's stamp} -body {
    list [elavi::command::whole $limits [elavi::kit::cases $limits] {}] \
        [elavi::command::whole $limits [elavi::kit::corners $limits] {}] \
        [elavi::command::whole $limits $names {}] \
        [elavi::command::whole $limits [elavi::kit::cases $limits] {4}]
} -result {1 0 0 0}

test kit-missing-file {without a crossings file the corners still read and the crossings fail} -body {
    set path [case_path crossings_none.tcl]
    with_crossings $path {
        list [dict get [elavi::kit::corner $limits fast_m40] process] \
            [catch {elavi::kit::crossings $limits} message] $message \
            [catch {elavi::kit::cases $limits} message] $message \
            [catch {elavi::kit::model_lines $limits fast_m40_low_supply} message] $message
    }
} -result [list ff 1 "[case_path crossings_none.tcl]: no crossings file there" \
    1 "[case_path crossings_none.tcl]: no crossings file there" \
    1 "[case_path crossings_none.tcl]: no crossings file there"]

test kit-bad-file {a bad crossings file fails the kit's crossings and every use of a crossing} -body {
    set path [second_case kit_bad {mos ff res bcs cap bcs hbt bcs dio tt temp -40 vdd 3.135}]
    with_crossings $path {
        list [catch {elavi::kit::cases $limits} message] $message \
            [catch {elavi::kit::section_parameter $limits hbt_slow_passives_fast_m40 cornerHBT.lib vbic_re} message] $message
    }
} -result [list 1 "[file join [temporaryDirectory] crossings_files kit_bad.tcl]: crossing fast_m40_low_supply: dio tt, but signoff loads dio_ff with mos ff" \
    1 "[file join [temporaryDirectory] crossings_files kit_bad.tcl]: crossing fast_m40_low_supply: dio tt, but signoff loads dio_ff with mos ff"]

test kit-other-file {the kit reads the crossings of another file} -body {
    set path [second_case kit_other {mos fs res typ cap wcs hbt typ dio tt temp 125 vdd 3.465}]
    with_crossings $path {
        list [elavi::kit::corner $limits fast_m40_low_supply] \
            [lindex [elavi::kit::model_lines $limits fast_m40_low_supply] 0]
    }
} -result [list {name fast_m40_low_supply process fs vdd 3.465 temp 125 hbt typ res typ cap wcs} \
    ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_fs"]

# REFUSALS OF THE FILE

test bad-missing {a missing file fails} -body {
    outcome [case_path crossings_none.tcl]
} -result [list 1 "[case_path crossings_none.tcl]: no crossings file there"]

test bad-empty {an empty file fails} -body {
    outcome [case_path crossings_empty.tcl]
} -result [list 1 "[case_path crossings_empty.tcl]: no crossing"]

test bad-comments {a file of comments alone fails} -body {
    outcome [case_path crossings_comments.tcl]
} -result [list 1 "[case_path crossings_comments.tcl]: no crossing"]

test bad-corner-name {a crossing named as a corner of the limits file fails} -body {
    outcome [case_path crossings_corner_name.tcl]
} -result [list 1 "[case_path crossings_corner_name.tcl]: crossing slow_m40 has the name of a corner of $limits"]

test bad-renamed {the real file with a crossing renamed fast_m40 fails} -body {
    outcome [edited_file renamed "crossings fast_m40_low_supply " "crossings fast_m40 "]
} -result [list 1 "[file join [temporaryDirectory] crossings_files renamed.tcl]: crossing fast_m40 has the name of a corner of $limits"]

test bad-syntax {an unclosed brace fails at the line it opens} -body {
    outcome [edited_file syntax "$first_values\}" $first_values]
} -result [list 1 "[file join [temporaryDirectory] crossings_files syntax.tcl] line $first_line: the command is not closed (a brace, bracket or quote is missing)"]

foreach {name line message} {
    twice      {dict set crossings fast_m40_low_supply {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.465}}
               { line LINE: key crossings fast_m40_low_supply is set twice}
    other      {dict set corners fast_m40_high_supply {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.465}}
               {: only dict set crossings is read, not dict set corners}
    loose      {set vdd 3.465}
               {: variable vdd is set outside dict set, and only dict set is read}
    dict-get   {dict get crossings fast_m40_low_supply}
               { line LINE: only dict set NAME KEY ?KEY ...? VALUE is read, not dict get crossings fast_m40_low_supply}
    no-values  {dict set crossings fast_m40_high_supply}
               { line LINE: only dict set NAME KEY ?KEY ...? VALUE is read, not dict set crossings fast_m40_high_supply}
    exec       {exec touch crossings_exec_ran.txt}
               { line LINE: invalid command name "exec"}
    loop       {while 1 {}}
               { line LINE: time limit exceeded}
} {
    test bad-$name "the real file with the line \"$line\" added fails" -body {
        outcome [added_line $name $line]
    } -result [list 1 "[file join [temporaryDirectory] crossings_files $name.tcl][string map [list LINE $added_number] $message]"]
}

foreach {name crossing message} {
    upper   Fast_m40_low_supply {crossing name Fast_m40_low_supply must be a lower-case letter followed by lower-case letters, digits or underscores}
    digit   2fast_m40           {crossing name 2fast_m40 must be a lower-case letter followed by lower-case letters, digits or underscores}
    hyphen  fast-m40-low-supply {crossing name fast-m40-low-supply must be a lower-case letter followed by lower-case letters, digits or underscores}
} {
    test bad-name-$name "a crossing named $crossing fails" -body {
        outcome [edited_file name_$name "crossings fast_m40_low_supply " "crossings $crossing "]
    } -result [list 1 "[file join [temporaryDirectory] crossings_files name_$name.tcl]: $message"]
}

# Each edits the values of fast_m40_low_supply, {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
foreach {name values message} {
    not-dict    {mos ff res bcs cap}
                {is not a list of keys and values: mos ff res bcs cap}
    key-twice   {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135 mos ss}
                {gives a key twice: mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135 mos ss}
    no-dio      {mos ff res bcs cap bcs hbt bcs temp -40 vdd 3.135}
                {has no dio}
    no-vdd      {mos ff res bcs cap bcs hbt bcs dio ff temp -40}
                {has no vdd}
    process-key {mos ff process ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
                {: unknown key process (the keys are mos, res, cap, hbt, dio, temp, vdd)}
    mos-section {mos bcs res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
                {: mos bcs is not one of tt, ss, ff, sf, fs}
    mos-upper   {mos FF res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
                {: mos FF is not one of tt, ss, ff, sf, fs}
    res-process {mos ff res ff cap bcs hbt bcs dio ff temp -40 vdd 3.135}
                {: res ff is not one of typ, bcs, wcs}
    cap-process {mos ff res bcs cap tt hbt bcs dio ff temp -40 vdd 3.135}
                {: cap tt is not one of typ, bcs, wcs}
    hbt-process {mos ff res bcs cap bcs hbt ss dio ff temp -40 vdd 3.135}
                {: hbt ss is not one of typ, bcs, wcs}
    dio-ff-tt   {mos ff res bcs cap bcs hbt bcs dio tt temp -40 vdd 3.135}
                {: dio tt, but signoff loads dio_ff with mos ff}
    dio-ss-ff   {mos ss res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
                {: dio ff, but signoff loads dio_ss with mos ss}
    dio-tt-ss   {mos tt res bcs cap bcs hbt bcs dio ss temp -40 vdd 3.135}
                {: dio ss, but signoff loads dio_tt with mos tt}
    dio-sf-sf   {mos sf res bcs cap bcs hbt bcs dio sf temp -40 vdd 3.135}
                {: dio sf, but signoff loads dio_tt with mos sf}
    dio-fs-ff   {mos fs res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.135}
                {: dio ff, but signoff loads dio_tt with mos fs}
    temp-cold   {mos ff res bcs cap bcs hbt bcs dio ff temp -41 vdd 3.135}
                {: temp -41 is not a number from -40 to 125 C}
    temp-hot    {mos ff res bcs cap bcs hbt bcs dio ff temp 125.5 vdd 3.135}
                {: temp 125.5 is not a number from -40 to 125 C}
    temp-unit   {mos ff res bcs cap bcs hbt bcs dio ff temp -40C vdd 3.135}
                {: temp -40C is not a number from -40 to 125 C}
    vdd-low     {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.13}
                {: vdd 3.13 is not a number from 3.135 to 3.465 V}
    vdd-high    {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.47}
                {: vdd 3.47 is not a number from 3.135 to 3.465 V}
    vdd-unit    {mos ff res bcs cap bcs hbt bcs dio ff temp -40 vdd 3.3V}
                {: vdd 3.3V is not a number from 3.135 to 3.465 V}
} {
    test bad-$name "a crossing of \"$values\" fails" -body {
        outcome [second_case $name $values]
    } -result [list 1 "[file join [temporaryDirectory] crossings_files $name.tcl]: crossing fast_m40_low_supply[expr {[string index $message 0] eq ":" ? "" : " "}]$message"]
}

# WITHIN THE RULES

foreach {name values} {
    skewed-sf   {mos sf res typ cap typ hbt typ dio tt temp 27 vdd 3.3}
    skewed-fs   {mos fs res wcs cap bcs hbt wcs dio tt temp 27 vdd 3.3}
    edges-high  {mos tt res typ cap typ hbt typ dio tt temp 125 vdd 3.465}
    edges-low   {vdd 3.135 temp -40.0 dio ss hbt wcs cap wcs res wcs mos ss}
} {
    test good-$name "a crossing of \"$values\" is read" -body {
        dict get [elavi::crossings::read [second_case good_$name $values] $limits] fast_m40_low_supply
    } -result $values
}

# The working directory is a folder of the test's own, where the file would act
test bad-exec-ran {a file that calls exec runs nothing} -setup {
    set saved [pwd]
    set path [added_line exec_ran {exec touch crossings_exec_ran.txt}]
    cd [makeDirectory crossings_exec]
    file delete crossings_exec_ran.txt
} -body {
    list [lindex [outcome $path] 0] [file exists crossings_exec_ran.txt]
} -cleanup {
    cd $saved
} -result {1 0}

cleanupTests
