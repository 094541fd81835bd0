package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

proc near {value reference tolerance} {
    expr {abs($value / $reference - 1) <= $tolerance}
}

proc case {name} {
    global here
    file join $here cases $name
}

# A characterisation row with every column; values are the terminal values
# of Nx 4 at 3 mA and tt_27 from the design notes of the engine, unless given
proc row {nx current vce args} {
    set row [dict create nx $nx ic_a $current vce_v $vce vbe_v 0.9 gm_s 0.05511 rpi_ohm 10410 \
        rb_ohm 17.97 cpi_f 23.92e-15 cmu_f 7.55e-15 ccs_f 3.13e-15 cout_f 20e-15 go_s 1e-4 \
        ft_hz 2.79e11 gm_op_s 0.09 rbi_op_ohm 14.6 cpi_op_f 29.8e-15 cmu_op_f 5.2e-15 ccs_op_f 3.1e-15]
    dict merge $row $args
}

set reference_path [file join $root design tia sizing.tcl]
set reference [elavi::sizing::read $reference_path]
set drawn {tail 24 feedback 6 output 8}

# SYNTHETIC CASE

# Rows of Nx 2, 4 and 6 over 0.1 to 8 mA, equal at both VCE levels, so that
# the DC model's point moves no terminal value
set rows {}
foreach nx {2 4 6} {
    foreach current {0.1e-3 0.5e-3 2e-3 8e-3} {
        foreach vce {0.85 1.1} {
            lappend rows [row $nx $current $vce]
        }
    }
}

# The typical case as elavi::size::digest gives it, with the record's sink
# currents at a scale of 1 and rppd of no offset: rc 45, rf 270 and r3, r5
# 67.5 Ohm/um
proc typical_data {rows} {
    set sinks [dict create]
    foreach {class current fingers} {tail 5.55e-3 24 feedback 1.48e-3 6 output 1.87e-3 8} {
        dict set sinks $class [dict create ids $current finger [expr {$current / $fingers}] scale 1.0 \
            floor 0.3 c_finger 2e-15 g_finger 2e-6]
    }
    dict create corner {name tt_27 process tt vdd 3.3 temp 27} rows $rows table [elavi::size::index $rows] \
        temp 27 vbic_rbx 1.0 vdd 3.3 point {} sinks $sinks bias_a 0.4e-3 bias_vce 1.0 \
        rppd {6e-06 {0.0 45e6} 1e-06 {0.0 270e6} 4e-06 {0.0 67.5e6}} cmim {1.5e-3 0.04e-9}
}

set data [typical_data $rows]

# TWO POLES

test bessel-hand {at a damping of sqrt(3)/2 the -3 dB point is 0.786 of the natural frequency} -body {
    lmap natural {2e9 9e9 40e9} {
        set b [expr {1 / pow(2 * acos(-1) * $natural, 2)}]
        set a [expr {2 * sqrt(3) / 2 * sqrt($b)}]   ;# 2 zeta sqrt(b)
        near [elavi::halfcircuit::two_pole_f3db $a $b] [expr {0.786 * $natural}] 0.01
    }
} -result {1 1 1}

test bessel-hand-other {a damping of 1 gives 0.644 of the natural frequency, not 0.786} -body {
    set b [expr {1 / pow(2 * acos(-1) * 10e9, 2)}]
    set f3db [elavi::halfcircuit::two_pole_f3db [expr {2 * sqrt($b)}] $b]
    list [near $f3db 6.436e9 0.001] [near $f3db 7.86e9 0.01]
} -result {1 0}

test bessel-solved {RC solved at the synthetic typical case gives the Bessel damping and 0.786 fn} -body {
    set record [elavi::size::solve_rc [dict create tt_27 $data] $reference]
    set point [dict get [elavi::size::dc $data $record 0] point]
    set model [elavi::halfcircuit::paper $point $rows $record]
    set f3db [dict get $model f3db_hz]
    set eq10 [dict get $model eq10_hz]
    set eq10_rf [dict get $model eq10_rf_hz]
    puts [format "bessel-solved: RC %.1f Ohm, f-3dB %.2f GHz, 0.786 fn %.2f GHz, Eq. 10 %.1f GHz (f-3dB/Eq. 10 - 1 = %+.0f %%),\
        with RF %.2f GHz (%+.0f %%)" [dict get $model rc] [expr {$f3db / 1e9}] \
        [expr {0.786 * [dict get $model natural_hz] / 1e9}] [expr {$eq10 / 1e9}] [expr {($f3db / $eq10 - 1) * 100}] \
        [expr {$eq10_rf / 1e9}] [expr {($f3db / $eq10_rf - 1) * 100}]]

    # Every row holds the same terminal values, so Eq. 10 follows from RC alone
    set rc [elavi::size::ohm $data [dict get $record resistors rc]]
    set ao [expr {0.05511 * $rc * 10410 / (17.97 + 10410)}]
    set reff [expr {10410 * 799.2 / (10410 * (1 + $ao) + 799.2)}]
    set ct [expr {100e-15 + 23.92e-15 + 7.55e-15 * (1 + $ao)}]
    list [near [dict get $model zeta] [expr {sqrt(3) / 2}] 0.01] \
        [near $f3db [expr {0.786 * [dict get $model natural_hz]}] 0.01] \
        [near [dict get $model rc] $rc 1e-12] [near $eq10 [expr {1.07 * $ao / (2 * acos(-1) * $reff * $ct)}] 1e-9] \
        [expr {[dict get $record resistors rc l] != [dict get $reference resistors rc l]}]
} -result {1 1 1 1 1}

# CHECKS AND MARGINS

# Figure, margin, and a value just past and just inside the limit widened
# by that margin, worked by hand
set edges {
    zt_dbohm      1.5   56.49   56.51
    bw_ghz        0.1   8.323   8.343
    in_avg_pa     0.2   13.426  13.406
    gd_var_ps     2.0   8.01    7.99
    idd_ma        1.0   24.01   23.99
    vce_max_v     0.1   1.401   1.399
    sink_margin_v 0.05  0.049   0.051
    vcb_min_v     0.05  0.049   0.051
    zeta          0.01  0.716   0.718
}

test checks-figures {the checks cover exactly the nine figures with their limits and widening} -body {
    list {*}$elavi::size::checks
} -result {zt_dbohm min 55 add bw_ghz min 7.5 ratio in_avg_pa max 15 power gd_var_ps max 10 add idd_ma max 25 add vce_max_v max 1.5 add sink_margin_v min 0 add vcb_min_v min 0 add zeta min 0.707 add}

test margin-edges {just past the widened limit is negative and just inside is positive, for every figure} -body {
    set signs {}
    foreach {figure error outside inside} $edges {
        set margins [dict create $figure $error]
        lappend signs $figure [expr {[elavi::size::margin $figure $outside $margins] < 0}] \
            [expr {[elavi::size::margin $figure $inside $margins] > 0}]
    }
    return $signs
} -result {zt_dbohm 1 1 bw_ghz 1 1 in_avg_pa 1 1 gd_var_ps 1 1 idd_ma 1 1 vce_max_v 1 1 sink_margin_v 1 1 vcb_min_v 1 1 zeta 1 1}

test margin-unwidened {without a margin the same values all hold} -body {
    lmap {figure error outside inside} $edges {
        expr {[elavi::size::margin $figure $outside {}] > 0}
    }
} -result {1 1 1 1 1 1 1 1 1}

test margin-values {the margin is in the figure's unit: dB added, bandwidth as a ratio, noise as power} -body {
    list [format %.4f [elavi::size::margin zt_dbohm 60.0 {zt_dbohm 1.5}]] \
        [format %.4f [elavi::size::margin bw_ghz 10.0 {bw_ghz 0.1}]] \
        [format %.4f [elavi::size::margin in_avg_pa 10.0 {in_avg_pa 0.2}]] \
        [format %.4f [elavi::size::margin vce_max_v 1.2 {vce_max_v 0.1}]] \
        [format %.4f [elavi::size::margin sink_margin_v 0.3 {sink_margin_v 0.05}]]
} -result [list 3.5000 1.5000 [format %.4f [expr {15 - 10 / sqrt(0.8)}]] 0.2000 0.2500]

# The table's error is (predicted / simulated)^2 - 1, so a model 20 % under
# in power allows ngspice 1 / sqrt(0.8) times its figure
test margin-noise-under {a noise power error of 0.2 lets a prediction of 13.40 hold and 13.45 miss} -body {
    list [expr {[elavi::size::margin in_avg_pa 13.40 {in_avg_pa 0.2}] > 0}] \
        [expr {[elavi::size::margin in_avg_pa 13.45 {in_avg_pa 0.2}] > 0}]
} -result {1 0}

test margin-damping {a damping of 0.70 at any case is refused, 0.72 holds} -body {
    list [expr {[elavi::size::margin zeta 0.70 {}] < 0}] [expr {[elavi::size::margin zeta 0.72 {}] > 0}]
} -result {1 1}

test margin-unknown {a figure with no check fails} -body {
    elavi::size::margin sens_uapp 12.0 {}
} -returnCodes error -result {no check for figure sens_uapp}

# zt_dbohm's 2 dB is 3.6 % of 55 and bw_ghz's 0.5 GHz is 6.7 % of 7.5, so
# the relative order is the reverse of the raw one
test least-relative {the least margin is the least relative to its limit, in either order} -body {
    list [elavi::size::least {zt_dbohm 2.0 bw_ghz 0.5}] [elavi::size::least {bw_ghz 0.5 zt_dbohm 2.0}]
} -result [list [list zt_dbohm 2.0 [expr {2.0 / 55}]] [list zt_dbohm 2.0 [expr {2.0 / 55}]]]

test least-negative {a negative margin is less than any positive one, in either order} -body {
    list [lindex [elavi::size::least {sink_margin_v -0.01 idd_ma 20.0}] 0] \
        [lindex [elavi::size::least {idd_ma 20.0 sink_margin_v -0.01}] 0]
} -result {sink_margin_v sink_margin_v}

# SEARCH

set search_cases {tt_27 slow_125 fast_m40}
set passing {zt_dbohm 2.0 bw_ghz 1.0 in_avg_pa 3.0 gd_var_ps 2.0 idd_ma 10.0 vce_max_v 0.2 sink_margin_v 0.5 vcb_min_v 0.3}
set calls {}

proc candidate {name supply} {
    dict create name $name nx 4 rf 700 fingers {tail 8 feedback 3 output 3} supply_a $supply
}

# Outcomes by candidate name, for its build and for each case: margins
# merged over the passing ones, range for an ELAVI RANGE error or crash for
# any other error
proc outcome {outcome where} {
    switch -- $outcome {
        range { return -code error -errorcode {ELAVI RANGE} "$where lies outside the characterisation" }
        crash { error "$where: the stub crashed" }
    }
}

proc stub_build {outcomes candidate} {
    set name [dict get $candidate name]
    lappend ::calls build:$name
    if {[dict exists $outcomes $name build]} {
        outcome [dict get $outcomes $name build] $name
    }
    dict create name $name
}

proc stub_evaluate {outcomes case record sides} {
    set name [dict get $record name]
    lappend ::calls $case:$name
    set held $::passing
    if {[dict exists $outcomes $name $case]} {
        outcome [dict get $outcomes $name $case] "$name at $case"
        set held [dict merge $held [dict get $outcomes $name $case]]
    }
    lmap side $sides {list {} $held}
}

proc search {candidates {outcomes {}}} {
    set ::calls {}
    elavi::size::search $::search_cases $candidates [list stub_build $outcomes] {8.1e-6} [list stub_evaluate $outcomes]
}

proc kept_names {result} {
    lmap item [dict get $result kept] {dict get $item candidate name}
}

# A choice that missed after its own comparison loses only the side it was compared at
test search-excluded-side {an excluded replica side is not offered again, and a candidate with none left is passed over} -body {
    set ::calls {}
    set cheap [candidate cheap 5e-3]
    set dear [candidate dear 6e-3]
    set one [elavi::size::search $::search_cases [list $cheap $dear] [list stub_build {}] {8.1e-6 8.3e-6} \
        [list stub_evaluate {}] [dict create $cheap {8.1e-6}]]
    set both [elavi::size::search $::search_cases [list $cheap $dear] [list stub_build {}] {8.1e-6 8.3e-6} \
        [list stub_evaluate {}] [dict create $cheap {8.1e-6 8.3e-6}]]
    list [dict get [lindex [dict get $one kept] 0] candidate name] [dict get [lindex [dict get $one kept] 0] side] \
        [kept_names $both] [llength [dict get $both refused]]
} -result {cheap 8.3e-6 dear 0}

test search-order {of two held candidates the lesser supply is kept first, in either order given} -body {
    list [kept_names [search [list [candidate dear 6e-3] [candidate cheap 5e-3]]]] \
        [kept_names [search [list [candidate cheap 5e-3] [candidate dear 6e-3]]]]
} -result {{cheap dear} {cheap dear}}

test search-kept {a held candidate carries its record, side and least margin} -body {
    set item [lindex [dict get [search [list [candidate cheap 5e-3]] {cheap {fast_m40 {idd_ma 0.5}}}] kept] 0]
    list [dict get $item record] [dict get $item side] [dict get $item figure] [dict get $item case] [dict get $item margin]
} -result {{name cheap} 8.1e-6 idd_ma fast_m40 0.5}

test search-refused {a negative margin at one case refuses the candidate with that figure and case} -body {
    set result [search [list [candidate cheap 5e-3] [candidate dear 6e-3]] {cheap {slow_125 {gd_var_ps -0.5}}}]
    set refused [lindex [dict get $result refused] 0]
    list [kept_names $result] [llength [dict get $result refused]] [dict get $refused candidate name] \
        [dict get $refused figure] [dict get $refused case] [dict get $refused margin]
} -result {dear 1 cheap gd_var_ps slow_125 -0.5}

test search-case-first {the case that refused one candidate is tried first for the next} -body {
    search [list [candidate cheap 5e-3] [candidate dear 6e-3] [candidate dearer 7e-3]] \
        {cheap {slow_125 {gd_var_ps -0.5}} dear {fast_m40 {bw_ghz -0.1}}}
    return $calls
} -result [list build:cheap tt_27:cheap slow_125:cheap build:dear slow_125:dear tt_27:dear fast_m40:dear \
    build:dearer fast_m40:dearer slow_125:dearer tt_27:dearer]

test search-build-range {a build outside the characterisation refuses the candidate and the search goes on} -body {
    set result [search [list [candidate odd 4e-3] [candidate cheap 5e-3]] {odd {build range}}]
    set refused [lindex [dict get $result refused] 0]
    list [kept_names $result] [dict get $refused candidate name] [dict get $refused figure] \
        [dict get $refused case] [dict get $refused reason]
} -result {cheap odd {outside the characterisation} {its record} {odd lies outside the characterisation}}

test search-evaluator-range {an evaluation outside the characterisation refuses the candidate at its case} -body {
    set result [search [list [candidate odd 4e-3] [candidate cheap 5e-3]] {odd {slow_125 range}}]
    set refused [lindex [dict get $result refused] 0]
    list [kept_names $result] [dict get $refused candidate name] [dict get $refused figure] [dict get $refused case]
} -result {cheap odd {outside the characterisation} slow_125}

test search-build-crash {any other error of the build stops the search} -body {
    search [list [candidate odd 4e-3] [candidate cheap 5e-3]] {odd {build crash}}
} -returnCodes error -result {odd: the stub crashed}

test search-evaluator-crash {any other error of the evaluator stops the search} -body {
    search [list [candidate odd 4e-3] [candidate cheap 5e-3]] {odd {fast_m40 crash}}
} -returnCodes error -result {odd at fast_m40: the stub crashed}

test search-stop {once two are held, a candidate of more current is not built} -body {
    set result [search [list [candidate first 4e-3] [candidate second 5e-3] [candidate third 6e-3]]]
    list [kept_names $result] [expr {"build:third" in $calls}] [dict get $result evaluations]
} -result {{first second} 0 6}

test search-tie {a candidate of the runner-up's current is tried, and the larger least margin wins} -body {
    kept_names [search [list [candidate first 4e-3] [candidate second 5e-3] [candidate twin 5e-3]] \
        {second {tt_27 {zt_dbohm 0.5}}}]
} -result {first twin}

# CANDIDATES

test candidates-odd {an odd input Nx is refused} -body {
    elavi::size::candidates [dict replace $elavi::size::choices nx {2 3}] $reference $drawn $data
} -returnCodes error -match glob -result {input Nx 3 is not even*}

test candidates-zero {an input Nx of 0 is refused} -body {
    elavi::size::candidates [dict replace $elavi::size::choices nx {0 2}] $reference $drawn $data
} -returnCodes error -match glob -result {input Nx 0 is not even and at least 2*}

test candidates-default {the short list offers only even Nx from 2, and every candidate keeps it} -body {
    set offered [dict get $elavi::size::choices nx]
    set list [elavi::size::candidates $elavi::size::choices $reference $drawn $data]
    set used [lsort -integer -unique [lmap candidate $list {dict get $candidate nx}]]
    list [expr {[llength $offered] > 0}] [lmap nx $offered {expr {$nx >= 2 && $nx % 2 == 0}}] \
        [expr {$used eq [lsort -integer $offered]}]
} -result [list 1 [lrepeat [llength [dict get $elavi::size::choices nx]] 1] 1]

test candidates-supply {the list comes out in order of supply current, worked by hand} -body {
    set choices {nx {4 2} rf {750 650} tail {24 12} feedback {6 3} output {8 4}}
    set list [elavi::size::candidates $choices $reference $drawn $data]
    set supplies [lmap candidate $list {dict get $candidate supply_a}]
    set first [lindex $list 0]
    set hand [expr {0.4e-3 + 5.55e-3 / 2 + 2 * 1.48e-3 / 2 + 2 * 1.87e-3 / 2}]
    list [llength $list] [expr {$supplies eq [lsort -real $supplies]}] [dict get $first fingers] \
        [dict get $first nx] [dict get $first rf] [near [dict get $first supply_a] $hand 1e-12] \
        [near [lindex $supplies end] [expr {0.4e-3 + 5.55e-3 + 2 * 1.48e-3 + 2 * 1.87e-3}] 1e-12] \
        [near [dict get $first currents output_sink_2] 0.935e-3 1e-12]
} -result {32 1 {tail 12 feedback 3 output 4} 4 750 1 1 1}

# BOTH HALVES

set tables [list [row 4 1e-3 0.85] [row 4 3e-3 0.85] [row 4 1e-3 1.1] [row 4 3e-3 1.1] \
    [row 2 1e-3 0.85] [row 2 3e-3 0.85] [row 2 1e-3 1.1] [row 2 3e-3 1.1]]
set full {ic_t1 3e-3 vce_t1 0.85 ib_t1 6e-6 ohm_rc 150.0 ohm_rf 800.0 temp 27
    ic_t3 1.5e-3 vce_t3 1.1 ib_t3 3e-6 ic_t5 2e-3 vce_t5 1.1 ib_t5 4e-6
    ic_d1 3e-3 ib_d1 6e-6 vce_d1 0.9 ic_d5 2e-3 ib_d5 4e-6 vce_d5 0.9
    ohm_r3 130.0 ohm_r5 50.0 vbic_rbx 1.0}
set whole_record {nx {input 4 load_diode 2 feedback_follower 2 output_follower 4 output_diode 2}}
set differential [elavi::halfcircuit::matrices [elavi::halfcircuit::circuit $full $tables $whole_record 0 {mode differential}]]
set common [elavi::halfcircuit::matrices [elavi::halfcircuit::circuit $full $tables $whole_record 0 \
    {mode common tail {g 1e-4 c 50e-15}}]]

# ac_figures calls this from its own namespace, which holds a pair_zt too
proc both_halves {delta frequency} {
    elavi::halfcircuit::pair_zt [elavi::halfcircuit::pair_spectrum $::differential $::common $frequency] $delta $frequency
}

test halves-balanced {with the replica equal to the source, both halves give the differential half's ZT} -body {
    lmap frequency {100e6 1e9 10e9} {
        lassign [both_halves 0.0 $frequency] re im
        lassign [elavi::halfcircuit::extended_zt $differential $frequency] half_re half_im
        lassign [dict get [elavi::halfcircuit::transfers $differential $frequency outn] in] td_re td_im
        expr {abs($re - $half_re) + abs($im - $half_im) <= 1e-9 * hypot($re, $im)
            && abs($re + $td_re) + abs($im + $td_im) <= 1e-9 * hypot($re, $im)}
    }
} -result {1 1 1}

# With w delta = 1 mS, Zd = 400 and Zc = 2000 Ohm:
# ZT = 500 (1 + 2j) / (1 + 1.2j) = 500 (3.4 + 0.8j) / 2.44
test halves-coupling {the replica couples the modes as -Td (1 + s delta Zc) / (1 + s delta (Zd + Zc) / 2)} -body {
    set delta 1e-12
    set frequency [expr {1e-3 / (2 * acos(-1) * $delta)}]
    lassign [elavi::halfcircuit::pair_zt {{-500.0 0.0} {400.0 0.0} {2000.0 0.0}} $delta $frequency] re im
    list [near $re [expr {500 * 3.4 / 2.44}] 1e-9] [near $im [expr {500 * 0.8 / 2.44}] 1e-9]
} -result {1 1}

# The synthetic halves give 6.63 ps balanced and 9.93 ps with the replica
# 10 % low, so 2 ps is a clear gap
test halves-replica-low {a replica 10 % under the 100 fF source widens the group delay by over 2 ps} -body {
    set balanced [elavi::halfcircuit::ac_figures {both_halves 0.0}]
    set low [elavi::halfcircuit::ac_figures {both_halves -10e-15}]
    puts [format "halves-replica-low: group delay %.2f ps balanced, %.2f ps with the replica at 90 fF" \
        [dict get $balanced gd_var_ps] [dict get $low gd_var_ps]]
    list [expr {[dict get $low gd_var_ps] - [dict get $balanced gd_var_ps] > 2.0}] \
        [expr {abs([dict get $low zt_dbohm] - [dict get $balanced zt_dbohm]) < 0.01}]
} -result {1 1}

# NOTHING HELD

set cheap [candidate cheap 5.248e-3]
set dear [candidate dear 6e-3]
set refusals [list \
    [dict create candidate $cheap figure bw_ghz case slow_125 margin -0.5 reason "held by no replica"] \
    [dict create candidate $dear figure zt_dbohm case fast_m40 margin -2.0 reason "held by no replica"] \
    [dict create candidate $cheap figure model case "" reason "Nx 4 lies outside"]]

# zt_dbohm's -2 dB is 3.6 % of its limit and bw_ghz's -0.5 GHz 6.7 %
test nothing-nearest {the refusal nearest to holding is named with its figure and case, in either order} -body {
    list [catch {elavi::size::nothing_held 7 $refusals} first] $first \
        [catch {elavi::size::nothing_held 7 [lreverse $refusals]} second] [expr {$second eq $first}]
} -result {1 {no candidate of 7 holds every check; the nearest (Nx 4, RF 700 Ohm, fingers tail 8, feedback 3, output 3, 6.000 mA) misses zt_dbohm at fast_m40 by 2} 1 1}

test nothing-outside {with no refusal of a margin, every candidate is said to lie outside the characterisation} -body {
    elavi::size::nothing_held 2 [list [lindex $refusals 2] [lindex $refusals 2]]
} -returnCodes error -result {no candidate of 2 holds every check: each is outside the characterisation}

# PREDICTION TABLE

test margins-table {the largest error of each figure in either sign, the VCE floor and no vcb error} -body {
    set margins [elavi::size::margins [case size_margins.tsv]]
    lmap figure {zt_dbohm bw_ghz in_avg_pa gd_var_ps idd_ma vce_max_v sink_margin_v vcb_min_v} {
        format %.8g [dict get $margins $figure]
    }
} -result {0.8 0.06 0.12109375 1.5 0.05 0.1 0.03 0}

test margins-vce-floor {the VCE margin is never below 0.1 V, and a larger error is kept} -body {
    set low [elavi::size::widen {} {{tt_27 vce 1.2 1.2 0.0} {tt_27 transimpedance 56 56 0} {tt_27 bandwidth 9 9 0}
        {tt_27 noise 8 8 0} {tt_27 group_delay 7 7 0} {tt_27 supply_current 5 5 0} {tt_27 sink_margin 0.5 0.5 0}}]
    set high [elavi::size::widen {} {{tt_27 vce 1.2 1.35 -0.15} {tt_27 transimpedance 56 56 0} {tt_27 bandwidth 9 9 0}
        {tt_27 noise 8 8 0} {tt_27 group_delay 7 7 0} {tt_27 supply_current 5 5 0} {tt_27 sink_margin 0.5 0.5 0}}]
    list $elavi::size::vce_floor [dict get $low vce_max_v] [format %.3f [dict get $high vce_max_v]]
} -result {0.1 0.1 0.150}

test margins-kept {margins given are kept where the table's errors are smaller} -body {
    set margins [elavi::size::margins [case size_margins.tsv]]
    set table [lmap line [split [string trim [elavi::spice::read_file [case size_margins.tsv]]] \n] {split $line \t}]
    set widened [elavi::size::widen [dict replace $margins bw_ghz 0.2] $table]
    list [dict get $widened bw_ghz] [dict get $widened zt_dbohm]
} -result {0.2 0.8}

test margins-missing {a table that does not exist fails} -body {
    elavi::size::margins [case size_margins_none.tsv]
} -returnCodes error -result "no prediction table at [case size_margins_none.tsv] (make compare)"

test margins-four {a line of four fields fails with its number} -body {
    elavi::size::margins [case size_margins_four.tsv]
} -returnCodes error -match glob -result "[case size_margins_four.tsv] line 3: not five tab-separated fields*"

test margins-text {a field that is not a number fails with its line} -body {
    elavi::size::margins [case size_margins_text.tsv]
} -returnCodes error -result "[case size_margins_text.tsv] line 5: eight is not a number"

test margins-no-row {a table with no line of one figure fails} -body {
    elavi::size::margins [case size_margins_no_sink.tsv]
} -returnCodes error -result "[case size_margins_no_sink.tsv] has no sink_margin line"

# RECORD TEXT

set reference_text [elavi::spice::read_file $reference_path]

test record-text {the reference written back is design/tia/sizing.tcl under a line naming the command} -body {
    set text [elavi::size::record_text $reference $reference_text "bin/elavi size (make size)"]
    set lines [split $text \n]
    list [lindex $lines 0] [string equal [join [lrange $lines 1 end] \n] $reference_text]
} -result {{# Written by bin/elavi size (make size); make never reads it} 1}

test record-text-values {a changed record keeps every line and comment with its own values} -body {
    set record [dict replace $reference nx [dict replace [dict get $reference nx] input 6]]
    dict set record resistors rc l 5.465e-6
    dict set record currents tail 2.775e-3
    set lines [split [elavi::size::record_text $record $reference_text "bin/elavi size"] \n]
    list [string match {dict set nx input * 6 * ;# T1 T2} [lindex $lines 2]] \
        [string match {dict set resistors rc {w 6e-6 l 5.465e-6} * ;# RC1 RC2} [lindex $lines 14]] \
        [string match {dict set currents tail * 2.775e-3 * ;# MT, shared by T1 and T2} [lindex $lines 24]] \
        [string equal [lindex $lines 3] [lindex [split $reference_text \n] 2]] [llength $lines]
} -result [list 1 1 1 1 [expr {[llength [split $reference_text \n]] + 1}]]

test record-text-read {the written text reads back as the record it was written from} -body {
    set record [dict replace $reference currents [dict replace [dict get $reference currents] feedback_sink_1 0.74e-3 feedback_sink_2 0.74e-3]]
    set path [makeFile [elavi::size::record_text $record $reference_text "bin/elavi size"] size_record_text.tcl]
    set read [elavi::sizing::read $path]
    list [dict get $read currents feedback_sink_1] [expr {[dict get $read nx] eq [dict get $record nx]}]
} -result {0.74e-3 1}

test record-text-missing {a record lacking a key of the reference fails} -body {
    set record $reference
    dict unset record currents output_sink_2
    elavi::size::record_text $record $reference_text "bin/elavi size"
} -returnCodes error -result {the record has no currents output_sink_2}

test number-exponent {a value that needs an exponent in the mantissa is refused} -body {
    list [elavi::size::number 2.5e-6 -6] [elavi::size::number 4 0] [catch {elavi::size::number 1e-12 -6} message] $message
} -result {2.5e-6 4 1 {1e-12 does not fit the record's e-6 form}}

# COMMAND

set crossing hbt_slow_passives_fast_m40

# A project root of the test's own, which the command, the sizing record
# and the crossings file are pointed at for the body
proc with_root {folder body} {
    set saved [list $elavi::command::root $elavi::sizing::root $elavi::kit::crossings_file]
    set elavi::command::root $folder
    set elavi::sizing::root $folder
    set elavi::kit::crossings_file [file join $folder design tia crossings.tcl]
    try {
        uplevel 1 $body
    } finally {
        lassign $saved elavi::command::root elavi::sizing::root elavi::kit::crossings_file
    }
}

proc place {source folder args} {
    set path [file join $folder {*}$args]
    file mkdir [file dirname $path]
    file copy -force $source $path
}

proc table_text {} {
    set names [dict keys $elavi::hbt::columns]
    set row [row 4 3e-3 0.85]
    return "[join $names \t]\n[join [lmap name $names {dict get $row $name}] \t]\n"
}

# Everything the command reads before its probe run, with a stale record
# in its place; left out or swapped, a part stops the command
proc project {name {limits size_limits.toml} {record {}} {without {}}} {
    file delete -force [file join [temporaryDirectory] size_root_$name]
    set folder [makeDirectory size_root_$name]
    place [case $limits] $folder signoff tia.limits.toml
    place [case size_crossings.tcl] $folder design tia crossings.tcl
    place $::reference_path $folder design tia sizing.tcl
    if {$record ne ""} {
        elavi::spice::write_file [file join $folder design tia sizing.tcl] $record
    }
    place [case size_margins.tsv] $folder build elavi compare.tsv
    foreach table [list tt_27 $::crossing] {
        if {$table ni $without} {
            file mkdir [file join $folder build elavi npn13G2]
            elavi::spice::write_file [file join $folder build elavi npn13G2 $table.tsv] [table_text]
        }
    }
    if {"compare" in $without} {
        file delete [file join $folder build elavi compare.tsv]
    }
    elavi::spice::write_file [file join $folder build elavi sizing.tcl] "# stale\n"
    elavi::spice::write_file [file join $folder build elavi size.md] "# stale\n"
    return $folder
}

proc stopped {folder} {
    with_root $folder {
        set stale [file exists [file join $folder build elavi sizing.tcl]]
        set status [catch {elavi::command::size {}} message]
    }
    set left [glob -nocomplain -directory [file join $folder build elavi] sizing.tcl* size.md*]
    list $stale $status $message $left
}

test command-limits {a garbled limits file stops the sizing and leaves no record} -body {
    set folder [project limits size_limits_garbled.toml]
    stopped $folder
} -match glob -result {1 1 {cannot read limits file */size_root_limits/signoff/tia.limits.toml: *} {}}

test command-table {a missing characterisation table stops the sizing and leaves no record} -body {
    set folder [project table size_limits.toml {} $crossing]
    stopped $folder
} -match glob -result "1 1 {no characterisation at */size_root_table/build/elavi/npn13G2/$crossing.tsv} {}"

test command-record {a garbled sizing record stops the sizing and leaves no record} -body {
    set open [string map {"l 2.96e-6\}" "l 2.96e-6"} [elavi::spice::read_file $reference_path]]
    set folder [project record size_limits.toml $open]
    stopped $folder
} -match glob -result {1 1 {*/size_root_record/design/tia/sizing.tcl line 15: the command is not closed*} {}}

test command-compare {a missing prediction table stops the sizing and leaves no record} -body {
    set folder [project compare size_limits.toml {} compare]
    stopped $folder
} -match glob -result {1 1 {no prediction table at */size_root_compare/build/elavi/compare.tsv (make compare)} {}}

test command-netlist {a missing schematic netlist stops the sizing and leaves no record} -body {
    set folder [project netlist]
    stopped $folder
} -match glob -result {1 1 {no schematic netlist at */size_root_netlist/build/netlist/tia.spice (make netlist)} {}}

test command-roots {the roots are given back after each run} -body {
    list [expr {$elavi::command::root eq $root}] [expr {[elavi::sizing::path] eq $reference_path}] \
        [expr {$elavi::kit::crossings_file eq [file join $root design tia crossings.tcl]}]
} -result {1 1 1}

cleanupTests
