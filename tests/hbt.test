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

test grid-default {the default grid stays within the cap of its VCE level and holds the plan's points} -body {
    set points [elavi::hbt::grid]
    set over [lsearch -all -inline -glob [lmap point $points {
        lassign $point nx current vce
        expr {$current > ($vce < 0.55 ? 2e-3 : 3e-3) * $nx * (1 + 1e-9) ? "over" : "ok"}
    }] over]
    list [llength $points] [llength $over] \
        [lsort -real -unique [lmap point $points {lindex $point 2}]] \
        [expr {{4 1e-3 0.85} in $points}] [expr {{4 3e-3 0.85} in $points}] \
        [expr {{1 3e-3 1.1} in $points}] [expr {{1 4e-3 0.85} in $points}] \
        [expr {{1 2e-3 0.3} in $points}] [expr {{1 2.5e-3 0.3} in $points}] \
        [expr {{10 10e-3 1.4} in $points}] [expr {{4 8e-3 0.4} in $points}] [expr {{4 10e-3 0.4} in $points}]
} -result {842 0 {0.3 0.4 0.55 0.7 0.85 1.1 1.4} 1 1 1 0 1 0 1 1 0}

# At 0.55 V and above Nx 1 to 3 keep 8, 11 and 12 currents and Nx 4 to 10
# all 13, which is 122 a level. At 0.3 and 0.4 V Nx 1 to 4 keep 6, 9, 11 and
# 12 and Nx 5 to 10 all 13, which is 116 a level. Five levels of 122 and two
# of 116 make the 842 points.
test grid-level-count {each level holds the points its cap allows} -body {
    set points [elavi::hbt::grid]
    lmap vce {0.3 0.4 0.55 0.7 0.85 1.1 1.4} {
        llength [lsearch -all -index 2 -real $points $vce]
    }
} -result {116 116 122 122 122 122 122}

test grid-cap-low {at 0.3 V 2 mA per emitter is kept and a current just above it dropped} -body {
    list [elavi::hbt::grid {1 2} {2e-3 2.001e-3 4e-3 4.002e-3} {0.3}]
} -result {{{1 2e-3 0.3} {2 2e-3 0.3} {2 2.001e-3 0.3} {2 4e-3 0.3}}}

test grid-cap-saturated {at 0.55 V the cap is 3 mA per emitter again, just inside kept and just past dropped} -body {
    list [elavi::hbt::grid {1} {2.001e-3 3e-3 3.001e-3} {0.55}]
} -result {{{1 2.001e-3 0.55} {1 3e-3 0.55}}}

test grid-cap-below-saturated {just below 0.55 V the lower cap holds} -body {
    list [elavi::hbt::grid {1} {2e-3 2.001e-3} {0.5499}]
} -result {{{1 2e-3 0.5499}}}

test cap-levels {the cap per emitter is 2 mA below 0.55 V and 3 mA from there, scaled by Nx} -body {
    lmap {nx vce} {1 0.3 1 0.5499 1 0.55 4 0.4 4 1.4} {
        format %.4g [expr {[elavi::hbt::cap $nx $vce] * 1e3}]
    }
} -result {2 2 3 8 12}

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

# DECKS

test chunks-default {every point of the grid once, in grid order, one level a deck and none over 40} -body {
    set points [elavi::hbt::grid]
    set chunks [elavi::hbt::chunks $points]
    set levels [lmap chunk $chunks {llength [lsort -unique [lmap point $chunk {lindex $point 2}]]}]
    set sizes [lmap chunk $chunks {llength $chunk}]
    set ordered 1
    foreach vce {0.3 0.4 0.55 0.7 0.85 1.1 1.4} {
        set joined {}
        foreach chunk $chunks {
            if {[lindex $chunk 0 2] == $vce} {
                lappend joined {*}$chunk
            }
        }
        if {$joined ne [lsearch -all -inline -index 2 -real $points $vce]} {
            set ordered 0
        }
    }
    list [llength $chunks] [lsort -unique $levels] [tcl::mathfunc::max {*}$sizes] \
        [tcl::mathop::+ {*}$sizes] [llength [lsort -unique [concat {*}$chunks]]] $ordered
} -result {26 1 39 842 842 1}

test chunks-edge {40 points of a level make one deck and 41 make two of 21 and 20} -body {
    set forty [lmap current [lrepeat 40 1e-3] nx [lsort -integer [concat {*}[lrepeat 4 {1 2 3 4 5 6 7 8 9 10}]]] {
        list $nx $current 0.85
    }]
    set index 0
    set forty [lmap point $forty {lset point 1 [expr {1e-4 * [incr index]}]}]
    set one_more [list {*}$forty {10 9e-3 0.85}]
    list [lmap chunk [elavi::hbt::chunks $forty] {llength $chunk}] \
        [lmap chunk [elavi::hbt::chunks $one_more] {llength $chunk}] \
        [expr {[concat {*}[elavi::hbt::chunks $one_more]] eq $one_more}]
} -result {40 {21 20} 1}

test chunks-levels {two levels interleaved in the list come back as two decks, each in its own order} -body {
    elavi::hbt::chunks {{1 1e-3 0.85} {1 1e-3 1.1} {2 1e-3 0.85} {2 1e-3 1.1}}
} -result {{{1 1e-3 0.85} {2 1e-3 0.85}} {{1 1e-3 1.1} {2 1e-3 1.1}}}

# At 0.55 V the grid holds 122 points, which four decks of 30 or 31 carry
test chunks-even {the decks of one level differ in size by one point at most} -body {
    set chunks [elavi::hbt::chunks [elavi::hbt::grid {} {} {0.55}]]
    set sizes [lmap chunk $chunks {llength $chunk}]
    list [llength $chunks] [expr {[tcl::mathfunc::max {*}$sizes] - [tcl::mathfunc::min {*}$sizes] <= 1}]
} -result {4 1}

# HEADER RANGE

test range-lines {each level states its Nx and its least and greatest current, whatever the rows' order} -body {
    set rows {}
    foreach {nx current vce} {4 8e-3 0.3 1 0.1e-3 0.3 10 20e-3 0.3 2 0.5e-3 0.85 6 18e-3 0.85} {
        lappend rows [dict create nx $nx ic_a $current vce_v $vce]
    }
    list [elavi::hbt::range_lines $rows] [expr {[elavi::hbt::range_lines [lreverse $rows]] eq [elavi::hbt::range_lines $rows]}]
} -result {{{# range at VCE 0.3 V: Nx 1 to 10, IC 0.1 to 20 mA, at most 2 mA per emitter} {# range at VCE 0.85 V: Nx 2 to 6, IC 0.5 to 18 mA, at most 3 mA per emitter}} 1}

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

test file-header-short {a header missing one column stops} -body {
    set names [lrange [dict keys $elavi::hbt::columns] 0 end-1]
    elavi::hbt::read_rows [table_with [list [join $names \t] [join [lrepeat [llength $names] 1e-3] \t]]]
} -returnCodes error -match glob -result {*:1: the header is not nx ic_a vce_v *}

test file-range {a written table states its range per level under its title and reads back} -body {
    set path [file join $scratch range tt_27.tsv]
    elavi::hbt::write_rows $path $corner [list $good [dict replace $good nx 2 ic_a 0.5e-3 vce_v 0.3]]
    set lines [split [elavi::spice::read_file $path] \n]
    list [lrange $lines 2 4] [llength [elavi::hbt::read_rows $path]]
} -result {{{# a lookup outside the range below stops, and none is extrapolated} {# range at VCE 0.3 V: Nx 2 to 2, IC 0.5 to 0.5 mA, at most 2 mA per emitter} {# range at VCE 0.85 V: Nx 4 to 4, IC 1 to 1 mA, at most 3 mA per emitter}} 2}

test file-empty {a header without rows stops} -body {
    elavi::hbt::read_rows [table_with [list $header]]
} -returnCodes error -match glob -result {*: no rows}

# BAD RUNS THROUGH THE ENGINE

# The stand-in ngspice hands back a real run's values for one point, edited.
# The split stand-in fails the decks it is told to and hands back the same
# point's values to any other.
set stub_bin [file join $scratch bin]
file mkdir $stub_bin
file link -symbolic [file join $stub_bin ngspice] [file join $here cases hbt_stub.sh]
set split_bin [file join $scratch split_bin]
file mkdir $split_bin
file link -symbolic [file join $split_bin ngspice] [file join $here cases hbt_stub_split.sh]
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

# Runs the engine with a stand-in over an earlier result of each corner that
# must survive any failure. Returns {status message unchanged temporaries}.
proc characterise_with {name bin environment points {corners tt_27}} {
    set folder [file join $::scratch stub_$name]
    set before {}
    foreach corner $corners {
        set table [file join $folder npn13G2 $corner.tsv]
        elavi::hbt::write_rows $table [dict replace $::corner name $corner] [list $::good]
        lappend before $table [read_text $table]
    }

    set ::env(PATH) "$bin:$::real_path"
    dict for {key value} $environment {
        set ::env($key) $value
    }
    set status [catch {elavi::hbt::characterise $::limits $corners $folder $points} message]
    set ::env(PATH) $::real_path
    foreach key [dict keys $environment] {
        unset ::env($key)
    }

    set unchanged 1
    foreach {table text} $before {
        if {[read_text $table] ne $text} {
            set unchanged 0
        }
    }
    set temporaries [glob -nocomplain -directory [file join $folder npn13G2] *.tmp]
    return [list $status $message $unchanged $temporaries]
}

proc stub_characterise {name values {stderr ""} {code 0}} {
    characterise_with $name $::stub_bin [dict create HBT_STUB_VALUES $values HBT_STUB_STDERR $stderr \
        HBT_STUB_EXIT $code] {{4 1e-3 0.85}}
}

# True when a message is the engine's for exactly one point that failed
# alone, and its reason matches pattern
proc alone {message pattern} {
    set lines [split $message \n]
    expr {[lindex $lines 0] eq "1 points of the characterisation have no operating point alone:"
        && [llength $lines] == 2 && [string match $pattern [lindex $lines 1]]}
}

test stub-good {a good run replaces the table with the run's values} -body {
    lassign [stub_characterise good $point_values] status message unchanged
    set row [lindex [elavi::hbt::read_rows [lindex $message 0]] 0]
    list $status $unchanged [near [dict get $row cmu_f] 7.44e-15 0.01] $elavi::hbt::runs
} -result {0 0 1 1}

test stub-truncated {a values file cut after its operating point stops naming the deck and the value} -body {
    lassign [stub_characterise truncated [values_with truncated {lrange $lines 0 8}]] status message unchanged temporaries
    list $status [alone $message {*/run/tt_27/1: values.txt has no y11r_1*}] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-garbled {a garbled value stops naming the deck} -body {
    lassign [stub_characterise garbled [values_with garbled {lreplace $lines 5 5 "cbc_1 = 1.5e-15x"}]] status message unchanged temporaries
    list $status [alone $message {*/run/tt_27/1:*cbc_1*}] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-missing {a value that ngspice did not print stops naming it} -body {
    lassign [stub_characterise missing [values_with missing {lreplace $lines 3 3}]] status message unchanged temporaries
    list $status [alone $message {*/run/tt_27/1: values.txt has no gx_1*}] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-error {an ngspice error stops naming the deck} -body {
    lassign [stub_characterise error $point_values "Error: unknown subckt: xa1 ca1 ba1 ea1 sa1 npn13g2"] status message unchanged temporaries
    list $status [alone $message {*/run/tt_27/1: ngspice reported: Error: unknown subckt*}] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-exit {an ngspice that exits with an error stops} -body {
    lassign [stub_characterise exit $point_values "" 1] status message unchanged temporaries
    list $status [alone $message {*/run/tt_27/1: ngspice exited with code 1*}] $unchanged $temporaries
} -result {1 1 1 {}}

test stub-negative {a negative Cmu from the run stops naming the corner and the value} -body {
    set edit {
        set index [lsearch -glob $lines {y12i_1 = *}]
        lreplace $lines $index $index "y12i_1 = [expr {-[lindex [lindex $lines $index] 2]}]"
    }
    lassign [stub_characterise negative [values_with negative $edit]] status message unchanged temporaries
    list $status [alone $message {tt_27: cmu_f -* is not positive (Nx 4 at *)}] $unchanged $temporaries
} -result {1 1 1 {}}

# RETRY IN HALVES

# Every point of a deck carries the same values, as only the current is
# checked against the grid. Deck 1 halves into 1.1 and 1.2, and those into
# 1.1.1 and so on.
set pair {{4 1e-3 0.85} {2 1e-3 0.85}}
set four {{1 1e-3 0.85} {2 1e-3 0.85} {3 1e-3 0.85} {4 1e-3 0.85}}
set two_values [values_with two {concat $lines [lmap line $lines {string map {_1 _2} $line}]}]

proc split_characterise {name fail points {corners tt_27} {values ""}} {
    if {$values eq ""} {
        set values $::two_values
    }
    characterise_with $name $::split_bin [dict create HBT_STUB_VALUES $values HBT_STUB_FAIL $fail] \
        $points $corners
}

proc decks {name {corner tt_27}} {
    lsort [lmap path [glob -directory [file join $::scratch stub_$name run $corner] *] {file tail $path}]
}

test split-none {a deck that runs is run once} -body {
    lassign [split_characterise none "" $pair] status message
    list $status [llength [elavi::hbt::read_rows [lindex $message 0]]] $elavi::hbt::runs [decks none]
} -result {0 2 1 1}

test split-whole {a deck that fails in ngspice runs again as two halves and the case is written whole} -body {
    lassign [split_characterise whole 1 $pair] status message unchanged temporaries
    set rows [elavi::hbt::read_rows [lindex $message 0]]
    list $status $unchanged $temporaries [lmap row $rows {dict get $row nx}] $elavi::hbt::runs [decks whole]
} -result {0 0 {} {4 2} 3 {1 1.1 1.2}}

test split-extraction {a deck whose values fail in the extraction runs again as two halves} -body {
    lassign [split_characterise extraction "" $pair tt_27 $point_values] status message
    set rows [elavi::hbt::read_rows [lindex $message 0]]
    list $status [lmap row $rows {dict get $row nx}] $elavi::hbt::runs [decks extraction]
} -result {0 {4 2} 3 {1 1.1 1.2}}

test split-deeper {runs counts every deck, halves of halves included} -body {
    lassign [split_characterise deeper {1 1.1} $four] status message
    set rows [elavi::hbt::read_rows [lindex $message 0]]
    list $status [lmap row $rows {dict get $row nx}] $elavi::hbt::runs [decks deeper]
} -result {0 {1 2 3 4} 5 {1 1.1 1.1.1 1.1.2 1.2}}

test split-alone {a single point that fails stops naming its deck and writes no file} -body {
    lassign [split_characterise alone {1 1.2} $pair] status message unchanged temporaries
    list $status [alone $message {*/run/tt_27/1.2: *no convergence*}] $unchanged $temporaries $elavi::hbt::runs
} -result {1 1 1 {} 3}

test split-corner {a point that fails alone at one corner leaves every corner's table as it was} -body {
    lassign [split_characterise corner slow_125/1 {{4 1e-3 0.85}} {tt_27 slow_125}] status message unchanged temporaries
    list $status [alone $message {*/run/slow_125/1: *no convergence*}] $unchanged $temporaries $elavi::hbt::runs
} -result {1 1 1 {} 2}

# Five decks of two points, every one failing: no operating point explains
# that, so the run stops after its first round
test split-common {failures in most decks of a round stop the run before any deck is split} -setup {
    set kept $elavi::hbt::chunk
    set elavi::hbt::chunk 2
} -body {
    set ten [lmap nx {1 2 3 4 5 6 7 8 9 10} {list $nx 1e-3 0.85}]
    lassign [split_characterise common {1 2 3 4 5} $ten] status message unchanged temporaries
    list $status [string match "5 of 5 decks of the characterisation failed at once:*no convergence*" $message] \
        $unchanged $temporaries $elavi::hbt::runs [decks common]
} -cleanup {
    set elavi::hbt::chunk $kept
} -result {1 1 1 {} 5 {1 2 3 4 5}}

# Four of five decks failing is within the bound of four, so they are split
test split-four {four failing decks of five are split and run again} -setup {
    set kept $elavi::hbt::chunk
    set elavi::hbt::chunk 2
} -body {
    set ten [lmap nx {1 2 3 4 5 6 7 8 9 10} {list $nx 1e-3 0.85}]
    lassign [split_characterise four {1 2 3 4} $ten] status message
    list $status $elavi::hbt::runs
} -cleanup {
    set elavi::hbt::chunk $kept
} -result {0 13}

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
