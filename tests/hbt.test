package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

set limits [file join $root signoff tia.limits.toml]
set scratch [file join $root build tests hbt]
file delete -force $scratch
file mkdir $scratch

proc near {value reference tolerance} {
    expr {abs($value / $reference - 1) <= $tolerance}
}

# GRID

test grid-default {the default grid stays within 3 mA per emitter and holds the plan's points} -body {
    set points [elavi::hbt::grid]
    set over [lsearch -all -inline -glob [lmap point $points {
        lassign $point nx current
        expr {$current > 3e-3 * $nx ? "over" : "ok"}
    }] over]
    list [llength $points] [llength $over] \
        [expr {{4 1e-3 0.85} in $points}] [expr {{4 3e-3 0.85} in $points}] \
        [expr {{1 3e-3 1.1} in $points}] [expr {{1 4e-3 0.85} in $points}]
} -result {230 0 1 1 1 0}

test grid-edges {Nx 1 and 10 are taken} -body {
    llength [elavi::hbt::grid {1 10} {1e-3} {0.85}]
} -result 2

test grid-nx-low {Nx 0 is refused} -body {
    elavi::hbt::grid {0} {1e-3} {0.85}
} -returnCodes error -match glob -result {Nx 0 is out of range*}

test grid-nx-high {Nx 11 is refused} -body {
    elavi::hbt::grid {11} {1e-3} {0.85}
} -returnCodes error -match glob -result {Nx 11 is out of range*}

test grid-nx-fraction {Nx 4.5 is refused} -body {
    elavi::hbt::grid {4.5} {1e-3} {0.85}
} -returnCodes error -match glob -result {Nx 4.5 is out of range*}

test grid-current-edge {3 mA at Nx 1 is kept and a current just above it is dropped} -body {
    list [elavi::hbt::grid {1} {3e-3 3.001e-3} {0.85}]
} -result {{{1 3e-3 0.85}}}

test grid-current-none {a grid with no point in range is refused} -body {
    elavi::hbt::grid {1} {3.001e-3} {0.85}
} -returnCodes error -match glob -result {no point of the grid*}

test grid-current-negative {a negative current is refused} -body {
    elavi::hbt::grid {1} {-1e-3} {0.85}
} -returnCodes error -match glob -result {collector current -1e-3 *}

# EXTRACTION ON A KNOWN HYBRID-PI

# Admittances of a hybrid-pi with rb in series with the base, printed as the
# engine's deck prints them for point 1
proc hybrid_values {model} {
    dict with model {}
    set values [dict create ic_1 $ic vbe_1 0.85 gmop_1 [expr {2 * $gm}] gx_1 0.05 \
        cbe_1 20e-15 cbc_1 1.5e-15 cbcx_1 0 cbep_1 3.5e-15 cbcp_1 3e-15]
    foreach {suffix frequency} {"" 1e9 h 10e9} {
        set w [expr {2 * acos(-1) * $frequency}]
        set i11 [list $gpi [expr {$w * ($cpi + $cmu)}]]
        set i12 [list 0 [expr {-$w * $cmu}]]
        set i21 [list $gm [expr {-$w * $cmu}]]
        set i22 [list $go [expr {$w * ($cmu + $ccs)}]]
        set d [elavi::hbt::cinv [elavi::hbt::cadd {1 0} [elavi::hbt::cmul [list $rb 0] $i11]]]
        set y11 [elavi::hbt::cmul $i11 $d]
        set y12 [elavi::hbt::cmul $i12 $d]
        set y21 [elavi::hbt::cmul $i21 $d]
        set y22 [elavi::hbt::cadd $i22 [elavi::hbt::cmul [list [expr {-$rb}] 0] [elavi::hbt::cmul $i12 $y21]]]
        if {$suffix eq "h"} {
            dict set values y11hr_1 [lindex $y11 0]
            dict set values y11hi_1 [lindex $y11 1]
            continue
        }
        foreach name {y11 y12 y21 y22} {
            dict set values ${name}r_1 [lindex [set $name] 0]
            dict set values ${name}i_1 [lindex [set $name] 1]
        }
        dict set values yscr_1 0
        dict set values ysci_1 [expr {-$w * $ccs}]
    }
    return $values
}

set model {ic 1e-3 gm 0.028 gpi 4e-5 rb 18 cpi 17.5e-15 cmu 7.4e-15 go 3e-6 ccs 3.1e-15}
set corner {name tt_27 process tt hbt typ temp 27}

test extract-known {every value of a known hybrid-pi comes back within 1 ppm} -body {
    set values [hybrid_values $model]
    set row [elavi::hbt::extract $values 1 $corner {4 1e-3 0.85}]
    list [near [dict get $row gm_s] 0.028 1e-6] [near [dict get $row rpi_ohm] 25000 1e-6] \
        [near [dict get $row rb_ohm] 18 1e-6] [near [dict get $row cpi_f] 17.5e-15 1e-6] \
        [near [dict get $row cmu_f] 7.4e-15 1e-6] [near [dict get $row ccs_f] 3.1e-15 1e-6] \
        [near [dict get $row go_s] 3e-6 1e-6] [near [dict get $row cout_f] [expr {[dict get $values y22i_1] / (2 * acos(-1) * 1e9)}] 1e-9] \
        [near [dict get $row ft_hz] [expr {0.028 / (2 * acos(-1) * 24.9e-15)}] 1e-6]
} -result {1 1 1 1 1 1 1 1 1}

test extract-rb-large {a base resistance ten times larger still comes back} -body {
    set row [elavi::hbt::extract [hybrid_values [dict replace $model rb 180]] 1 $corner {4 1e-3 0.85}]
    near [dict get $row rb_ohm] 180 1e-6
} -result 1

test extract-swapped {Cpi and Cmu swapped in the model come back swapped} -body {
    set row [elavi::hbt::extract [hybrid_values [dict replace $model cpi 7.4e-15 cmu 17.5e-15]] 1 $corner {4 1e-3 0.85}]
    list [near [dict get $row cpi_f] 7.4e-15 1e-6] [near [dict get $row cmu_f] 17.5e-15 1e-6]
} -result {1 1}

test extract-operating {the intrinsic columns are the operating point's} -body {
    set row [elavi::hbt::extract [hybrid_values $model] 1 $corner {4 1e-3 0.85}]
    list [dict get $row gm_op_s] [dict get $row rbi_op_ohm] [dict get $row cpi_op_f] \
        [near [dict get $row cmu_op_f] 5e-15 1e-9] [dict get $row ccs_op_f]
} -result {0.056 20.0 20e-15 1 3e-15}

test extract-missing {a missing value stops naming the corner and the value} -body {
    elavi::hbt::extract [dict remove [hybrid_values $model] y22r_1] 1 $corner {4 1e-3 0.85}
} -returnCodes error -result {tt_27: no value y22r_1 for Nx 4 at 1e-3 A}

test extract-negative {a negative Cmu stops naming the corner and the value} -body {
    set values [hybrid_values $model]
    dict set values y12i_1 [expr {-[dict get $values y12i_1]}]
    elavi::hbt::extract $values 1 $corner {4 1e-3 0.85}
} -returnCodes error -match glob -result {tt_27: cmu_f -* is not positive (Nx 4 at 0.001 A)}

test extract-garbled {a value that is not a number stops} -body {
    elavi::hbt::extract [dict replace [hybrid_values $model] gx_1 nan] 1 $corner {4 1e-3 0.85}
} -returnCodes error -result {tt_27: gx_1 is not a number: nan}

test extract-current-off {a bias 1.1 % away from the grid point stops} -body {
    elavi::hbt::extract [dict replace [hybrid_values $model] ic_1 1.011e-3] 1 $corner {4 1e-3 0.85}
} -returnCodes error -match glob -result {tt_27: collector current 1.011e-3 A for Nx 4*}

test extract-current-near {a bias 0.9 % away is taken} -body {
    dict get [elavi::hbt::extract [dict replace [hybrid_values $model] ic_1 0.991e-3] 1 $corner {4 1e-3 0.85}] ic_a
} -result 0.991e-3

# NEAREST ROW

test row-nearer-first {the nearer current is picked when it comes first} -body {
    dict get [elavi::hbt::row_at {{nx 4 vce_v 0.85 ic_a 1.01e-3} {nx 4 vce_v 0.85 ic_a 1.5e-3}} 4 1e-3 0.85] ic_a
} -result 1.01e-3

test row-nearer-last {the nearer current is picked when it comes last} -body {
    dict get [elavi::hbt::row_at {{nx 4 vce_v 0.85 ic_a 1.5e-3} {nx 4 vce_v 0.85 ic_a 0.99e-3}} 4 1e-3 0.85] ic_a
} -result 0.99e-3

test row-none {no row for the Nx stops} -body {
    elavi::hbt::row_at {{nx 4 vce_v 0.85 ic_a 1e-3}} 2 1e-3 0.85
} -returnCodes error -result {no row for Nx 2 at VCE 0.85 V}

# AGREEMENT

test agrees-inside {4.9 % above and below is within 5 %} -body {
    list [elavi::hbt::agrees 1.049 1 0.05] [elavi::hbt::agrees 0.951 1 0.05]
} -result {1 1}

test agrees-outside {5.1 % above and below is not} -body {
    list [elavi::hbt::agrees 1.051 1 0.05] [elavi::hbt::agrees 0.949 1 0.05]
} -result {0 0}

test agrees-garbled {a value that is not a number cannot be compared} -body {
    elavi::hbt::agrees abc 1 0.05
} -returnCodes error -result {cannot compare abc with 1}

test agrees-zero {a zero reference cannot be compared} -body {
    elavi::hbt::agrees 1 0 0.05
} -returnCodes error -result {cannot compare 1 with 0}

# RESULT FILES

set good [elavi::hbt::extract [hybrid_values $model] 1 $corner {4 1e-3 0.85}]

test file-round {a written table reads back} -body {
    set path [file join $scratch round tt_27.tsv]
    elavi::hbt::write_rows $path $corner [list $good [dict replace $good nx 2]]
    set rows [elavi::hbt::read_rows $path]
    list [llength $rows] [dict get [lindex $rows 1] nx] [near [dict get [lindex $rows 0] cmu_f] 7.4e-15 1e-6]
} -result {2 2 1}

test file-atomic {a bad row leaves the earlier table and no temporary file} -body {
    set path [file join $scratch atomic tt_27.tsv]
    elavi::hbt::write_rows $path $corner [list $good]
    set before [file size $path]
    catch {elavi::hbt::write_rows $path $corner [list $good [dict replace $good ccs_f -1e-15]]} message
    list [string match {tt_27: ccs_f -1e-15 is not positive*} $message] \
        [expr {[file size $path] == $before}] [glob -nocomplain -directory [file dirname $path] *.tmp]
} -result {1 1 {}}

proc table_with {lines} {
    set path [file join $::scratch garbled tt_27.tsv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

set header [join [dict keys $elavi::hbt::columns] \t]

test file-missing {a missing table stops} -body {
    elavi::hbt::read_rows [file join $scratch nowhere.tsv]
} -returnCodes error -match glob -result {no characterisation at *nowhere.tsv}

test file-header {a wrong header stops} -body {
    elavi::hbt::read_rows [table_with [list "nx\tic_a" "4\t1e-3"]]
} -returnCodes error -match glob -result {*:1: the header is not nx ic_a*}

test file-truncated {a row cut short stops} -body {
    elavi::hbt::read_rows [table_with [list $header "4\t1e-3\t0.85"]]
} -returnCodes error -match glob -result {*:2: 3 fields, not 18}

test file-text {a field that is not a number stops} -body {
    set fields [lrepeat 18 1e-3]
    lset fields 0 4
    lset fields 5 abc
    elavi::hbt::read_rows [table_with [list $header [join $fields \t]]]
} -returnCodes error -match glob -result {*:2: rpi_ohm is not a number: abc}

test file-empty {a header without rows stops} -body {
    elavi::hbt::read_rows [table_with [list $header]]
} -returnCodes error -match glob -result {*: no rows}

# BAD RUNS THROUGH THE ENGINE

# The stand-in ngspice hands back a real run's values for one point, edited
set stub_bin [file join $scratch bin]
file mkdir $stub_bin
file link -symbolic [file join $stub_bin ngspice] [file join $here cases hbt_stub.sh]
set real_path $env(PATH)
set point_values [file join $here fixtures hbt_point_tt_27.txt]

proc values_with {name edit} {
    set handle [open $::point_values]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [apply [list lines $edit] $lines]
    set path [file join $::scratch values_$name.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the engine for tt_27 at one point with the stand-in, over an earlier
# result that must survive any failure. Returns {message unchanged temporaries}.
proc stub_characterise {name values {stderr ""} {code 0}} {
    set folder [file join $::scratch stub_$name]
    set table [file join $folder npn13G2 tt_27.tsv]
    elavi::hbt::write_rows $table $::corner [list $::good]
    set before [read_text $table]

    set ::env(PATH) "$::stub_bin:$::real_path"
    set ::env(HBT_STUB_VALUES) $values
    set ::env(HBT_STUB_STDERR) $stderr
    set ::env(HBT_STUB_EXIT) $code
    set status [catch {elavi::hbt::characterise $::limits {tt_27} $folder {{4 1e-3 0.85}}} message]
    set ::env(PATH) $::real_path
    unset ::env(HBT_STUB_VALUES) ::env(HBT_STUB_STDERR) ::env(HBT_STUB_EXIT)

    set unchanged [expr {[read_text $table] eq $before}]
    set temporaries [glob -nocomplain -directory [file dirname $table] *.tmp]
    return [list $status $message $unchanged $temporaries]
}

test stub-good {a good run replaces the table with the run's values} -body {
    lassign [stub_characterise good $point_values] status message unchanged
    set row [lindex [elavi::hbt::read_rows [lindex $message 0]] 0]
    list $status $unchanged [near [dict get $row cmu_f] 7.44e-15 0.01]
} -result {0 0 1}

test stub-truncated {a values file cut after its operating point stops naming the corner and the value} -body {
    lassign [stub_characterise truncated [values_with truncated {lrange $lines 0 8}]] status message unchanged temporaries
    list $status [string match {*run/tt_27: values.txt has no y11r_1*} $message] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-garbled {a garbled value stops naming the corner} -body {
    lassign [stub_characterise garbled [values_with garbled {lreplace $lines 5 5 "cbc_1 = 1.5e-15x"}]] status message unchanged temporaries
    list $status [string match {*run/tt_27:*cbc_1*} $message] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-missing {a value that ngspice did not print stops naming it} -body {
    lassign [stub_characterise missing [values_with missing {lreplace $lines 3 3}]] status message unchanged temporaries
    list $status [string match {*run/tt_27: values.txt has no gx_1*} $message] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-error {an ngspice error stops naming the corner} -body {
    lassign [stub_characterise error $point_values "Error: unknown subckt: xa1 ca1 ba1 ea1 sa1 npn13g2"] status message unchanged temporaries
    list $status [string match {*run/tt_27: ngspice reported: Error: unknown subckt*} $message] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-exit {an ngspice that exits with an error stops} -body {
    lassign [stub_characterise exit $point_values "" 1] status message unchanged temporaries
    list $status [string match {*run/tt_27: ngspice exited with code 1*} $message] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-negative {a negative Cmu from the run stops naming the corner and the value} -body {
    set edit {
        set index [lsearch -glob $lines {y12i_1 = *}]
        lreplace $lines $index $index "y12i_1 = [expr {-[lindex [lindex $lines $index] 2]}]"
    }
    lassign [stub_characterise negative [values_with negative $edit]] status message unchanged temporaries
    list $status [string match {tt_27: cmu_f -* is not positive (Nx 4 at *)} $message] $unchanged $temporaries
} -result {1 1 1 {}}

test command-nx {the command refuses Nx 11 before any run} -body {
    elavi::command::main {characterise --nx 11 --out /nonexistent/elavi}
} -returnCodes error -match glob -result {Nx 11 is out of range*}

test command-corner {the command refuses an unknown corner before any run} -body {
    elavi::command::main {characterise --corner tt_99 --out /nonexistent/elavi}
} -returnCodes error -match glob -result {no corner tt_99 in *}

test command-option {the command refuses an unknown option} -body {
    elavi::command::main {characterise --nix 4}
} -returnCodes error -result {unknown option --nix}

cleanupTests
